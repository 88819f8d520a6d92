* thurcmp input offset: trip point of INP against INN at vcm
.include $ROOT/spice/thurcmp_analog.spice
.include $ROOT/benches/common/bench_parts.sp
.csparam vcm_level={vcm} mid={vdd / 2}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xref iref vdd bench_reference

* CONTROL PINS
xcode code0 code1 code2 vdd bench_code code={code}
vpd pd_source 0 0
xpdbuf pdi pd_source vdd 0 sg13g2_buf_1
xholdbuf hold pd_source vdd 0 sg13g2_buf_1

* INPUTS
vinp inp_source 0 {vcm}
rinp inp_source inp 1k
vinn inn_source 0 {vcm}
rinn inn_source inn 1k

* DEVICE AND LOAD
xdut inp inn iref code0 code1 code2 0 0 pdi pdi hold out 0 vddc vdd 0 thurcmp_analog
xload out vdd bench_load

.control
set num_threads=1
save v(out)

* TRIP POINT
* Sweeps of 5 mV, 0.25 mV and 10 uV steps, each over 1.2 times the step before it either side
* of the trip that step found.
let low = vcm_level - 0.1
let high = vcm_level + 0.1
dc vinp $&low $&high 5m
meas dc coarse when v(out)=$&mid
let low = coarse - 6m
let high = coarse + 6m
dc vinp $&low $&high 250u
meas dc medium when v(out)=$&mid
let low = medium - 0.3m
let high = medium + 0.3m
dc vinp $&low $&high 10u
meas dc trip when v(out)=$&mid
let vos_mv = (trip - vcm_level) * 1000
print vos_mv
.endc
.end
