* thurcmp_analog hysteresis: trip points by DC sweeps up and down at each HYST level
.include $ROOT/spice/thurcmp_analog.spice
.include $ROOT/benches/common/bench_parts.sp
.csparam vcm_level={vcm} mid={vdd / 2} vdd_level={vdd}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xref iref vdd bench_reference

* CONTROL PINS
xcode code0 code1 code2 vdd bench_code code={code}
vpd pd_s 0 0
xpdbuf pdi pd_s vdd 0 sg13g2_buf_1
xholdbuf hold pd_s vdd 0 sg13g2_buf_1

* INPUTS
* INP is INN plus VOFFSET and BPATH in series, both inputs through 1 kOhm. The trip search sweeps
* VOFFSET with INDEX at -1, where BPATH and the HYST pins are 0.
vinn inn_s 0 {vcm}
voffset trip_s inn_s dc 0
vindex index 0 dc -1
rinp inp_s inp 1k
rinn inn_s inn 1k

* LEVEL PATH
* Each sweep start, and each fold that a sweep crosses, costs ngspice a gmin-stepping operating
* point of several seconds at ss_cold, so all four levels run in one sweep of INDEX, with VOFFSET
* at the HYST 0 trip. BPATH gives the offset from that trip in mV, BHYST0 and BHYST1 the level.
* Each level runs from -SPAN up to +SPAN and back, so that each leg starts beyond the far edge of
* the band in the decision that it then leaves. SPAN is 12, 19 and 33 mV at HYST 1, 2 and 3,
* about 0.7 of the nominal width and 5 mV, and HYST 0 takes the span of HYST 3. A leg takes 1 mV
* steps up to 2 mV short of the trip and 0.1 mV steps from there to its end, HYST 0 only within
* 5 mV of the trip. The pins change over 20 steps at -33 mV, below every band, in the order 0,
* 1, 3, 2, so that each change moves one pin.
bpath inp_s trip_s v = 1m * pwl(v(index), -1, 0,
* HYST 0, then HYST0 rises
+ 0, -33, 28, -5, 128, 5, 156, 33, 184, 5, 284, -5, 312, -33, 332, -33,
* HYST 1, then HYST1 rises
+ 353, -12, 363, -2, 503, 12, 513, 2, 653, -12, 674, -33, 694, -33,
* HYST 3, then HYST0 falls
+ 725, -2, 1075, 33, 1106, 2, 1456, -33, 1476, -33,
* HYST 2
+ 1490, -19, 1507, -2, 1717, 19, 1734, 2, 1944, -19)
bhyst0 hyst0 0 v = {vdd} * pwl(v(index), -1, 0, 312, 0, 332, 1, 1456, 1, 1476, 0, 1944, 0)
bhyst1 hyst1 0 v = {vdd} * pwl(v(index), -1, 0, 674, 0, 694, 1, 1944, 1)

* DEVICE AND LOAD
xdut inp inn iref code0 code1 code2 hyst0 hyst1 pdi pdi hold out 0 vddc vdd 0 thurcmp_analog
xload out vdd bench_load

.control
set num_threads=1
* The loops of the hysteresis leaf need more Newton iterations than the default 100, and a 1 TOhm
* shunt on every node, to find the operating point at the start of some sweeps (ss_cold).
option itl1=500 itl2=500 rshunt=1e12
save v(out) i(vdd) v(inp) v(inn) v(inp_s) v(inn_s)

* HYST 0 TRIP
* A coarse sweep finds the trip, a fine one resolves it to 20 uV.
dc voffset -0.15 0.15 1m
meas dc coarse when v(out)=$&mid
let low = coarse - 2m
let high = coarse + 2m
dc voffset $&low $&high 20u
meas dc trip0 when v(out)=$&mid
set trip0_text = "$&trip0"
setplot const
let trip0_mv = 1000 * $trip0_text
print trip0_mv

* EACH LEVEL
* The legs of BPATH at each level: its first index, its span, and how far short of the trip and
* past it its steps are 0.1 mV (mV). Each trip is read only within those steps, so that a trip
* outside them fails the run. The supply and the input currents are read on the rising leg 1 mV
* inside its ends, where the decision is certain, HYST 0 and HYST 3 at the same points.
alter voffset dc = $trip0_text
dc vindex 0 1944 1
let offset = v(inp_s) - v(inn_s)
let supply = -1e6 * i(vdd)
let inp_current = 1e9 * (v(inp_s) - v(inp)) / 1k
let inn_current = 1e9 * (v(inn_s) - v(inn)) / 1k
compose first values 0 353 1490 694
compose span values 33 12 19 33
compose near values 5 2 2 2
compose far values 5 12 19 33
let level = 0
while level < 4
  set level_text = "$&level"
  let start = first[level]
  let rise_from = start + span[level] - near[level]
  let rise_to = rise_from + 10 * (near[level] + far[level])
  let turn = rise_to + span[level] - far[level]
  let fall_from = turn + span[level] - near[level]
  let fall_to = fall_from + 10 * (near[level] + far[level])
  let read_low = start + 1
  let read_high = turn - 10
  if far[level] < span[level]
    let read_high = turn - 1
  end
  meas dc up_h$level_text find offset when v(out)=$&mid rise=1 from=$&rise_from to=$&rise_to
  meas dc down_h$level_text find offset when v(out)=$&mid fall=1 from=$&fall_from to=$&fall_to
  meas dc supply_h{$level_text}_low_ua find supply at=$&read_low
  meas dc supply_h{$level_text}_high_ua find supply at=$&read_high
  meas dc inp_h{$level_text}_na find inp_current at=$&read_high
  meas dc inn_h{$level_text}_na find inn_current at=$&read_high
  let width_h{$level_text}_mv = 1000 * (up_h$level_text - down_h$level_text)
  let centre_h{$level_text}_mv = 500 * (up_h$level_text + down_h$level_text) - 1000 * $trip0_text
  print width_h{$level_text}_mv centre_h{$level_text}_mv
  let level = level + 1
end

* SUPPLY
let supply_h3_less_h0_high_ua = supply_h3_high_ua - supply_h0_high_ua
let supply_h3_less_h0_low_ua = supply_h3_low_ua - supply_h0_low_ua
print supply_h0_high_ua supply_h0_low_ua supply_h3_less_h0_high_ua supply_h3_less_h0_low_ua
print inp_h0_na inn_h0_na inp_h3_na inn_h3_na
.endc
.end
