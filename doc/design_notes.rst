Design notes
============

These notes keep what went wrong on the way to the first whole circuit, with
cause and fix, and the records that the design review asked for. Every figure
names the run that made it. Figures from operating-point and DC decks run
once while sizing are marked "one-off"; those decks are not kept in the
repository. "Schematic" means the xschem netlists of the leaf
cells with the kit's cparasitic wire loads; nothing here comes from an
extracted layout or from the model yet.

Design failures
---------------

Pair in triode at the low end of the common mode
  The first stage-1 load was 3u/1.5u. At tt, code 7 and vcm = 0.1 V its
  gate-source voltage was 0.53 V, which left the pair 85 mV of drain-source
  voltage. The pair ran in triode and stage 1 had a gain of 1.4 (operating
  point of thurcmp_analog at tt, one-off). We widened the load to 12u/1u, which lowers
  its VGS to about 0.33 V, and tied the pair's bulk to its common source.
  Stage 1 now has a gain of 9 to 25 over the corners.

Systematic offset of -22 mV
  With the wide load, OUT1 balances at about 0.33 V, but the first stage-2
  NMOS (1u/0.5u, later 2u/0.5u) only tripped near 0.49 V. The comparator
  therefore tripped 22 mV off (delay bench, trip_mv, tt). The stage-2 NMOS
  is now 8u/0.25u. Its short channel keeps the OUT1 load small, and its
  width puts its trip at the balance level. In the final signoff run the
  delay bench reports trip_mv between -1.7 and +3.8 mV at all four corners.

Code-7 delay of 6.3 ns at ss_hot
  With a 4 Ib tail and a 40u/0.5u pair, the delay bench gave 6.32 ns at
  ss_hot, code 7, vcm = 0.1 V. OUT1 took 4.4 ns to reach the stage-2 trip, so
  OUT1 carried about 64 fF. A wider pair was slower (6.85 ns at 60u), so the
  pair's drain was a large part of that load. We moved to a 30u/0.3u pair
  (less drain capacitance, higher VSG that also helps the pair's headroom
  at vcm = 0.1 V), a 5 Ib tail (the plan had 4 Ib) and the 8u/0.25u stage-2
  NMOS. The schematic now gives 4.98 and 5.39 ns at ss_hot (vcm = 0.1 and
  0.35 V). The current budget at code 7 allows the extra tail current
  (120 uA at tt, against 150 uA).

Power-down leakage of 1.95 uA at ff_hot
  The first pdcurrent run at ff_hot gave 1945 nA. A one-off operating-point
  split showed 567 nA in the analog path and 1353 nA in the sequencer. Of the
  analog part, 415 nA went through the stage-2 NMOS, which had VDD across it
  from the OUT2 clamp and nothing in series. A 4u/0.13u foot switch under
  that NMOS, gated by PDIB, stacks two off devices and brings the analog
  path to 163 nA. The sequencer got a switched core behind a stacked PMOS
  header (see below).

Code-0 supply current of 12.7 uA at tt
  The first current run at code 0 gave 12.69 uA against 12 uA. The bias legs
  ran 14% above the reference (1.15 uA per unit against 1.01 uA in the NREF
  diode), because the legs see about 0.8 V of drain-source voltage and the
  diode only its gate-source voltage. The sequencer draws 1.53 uA awake
  with the clock running. We trimmed the base leg to 0.8u/2u, so I is close
  to 1 uA at the leg's own drain voltage.

Sequencer leakage of 1353 nA at ff_hot
  The first sequencer, 41 kit cells on VDD, leaked 1353 nA in power-down at
  ff_hot on its own (7 to 14 nA at tt). Its core (CODE_Q, the counter and
  READY, 30 cells) now sits on VDDC behind two stacked 4u/0.13u PMOS devices
  that PD turns off, with a 20u/4u NMOS gate capacitor on VDDC. The clock
  gate, the OR that parks CLK, both synchroniser flops and the gates that
  force the outputs safe (13 cells) stay on VDD. A header on its own loses
  the reset, because the core powers up as its only reset goes away.
  The core is therefore held in reset by the second synchroniser flop, which
  samples on the falling edge of the gated clock, and every output is forced
  safe until that flop releases. READY still rises exactly 2 + WAKE_CYCLES
  edges after a PD launched from a register. The sequencer alone now leaks
  351 nA at ff_hot with CLK low and 355 nA with CLK running (one-off
  transient of the sequencer), and the whole macro 540 nA (pdcurrent bench,
  ff_hot, final signoff run). VDDC dips up to 119 mV on clock
  edges at tt.

