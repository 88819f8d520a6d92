* thurcmp model: stage 1 with OUT1 forced over its travel at the final overdrive
.param code=7 vcm_level=0.1 inp_level=0.1
.csparam vdd_level={vdd}

* SUPPLIES AND CODE
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vc0 code0 0 {vdd * (code - 2 * floor(code / 2))}
vc1 code1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vc2 code2 0 {vdd * floor(code / 4)}
vpdi pdi 0 0
vpdib pdib 0 {vdd}
vhold hold 0 0

* STAGES
vinp inp 0 {inp_level}
vinn inn 0 {vcm_level}
xref iref vbench bench_reference
xcore inp inn nref code0 code1 code2 0 0 pdi pdib pbias out1 out2 vdd 0 thurcmp_core
xpdsw pdi pdib hold iref nref pbias out1 out2 vinv inv vdd 0 thurcmp_pdsw
xoutput out2 pbias vinv inv out vdd 0 thurcmp_output
vout1 out1 0 0.3

.control
set num_threads=1
foreach level 0.1 0.35
  set tag = high
  if $level < 0.2
    set tag = low
  end
  let code = 0
  while code < 8
    set code_text = "$&code"
    set name = code{$code_text}_{$tag}
    let trip2 = out1_trip_code{$code_text}
    set trip2_text = "$&trip2"
    let trip = trip_{$name}
    set trip_text = "$&trip"
    foreach edge rise fall
      let rest = out1_{$edge}_start_{$name}
      set rest_text = "$&rest"
      foreach od 0.005 0.01
        let after = $trip_text - $od
        if $rest_text < $trip2_text
          let after = $trip_text + $od
        end
        alterparam code = $code_text
        alterparam vcm_level = $level
        alterparam inp_level = $&after
        reset

        * CURRENT OVER THE TRAVEL
        * The sweep runs upwards on either edge. The travel is the integral of dV / I, so that
        * C_OUT1 times it gives the time.
        let sweep_low = min($rest_text, $trip2_text)
        let sweep_high = max($rest_text, $trip2_text)
        dc vout1 $&sweep_low $&sweep_high 4m
        let toward = i(vout1)
        if $rest_text > $trip2_text
          let toward = -i(vout1)
        end
        let travel = integ(1 / toward)
        let travel_s_per_f = vecmax(travel)
        echo "travel_{$edge}_od{$od}_{$name}_s_per_f = $&travel_s_per_f"
        alter vout1 dc = $trip2_text
        op
        let i1_trip_ua = 1e6 * i(vout1)
        if $rest_text > $trip2_text
          let i1_trip_ua = -1e6 * i(vout1)
        end
        echo "i1_trip_{$edge}_od{$od}_{$name}_ua = $&i1_trip_ua"
      end
      setplot const
    end
    let code = code + 1
  end
end
.endc
.end
