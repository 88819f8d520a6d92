* thurcmp supply current awake, both decision states, clock running
.include $ROOT/spice/thurcmp_analog.spice
.include $ROOT/spice/thurcmp_seq.spice
.include $ROOT/spice/thurcmp.spice
.include $ROOT/benches/common/bench_parts.sp
.param vcm_level=0.225 a_start=710n b_start=1110n flip={a_start + 230n}
.csparam mid={vdd / 2} a_start={a_start} b_start={b_start}

* SUPPLIES
* The macro has its own source, so that the bench parts are not counted. Both supplies ramp
* from 0 in 50 ns with PD high, as a chip powers up, and the transient starts from there
* without an operating point. Awake with the core supply discharged, the DC solver finds none
* at ss_cold, code 0.
vdd vdd 0 pwl(0 0 50n {vdd})
vbench vbench 0 pwl(0 0 50n {vdd})
xref iref_source vbench bench_reference_ramp
viref iref_source iref 0

* CONTROL PINS
* PD falls 1 ns after the rising edge at 150 ns, as if launched by a register.
xclock clk vbench bench_clock
vpd pd_source 0 pwl(0 {vdd} 151n {vdd} 151.1n 0)
xpdbuf pd pd_source vbench 0 sg13g2_buf_1
xcode code0 code1 code2 vbench bench_code code={code}
xhyst hyst0 hyst1 vbench bench_hyst

* INPUTS
* INP sits 50 mV above INN, then 50 mV below.
vinp inp_source 0 pwl(0 {vcm_level + 0.05} {flip} {vcm_level + 0.05} {flip + 100p} {vcm_level - 0.05})
rinp inp_source inp 1k
vinn inn_source 0 {vcm_level}
rinn inn_source inn 1k

* DEVICE AND LOAD
xdut inp inn iref clk pd code0 code1 code2 hyst0 hyst1 out ready vdd 0 thurcmp
xload out vbench bench_load

.control
set num_threads=1
save v(ready) v(out) i(vdd) i(viref)
let b_end = b_start + 200n
* A truncation tolerance of 20 (ngspice's default is 7) moved the code-0 current at tt by 0.3%
* and took 30% less time.
option trtol=20
tran 100p $&b_end 0 500p uic
let supply = -i(vdd) + i(viref)
meas tran ready_at when v(ready)=$&mid rise=1
meas tran out_a find v(out) at=$&a_start
meas tran out_b find v(out) at=$&b_start
let a_end = a_start + 200n
meas tran idd_a avg supply from=$&a_start to=$&a_end
meas tran idd_b avg supply from=$&b_start to=$&b_end
let idd_high_ua = idd_a * 1e6
let idd_low_ua = idd_b * 1e6
let idd_ua = max(idd_high_ua, idd_low_ua)
let ready_ns = ready_at * 1e9
print ready_ns out_a out_b idd_high_ua idd_low_ua

* Both windows must lie after READY, with OUT in the state asked for.
if ready_at < a_start - 200n
  if out_a > mid
    if out_b < mid
      print idd_ua
    end
  end
end
.endc
.end
