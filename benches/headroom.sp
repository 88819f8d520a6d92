* thurcmp headroom of tail, pair and load at the trip point, both ends of the common mode
* Names end in low (vcm = 0.1 V) or high (vcm = 0.35 V). The saturation voltages are the model's vdss.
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
  let low = $level - 0.05
  let high = $level + 0.05
  dc vinp $&low $&high 0.2m
  meas dc trip when v(out)=$&mid
  set trip_text = "$&trip"
  alter vinp dc = $trip_text
  op
  let level_value = $level
  set tag = high
  if level_value < 0.2
    set tag = low
  end
  let tail_vsd_{$tag} = v(xdut.xcore.xstage1.ns) - v(xdut.xcore.xstage1.tail)
  let tail_vdsat_{$tag} = @n.xdut.xcore.xstage1.xmt1.nsg13_lv_pmos[vdss]
  let pair_vsd_{$tag} = v(xdut.xcore.xstage1.tail) - v(xdut.out1)
  let pair_vdsat_{$tag} = @n.xdut.xcore.xstage1.xmn.nsg13_lv_pmos[vdss]
  let load_vds_{$tag} = v(xdut.out1)
  let load_vdsat_{$tag} = @n.xdut.xcore.xstage1.xmlo.nsg13_lv_nmos[vdss]
  print tail_vsd_{$tag} tail_vdsat_{$tag} pair_vsd_{$tag} pair_vdsat_{$tag} load_vds_{$tag} load_vdsat_{$tag}
end
.endc
.end
