* thurcmp_analog OUT edges on a slow noisy ramp through the threshold, at one HYST level
.include $ROOT/spice/thurcmp_analog.spice
.include $ROOT/benches/common/bench_parts.sp
.include $ROOT/benches/common/noise_ramp.sp
.param level=3
.csparam mid={vdd / 2} turn={ramp_turn} stop={ramp_stop}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xref iref vdd bench_reference

* CONTROL PINS
xcode code0 code1 code2 vdd bench_code code={code}
xhyst hyst0 hyst1 vdd bench_hyst hyst={level}
vpd pd_s 0 0
xpdbuf pdi pd_s vdd 0 sg13g2_buf_1
xholdbuf hold pd_s vdd 0 sg13g2_buf_1

* INPUTS
* INP is INN plus the ramp of -45 to +45 mV and back with 2 mV rms noise, both through 1 kOhm.
vinn inn_s 0 {vcm}
xramp inp_s inn_s bench_noise_ramp
rinp inp_s inp 1k
rinn inn_s inn 1k

* DEVICE AND LOAD
xdut inp inn iref code0 code1 code2 hyst0 hyst1 pdi pdi hold out 0 vddc vdd 0 thurcmp_analog
xload out vdd bench_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
* A 1 ns step is a third of the code-7 delay and well inside the 5 ns noise samples, and the
* edges are only counted, not timed.
tran 1n $&stop
let turn_ns = 1e9 * turn
print turn_ns
wrdata noise.dat v(out)
.endc
.end
