* thurcmp model: stage 2 and the output stage with OUT1 and OUT2 forced
.param code=7 vcm_level=0.225 out2_start=0 out2_end=0 ramp=1n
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

* STAGES, OUTPUT STAGE AND LOAD, OUT2 FORCED
xref iref vbench bench_reference
xcore in in nref code0 code1 code2 0 0 pdi pdib pbias out1 out2 vdd 0 thurcmp_core
xpdsw pdi pdib hold iref nref pbias out1 out2 vinv inv vdd 0 thurcmp_pdsw
xoutput out2 pbias vinv inv out vdd 0 thurcmp_output
xload out vbench bench_load
vout2 out2 0 dc 0.3 pwl(0 {out2_start} 0.2n {out2_start} {0.2n + ramp} {out2_end})

.control
set num_threads=1
let code = 0
while code < 8
  set code_text = "$&code"
  alterparam code = $code_text
  reset

  let trip2 = out1_trip_code{$code_text}
  let inverter_trip = inverter_trip_code{$code_text}
  let out2_high = out2_high_code{$code_text}
  let out2_low = out2_low_code{$code_text}
  set trip2_text = "$&trip2"
  set inverter_text = "$&inverter_trip"
  set out2_high_text = "$&out2_high"
  set out2_low_text = "$&out2_low"

  * STAGE-2 CURRENT
  * The current that moves OUT2, with OUT1 past the trip by 10 to 250 mV and OUT2 in the middle
  * of its travel. The model's gm2 is the slope of this table, piece by piece.
  let level = ($out2_high_text + $inverter_text) / 2
  alter vout2 dc = $&level
  let low = $trip2_text
  let high = $trip2_text + 0.26
  dc vout1 $&low $&high 5m
  let net = -1e6 * i(vout2)
  foreach offset 0.01 0.02 0.03 0.04 0.05 0.06 0.08 0.1 0.12 0.14 0.17 0.2 0.25
    let at = $trip2_text + $offset
    meas dc net_rise find net at=$&at
    echo "i2_rise_code{$code_text}_at{$offset}_ua = $&net_rise"
  end
  let level = ($out2_low_text + $inverter_text) / 2
  alter vout2 dc = $&level
  let low = $trip2_text - 0.26
  let high = $trip2_text
  dc vout1 $&low $&high 5m
  let net = 1e6 * i(vout2)
  foreach offset 0.01 0.02 0.03 0.04 0.05 0.06 0.08 0.1 0.12 0.14 0.17 0.2 0.25
    let at = $trip2_text - $offset
    meas dc net_fall find net at=$&at
    echo "i2_fall_code{$code_text}_at{$offset}_ua = $&net_fall"
  end

  * LOAD CURRENT
  * OUT1 at 0 V turns the stage-2 NMOS off, so OUT2 at the inverter's trip takes the load alone.
  alter vout2 dc = $inverter_text
  alter vout1 dc = 0
  op
  let i2_ua = 1e6 * i(vout2)
  echo "i2_code{$code_text}_ua = $&i2_ua"
  set i2_text = "$&i2_ua"

  * OUT2 CAPACITANCE
  * Charge over swing, with OUT1 at the stage-2 trip: the source ramps OUT2 from rest to the
  * inverter's trip in about the time that the load current would take over 50 fF, and the
  * static current of a sweep over the same levels is taken off the charge it delivers.
  foreach direction 1 -1
    set name = fall
    set start_text = $out2_low_text
    if $direction > 0
      set name = rise
      set start_text = $out2_high_text
    end
    alter vout1 dc = $trip2_text
    let low = min($start_text, $inverter_text)
    let high = max($start_text, $inverter_text)
    dc vout2 $&low $&high 5m
    let static = mean(i(vout2))
    set static_text = "$&static"
    let ramp_time = 50f * abs($inverter_text - $start_text) / ($i2_text * 1e-6)
    let stop = 0.3n + ramp_time
    let ramp_end = 0.2n + ramp_time
    let max_step = ramp_time / 50
    set ramp_text = "$&ramp_time"
    set stop_text = "$&stop"
    set ramp_end_text = "$&ramp_end"
    set max_step_text = "$&max_step"
    alterparam out2_start = $start_text
    alterparam out2_end = $inverter_text
    alterparam ramp = $ramp_text
    reset
    alter vout1 dc = $trip2_text
    tran $max_step_text $stop_text
    meas tran charge integ i(vout2) from=0.2n to=$ramp_end_text
    let c_out2_ff = 1e15 * ($static_text * $ramp_text - charge) / ($inverter_text - $start_text)
    echo "c_out2_{$name}_code{$code_text}_ff = $&c_out2_ff"
  end
  setplot const
  let code = code + 1
end
.endc
.end
