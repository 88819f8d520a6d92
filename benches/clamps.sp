* thurcmp OUT1 against the input: stage-1 gain, OUT1 bounds and clamp currents at the trip
* Names end in low (vcm = 0.1 V) or high (vcm = 0.35 V). Currents in uA, the gain in V/V.
.include $ROOT/spice/thurcmp_analog.spice
.include $ROOT/benches/common/bench_parts.sp
.param vcm_level=0.1
.csparam mid={vdd / 2}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xref iref vdd bench_reference

* CONTROL PINS
xcode code0 code1 code2 vdd bench_code code={code}
vpd pd_source 0 0
xpdbuf pdi pd_source vdd 0 sg13g2_buf_1
xholdbuf hold pd_source vdd 0 sg13g2_buf_1

* INPUTS
vinp inp 0 {vcm_level}
vinn inn 0 {vcm_level}

* DEVICE AND LOAD
xdut inp inn iref code0 code1 code2 0 0 pdi pdi hold out 0 vddc vdd 0 thurcmp_analog
xload out vdd bench_load

.control
set num_threads=1
foreach level 0.1 0.35
  alterparam vcm_level = $level
  reset
  set tag = high
  if $level < 0.2
    set tag = low
  end

  * OUT1 OVER THE INPUT
  let low = $level - 0.1
  let high = $level + 0.1
  dc vinp $&low $&high 0.25m
  meas dc trip when v(out)=$&mid
  let below = trip - 0.09
  let above = trip + 0.09
  meas dc out1_min_{$tag} find v(xdut.out1) at=$&below
  meas dc out1_max_{$tag} find v(xdut.out1) at=$&above
  let slope = deriv(v(xdut.out1))
  meas dc gain1_{$tag} find slope at=$&trip
  meas dc out1_trip_{$tag} find v(xdut.out1) at=$&trip
  print out1_trip_{$tag} out1_min_{$tag} out1_max_{$tag} gain1_{$tag}

  * CLAMP CURRENTS AT THE TRIP
  set trip_text = "$&trip"
  alter vinp dc = $trip_text
  op
  let iclamp_low_{$tag} = 1e6 * @n.xdut.xcore.xstage1.xmcl.nsg13_lv_nmos[ids]
  let iclamp_high_{$tag} = 1e6 * @n.xdut.xcore.xstage1.xmch.nsg13_lv_pmos[ids]
  let itail_{$tag} = 1e6 * (@n.xdut.xcore.xstage1.xmp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xstage1.xmn.nsg13_lv_pmos[ids])
  print iclamp_low_{$tag} iclamp_high_{$tag} itail_{$tag}
end
.endc
.end
