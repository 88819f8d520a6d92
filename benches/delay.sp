* thurcmp delay at one code, common mode and overdrive, both output edges
.include $ROOT/spice/thurcmp_analog.spice
.include $ROOT/benches/common/bench_parts.sp
.param overdrive=0.01
.param hyst=0 half_band=0
* Without hysteresis each edge is its own transient from the operating point of the input
* before it, so that the decision starts from a settled state, as after an endless wait. Each
* such transient lasts 10 ns past the step at code 7 and 10 ns more for each slower code, over
* twice the slowest delay that a row measures at that code.
* With hysteresis the band needs longer than that to settle after a decision, and the falling
* edge from an operating point came 0.8 ns faster at ss_hot than 60 ns after the rising one. One
* transient then takes both edges: the rise from the operating point, the input on to 0.1 V past
* the band's centre, and the fall. Every wait there is over three times the slowest delay.
.param trip_level={vcm} run={10n + (7 - code) * 10n} lead=5n rising=1
.param settle={30n + (7 - code) * 30n} window={20n + (7 - code) * 20n}
.csparam vcm_level={vcm} mid={vdd / 2} run={run} settle={settle} window={window}
.csparam max_step={20p * (8 - code)} lead={lead} hyst_level={hyst}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xref iref vdd bench_reference

* CONTROL PINS
xcode code0 code1 code2 vdd bench_code code={code}
xhyst hyst0 hyst1 vdd bench_hyst hyst={hyst}
vpd pd_s 0 0
xpdbuf pdi pd_s vdd 0 sg13g2_buf_1
xholdbuf hold pd_s vdd 0 sg13g2_buf_1

* INPUTS
* INP is the trip level plus a step source. Each step lasts 100 ps and ends the overdrive past
* the trip, 0.1 V from where it starts. With hysteresis the trip level is the centre of the band
* and each step ends the overdrive past the edge of the band that the last decision set.
vtrip trip 0 {trip_level}
.if (hyst > 0)
vstep inp_s trip dc 0 pwl(0 {half_band + overdrive - 0.1} {lead} {half_band + overdrive - 0.1}
+ {lead + 100p} {half_band + overdrive} {lead + window} {half_band + overdrive}
+ {lead + settle + window} {0.1 - overdrive - half_band} {lead + 2 * settle + window}
+ {0.1 - overdrive - half_band} {lead + 2 * settle + window + 100p} {-overdrive - half_band})
.else
vstep inp_s trip dc 0 pwl(0 {rising ? overdrive - 0.1 : 0.1 - overdrive}
+ {lead} {rising ? overdrive - 0.1 : 0.1 - overdrive}
+ {lead + 100p} {rising ? overdrive : 0 - overdrive})
.endif
rinp inp_s inp 1k
vinn inn_s 0 {vcm}
rinn inn_s inn 1k

* DEVICE AND LOAD
xdut inp inn iref code0 code1 code2 hyst0 hyst1 pdi pdi hold out 0 vddc vdd 0 thurcmp_analog
xload out vdd bench_load

.control
set num_threads=1
save v(out) v(xdut.out1)

* TRIP POINT
if hyst_level > 0
  * Both edges of the band, by sweeps up and down that start in the decision they leave. The
  * hysteresis leaf's loops need more Newton iterations and a 1 TOhm shunt on every node at
  * some sweep starts.
  option itl1=500 itl2=500 rshunt=1e12
  let low = vcm_level - 0.045
  let high = vcm_level + 0.045
  dc vtrip $&low $&high 100u
  meas dc up when v(out)=$&mid rise=1
  meas dc out1_trip find v(xdut.out1) when v(out)=$&mid rise=1
  set up_text = "$&up"
  set out1_level = "$&out1_trip"
  dc vtrip $&high $&low -100u
  meas dc down when v(out)=$&mid fall=1
  set down_text = "$&down"
  setplot const
  let trip = ($up_text + $down_text) / 2
  let half = ($up_text - $down_text) / 2
  let trip_mv = (trip - vcm_level) * 1000
  let band_mv = 2000 * half
  print trip_mv band_mv
  set trip_level = "$&trip"
  set half_text = "$&half"
  alterparam trip_level = $trip_level
  alterparam half_band = $half_text
else
  * Sweeps of 5 mV, 0.25 mV and 20 uV steps, each over 1.2 times the step before it either
  * side of the trip that step found.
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
  meas dc out1_trip find v(xdut.out1) when v(out)=$&mid
  let trip_mv = (trip - vcm_level) * 1000
  print trip_mv out1_trip
  set trip_level = "$&trip"
  set out1_level = "$&out1_trip"
  alterparam trip_level = $trip_level
end

* STEPS
* Scalars go in the const plot, so that the transient sees them.
setplot const
let at = lead + 50p
let before = lead - 1n
if hyst_level > 0
  let fall_at = lead + 2 * settle + window + 50p
  let before_fall = fall_at - 1n
  let stop = lead + 3 * settle + 2 * window
  reset
  tran $&max_step $&stop
  meas tran out_rise when v(out)=$&mid rise=1 td=$&at
  meas tran out_fall when v(out)=$&mid fall=1 td=$&fall_at
  meas tran out1_low find v(xdut.out1) at=$&before
  meas tran out1_high find v(xdut.out1) at=$&before_fall
  meas tran out1_up when v(xdut.out1)=$out1_level rise=1 td=$&at
  meas tran out1_down when v(xdut.out1)=$out1_level fall=1 td=$&fall_at
  set fall_text = "$&fall_at"
else
  let stop = lead + run
  alterparam rising = 1
  reset
  tran $&max_step $&stop
  meas tran out_rise when v(out)=$&mid rise=1 td=$&at
  meas tran out1_low find v(xdut.out1) at=$&before
  meas tran out1_up when v(xdut.out1)=$out1_level rise=1 td=$&at
  set rise_text = "$&out_rise"
  set low_text = "$&out1_low"
  set up_text = "$&out1_up"
  setplot const
  alterparam rising = 0
  reset
  tran $&max_step $&stop
  meas tran out_fall when v(out)=$&mid fall=1 td=$&at
  meas tran out1_high find v(xdut.out1) at=$&before
  meas tran out1_down when v(xdut.out1)=$out1_level fall=1 td=$&at
  let out_rise = $rise_text
  let out1_low = $low_text
  let out1_up = $up_text
  set fall_text = "$&at"
end
let tpd_rise_ns = 1e9 * (out_rise - at)
let tpd_fall_ns = 1e9 * (out_fall - $fall_text)
let tpd_ns = max(tpd_rise_ns, tpd_fall_ns)
let out1_rise_ns = 1e9 * (out1_up - at)
let out1_fall_ns = 1e9 * (out1_down - $fall_text)
print out1_low out1_high out1_rise_ns out1_fall_ns
print tpd_rise_ns tpd_fall_ns tpd_ns
.endc
.end
