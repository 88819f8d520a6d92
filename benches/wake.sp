* thurcmp wake-up from PD release, two clock phases, input static either side or stepping at READY
.include $ROOT/spice/thurcmp_analog.spice
.include $ROOT/spice/thurcmp_seq.spice
.include $ROOT/spice/thurcmp.spice
.include $ROOT/benches/common/bench_parts.sp
.param vcm_level=0.225 trip_level={vcm_level}
.csparam vcm_level={vcm_level} mid={vdd / 2}

* REFERENCE PATH
* reference=1 adds a second analog path that stays awake, as make wakecounts needs. Its trip
* point is found first in a DC sweep of that path alone (search), since no DC operating point of
* the whole circuit is found at ss_cold, code 0. The whole circuit is then read again.
.param reference=0 search={reference}
.csparam reference={reference}

* CASE TIMING
* Six cases of one period each. PD rises 1 ns into a case and falls 210 ns later, 1 ns after
* a rising CLK edge, in the first three cases, and 220 ns later, 1 ns after a falling edge, in
* the last three. The first case starts with the supply ramp and has 200 ns more of
* power-down, so that IREF starts from the rail at every corner, as after a long power-down.
* The period leaves about 35 ns after the first decision of a count of 7 at code 7 and grows
* by 4 cycles for each slower code. make wakecounts adds extra_awake, a multiple of 20 ns, so
* that the bias settles inside every case.
.param extra_awake=0 extension={extra_awake}
.param period={440n + (7 - code) * 80n + extension}
.param case0=200n case1={case0 + period} case2={case0 + 2 * period} case3={case0 + 3 * period}
.param case4={case0 + 4 * period} case5={case0 + 5 * period}
.csparam stop={case0 + 6 * period}

* The trip search leaves out everything but the reference path.
.if (!search)

* SUPPLIES
* VDD and the bench supply with its reference ramp from 0 in 50 ns with PD high, as a chip
* powers up, and the transient starts there without an operating point. Awake, and with the
* core supply discharged, the DC solver finds none at ss_cold, code 0.
vdd vdd 0 pwl(0 0 50n {vdd})
vbench vbench 0 pwl(0 0 50n {vdd})
xref iref vbench bench_reference_ramp

* CLOCK
* 50 MHz with rising edges at 10 ns + k 20 ns. CLK runs for two cycles once the supply is up,
* stops low and starts again 65 ns before the release. The enable only moves while the pulse is
* low. Clock edges in the ramp stopped the transient at ss_cold on a time step too small.
vpulse pulse 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
venable enable 0 pwl(0 0 65n 0 65.1n 1 105n 1 105.1n 0 {case0 + 145n} 0 {case0 + 145.1n} 1
+ {case1 + 45n} 1 {case1 + 45.1n} 0 {case1 + 145n} 0 {case1 + 145.1n} 1
+ {case2 + 45n} 1 {case2 + 45.1n} 0 {case2 + 145n} 0 {case2 + 145.1n} 1
+ {case3 + 45n} 1 {case3 + 45.1n} 0 {case3 + 145n} 0 {case3 + 145.1n} 1
+ {case4 + 45n} 1 {case4 + 45.1n} 0 {case4 + 145n} 0 {case4 + 145.1n} 1
+ {case5 + 45n} 1 {case5 + 45.1n} 0 {case5 + 145n} 0 {case5 + 145.1n} 1)
bclock clock_source 0 v = v(pulse) * v(enable)
xclkbuf clk clock_source vbench 0 sg13g2_buf_1

* CONTROL PINS
vpd pd_source 0 pwl(0 {vdd} {case0 + 211n} {vdd} {case0 + 211.1n} 0
+ {case1 + 1n} 0 {case1 + 1.1n} {vdd} {case1 + 211n} {vdd} {case1 + 211.1n} 0
+ {case2 + 1n} 0 {case2 + 1.1n} {vdd} {case2 + 211n} {vdd} {case2 + 211.1n} 0
+ {case3 + 1n} 0 {case3 + 1.1n} {vdd} {case3 + 221n} {vdd} {case3 + 221.1n} 0
+ {case4 + 1n} 0 {case4 + 1.1n} {vdd} {case4 + 221n} {vdd} {case4 + 221.1n} 0
+ {case5 + 1n} 0 {case5 + 1.1n} {vdd} {case5 + 221n} {vdd} {case5 + 221.1n} 0)
xpdbuf pd pd_source vbench 0 sg13g2_buf_1
xcode code0 code1 code2 vbench bench_code code={code}
xhyst hyst0 hyst1 vbench bench_hyst

