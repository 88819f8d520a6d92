* thurcmp_analog hysteresis: trip points by DC sweeps up and down at each HYST level
.include $ROOT/spice/thurcmp_analog.spice
.include $ROOT/benches/common/bench_parts.sp
.param level=0 offset=0
.csparam vcm_level={vcm} mid={vdd / 2}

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
* INP is INN plus a swept offset, both through 1 kOhm.
vinn inn_s 0 {vcm}
voffset inp_s inn_s {offset}
rinp inp_s inp 1k
rinn inn_s inn 1k

* DEVICE AND LOAD
xdut inp inn iref code0 code1 code2 hyst0 hyst1 pdi pdi hold out 0 vddc vdd 0 thurcmp_analog
xload out vdd bench_load

.control
set num_threads=1
save v(out) i(vdd) v(inp) v(inn) v(inp_s) v(inn_s)

* HYST 0 TRIP
* A coarse sweep finds the trip, a fine one resolves it to 20 uV.
alterparam level = 0
alterparam offset = 0
reset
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

* SUPPLY
* At HYST 0 and 3, 50 mV to either side of the HYST 0 trip, where the decision is certain.
let level = 0
while level < 4
  set level_text = "$&level"
  let high_side = $trip0_text + 0.05
  let low_side = $trip0_text - 0.05
  set high_text = "$&high_side"
  set low_text = "$&low_side"
  alterparam level = $level_text
  alterparam offset = $high_text
  reset
  op
  let supply = -1e6 * i(vdd)
  set high_supply = "$&supply"
  let inp_current = 1e9 * (v(inp_s) - v(inp)) / 1k
  let inn_current = 1e9 * (v(inn_s) - v(inn)) / 1k
  set inp_text = "$&inp_current"
  set inn_text = "$&inn_current"
  alterparam offset = $low_text
  reset
  op
  let supply = -1e6 * i(vdd)
  set low_supply = "$&supply"
  setplot const
  let supply_h{$level_text}_high_ua = $high_supply
  let supply_h{$level_text}_low_ua = $low_supply
  let inp_h{$level_text}_na = $inp_text
  let inn_h{$level_text}_na = $inn_text
  let level = level + 3
end
let supply_h3_less_h0_high_ua = supply_h3_high_ua - supply_h0_high_ua
let supply_h3_less_h0_low_ua = supply_h3_low_ua - supply_h0_low_ua
print supply_h0_high_ua supply_h0_low_ua supply_h3_less_h0_high_ua supply_h3_less_h0_low_ua
print inp_h0_na inn_h0_na inp_h3_na inn_h3_na

* EACH LEVEL
* The sweep up starts 40 mV below the HYST 0 trip and the sweep down 40 mV above it, so each
* starts in the decision that it must then leave. Steps of 0.1 mV resolve each fold to 0.1 mV.
let level = 0
while level < 4
  set level_text = "$&level"
  let start_low = $trip0_text - 0.04
  let start_high = $trip0_text + 0.04
  set low_text = "$&start_low"
  set high_text = "$&start_high"
  alterparam level = $level_text
  alterparam offset = 0
  reset
  dc voffset $low_text $high_text 100u
  meas dc up when v(out)=$&mid rise=1
  set up_text = "$&up"
  dc voffset $high_text $low_text -100u
  meas dc down when v(out)=$&mid fall=1
  set down_text = "$&down"
  setplot const
  let width_h{$level_text}_mv = 1000 * ($up_text - $down_text)
  let centre_h{$level_text}_mv = 1000 * (($up_text + $down_text) / 2 - $trip0_text)
  print width_h{$level_text}_mv centre_h{$level_text}_mv
  let level = level + 1
end
.endc
.end
