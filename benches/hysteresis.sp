* thurcmp_analog hysteresis: trip points by DC sweeps up and down at each HYST level
.include $ROOT/spice/thurcmp_analog.spice
.include $ROOT/benches/common/bench_parts.sp
.csparam vcm_level={vcm} mid={vdd / 2} vdd_level={vdd}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xref iref vdd bench_reference

* CONTROL PINS
xcode code0 code1 code2 vdd bench_code code={code}
* HYST0 and HYST1 are DC sources, so that each level is set by alter and every analysis starts
* from the solution before it.
vhyst0 hyst0 0 dc 0
vhyst1 hyst1 0 dc 0
vpd pd_s 0 0
xpdbuf pdi pd_s vdd 0 sg13g2_buf_1
xholdbuf hold pd_s vdd 0 sg13g2_buf_1

* INPUTS
* INP is INN plus a swept offset, both through 1 kOhm.
vinn inn_s 0 {vcm}
voffset inp_s inn_s dc 0
rinp inp_s inp 1k
rinn inn_s inn 1k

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
* Each sweep starts beyond the far edge of its band, in the decision that it must then leave:
* 12, 19 and 33 mV from the HYST 0 trip at HYST 1, 2 and 3, about 0.7 of the nominal width and
* 5 mV. HYST 0 takes the span of HYST 3, so that both read the supply and the input currents 1 mV
* inside the same ends, where the decision is certain. Steps of 0.1 mV resolve each fold to
* 0.1 mV.
let level = 0
while level < 4
  set level_text = "$&level"
  let bit0 = vdd_level * (level - 2 * floor(level / 2))
  let bit1 = vdd_level * floor(level / 2)
  alter vhyst0 dc = $&bit0
  alter vhyst1 dc = $&bit1
  let span = 33m
  if level eq 1
    let span = 12m
  end
  if level eq 2
    let span = 19m
  end
  let start_low = $trip0_text - span
  let start_high = $trip0_text + span
  let read_low = start_low + 1m
  let read_high = start_high - 1m
  set low_text = "$&start_low"
  set high_text = "$&start_high"
  set read_low_text = "$&read_low"
  set read_high_text = "$&read_high"
  dc voffset $low_text $high_text 100u
  meas dc up when v(out)=$&mid rise=1
  set up_text = "$&up"
  let supply = -1e6 * i(vdd)
  let inp_current = 1e9 * (v(inp_s) - v(inp)) / 1k
  let inn_current = 1e9 * (v(inn_s) - v(inn)) / 1k
  meas dc supply_low find supply at=$read_low_text
  meas dc supply_high find supply at=$read_high_text
  meas dc inp_high find inp_current at=$read_high_text
  meas dc inn_high find inn_current at=$read_high_text
  set supply_low_text = "$&supply_low"
  set supply_high_text = "$&supply_high"
  set inp_text = "$&inp_high"
  set inn_text = "$&inn_high"
  dc voffset $high_text $low_text -100u
  meas dc down when v(out)=$&mid fall=1
  set down_text = "$&down"
  setplot const
  let width_h{$level_text}_mv = 1000 * ($up_text - $down_text)
  let centre_h{$level_text}_mv = 1000 * (($up_text + $down_text) / 2 - $trip0_text)
  let supply_h{$level_text}_high_ua = $supply_high_text
  let supply_h{$level_text}_low_ua = $supply_low_text
  let inp_h{$level_text}_na = $inp_text
  let inn_h{$level_text}_na = $inn_text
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
