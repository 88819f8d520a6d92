* thurcmp wake-up from PD release, two clock phases, input static either side or stepping at READY
.include $ROOT/spice/thurcmp_analog.spice
.include $ROOT/spice/thurcmp_seq.spice
.include $ROOT/spice/thurcmp.spice
.include $ROOT/benches/common/bench_parts.sp
.param vcm_level=0.225 trip_level={vcm_level}
.csparam vcm_level={vcm_level} mid={vdd / 2}

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xref iref vbench bench_reference

* CONTROL PINS
* Each case lasts 500 ns. PD rises at its start and falls 211 ns later, 1 ns after a rising
* CLK edge, or 221 ns later, 1 ns after a falling edge.
xclock clk vbench bench_clock
vpd pd_source 0 pwl(0 {vdd}
+ 211n {vdd} 211.1n 0 500n 0 500.1n {vdd}
+ 711n {vdd} 711.1n 0 1000n 0 1000.1n {vdd}
+ 1211n {vdd} 1211.1n 0 1500n 0 1500.1n {vdd}
+ 1721n {vdd} 1721.1n 0 2000n 0 2000.1n {vdd}
+ 2221n {vdd} 2221.1n 0 2500n 0 2500.1n {vdd}
+ 2721n {vdd} 2721.1n 0 3000n 0)
xpdbuf pd pd_source vbench 0 sg13g2_buf_1
xcode code0 code1 code2 vbench bench_code code={code}

* INPUTS
* Per case, INP rests 10 mV above the trip, 10 mV below, or 90 mV below with a 100 mV step
* that READY starts. The input only moves while PD is high.
vbase base 0 pwl(0 0.01 520n 0.01 520.1n -0.01 1020n -0.01 1020.1n -0.09
+ 1520n -0.09 1520.1n 0.01 2020n 0.01 2020.1n -0.01 2520n -0.01 2520.1n -0.09)
vstep step 0 pwl(0 0 1020n 0 1020.1n 0.1 1520n 0.1 1520.1n 0 2520n 0 2520.1n 0.1)
binp inp_source 0 v = trip_level + v(base)
+ + v(step) * min(max((v(ready) - 0.3 * vdd) / (0.4 * vdd), 0), 1)
rinp inp_source inp 1k
vinn inn_source 0 {vcm_level}
rinn inn_source inn 1k
bexpect expect 0 v = v(inp_source) > trip_level ? vdd : 0

* DEVICE AND LOAD
xdut inp inn iref clk pd code0 code1 code2 out ready vdd 0 thurcmp
xload out vbench bench_load

* TRIP REFERENCE
* A second analog path on nominal devices finds the trip point by a DC sweep. It is powered
* down for the transient.
vtsupply tsupply 0 {vdd}
xtref tref_iref tsupply bench_reference
vtinp tinp 0 {vcm_level}
vtinn tinn 0 {vcm_level}
vtpd tpd 0 dc 0 pwl(0 {vdd})
xtrip tinp tinn tref_iref tc0 tc1 tc2 tpd tpd tout tsupply 0 thurcmp_analog
xtcode tc0 tc1 tc2 tsupply bench_code code={code}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pd) v(ready) v(out) v(expect) v(tout)

let low = vcm_level - 0.06
let high = vcm_level + 0.06
dc vtinp $&low $&high 1m
meas dc coarse when v(tout)=$&mid
let low = coarse - 2m
let high = coarse + 2m
dc vtinp $&low $&high 50u
meas dc trip when v(tout)=$&mid
let trip_mv = (trip - vcm_level) * 1000
print trip_mv
set trip_text = "$&trip"
alterparam trip_level = $trip_text
reset

tran 100p 3000n
wrdata wake.dat v(pd) v(ready) v(out) v(expect)
.endc
.end