Operating point lost at ss_cold
  The first full signoff run could not find the operating point of the
  whole circuit at ss_cold in the wake and function benches. Gmin and source
  stepping both failed. In power-down the sequencer core supply VDDC hangs
  behind its off header, and at -40 C nothing but sub-femtoampere leakage
  defines it. A 1 TOhm shunt on every node (ngspice option rshunt) settles
  the operating point. It adds well under 1 nA to the measured currents.

Configuration: the sequencer cells were not found
  The sequencer was first given to signoff as an included gate netlist.
  signoff includes such a netlist as it is, so the kit cells it uses were
  missing, and at the corners other than tt it looked for a schematic of
  the sequencer parts that did not exist. Those rows did not run. The two
  parts are now given as schematics, from which signoff adds the kit cells
  they use, and every corner runs.

Testbench: the reference was not connected
  The first wake run left IREF floating, because the bench reference drove
  a node of another name. The bias never came up and OUT stayed low after
  READY, which post_wake reported as a missing decision. The wake and
  function benches now drive IREF from the bench reference.

Testbench: a wrong expected decision
  The first function run at tt counted one error out of 27 decisions. At
  3490 ns OUT was high, as the input asked, but the bench's valid-window
  source ramped from 1 to 0 between 2700 and 3600 ns instead of stepping at
  3600 ns, so the expected decision read low. The PWL now holds 1 until
  3600 ns.

Testbench: the trip point was lost on reset
  The first delay bench set the trip source with alter and then ran reset
  before each transient. Reset restored the source, so the steps started
  from the common mode instead of the trip point and the falling edge never
  crossed it. The trip level is now a parameter that alterparam changes.

Missed stretch row
  The 5 mV stretch row (4 ns at code 7) is missed: 7.52 ns at ss_hot and
  vcm = 0.35 V on the schematic, final signoff run. The sizing steps above
  aimed at the 10 mV binding row. At ss_hot and vcm = 0.1 V they moved the
  5 mV figure from 8.52 ns (first sizing) to 6.53 ns. No attempt has been
  made at the stretch row on its own yet.

Records
-------

Current at the trip point
  One DC run of thurcmp_analog at tt with INP swept through the trip
  (vcm = 0.225 V), VDD pin and reference together, sequencer not included:
  12.7 uA at the trip at code 0 (15.1 uA peak) and 126 uA at code 7
  (128.8 uA peak). The limited pull-up of the output inverter keeps the
  crowbar current close to one PBIAS unit.

Wake-up count at code 7
  WAKE_CYCLES is 6 at code 7, so READY rises on the eighth CLK edge after a
  PD launched from a register. In the wake bench at tt, READY rose 159.6 ns
  after a release 1 ns after a rising edge, and 149.6 ns after a release
  1 ns after a falling edge. With the input stepping at READY, OUT rose
  4.4 ns later, which is the settled delay at this common mode, so the bias
  has settled within the count at tt. The first correct decision came at
  most 163.9 ns after the release, with no glitch. The signoff runs give
  165.2 ns at ss_hot, 164.6 ns at ss_cold and 163.4 ns at ff_hot, all
  without a glitch. The other codes' counts are still the provisional
  table (30, 20, 14, 11, 9, 8, 7 at codes 0 to 6).

Offset
  make mc at tt, 40 samples: sigma 1.42 to 1.57 mV over codes 0 and 7 and
  both ends of the common mode (schematic mismatch). The mean is about
  +2 mV, from the systematic offset of the stage-2 trip.

Headroom at the trip point, code 7
  From make headroom (operating point at the trip, schematic). The
  saturation voltage is the model's vdss. The budget is 4 UT + 50 mV for the
  pair at vcm = 0.1 V hot, and 100 mV over saturation for the tail at
  vcm = 0.35 V and ss_cold.

  ========  ========================  ========================  ========================
  corner    tail VSD / vdss, 0.35 V   pair VSD / vdss, 0.1 V    load VDS / vdss
  ========  ========================  ========================  ========================
  tt        386 / 202 mV              190 / 144 mV              364 / 160 mV
  ss_cold   197 / 164 mV              171 / 115 mV              452 / 124 mV
  ss_hot    282 / 240 mV              184 / 174 mV              350 / 204 mV
  ff_hot    613 / 249 mV              191 / 181 mV              257 / 216 mV
  ========  ========================  ========================  ========================

  The tail keeps only 33 mV over saturation at ss_cold, short of the 100 mV
  budget. The pair's drain-source voltage at ss_hot (184 mV) is at the
  budget of 186 mV. The delay rows still pass at both ends of the common
  mode, and the wider tail units that would give the tail more margin cost
  capacitance at the pair's common source.
