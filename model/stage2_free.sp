* thurcmp model: stage 2 and the output stage with OUT1 forced, OUT2 free
.param code=7 vcm_level=0.225
.csparam mid={vdd / 2} vdd_level={vdd}

* SUPPLIES AND CODE
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vc0 code0 0 {vdd * (code - 2 * floor(code / 2))}
vc1 code1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vc2 code2 0 {vdd * floor(code / 4)}
vpdi pdi 0 0
vpdib pdib 0 {vdd}
vhold hold 0 0
vin in 0 {vcm_level}
vout1 out1 0 0.3

* STAGES, OUTPUT STAGE AND LOAD
xref iref vbench bench_reference
xcore in in nref code0 code1 code2 0 0 pdi pdib pbias out1 out2 vdd 0 thurcmp_core
xpdsw pdi pdib hold iref nref pbias out1 out2 vinv inv vdd 0 thurcmp_pdsw
xoutput out2 pbias vinv inv out vdd 0 thurcmp_output
xload out vbench bench_load

.control
set num_threads=1
let code = 0
while code < 8
  set code_text = "$&code"
  alterparam code = $code_text
  reset

  * STAGE-2 TRIP
  * OUT is at half the supply, so OUT2 sits at the inverter's own trip.
  dc vout1 0 $&vdd_level 10m
  meas dc coarse when v(out)=$&mid
  let low = coarse - 0.01
  let high = coarse + 0.01
  dc vout1 $&low $&high 0.2m
  meas dc trip2 when v(out)=$&mid
  meas dc inverter_trip find v(out2) when v(out)=$&mid
  echo "out1_trip_code{$code_text}_v = $&trip2"
  echo "inverter_trip_code{$code_text}_v = $&inverter_trip"
  set trip2_text = "$&trip2"

  * OUT2 AT REST
  let low = $trip2_text - 0.15
  alter vout1 dc = $&low
  op
  let out2_high = v(out2)
  echo "out2_high_code{$code_text}_v = $&out2_high"
  let high = $trip2_text + 0.15
  alter vout1 dc = $&high
  op
  let out2_low = v(out2)
  echo "out2_low_code{$code_text}_v = $&out2_low"
  setplot const
  let code = code + 1
end
.endc
.end
