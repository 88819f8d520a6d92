* thurcmp model: bias current and supply current of the analog path at each code
.param code=7 vcm_level=0.225 side=1
.csparam vdd_level={vdd}

* SUPPLIES AND CODE
vdd vdd 0 {vdd}
vbias vbias 0 {vdd}
vbench vbench 0 {vdd}
vc0 code0 0 {vdd * (code - 2 * floor(code / 2))}
vc1 code1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vc2 code2 0 {vdd * floor(code / 4)}
vpdi pdi 0 0
vpdib pdib 0 {vdd}
vhold hold 0 0

* BIAS BLOCK ALONE
* Both stages are switched off by their own PDI while the bias stays on, so the core's supply
* carries the PBIAS diode alone.
vpdi_off pdi_off 0 {vdd}
xref_bias nref_bias vbench bench_reference
xcore_bias in_bias in_bias nref_bias code0 code1 code2 0 0 pdi_off pdib pbias_bias out1_bias out2_bias vbias 0 thurcmp_core
vin_bias in_bias 0 {vcm_level}

* ANALOG PATH
vinp inp 0 {vcm_level + side * 0.05}
vinn inn 0 {vcm_level}
xref iref_source vbench bench_reference
viref iref_source iref 0
xcore inp inn nref code0 code1 code2 0 0 pdi pdib pbias out1 out2 vdd 0 thurcmp_core
xpdsw pdi pdib hold iref nref pbias out1 out2 vinv inv vdd 0 thurcmp_pdsw
xoutput out2 pbias vinv inv out vdd 0 thurcmp_output

.control
set num_threads=1
let code = 0
while code < 8
  set code_text = "$&code"
  alterparam code = $code_text
  alterparam side = 1
  reset
  op
  let ib_ua = -1e6 * i(vbias)
  let pbias_v = v(pbias_bias)
  let idd_high_ua = 1e6 * (-i(vdd) + i(viref))
  echo "ib_code{$code_text}_ua = $&ib_ua"
  echo "pbias_code{$code_text}_v = $&pbias_v"
  set idd_high_text = "$&idd_high_ua"
  alterparam side = -1
  reset
  op
  let idd_low_ua = 1e6 * (-i(vdd) + i(viref))
  let idd_ua = max($idd_high_text, idd_low_ua)
  echo "idd_code{$code_text}_ua = $&idd_ua"
  setplot const
  let code = code + 1
end

* POWER-DOWN
alter vpdi dc = $&vdd_level
alter vpdib dc = 0
op
let idd_pd_ua = 1e6 * (-i(vdd) + i(viref))
echo "idd_pd_ua = $&idd_pd_ua"
.endc
.end
