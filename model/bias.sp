* thurcmp model: bias current and supply current of the analog path at each code
.param vcm_level=0.225
* The points where the decision or the power-down changes need more Newton iterations than the
* DC sweep's default.
.option itl1=500 itl2=500

* SUPPLIES, CODE AND POWER-DOWN
* One DC sweep of STEP visits every code with INP high (7 down to 0), then every code with INP
* low (0 up to 7), then ramps PDI up over 8 points, so each point starts from the one before.
vdd vdd 0 {vdd}
vbias vbias 0 {vdd}
vbench vbench 0 {vdd}
vstep step 0 0
bcode code 0 v = v(step) < 7.5 ? 7 - floor(v(step) + 0.5) : min(floor(v(step) + 0.5) - 8, 7)
bc0 code0 0 v = {vdd} * (v(code) - 2 * floor(v(code) / 2))
bc1 code1 0 v = {vdd} * (floor(v(code) / 2) - 2 * floor(v(code) / 4))
bc2 code2 0 v = {vdd} * floor(v(code) / 4)
bpdi pdi 0 v = {vdd} * min(max(v(step) - 15, 0) / 8, 1)
bpdib pdib 0 v = {vdd} - v(pdi)
vhold hold 0 0

* BIAS BLOCK ALONE
* Both stages are switched off by their own PDI while the bias stays on, so the core's supply
* carries the PBIAS diode alone. OUT1 and OUT2 are held because a floating OUT2 leaves DEC
* floating, and the inverter on DEC in the hysteresis leaf then draws a current set only by
* where the solver stops (2.4 uA of 3.2 uA at code 0, ss_cold). Its own PDIB stays high in the
* power-down, because the sweep stopped at the gate of its reference when it went down as well.
vpdi_off pdi_off 0 {vdd}
vpdib_on pdib_on 0 {vdd}
xref_bias nref_bias vbench bench_reference
xcore_bias in_bias in_bias nref_bias code0 code1 code2 0 0 pdi_off pdib_on pbias_bias out1_bias
+ out2_bias vbias 0 thurcmp_core
vin_bias in_bias 0 {vcm_level}
vout1_bias out1_bias 0 0
vout2_bias out2_bias 0 {vdd}

* ANALOG PATH
vinn inn 0 {vcm_level}
bside inp inn v = v(step) < 7.5 ? 0.05 : -0.05
xref iref_source vbench bench_reference
viref iref_source iref 0
xcore inp inn nref code0 code1 code2 0 0 pdi pdib pbias out1 out2 vdd 0 thurcmp_core
xpdsw pdi pdib hold iref nref pbias out1 out2 vinv inv vdd 0 thurcmp_pdsw
xoutput out2 pbias vinv inv out vdd 0 thurcmp_output

.control
set num_threads=1
dc vstep 0 23 1
let ib_ua = -1e6 * i(vbias)
let pbias_v = v(pbias_bias)
let idd_ua = 1e6 * (-i(vdd) + i(viref))

* EACH CODE
let code = 0
while code < 8
  let high = 7 - code
  let low = 8 + code
  let ib = ib_ua[high]
  let pbias = pbias_v[high]
  let idd = max(idd_ua[high], idd_ua[low])
  echo "ib_code{$&code}_ua = $&ib"
  echo "pbias_code{$&code}_v = $&pbias"
  echo "idd_code{$&code}_ua = $&idd"
  let code = code + 1
end

* POWER-DOWN
let idd_pd = idd_ua[23]
echo "idd_pd_ua = $&idd_pd"
.endc
.end
