* thurcmp model: output inverter and buffer into the bench load, OUT2 driven by a ramp
.param code=7 fall_time=1n rise_time=1n window=30n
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
vin in 0 0.225

* BIAS FROM THE CORE, OUTPUT STAGE ON ITS OWN OUT2
* OUT2 falls for a rising OUT and rises one window later, each over the time of a full swing at
* the slope that stage 2 gives with OUT1 100 mV past its trip.
xref iref vbench bench_reference
xcore in in nref code0 code1 code2 0 0 pdi pdib pbias out1 out2_core vdd 0 thurcmp_core
xpdsw pdi pdib hold iref nref pbias out1 out2 vinv inv vdd 0 thurcmp_pdsw
xoutput out2 pbias vinv inv out vdd 0 thurcmp_output
xload out vbench bench_load
vout2 out2 0 pwl(0 {vdd} 5n {vdd} {5n + fall_time} 0 {5n + window} 0 {5n + window + rise_time} {vdd})

.control
set num_threads=1
let code = 0
while code < 8
  set code_text = "$&code"
  let inverter_trip = inverter_trip_code{$code_text}
  set inverter_text = "$&inverter_trip"
  let fall_time = out2_fall_time_code{$code_text}
  let rise_time = out2_rise_time_code{$code_text}
  let window = max(fall_time, rise_time) + 8n
  let stop = 5n + 2 * window
  * A step of a 250th of the window gave the output delays of a 1000th within 8 ps at ss_cold,
  * in a third of the time.
  let max_step = window / 250
  set fall_text = "$&fall_time"
  set rise_text = "$&rise_time"
  set window_text = "$&window"
  set stop_text = "$&stop"
  set max_step_text = "$&max_step"
  alterparam code = $code_text
  alterparam fall_time = $fall_text
  alterparam rise_time = $rise_text
  alterparam window = $window_text
  reset
  tran $max_step_text $stop_text
  meas tran out2_down when v(out2)=$inverter_text fall=1
  meas tran out_up when v(out)=$&mid rise=1
  meas tran out2_up when v(out2)=$inverter_text rise=1
  meas tran out_down when v(out)=$&mid fall=1
  let t_out_rise_ns = 1e9 * (out_up - out2_down)
  let t_out_fall_ns = 1e9 * (out_down - out2_up)
  echo "t_out_rise_code{$code_text}_ns = $&t_out_rise_ns"
  echo "t_out_fall_code{$code_text}_ns = $&t_out_fall_ns"
  setplot const
  let code = code + 1
end
.endc
.end
