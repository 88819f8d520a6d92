* thurcmp delay at each of the eight codes, 10 mV overdrive, both output edges
.include $ROOT/spice/thurcmp_analog.spice
.include $ROOT/benches/common/bench_parts.sp
.param step_code=7 trip_level={vcm} od=0.01 lead=5n rising=1
.csparam vcm_level={vcm} mid={vdd / 2} lead={lead}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xref iref vdd bench_reference

* CONTROL PINS
xcode code0 code1 code2 vdd bench_code code={step_code}
vpd pd_s 0 0
xpdbuf pdi pd_s vdd 0 sg13g2_buf_1
xholdbuf hold pd_s vdd 0 sg13g2_buf_1

* INPUTS
* Each edge is its own transient from the operating point of the input before it: a step of
* 100 mV in 100 ps that ends the overdrive past the trip, up in the rising run and down in the
* falling run.
vtrip trip 0 {trip_level}
vstep inp_s trip dc 0 pwl(0 {rising ? od - 0.1 : 0.1 - od} {lead} {rising ? od - 0.1 : 0.1 - od}
+ {lead + 100p} {rising ? od : 0 - od})
rinp inp_s inp 1k
vinn inn_s 0 {vcm}
rinn inn_s inn 1k

* DEVICE AND LOAD
xdut inp inn iref code0 code1 code2 0 0 pdi pdi hold out 0 vddc vdd 0 thurcmp_analog
xload out vdd bench_load

.control
set num_threads=1
save v(out)
let code = 0
while code < 8
  alterparam step_code = $&code
  alterparam trip_level = $&vcm_level
  reset

  * trip point, by sweeps of 5 mV, 0.25 mV and 20 uV steps, each over 1.2 times the step
  * before it either side of the trip that step found
  let low = vcm_level - 0.15
  let high = vcm_level + 0.15
  dc vtrip $&low $&high 5m
  meas dc coarse when v(out)=$&mid
  let low = coarse - 6m
  let high = coarse + 6m
  dc vtrip $&low $&high 250u
  meas dc medium when v(out)=$&mid
  let low = medium - 0.3m
  let high = medium + 0.3m
  dc vtrip $&low $&high 20u
  meas dc trip when v(out)=$&mid
  set trip_text = "$&trip"

  * both edges, each for 10 ns at code 7 and 10 ns more for each slower code, over twice the
  * slowest delay at that code
  alterparam trip_level = $trip_text
  let at = lead + 50p
  let stop = lead + 10n + (7 - code) * 10n
  let max_step = 20p * (8 - code)
  set code_text = "$&code"
  set at_text = "$&at"
  set stop_text = "$&stop"
  set step_text = "$&max_step"
  alterparam rising = 1
  reset
  tran $step_text $stop_text
  meas tran out_rise when v(out)=$&mid rise=1 td=$at_text
  set rise_text = "$&out_rise"
  setplot const
  alterparam rising = 0
  reset
  tran $step_text $stop_text
  meas tran out_fall when v(out)=$&mid fall=1 td=$at_text
  let tpd = 1e9 * max($rise_text - $at_text, out_fall - $at_text)
  let tpd_code{$code_text}_ns = tpd
  print tpd_code{$code_text}_ns
  setplot const
  let code = code + 1
end
.endc
.end
