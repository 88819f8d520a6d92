* thurcmp model: stage 1 with OUT1 free, input trip, OUT1 at rest and stage-1 gain
.param code=7 vcm_level=0.1 inp_level=0.1 start=0 end=0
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
* INP steps 100 mV in 100 ps at 1 ns, through 1 kOhm as in the delay testbench.
vinp_s inp_source 0 dc {inp_level} pwl(0 {start} 1n {start} 1.1n {end})
rinp inp_source inp 1k
vinn inn_source 0 {vcm_level}
rinn inn_source inn 1k
xref iref vbench bench_reference
xcore inp inn nref code0 code1 code2 0 0 pdi pdib pbias out1 out2 vdd 0 thurcmp_core
xpdsw pdi pdib hold iref nref pbias out1 out2 vinv inv vdd 0 thurcmp_pdsw
xoutput out2 pbias vinv inv out vdd 0 thurcmp_output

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
    alterparam code = $code_text
    alterparam vcm_level = $level
    reset
    let trip2 = out1_trip_code{$code_text}
    set trip2_text = "$&trip2"
    set name = code{$code_text}_{$tag}

    * INPUT TRIP
    * The input at which OUT1 reaches the stage-2 trip
    let low = $level - 0.15
    let high = $level + 0.15
    dc vinp_s $&low $&high 5m
    meas dc coarse when v(out1)=$trip2_text
    let low = coarse - 0.003
    let high = coarse + 0.003
    dc vinp_s $&low $&high 0.05m
    meas dc trip when v(out1)=$trip2_text
    echo "trip_{$name}_v = $&trip"
    set trip_text = "$&trip"

    * OUT1 AT REST AND AT THE OVERDRIVE
    * The step starts 90 mV on the far side of the trip.
    foreach offset -0.09 0.09 -0.01 0.01 -0.005 0.005
      let level = $trip_text + $offset
      alter vinp_s dc = $&level
      op
      let out1_level = v(out1)
      echo "out1_at{$offset}_{$name}_v = $&out1_level"
    end

    * OUT1 TRAVEL AFTER THE STEP
    * Time from the middle of the step to OUT1 at the stage-2 trip, for the effective C_OUT1.
    let stop = 7n + (7 - code) * 5n
    let max_step = 10p * (8 - code)
    set stop_text = "$&stop"
    set max_step_text = "$&max_step"
    foreach sign 1 -1
      set edge = fall
      if $sign > 0
        set edge = rise
      end
      let start = $trip_text - $sign * 0.09
      let end = $trip_text + $sign * 0.01
      alterparam code = $code_text
      alterparam vcm_level = $level
      alterparam inp_level = $&start
      alterparam start = $&start
      alterparam end = $&end
      reset
      tran $max_step_text $stop_text
      meas tran crossing when v(out1)=$trip2_text cross=1 td=1.05n
      let t1_ns = 1e9 * (crossing - 1.05n)
      echo "t1_{$edge}_{$name}_ns = $&t1_ns"
    end
    setplot const
    let code = code + 1
  end
end
.endc
.end
