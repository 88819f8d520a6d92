* thurcmp_analog supply current with INP swept through the trip point
.include $ROOT/spice/thurcmp_analog.spice
.include $ROOT/benches/common/bench_parts.sp
.param vcm=0.225
.csparam vcm_level={vcm} mid={vdd / 2}

* SUPPLIES
* The macro has its own source, so that the bench parts are not counted. The reference is
* counted with the VDD pin, as in the current bench.
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xref iref_source vbench bench_reference
viref iref_source iref 0

* CONTROL PINS
xcode code0 code1 code2 vbench bench_code code={code}
vpd pd_source 0 0
xpdbuf pdi pd_source vbench 0 sg13g2_buf_1
xholdbuf hold pd_source vbench 0 sg13g2_buf_1

* INPUTS
vinp inp 0 {vcm}
vinn inn 0 {vcm}

* DEVICE AND LOAD
xdut inp inn iref code0 code1 code2 0 0 pdi pdi hold out 0 vddc vdd 0 thurcmp_analog
xload out vbench bench_load

.control
set num_threads=1

* COARSE SWEEP
let low = vcm_level - 0.1
let high = vcm_level + 0.1
dc vinp $&low $&high 0.5m
let supply = 1e6 * (-i(vdd) + i(viref))
meas dc coarse when v(out)=$&mid
meas dc coarse_peak max supply
set coarse_peak = "$&coarse_peak"

* FINE SWEEP
let low = coarse - 2m
let high = coarse + 2m
dc vinp $&low $&high 2u
let supply = 1e6 * (-i(vdd) + i(viref))
meas dc fine when v(out)=$&mid
meas dc fine_peak max supply
let below = fine - 1.5m
let above = fine + 1.5m
meas dc idd_below_ua find supply at=$&below
meas dc idd_above_ua find supply at=$&above
print idd_below_ua idd_above_ua
set fine_peak = "$&fine_peak"

* TRIP
* The output buffer's crowbar current peaks within some 20 uV of the trip at code 0, so the
* trip is swept again in 0.1 uV steps.
let low = fine - 50u
let high = fine + 50u
dc vinp $&low $&high 0.1u
let supply = 1e6 * (-i(vdd) + i(viref))
meas dc trip when v(out)=$&mid
meas dc idd_trip_ua find supply when v(out)=$&mid
meas dc trip_peak max supply
let trip_mv = 1000 * (trip - vcm_level)
let idd_peak_ua = max(max($coarse_peak, $fine_peak), trip_peak)
print trip_mv idd_trip_ua idd_peak_ua
.endc
.end