* INPUTS
* Per case, INP rests 10 mV above the trip, 10 mV below, or 90 mV below with a 100 mV step
* that READY starts. The input only moves while PD is high.
vbase base 0 pwl(0 0.01 {case1 + 20n} 0.01 {case1 + 20.1n} -0.01 {case2 + 20n} -0.01
+ {case2 + 20.1n} -0.09 {case3 + 20n} -0.09 {case3 + 20.1n} 0.01 {case4 + 20n} 0.01
+ {case4 + 20.1n} -0.01 {case5 + 20n} -0.01 {case5 + 20.1n} -0.09)
vstep step 0 pwl(0 0 {case2 + 20n} 0 {case2 + 20.1n} 0.1 {case3 + 20n} 0.1 {case3 + 20.1n} 0
+ {case5 + 20n} 0 {case5 + 20.1n} 0.1)
binp inp_source 0 v = trip_level + v(base)
+ + v(step) * min(max((v(ready) - 0.3 * vdd) / (0.4 * vdd), 0), 1)
rinp inp_source inp 1k
rinn inn_source inn 1k
bexpect expect 0 v = v(inp_source) > trip_level ? vdd : 0

* DEVICE AND LOAD
xdut inp inn iref clk pd code0 code1 code2 hyst0 hyst1 out ready vdd 0 thurcmp
xload out vbench bench_load
.endif

* INN serves the device and the reference path alike.
vinn inn_source 0 {vcm_level}

* SETTLED REFERENCE
* A copy of the analog path on nominal devices with its own supply and reference sees the same
* input as the device, so its PBIAS and its decision delay are the settled values against which
* the wake-up is judged. Without it the expected decision is the input against INN, because
* every case lies 10 mV or more from INN and the offset is a few mV at most.
.if (reference)
xreference_iref reference_iref reference_supply bench_reference_ramp
rreference_inp reference_inp_source reference_inp 1k
rreference_inn inn_source reference_inn 1k
vreference_pd reference_pd 0 0
xreference reference_inp reference_inn reference_iref reference_code0 reference_code1
+ reference_code2 0 0 reference_pd reference_pd reference_pd reference_out 0 reference_vddc
+ reference_supply 0 thurcmp_analog
xreference_code reference_code0 reference_code1 reference_code2 reference_supply bench_code
+ code={code}
xreference_load reference_out reference_supply bench_load
.endif
.if (search)
vreference_supply reference_supply 0 {vdd}
vreference_inp reference_inp_source 0 {vcm_level}
.elseif (reference)
vreference_supply reference_supply 0 pwl(0 0 50n {vdd})
breference_inp reference_inp_source 0 v = v(inp_source)
.endif

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TRIP POINT
if reference
  let low = vcm_level - 0.06
  let high = vcm_level + 0.06
  dc vreference_inp $&low $&high 1m
  meas dc coarse when v(reference_out)=$&mid
  let low = coarse - 2m
  let high = coarse + 2m
  dc vreference_inp $&low $&high 50u
  meas dc trip when v(reference_out)=$&mid
  let trip_mv = (trip - vcm_level) * 1000
  print trip_mv
  set trip_text = "$&trip"
  alterparam trip_level = $trip_text
  alterparam search = 0
  reset
  save v(pd) v(ready) v(out) v(expect) v(reference_out) v(xdut.xanalog.pbias) v(xreference.pbias)
+ v(xdut.vddc)
else
  save v(pd) v(ready) v(out) v(expect) v(xdut.xanalog.pbias) v(xdut.vddc)
end

* The maximum step only binds while the clock is stopped. With 1 or 2 ns this bench stopped on
* a time step too small at IREF, at the bench reference or in the clock buffer, at some corner,
* with and without 1 pF on the gate of the bench reference. A truncation tolerance of 20
* (ngspice's default is 7) moved READY and OUT edges of the first case by 17 ps at ss_cold and
* took a third less time over that case.
option trtol=20
tran 100p $&stop 0 500p uic
if reference
  wrdata wake.dat v(pd) v(ready) v(out) v(expect) v(reference_out) v(xdut.xanalog.pbias)
+ v(xreference.pbias) v(xdut.vddc)
else
  wrdata wake.dat v(pd) v(ready) v(out) v(expect) v(xdut.xanalog.pbias) v(xdut.vddc)
end
.endc
.end
