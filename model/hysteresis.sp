* thurcmp model: input trip points of the core at each HYST level, by DC sweeps up and down
.param code=7 vcm_level=0.1 hyst=0
* The loops of the hysteresis leaf need more Newton iterations than the default 100, and a 1 TOhm
* shunt on every node, to find the operating point at the start of some sweeps (ss_cold).
.option itl1=500 itl2=500 rshunt=1e12
.csparam mid={vdd / 2}

* SUPPLIES, CODE AND HYST
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vc0 code0 0 {vdd * (code - 2 * floor(code / 2))}
vc1 code1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vc2 code2 0 {vdd * floor(code / 4)}
vh0 hyst0 0 {vdd * (hyst - 2 * floor(hyst / 2))}
vh1 hyst1 0 {vdd * floor(hyst / 2)}
vpdi pdi 0 0
vpdib pdib 0 {vdd}
vhold hold 0 0

* STAGES AND OUTPUT STAGE
* INP is INN plus the swept offset.
vinn inn 0 {vcm_level}
voffset inp inn 0
xref iref vbench bench_reference
xcore inp inn nref code0 code1 code2 hyst0 hyst1 pdi pdib pbias out1 out2 vdd 0 thurcmp_core
xpdsw pdi pdib hold iref nref pbias out1 out2 vinv inv vdd 0 thurcmp_pdsw
xoutput out2 pbias vinv inv out vdd 0 thurcmp_output

.control
set num_threads=1
save v(out)
foreach level 0.1 0.35
  set tag = high
  if $level < 0.2
    set tag = low
  end
  foreach code 0 7
    set name = code{$code}_{$tag}

    * HYST 0 TRIP
    alterparam code = $code
    alterparam vcm_level = $level
    alterparam hyst = 0
    reset
    dc voffset -6m 6m 0.1m
    meas dc trip0 when v(out)=$&mid rise=1
    echo "hyst_trip0_{$name}_v = $&trip0"
    set trip0_text = "$&trip0"

    * EACH LEVEL
    * Each sweep starts beyond the far trip, in the decision that it must leave, and ends past
    * its own trip. Either trip may lie up to 0.7 of the nominal width (10, 20 or 40 mV) plus
    * 3 mV from the HYST 0 trip, which allows 40% over the half width and a 3 mV shift.
    foreach hyst 1 2 3
      let span = 0.007 * 2 ^ ($hyst - 1) + 3m
      let low = $trip0_text - span
      let high = $trip0_text + span
      set low_text = "$&low"
      set high_text = "$&high"
      alterparam hyst = $hyst
      reset
      dc voffset $low_text $high_text 0.1m
      meas dc up when v(out)=$&mid rise=1
      echo "hyst_up_h{$hyst}_{$name}_v = $&up"
      dc voffset $high_text $low_text -0.1m
      meas dc down when v(out)=$&mid fall=1
      echo "hyst_down_h{$hyst}_{$name}_v = $&down"
    end
    setplot const
  end
end
.endc
.end
