* thurcmp delay at each of the eight codes, 10 mV overdrive, both output edges
.include $ROOT/spice/thurcmp_analog.spice
.include $ROOT/benches/common/bench_parts.sp
.param step_code=7 trip_level={vcm} od=0.01
.param settle={15n + (7 - step_code) * 15n} window={10n + (7 - step_code) * 10n} lead=5n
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
vtrip trip 0 {trip_level}
* The first step needs no wait, since the transient starts from the operating point of the input
* before it.
vstep inp_s trip dc 0 pwl(0 {od - 0.1} {lead} {od - 0.1} {lead + 100p} {od}
+ {lead + window} {od} {lead + settle + window} {0.1 - od} {lead + 2 * settle + window} {0.1 - od}
+ {lead + 2 * settle + window + 100p} {-od})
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

  * trip point
  let low = vcm_level - 0.15
  let high = vcm_level + 0.15
  dc vtrip $&low $&high 1m
  meas dc coarse when v(out)=$&mid
  let low = coarse - 2m
  let high = coarse + 2m
  dc vtrip $&low $&high 20u
  meas dc trip when v(out)=$&mid
  set trip_text = "$&trip"

  * both edges
  alterparam trip_level = $trip_text
  reset
  let settle = 15n + (7 - code) * 15n
  let window = 10n + (7 - code) * 10n
  let rise_at = lead + 50p
  let fall_at = lead + 2 * settle + window + 50p
  let stop = lead + 3 * settle + 2 * window
  let max_step = 20p * (8 - code)
  set code_text = "$&code"
  set rise_text = "$&rise_at"
  set fall_text = "$&fall_at"
  tran $&max_step $&stop
  meas tran out_rise when v(out)=$&mid rise=1 td=$rise_text
  meas tran out_fall when v(out)=$&mid fall=1 td=$fall_text
  let tpd = 1e9 * max(out_rise - $rise_text, out_fall - $fall_text)
  let tpd_code{$code_text}_ns = tpd
  print tpd_code{$code_text}_ns
  setplot const
  let code = code + 1
end
.endc
.end
