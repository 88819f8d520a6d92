Design notes
============

These notes keep what went wrong on the way to the whole circuit, with cause
and fix, and the records that the design review asked for. Every figure names
the run that made it. Figures from operating-point, DC and delay decks run
in a scratch folder while sizing are marked "one-off"; those decks are not
kept in the repository. "Schematic" means the xschem netlists of the leaf
cells (with the kit's cparasitic wire loads until the core was drawn);
"extracted" means the core from its layout through signoff's extraction, and
since the analog path was drawn as one macro, the whole analog path.
Figures from the real-number model say so.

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
  defines it. A minimum NMOS from VDDC to VSS, switched by PD, now holds
  VDDC low in power-down. That alone did not bring the operating point
  back: with VDDC at 0 V every device of the core sits at zero bias, and
  at ss_cold no core node has a conductance that the DC solver can use.
  The wake, function and pdcurrent benches therefore find their operating
  point awake with CLK low and raise PD at 1 ns, so that the powered-down
  state comes from the transient. The global 1 TOhm shunt (ngspice option
  rshunt) is gone. VDDC reaches 90% of VDD 5.6 ns after the release at
  ss_cold, code 7 (wake bench, schematic), before the core is released.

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

Missed stretch row, three attempts
  The 5 mV stretch row (4 ns at code 7) is missed. The first circuit gave
  7.52 ns at ss_hot and vcm = 0.35 V (final signoff run of the first
  circuit). Three attempts were made at it, each at ss_hot, code 7,
  vcm = 0.35 V on the schematic:

  1. The OUT1 clamps as built: 5.46 ns (signoff sim delay at ss_hot).
  2. dI raised from 2 to 2.4 uA (code-leg units 1.2u/2u), which scales
     the code-7 current by about 1.18 to an estimated 142 uA at tt:
     4.82 ns (one-off delay deck). Not kept, because it leaves the code-7
     supply row 5% of margin.
  3. A low clamp four times stronger (20u/0.13u, replica mirror 2u/1u):
     5.11 ns, but the trip moved to -8.7 mV (one-off delay deck). Not kept.

  At 5 mV the stage-1 current near the trip is about gm1 x 5 mV, 1.5 uA at
  ss_hot, into about 90 fF on OUT1, and stage 2 then sees a slow ramp.
  Reaching 4 ns needs about 1.6 times the bias current, which the 150 uA
  code-7 supply limit does not allow. The row stays listed as missed with
  5.46 ns.

OUT1 travelled rail to rail
  In the first circuit OUT1 rested at 0.036 V and at up to 0.81 V, and at
  ss_hot, code 7, vcm = 0.35 V it took 3.56 ns of the 5.39 ns delay to reach
  the stage-2 trip (delay bench, final signoff run of the first circuit).
  Stage 1 now has two clamps. A 10u/0.13u NMOS from the tail node sources
  current into OUT1 when OUT1 falls below the trip, and a 20u/0.3u PMOS sinks
  OUT1 to VSS when it rises above it. Their gates come from replicas that run
  from 1/16 of a PBIAS unit each, behind the tail switch. X is a diode copy of
  the stage-2 NMOS at its trip density, GL sits one clamp VGS above it, and a
  follower copy of that stack sets GH one PMOS VSG below X. Off copies of both
  clamps sit on the diode side, and GL and GH are pulled low in power-down.
  The clamps carry 0.03 to 0.29 uA at the trip and the full imbalance at
  their bounds, and they help charge OUT1 back towards the trip when the input
  steps. With the 10 mV step the code-7 delay at ss_hot is now 4.02 and
  4.20 ns (vcm = 0.1 and 0.35 V) on the schematic.

First clamps: trip moved by -10 mV
  The first replica used a 0.5u/0.25u copy of the stage-2 NMOS. Its narrow
  width put X 55 mV above the real trip, so the low clamp carried 4.4 uA at
  the trip and the comparator tripped 10 mV low (one-off delay deck, ss_hot).
  The replica diode is now 1.25u/0.25u and the replica mirror 0.5u/1u, which
  brings both clamp currents under 0.3 uA.

High clamp gate on the ground floor
  The PMOS clamp needs its gate about one VSG below the trip, which is close
  to ground at every corner. GH settles at 7 to 21 mV (one-off delay deck),
  with the replica sink in triode, so the high clamp is weaker than the low
  one and the falling edge stays the slower one. A 0.3u channel gives the
  clamp a lower threshold than 0.13u and cut the ss_hot falling edge from
  4.58 to 4.20 ns (one-off delay decks). A conducting clamp on the diode side,
  tried to speed up the recovery of the mirror gate, changed the falling edge
  by only 0.06 ns and was dropped for the off dummy of the plan.

Schematic: xschem exit code 10 without a netlist error
  The first label-style bias schematic netlisted correctly but xschem exited
  with code 10, because its NREF port pin was an iopin where the symbol
  declares an input, and the core schematic because xschem did not search
  cells/ for the leaf symbols. The pin now matches the symbol, and the
  Makefile adds cells/ to xschem's library path.

Layout: neighbouring gates joined by the generator
  In the first extraction the three code switches had one gate net, and so
  had Mdl and Mcl, and Mdh and Mch (signoff extract of thurcmp_core). The
  kit's MOS generator joins a device's gate contacts with a metal strap from
  its first to its last stripe, so two devices that share a stripe, with
  their gates on the same side, got one strap. The generator now draws each
  gate contact on its own, and the layout script draws the straps.

Layout: a strap across the wider devices
  The replica source Mra (0.5u) shares the PBIAS strap with the 4u sources,
  and the first script put that strap at Mra's own gate edge, inside the 4u
  units and across their stripes (Magic DRC). A strap now sits outside the
  widest device of its group, and narrower gates are run out to it.

Layout: OUT1 wiring of 15.5 fF
  The first layout that matched the schematic carried 15.5 fF of wiring on
  OUT1 against the budget of 10 fF (build/extracted/thurcmp_core.spice from
  signoff extract). Most of it came from the d1 and OUT1 trunks, 0.42 um
  apart over about 20 um, from OUT1 tracks 0.34 um from the tail tracks, and
  from full-width drain stripes beside the source stripes in the pair and the
  clamps. The trunks are now 2 um apart, the tracks are spread, and the
  contacts of the pair, the clamps and their copies on d1 cover 50% of the
  finger width (60% in the load). OUT1 now carries 9.3 fF.

Layout: floating dummy gates
  With the shorter contact stripes, the tie of each dummy's gate stopped
  short of its stripes, so the dummy gates floated and LVS counted the
  dummies (signoff run --only lvs). The tie now starts at the stripe's end.

Supply ramp: READY at 0.6 VDD before the gates hold a level
  With VDD ramped in 1 us and PD high, READY sat at about 0.6 VDD (up to
  354 mV) while VDD was between 0.46 and 0.51 V at ss_cold (make ramp, first
  run). In that window RUNNING and the core outputs are not yet defined, and
  the gates in front of READY pass on the supply through their capacitance.
  Adding the inverted PD to the READY and HOLD clamps did not help, since
  those gates hold no level there either. A 4u/0.13u NMOS from READY to VSS,
  gated by PD itself, then tied READY low (one-off run of the ramp deck to
  0.6 us at ss_cold: READY never above VDD/2, 221 mV at most). While PD is
  low the device is off. It is 0.3u/2u today (see the READY runt at ff_hot
  below).

PD pulses: READY dipped on a 0.1 ns pulse
  On the final circuit make pdpulse at ss_cold counted four wake errors in
  each decision state, and eight missed OUT edges with the decision high.
  Each 0.1 ns PD pulse pulled READY low for a moment without restarting the
  count, since the READY pull-down added for the supply ramp took its gate
  from PD itself, while the synchroniser ignored the pulse. The pull-down
  now sees PD through an rhigh resistor of about 60 kOhm and a 60 fF gate
  capacitor (about 4 ns; later a resistor alone, see below). A one-off run
  of the same deck to 1.3 us at ss_cold, decision high, kept READY at
  1.079 V or above through the four 0.1 ns pulses. make pdpulse and make ramp were then repeated in full (see
  the records below).

Supply ramp: PD not held high with the PD filter
  After the PD filter was added, make ramp at ss_cold failed at both ramp
  times: the bench's kit buffer on the ramping supply held PD at only 0.12
  to 0.22 V while VDD was 0.41 to 0.47 V, once the pin also carried the
  filter's 60 fF gate capacitor. ff_hot stayed clean. The filter is now a
  resistor alone, with the gate of the pull-down as its capacitor. The
  body capacitance of the resistor loads the pin too, so its length was
  chosen from one-off runs of the ramp deck at ss_cold, 1 us, which give
  the lowest PD over VDD where the reference inverters hold a level (at
  VDD = 0.46 V):

  ==============================  ============  =========================
  filter                          lowest PD     ramp post script
  ==============================  ============  =========================
  none (gate on the pin)          0.66 VDD      clean
  rhigh 0.5 x 25 um (75 kOhm)     0.58 VDD      clean
  rhigh 0.5 x 50 um               0.52 VDD      clean
  rhigh 0.5 x 100 um              0.43 VDD      PD not high
  rhigh 0.5 x 200 um (540 kOhm)   0.34 VDD      PD not high
  ==============================  ============  =========================

  With 25 um the time constant is about 0.8 ns. One-off runs of the
  PD-pulse deck to its eighth case (the 0.1 and 0.3 ns pulses at four CLK
  phases, decision high) lifted the pull-down gate by 0.13 V on a 0.1 ns
  pulse and 0.35 V on a 0.3 ns pulse at ss_cold, 0.45 V on a 0.3 ns pulse
  at ss_hot, and at ss_cold, ss_hot and ff_hot READY and OUT made only the
  edges that the pulses ask for. make pdpulse and make ramp were repeated
  on this filter (see the records below). Most of the remaining pin load is
  the gates of the two header devices.

PD pulses: the synchroniser half reset at ff_hot
  make pdpulse at ff_hot, decision high, counted two glitches and two
  misses. A one-off run of the same deck to 1.6 us, saving the
  synchroniser's nodes, showed the cause: a 0.1 ns PD pulse reset the first
  synchroniser stage but not the second. RUNNING and READY stayed high, and
  the clock gate, shut since READY, gave the first stage no edge to set
  again, so PDI stayed high and OUT low until the next PD pulse restarted
  the count. With the decision low OUT was low anyway. The second stage is
  now reset by the first stage's output rather than by PD, so a PD pulse
  that reaches the first stage restarts the whole count. In the same
  one-off run every 0.1 ns pulse at ff_hot then restarted the count with
  READY back after 8 edges and OUT low while READY was low. An earlier
  reading of this failure, made from pulse data without internal nodes,
  took it for OUT staying high through a restart of the count.

PD pulses: a READY runt on a 0.3 ns pulse at ss_hot
  With the filter in place, make pdpulse at ss_hot, decision low, counted
  two wake errors: after the 0.3 ns pulses on a rising and on a falling CLK
  edge READY fell, rose to 0.54 V for about 0.1 ns and fell again, and then
  rose after the full count. The READY clamp was an AND3 of CORE_READY,
  RUNNING and the inverted PD, added for the supply ramp. The inverted PD
  returned high while RUNNING was still being reset, so the gate passed a
  runt. The READY clamp is back to an AND2 of CORE_READY and RUNNING, since
  the filtered pull-down on the READY pin already holds it low while VDD
  ramps. HOLD kept the inverted PD, on the reasoning that a runt there
  could only release the hold while the power-down switches held OUT low;
  that proved wrong for pulses of about 0.2 ns (see below). make pdpulse
  and make ramp were repeated on this logic.

PD pulses: a READY runt on pulses of 0.33 to 0.37 ns at ff_hot
  A PD pulse of about 0.35 ns while awake at ff_hot let READY fall, rise
  above VDD/2 again for about 0.1 ns and fall once more before the full
  count. The rows tried 0.1 and 0.3 ns only, and make pdpulse 0.1, 0.3, 1
  and 5 ns, so neither saw it. A one-off deck with one pulse on a rising
  CLK edge (extracted macro, ff_hot, synchroniser nodes saved) showed the
  race: PD was above VDD/2 at the pin from 309.90 to 310.23 ns, the first
  synchroniser stage fell at 310.10 ns, but RUNNING, which resets every
  core flop, only fell from 310.26 to 310.60 ns. Inside the pulse the
  4u/0.13u READY pull-down, its gate on the PD filter, pulled READY down to
  0.51 V against the sequencer's AND2 of CORE_READY and RUNNING. When the
  filter node decayed the pull-down let go, and the AND2 drove READY back
  to 0.835 V until RUNNING fell. Pulses of 0.32 and 0.35 ns on a rising
  edge and 10 ns after one made the runt, and 0.38 to 0.47 ns on a rising
  edge and 0.47 ns 10 ns after one did not. The
  PD-pulse rows at ff_hot now run three more cases (0.33 and 0.37 ns on a
  rising edge, 0.35 ns 10 ns after one), and on this circuit they counted
  3 wake errors and 6 missed OUT edges (signoff sim pdpulse, extracted).

  The pull-down only has to hold READY while VDD ramps, where no gate in
  front of it holds a level, and it never needs to beat a sequencer that
  drives READY. It is now 0.3u/2u. A long channel has the lower threshold
  in this kit, so with 0.27 V on its gate and 0.25 V on its drain at
  ss_cold it carries 4.7 nA against 0.5 nA for the 4u/0.13u device, while
  with its gate at VDD it pulls a READY that a kit AND2 drives high down
  only to 1.03 V of 1.08 V (fs, 1.08 V, -40 C), 1.04 V at ss_cold and
  1.29 V of 1.32 V at ff_hot, where the old device pulled it to 27 to 66 mV
  (one-off DC runs, kit models). READY now falls only when RUNNING does. In
  the layout the pull-down's 2.38 um row pitch moves the decap, discharge
  and header 1.87 um right in the leaf, which is placed 1.87 um further
  left in the macro, so the macro's pins stay where they were (Magic DRC 0,
  signoff run --only drc,lvs,lef of the macro passes).

  On the new circuit (extracted, signoff sim): the eight cases at ff_hot
  restart the count every time, with READY back after 8 edges and the 17
  OUT edges asked for and no other; the five cases at ss_cold and ss_hot
  are clean (one restart and four ignored pulses each); the 1 us supply
  ramp at ss_cold keeps READY at 135 mV at most (160 ns wake-up, no
  error). One-off single-pulse runs of 0.25, 0.3, 0.33, 0.35, 0.38, 0.42
  and 0.5 ns on a rising edge at ff_hot, ss_hot and ss_cold each gave one
  READY fall and one rise after the full count.

PD pulses: OUT high again after a pulse of about 0.2 ns at ss_cold and ss_hot
  A PD pulse of about 0.2 ns on a rising CLK edge while awake, decision
  high, restarted the count correctly but let OUT fall, rise again for up
  to 0.44 ns and fall once more, two OUT edges that READY and the input did
  not ask for. The rows tried 0.1 ns (ignored at the slow corners) and
  0.3 ns (a clean restart), and make pdpulse 1 and 5 ns more, so the window
  between them was never run. One-off runs of the PD-pulse deck with
  pulses on a rising edge through its 1 kOhm (extracted macro, signoff sim)
  found it: 0.17 to 0.21 ns failed at ss_cold and 0.17 to 0.25 ns at
  ss_hot, while 0.23 ns and more at ss_cold and 0.27 ns at ss_hot
  restarted cleanly. Driven through a kit buffer as the datasheet states
  (flat tops from 0.1 ns before the edge's source, INN 0.2 V, INP 0.21 V),
  the 0.2 ns flat top failed at ss_cold and 0.22 and 0.25 ns at ss_hot.

  A one-off run of one 0.2 ns pulse at ss_cold (1 kOhm), with the
  sequencer's and the output stage's nodes saved, showed the cause (times
  from the pulse's start at its source): PD was above VDD/2 at the pin from
  0.07 to 0.27 ns. HOLD, the NAND3 of CORE_READY, RUNNING and the inverted
  PD, rose at 0.20 ns and pulled INV and OUT low, and fell again at 0.46 ns
  when PD did. The first synchroniser stage fell at 0.55 ns and PDI rose at
  0.73 ns, but RUNNING only fell at 1.10 ns, through the second stage's
  reset, and OUT2 only passed VDD/2 towards its clamp at 1.24 ns. In
  between, with HOLD low and OUT2 still low from the high decision, the
  output inverter pulled INV up again (0.90 ns) and OUT rose from 1.27 to
  1.43 ns. A longer pulse shortens that gap, and a shorter one does not
  reset the first stage.

  First repair: HOLD as a NAND4, with the first stage's output as a fourth
  input. That output falls with PDI's rise and stays low until RUNNING has
  fallen and the gated clock sets it again. In the same one-off run HOLD
  was then low only from 0.50 to 0.62 ns, and OUT stayed at 1.2 mV or less
  from 0.6 ns on; the PD-pulse rows with the two new cases (below) were
  clean at ss_cold, ss_hot and ff_hot, and so were the kit-buffer runs.
  But the inverted PD still released HOLD when a pulse ended, and a pulse
  that only just resets the first stage resets it slowly. A one-off run of
  the PD-pulse deck with pulses of 0.13 to 0.17 ns (1 kOhm) made a 0.1 ns
  OUT pulse on the 0.16 ns pulse at ss_hot (two glitches). A run of three
  pulses of 0.155 to 0.165 ns there (0.16 ns at the pin) showed the first
  stage falling 0.78 ns after the first pulse's start, against 0.60 to
  0.64 ns after the other two: HOLD was low from 0.44 to 0.86 ns and INV
  rose above VDD/2 again, though OUT did not cross VDD/2 that time.

  HOLD is now the NAND3 of CORE_READY, RUNNING and the first stage's output,
  with the inverted PD left out. It rises with PDI, however slowly the first
  stage resets, and a pulse too short to reset the first stage moves
  neither. In the run of three pulses of 0.155 to 0.165 ns at ss_hot on this
  logic, each reset the first stage, HOLD rose 0.66 to 0.69 ns after the
  pulse's start and stayed high, INV and OUT fell once, and OUT fell 0.88 to
  0.93 ns after the pulse's start, before READY (1.35 to 1.38 ns). The
  inverted PD was in HOLD for the supply ramp, where RUNNING only settles
  low at about 0.58 VDD at ss_cold. With the first stage, which the inverted
  PD resets directly, in its place, the 1 us ramp at ss_cold (the ramp rows'
  case) and at ff_hot (signoff sim ramp, extracted macro) keep READY and OUT
  low, with READY at 134.7 mV and OUT at 173.5 mV at most at ss_cold (135.3
  and 157.5 mV on the old logic) and 19.2 and 63.1 mV at ff_hot, and both
  wake-ups take the full count with no OUT error.

  The PD-pulse rows now run 0.18 and 0.2 ns on a rising edge as their cases
  6 and 7, at ss_cold and ss_hot (seven cases) and at ff_hot (ten). On the
  old logic those rows counted 4 OUT glitches at ss_cold and 4 at ss_hot. On
  the present logic (signoff sim pdpulse, extracted macro) ss_cold and
  ss_hot count none, with three clean restarts and four ignored pulses each,
  and OUT, once below 10% of VDD, peaks at 0.104 V at most; ff_hot restarts
  the count on all ten pulses with the 21 OUT edges asked for and no other,
  OUT peaking at 0.128 V once fallen. Pulses of 0.13 to 0.17 ns through 1
  kOhm and, through a kit buffer, flat tops of 0.15 to 0.25 ns at ss_cold
  and ss_hot make no OUT edge that is not asked for (OUT at 0.105 V at most
  once fallen). The sequencer's RTL and gate-level benches (245 checks
  each), the model bench (838 checks) and the reset test pass, and make flow
  routes both parts with no violation, 4.062 ns of setup and 0.144 ns of
  hold slack. make pdpulse on the present logic is clean in all six runs
  (see the records below).


Testbench: a 0.1 ns PD pulse swallowed by the kit buffer
  The first PD-pulse deck drove PD through a kit buffer, which narrowed a
  0.1 ns pulse to 0.06 ns at tt and swallowed it at ss_hot. PD is driven
  through 1 kOhm in that deck, and its post script fails if a pulse of the
  source does not reach the pin.

Post script: a false release during the ramp
  PD follows VDD as it ramps and can cross VDD/2 on the way up, which the
  first ramp post script took as a release. Only PD falls after VDD reaches
  90% of the supply count as releases now.

Testbench: timestep too small at the bench reference
  With a 2 ns maximum step the wake bench at tt, and with 1 ns the function
  bench at ff_hot, stopped on "timestep too small" at the gate node of the
  bench reference. Both run with a 500 ps maximum step now.

Testbench: PD-pulse deck lost its operating point at ss_cold
  Once the rshunt option was gone, the PD-pulse deck, which started in
  power-down, stopped at ss_cold on "timestep too small" at the operating
  point (make pdpulse, first run on the final circuit). The discharged core
  supply gives the DC solver no conductance at its nodes. The deck now finds
  its operating point awake with CLK low, as the wake deck does, raises PD
  at 1 ns and writes its data from 20 ns, with PD high.

Testbench: wake deck failed in ngspice at codes 0 and 1, ss_cold
  make wakecounts ran the wake deck at every code. At code 0 and ss_cold
  ngspice found no operating point for the trip search (gmin and source
  stepping failed, then "timestep too small" at the gate of the bench
  reference, with every node NaN), while codes 2 to 7 at ss_cold and code 0
  at the other corners run through. One-off runs of the same deck did not help:
  more Newton iterations and gmin steps (itl1 500, itl6 200, gminsteps 40), a
  global rshunt of 1e12, the KLU solver (a singular matrix in the
  sequencer's core), and the device's VDD held at 0 V during the trip search
  with PD high, which converged at the first point with KLU and failed 11 mV
  into the sweep. As a diagnosis only, an ideal 2 uA source in place of the
  device's bench reference failed the same way. At code 1 the operating point was found, and the
  transient stopped 40 ns after the second release on "timestep too small"
  at the same node. Both cases stayed in the record as runs that failed, and
  the counts of codes 0 and 1 were set from the other three corners, until
  the supply-ramp start below let both run through.

Post script: a false glitch at the PD edge
  With READY and HOLD forced by PD as well, READY and the input that follows
  it fall within picoseconds of the PD edge, and post_wake read a high case
  as low at ff_hot. The expected decision is now read 1 ns before the case
  ends.

Bias not settled at READY at code 7
  make wakecounts judges the bias settled once PBIAS stays within UT ln(1.02)
  of an awake reference path, so that no stage current is more than 2% off.
  At every code the bias takes about 190 to 230 ns from the release to get
  there (tt 177 to 222 ns, slower at the other corners), because NREF
  recovers from the charge of the 0.5 pF at IREF, which sits at VDD in
  power-down, with a time constant of about 25 ns at 2 uA. The settling is
  set by the reference node, not by the code. Code 7 therefore needs 10
  cycles at ss_cold, ss_hot and ff_hot (7 at tt), while the first decision
  must come within 200 ns, which allows at most 7. We keep code 7 at 6.
  A count of 7 would still leave the bias short of the 2% band, and the
  first decision does not gain from a longer count: at code 0, with the bias
  settled 385 ns before READY at ss_hot, the first decision is still 5.7%
  slower than settled, against 8.6% at code 7. Most of that comes from the
  release of HOLD, which moves PBIAS by 3 to 7 mV. Every first decision at
  code 7 is correct, comes within 164 ns and has no glitch. Holding IREF near
  its operating level in power-down would need the reference current to
  flow, which the power-down rows do not allow.

Model: stage-2 term 20% slow with one transconductance
  The first model bench at tt gave 20.0% against the locked 15% (falling
  edge 3.54 ns against 2.95 ns on transistors, code 7, vcm = 0.1 V). While
  OUT2 rises, the current into OUT2 saturates at the load current, so one
  gm2 taken at OUT1's held level underestimates the early current. The model
  now takes gm2 piece by piece from a DC table of the current into OUT2
  against OUT1's distance past the trip, and integrates the charge on each
  piece with OUT1 ramping at S1. The record of the model's agreement below
  gives the result.

Model: OUT1's capacitance from AC and from a forced ramp
  OUT1's capacitance read -460 to +120 fF from the imaginary current at
  10 MHz, because the clamp's conductance, delayed through the tail node,
  shows as reactance. As charge over swing with OUT1 ramped by a source it
  read 33 to 44 fF, which gives an OUT1 travel of 0.8 ns against 1.65 ns on
  transistors at tt, because a forced ramp starts with the mirror gate
  already settled. C_OUT1 is now taken from a step run of stage 1 at the
  delay deck's step (78 to 109 fF at tt, code 7), which gives a travel of
  1.652 ns against 1.651 ns. This is a calibration on a block transient of
  the same corner, not an independent measurement.

Model: a full delay after HOLD
  The first model released OUT a full decision delay after HOLD fell, as if
  the path started deciding then. The bench around the model found OUT
  still low 2 ns after READY at codes 0 to 4. In the circuit HOLD clamps only
  the output stage, so the path has decided long before READY. The model now
  keeps deciding behind HOLD, and OUT follows t_out after HOLD falls. At
  code 0 t_out is 2.2 ns at tt, because the output stage's pull-up carries
  about Ib, so the bench allows 5 ns there.

Testbench: the model bench judged OUT on an input that had moved
  The first bench around the model took the expected decision 2 ns after
  READY rose, while its next step had already moved the input 1 ns after
  the edge, so fast codes read as wrong. The expected decision is now taken
  at READY's edge, and the next input step waits one more clock edge.

Testbench: Icarus reads a settled control as unknown
  With $isunknown on a concatenation of PDI, HOLD and the decision, Icarus
  13 returned true with all three at 0 or 1, so OUT went unknown at READY.
  The model tests with an XOR reduction against x instead, as the
  gate-level sequencer testbench already does.

Testbench: the hysteresis ramps moved the input 1 ns after READY
  The first hysteresis section of the bench around the model set its input
  as soon as the PD-pulse case before it had seen READY high, 1 ns after the
  edge, and the check one output lag after READY read OUT low at code 4.
  This is the cause of the earlier failure of the same bench, so the fix is
  the same: the section waits for one more clock edge before it moves INP.

OpenROAD flow of the sequencer
  The stock core ring of the ihp-sg13g2 platform does not fit a block of
  this size (PDN-0185), so each part has Metal1 rails strapped on TopMetal1,
  which also carries the supply pins. Dummy loads that the clock tree added
  to balance a leaf have no output net, and the flow's final pictures
  stopped on one (GUI-0111) and never returned, so the tree is built with
  -dont_use_dummy_load. The hand-instantiated cells of the always-on part
  are dont_touch, except the two synchroniser stages and the clock inverter,
  whose clock pins the tree must reconnect (ODB-0370). The inverter comes
  out cloned and renamed.

Testbench: current deck found no operating point at ss_cold, code 0
  signoff sim current at ss_cold, code 0 (for the datasheet, outside CI)
  failed as the wake deck does at that corner and code: gmin and source
  stepping failed, then the transient operating point stopped on "timestep
  too small" at the gate of the bench reference. Codes 7 at ss_cold and
  0 and 7 at the other corners ran. The supply rows are judged at tt only,
  so no row was open, and the datasheet listed the case as not run until the
  supply-ramp start below.

Testbench: wake and current decks started from a supply ramp
  The wake deck at ss_cold (no operating point at code 0, a stop 40 ns
  after a release at code 1) and the current deck at ss_cold, code 0 now
  start as a chip powers up. VDD and the bench supply, which feeds the
  bench reference, ramp from 0 in 50 ns with PD high, and the transient
  starts without an operating point (uic). The current deck releases PD at
  151 ns, 1 ns after a rising CLK edge, and has a 500 ps maximum step. The
  wake deck keeps its cases, the first of which is now the ramp followed by
  power-down up to the release at 411 ns. signoff sim current at ss_cold,
  code 0 gives 9.61 uA with the decision high and READY at 431 ns. At tt the
  current agrees with the former DC start to within 0.01 uA (10.997 and
  119.91 uA at codes 0 and 7), and READY comes 100 ns later, with PD.

Testbench: trip search of the wake deck from the ramp
  The wake deck finds the trip of its awake reference path in DC, and the
  ramp leaves the device without a DC solution. With the device unpowered
  in DC, gmin and source stepping failed at ss_cold, code 0. The deck now
  reads the reference path alone for the search (search = 1), then sets
  search = 0 and resets, so that ngspice reads the whole circuit again for
  the transient. The search converges at ss_cold (+1.83 mV at code 0,
  +1.88 mV at code 1).

Testbench: longer maximum steps stopped at the bench reference
  From the supply ramp we tried 1 and 2 ns in the wake deck, with and
  without 1 pF from the gate of the bench reference to its supply, in
  300 ns runs at code 7 at every corner. 1 ns stopped on "timestep too
  small" at tt (at the clock buffer with the capacitor, at IREF without).
  2 ns stopped at ss_cold and ff_hot, and a whole tt run with 2 ns and the
  capacitor stopped at 2.33 us at IREF. In the function deck 2 ns stopped at
  ff_hot at the reference gate, and with the capacitor at ss_cold at 2.19 us.
  Both decks keep 500 ps, and the bench reference has no capacitor.

Testbench: clock edges during the supply ramp
  The full make wakecounts, with KLU, stopped at ss_cold, code 1 on "timestep
  too small" at IREF 42.9 ns into the supply ramp, where the one-off run
  without KLU had gone through. We first took the ideal 2 uA sink of the
  bench reference for the cause, since it pulls the mirror gate below
  ground while the supply is near 0 V, and scaled it with the supply. That
  run then went through (266.6 ns, 27.8 ns of bias margin, as in the
  one-off run), but the fresh-clone CI, with the sequencer synthesised
  from the new wake counts, stopped the wake bench at ss_cold, code 7 on the
  same error at the gate 33.6 ns into the ramp. A sink that stops at ground,
  a 1 pF or a 1 GOhm on the gate, and the default solver all stopped at the
  same instant, 3.6 ns after a CLK edge with the supply at 0.73 V, while a
  200 ps maximum step went through. The wake bench ran its two CLK cycles in
  power-down during the ramp. It now runs them once the supply is up (70
  and 90 ns), and goes through at every corner with the same wake-up
  (162.7, 163.3, 164.2 and 162.9 ns at code 7). The ramp decks keep the sink
  that stops at ground, which carries the full current above 100 mV on the
  gate and so is the ideal sink once settled (current bench at tt, 11.001
  and 119.91 uA, as before). The run of make wakecounts at ss_cold, code 1
  in the record was made with the supply-scaled sink and the former clock.
  With the final deck, the runs at ss_cold, codes 0 and 1, with the options
  of make wakecounts give the same wake-up (311.6 and 266.6 ns) and bias
  margin (41.82 and 27.8 ns) as the record.

Sequencer: wake counts of codes 3 and 4 swapped
  The check of WAKE_CYCLES against doc/wake_counts.rst found 12 cycles at
  code 3 and 11 at code 4, where the record proposes 11 and 12. Code 4 needs
  11 cycles at ss_hot and ff_hot, so it was released with no margin cycle.
  The table is written code 7 first, which makes such a swap easy to miss,
  and the bench around the RTL reads the same package, so it could not see
  it. The package now follows the record, and make test compares the two
  (make wake-table-test).

CI time with the model, the flow and two more faults
  The model bench at four corners and the faults that swap the code legs
  rerun the codes bench and the model bench at every corner. From the
  processor time of the last CI (191 minutes over 27.7 minutes of signoff),
  a signoff/thurcmp.toml run then needed an estimated 45 minutes, against
  the 40 allowed. Three changes keep every case:

  - The codes bench waits half as long around each step (settle 30 ns and
    window 20 ns at code 7, plus as much for each slower code). At tt and
    vcm = 0.1 V every code's delay agreed with the CI run to the digits
    that it printed, and the run took 153 s against about 330 s.
  - The model bench runs the delay deck without its 5 mV step, which it
    does not compare. (Since the second release every delay run steps to
    one overdrive only.)
  - The two configurations run at once in make test.

  The first fresh-clone CI with these changes passed on both
  configurations but took 44.3 minutes. signoff gives each fault two runs
  at a time, so the codes bench of the code-leg fault ran one corner after
  another and the faults took 704 s after 1947 s of rows. A second halving
  of the codes bench's waits (settle 15 ns and window 10 ns at code 7, plus
  as much for each slower code, still over twice the slowest delay of each
  code) moved no delay by more than 0.2 ps at tt and vcm = 0.1 V, and at
  ss_hot and
  vcm = 0.35 V moved code 0 by 28 ps (35.325 against 35.297 ns), code 7 by
  2.3 ps and the smallest step from 379.2 to 376.9 ps. A doubled maximum
  time step was tried as well and rejected: it moved code 1 by 95 ps.
  The fresh-clone CI of dc9cf8b then passed on both configurations in 37.1
  minutes: 1788 s of rows and 434 s of faults for signoff/thurcmp.toml,
  with signoff/thurcmp_core.toml alongside. The smallest code step read
  250.3 to 376.9 ps over the corners, and the model bench gave the errors
  and steps of the record below (3.4, 1.9, 4.3 and 7.9%; 263, 281, 239 and
  252 ps).

CI time of the second release
  The fresh-clone CI of a42a145 took 45.8 minutes and about 300
  processor-minutes on 8 cores, against 30 minutes and 200
  processor-minutes. Every row, case, corner and fault stays. The cuts are
  inside the simulations, and the table gives the processor time of one
  run of each bench before and after, as signoff sim ran it alone on the
  extracted core (user plus system time, one thread, the machine shared
  with other runs, so the figures are good to about 20%).

  ========  ===========  ==============  =============  =============  ==============================================
  bench     runs in CI   before, one     after, one     CI run         what the cut removed
                         run (s)         run (s)        folders (s)
  ========  ===========  ==============  =============  =============  ==============================================
  delay     24, core 8,  93 to 101 (tt,  24 to 25       21 to 38       the second overdrive step of each run, half
            core fault   ss_hot)                                       of each wait, the wait before the first step
            8
  codes     8, fault 8   135 (ss_hot)    101 to 107     93 to 177      the wait before the first step of each code
  current   2            about 448 (tt)  170 to 176     143 to 203     the 100 ps forced steps, 300 ns of waiting
                                         (tt)                          after READY
  wake      4            717 (tt), 1212  341 (tt)       300 to 437     the awake reference path and its DC trip
                         (ss_cold)                                     search, which only make wakecounts reads
  function  4            1034 (ss_cold)  317 (ss_cold)  315 to 440     the fill-in of the default solver (KLU), a
                                                                       truncation tolerance of 20
  pdpulse   3            835 (ss_cold)   238 (ss_cold)  225 to 308     the 100 ps forced steps, the fill-in
  ramp      1            664 (ss_cold)   not run        169 to 237     the 100 ps forced steps, the fill-in
  model     4, fault 4   not measured    363 (ss_hot,   125 to 216     the 5 mV step and the shorter waits of its
                                         three decks)   (wall)         delay runs
  ========  ===========  ==============  =============  =============  ==============================================

  "Before" and "after" are one run of signoff sim alone, user plus system
  time, on a machine shared with other runs. The CI column gives the
  run-folder times (deck written to log written) of the two fresh-clone
  runs below, the lower figure from the first, on an otherwise idle
  machine, the higher from the second, which shared the machine with two
  record runs. offset (160 samples) took 6.6 to 9.2 minutes in all and
  pdcurrent (5 runs) 6.1 to 8.0.

  - KLU is a solver option of every configuration. ngspice's default
    solver orders the matrix from its values, and at ss_cold, where the
    device conductances are tiny, it ordered the whole circuit with 18972
    fill-ins against 1932 with KLU, and spent 96 of 245 s of the first
    700 ns of the function bench factoring (one-off run of the function
    deck from its run folder, rusage). The accepted and rejected time
    points and every OUT edge were the same to 0.1 ps. The finding that
    the solver is no lever came from the tt wake run, where the ordering
    is good.
  - A global rshunt of 1e12 ordered the matrix as well as KLU, but moved the
    first OUT edge of the function bench by 0.36 ns and changes the
    circuit, so it was not taken. A pivot tolerance of 1e-20 gave 3719
    fill-ins and 151 s.
  - A truncation tolerance of 20 (ngspice's default is 7) with KLU took the
    same 700 ns of the function bench to 80 s, and moved OUT edges by at
    most 15 ps. The whole function bench then runs in 317 s at ss_cold
    with no decision error at any corner. The same tolerance stopped the
    wake bench at ss_cold on "timestep too small" at the gate of the bench
    reference 3 ns after a release, so the wake bench kept the default
    until commit dbd5aa4 (CI time: cuts inside the simulations).
  - A reltol of 5e-4 in the function bench stopped on "timestep too small"
    at IREF at 81 ns.
  - Waits a quarter of the former length in the delay deck moved the code-0
    fall at ss_hot and vcm = 0.35 V by 29 ps (35.3251 ns), because OUT1 was
    still settling on its high clamp, and were not taken. The wait before
    the first step is gone instead, since the transient starts from the
    operating point of the input before it. Against the former deck no
    delay moved in the printed digits (tt, code 0, vcm = 0.35 V, 20.942
    and 29.219 ns; ss_hot, code 0, vcm = 0.35 V, 28.408 and 35.297 ns;
    ss_hot, code 7, vcm = 0.1 V, 4.0505 and 3.4343 ns, 5.1893 ns at 5 mV),
    and the codes bench at ss_hot and vcm = 0.35 V gave the same eight
    delays and a smallest step of 376.9 ps.
  - signoff/thurcmp_core.toml runs on two cores beside
    signoff/thurcmp.toml, so that both configurations at once no longer
    run twice as many simulations as there are cores.

  The first fresh-clone CI with these cuts (commit a7dc062) took 20.7
  minutes wall and 132.6 processor-minutes (user plus system from
  /usr/bin/time -v) on an otherwise idle machine, with the longest
  simulation 5.8 minutes (function at ff_hot), and failed: the wake bench
  stopped at ss_cold (see clock edges during the supply ramp). After the
  fix, the fresh-clone CI of b5bd9c2 passed on both configurations in 26.9
  minutes wall and 157 processor-minutes, with two record runs of the wake
  bench (about 16 minutes each) on the same machine for its first 18
  minutes. Its longest simulation took 7.3 minutes (function at ff_hot),
  signoff/thurcmp.toml's rows 1225 s and its faults 379 s, and
  signoff/thurcmp_core.toml 263 s of rows and faults alongside.

Leaves of the drawn analog path
  The output stage, the power-down switches and the sequencer's power
  devices are each drawn by a short Magic script (layout/thurcmp_output.tcl,
  layout/thurcmp_pdsw.tcl, layout/thurcmp_seqpower.tcl), and
  layout/thurcmp_analog.tcl sources them with the core in one Magic
  session. These went wrong on the way, each found by Magic's DRC or by
  signoff run --only drc,lvs on the leaf or the macro:

  - Output stage: an INV pad 0.1 um below the INV wire to the buffer (M2.b),
    wires ending flush with their end vias (V1.c1, M2.c1), an n-tap 0.13 um
    inside its well (NW.e), and 0.13 um gaps between the pSD of Mup and of
    the kit buf_2, which the kit's deck flags (pSD.b) and Magic does not.
    The pad now sits on the wire, wires run 0.07 um past their vias, the taps
    end 0.35 um inside the edge and the inverter moved 0.15 um left so that
    both pSD regions overlap.
  - Sequencer power devices: Magic writes rhigh without nSD (7/0) and
    EXTBlock (111/0) into the GDS. The script writes both layers as a small
    read-only GDS cell over the resistor. The resistor's end pads failed
    Metal1 minimum area with vias 0 and Metal2 area with vias 1, so the PD
    end has its own Metal1, Via1 and Metal2 pad. The 0.15 um discharge
    device gave eight M1.b errors through the row procedure, whose stripe
    positions assume a wider finger, and is placed and wired by hand.
  - Power-down switches: no failure. Mco1 in two fingers would take about
    0.06 fF off OUT1 but failed Metal1 minimum area eight times, so it stays
    one finger with OUT1 on its outer stripe.
  - Macro: the well and substrate ties added beside the kit inverter sat
    0.22 um from the substrate ring (NW.f) and 0.15 um from the inverter's
    diffusion (Act.b); a Metal3 pad of a supply stack sat 0.2 um from the
    core's own VDD pad (M3.b); TopVia1 sat 0.19 um from a strap edge (TV1.d).
    Each moved. LVS then found the two VDD straps apart (the port VDD open),
    since the grid above was to join them; a 1 um Metal4 bar along the top
    of the core joins them inside the macro.
  - The first LEF gave a size of 10000 x 12200 um, because reading the kit's
    cell library rescales Magic's internal grid and the fixed bounding box
    was given in internal units. It is now set from a box in microns.
  - OUT1 took 13.4 fF of wiring in the macro against 9.3 fF in the core
    alone, 2.0 fF of it to PDI, whose Metal4 track ran 0.4 um from OUT1's for
    15 um. PDI now runs 2.4 um below it, and OUT1 carries 12.1 fF
    (signoff extract signoff/thurcmp_analog.toml thurcmp_analog).

Sequencer as listed cells in the analog configuration
  signoff/thurcmp_analog.toml first listed the sequencer's two gate-level
  parts as [[cell]] schematics, as signoff/thurcmp.toml does. In the first
  fresh-clone CI with the macro, its one row analog_powerdown_hot read 557
  nA at ff_hot against 1000 nA and still failed, as "met on the schematic",
  because a configuration of kind analog judges a row only on extracted
  netlists and those two parts have no layout. The sequencer's logic is not
  part of the macro, so its gate netlist now comes in through [spice] with
  the kit's cell netlists, as the schematic blocks do in
  signoff/thurcmp_core.toml. signoff run signoff/thurcmp_analog.toml then
  passes, with 556.7 nA at ff_hot.

Plot data rejected the bench reference
  make plots on the drawn macro stopped after its simulations: the plot
  script reads every .param of a run deck as a plain number, and the bench
  parts had given the reference as 2u since the IREF record made it a
  parameter. The parameter is now written 2e-6, the same value, and make
  plots ran again from its simulations.

Delay of the whole extracted path
  The output stage lost its 2 fF cparasitic wire load when it was drawn.
  At ss_hot, code 7 and vcm = 0.1 V the delay bench gives 3.94 ns with the
  core extracted and the rest from the schematic (signoff sim
  signoff/thurcmp_core.toml delay), and 4.40 ns with the whole analog path
  extracted and PDI still beside OUT1, 4.35 ns after PDI moved (signoff sim
  signoff/thurcmp.toml delay). OUT1 reached the trip 0.11 ns later in the
  first of these runs, and the rest comes after OUT1: OUT2 carries 14.9 fF of wiring against 9.6 fF in the core alone,
  since it runs from the core's trunk to the clamp in the switches and on
  to the output stage, about 32 um in Metal4 and Metal5. The row keeps
  1.65 ns of margin there. The plan budgets 10 fF of wiring on OUT1 in the
  drawn core, which the core alone meets (9.3 fF); in the macro OUT1 carries
  12.1 fF, over that figure, mostly the 27 um Metal4 run from the core's
  trunk to the power-down clamp Mco1 and its coupling to VSS, INN and the
  neighbouring tracks. It was not moved here; OUT1 and OUT2 are the nodes
  that the speed rework of stage 1 budgets, with the clamp's place among
  them.

CI time with the drawn macro
  Every row of signoff/thurcmp.toml now simulates the extracted macro, and
  signoff/thurcmp_analog.toml adds the macro's DRC, LVS, extraction, LEF
  and four power-down runs. The fresh-clone CI of 2ba98fa on an otherwise
  idle machine took 25.6 minutes wall and 164 processor-minutes (user plus
  system from /usr/bin/time -v), against 26.9 minutes and 157
  processor-minutes for b5bd9c2, which shared its first 18 minutes with two
  record runs. The run-folder times (deck written to log written) of each
  bench, summed over its runs in the rows:

  =====================  ====  ==============  ==============
  bench                  runs  a7dc062 and     2ba98fa (s)
                               b5bd9c2 (s)
  =====================  ====  ==============  ==============
  delay                  24    21 to 38 each   21 to 48 each
  codes                  8     93 to 177 each  123 to 180 each
  current                2     143 to 203      149 to 152
  wake                   4     300 to 437      299 to 358
  function               4     315 to 440      365 to 408
  pdpulse                3     225 to 308      215 to 272
  ramp                   1     169 to 237      193
  model (wall, command)  4     125 to 216      184 to 214
  offset                 160   6.6 to 9.2 min  452 s in all
                               in all
  pdcurrent              5     6.1 to 8.0 min  349 s in all
                               in all
  pdcurrent (macro)      4     not run         94 to 114 each
  delay (core alone)     8     not measured    25 to 52 each
  =====================  ====  ==============  ==============

  The longest simulation took 6.8 minutes (function at ff_hot).
  signoff/thurcmp.toml spent 1116 s on its rows and 407 s on its faults,
  signoff/thurcmp_analog.toml 238 s on its row and 45 s on DRC, LVS,
  extraction and LEF on two cores, and signoff/thurcmp_core.toml 329 s
  alongside. The extracted leaves add few nodes, so the benches run about
  as long as on the extracted core alone; the budget of 30 minutes and 200
  processor-minutes holds.

Sequencer with HYST: cell budget and RUNNING's fanout
  With HYST_Q added, Yosys gave 49 cells against the budget of 44 in
  logic/synth.tcl (34 in the core, 15 in the always-on part). A sweep of
  the counter's reset state over all 31 legal values (one-off Yosys runs)
  gave 32 to 40 core cells, and the all-zero state gives 32, so ORIGIN is
  now 5'b00000 and the budget 50.

  The flow then stopped in global placement (RSZ-3006). RUNNING drove the
  two new HYST_Q clamps as well, eight cell pins and its port, which is over
  the Liberty's default fanout of 8, and the resizer may not buffer pins of
  the always-on cells, which are dont_touch. The five CODE_Q and HYST_Q
  clamps now take RUNNING through an sg13g2_buf_1 of their own, which
  brings the sequencer to 48 cells. make flow then routed both parts with
  no violations, 4.06 ns of setup slack (core part, slow corner) and
  0.144 ns of hold slack (always-on part, fast corner).

Hysteresis: the width followed the subtraction, not the resistor
  thurcmp_hyst takes the hysteresis current Ih out of stage 1's own
  current, a replica of the input pair sets it, and a decision copy of the
  output inverter (DEC) steers it. We judged each version by DC sweeps of
  INP up and down through the band (0.05 to 0.1 mV steps) at tt, ss_cold,
  ss_hot and ff_hot, codes 0 and 7 and vcm 0.1 and 0.35 V, first on a SPICE
  prototype of the leaf around the schematic core (one-off runs outside the
  project's decks), then on the schematic through benches/hysteresis.sp.

  The first cut had a replica at 1/25 of the pair's W/L with a tail of its
  own from PBIAS, gates 5 to 20 mV apart on a string fed with 0.1 uA from
  NREF above an NMOS diode, an NMOS mirror that subtracted the replica's two
  currents into a diode, and 25 copies of that diode sinking from D1 (high)
  or OUT1 (low). A sink at D1 or OUT1 is the same balance as a source into
  the other node, and it keeps 0.3 V more headroom at vcm = 0.1 V than a
  PMOS from TAIL into OUT1. Five faults came out of it, each fixed in turn:

  - At HYST 0 the two steering switches, both half on while DEC passed its
    trip, joined D1 to OUT1 and gave 2.7 mV of hysteresis (tt, code 0,
    vcm 0.35 V); at ff_hot the same path held a stable DC state with OUT2
    at 0.53 V. Fix: each switch gate is a NOR with the enable, and the two
    gates have a dead band (a high-threshold inverter before one NOR, a
    low-threshold NOR for the other), so the switches are never on together.
  - The subtracting mirror's output sat 40 to 70 mV from its diode, and
    this kit's NMOS in weak inversion moves about 3% per 100 mV of drain
    voltage even at L = 10 to 20 um. HYST 1 read +40% or -40% as the diode
    sizes changed. Fix: an amplifier (Ib/16, PMOS input) holds the
    replica's output node at the mirror's diode voltage and takes the
    difference current through Mf, whose gate also drives the output arrays.
  - At 125 C the long NMOS at 0.1 uA sat at 0.08 to 0.1 V, under four
    thermal voltages, and with the replica's gates at a fixed 0.09 V (ff_hot)
    its drain-source fell to 0.1 V. HYST 1 read 17 to 23 mV at ss_hot and
    ff_hot against 13.5. Fix: the replica moved onto TAIL, a quarter finger
    of the pair (1.25u/0.3u) at each gate, so it runs at the pair's own
    density and headroom with twelve times the current of the first cut.
  - With the replica on TAIL its gates must sit at the pair's common mode.
    A half-finger PMOS diode on TAIL with a forced 0.16 uA sensed it, but
    the forcing NMOS changed its current by 25% between vcm 0.1 and 0.35 V,
    and the widths at 0.35 V read 1.5 times those at 0.1 V. Its drain
    clamped to VDD in power-down also forward-biased the well on TAIL and
    moved the HYST 0 trip by -23 mV at ff_hot. Fix: two strings centred on
    INP and INN themselves, half the replica on each, so the replica's
    density follows the pair at both trips (within cosh(V/2nUT), 4% at
    HYST 3); the replica's gates are clamped to TAIL when off.
  - The band's centre sat up to 2.9 mV above the HYST 0 trip at ff_hot,
    because OUT1 sits above D1 at the trip (0.11 against 0.09 V at code 0)
    and an equal sink draws more from OUT1. Fix: 14 copies sink from D1 and
    12 from OUT1; the centre is then within 1.8 mV at every corner.

  Two more came from the transient rows. On the noisy ramp at ss_hot, HYST
  1, OUT made two extra edges: a 1 ns dip of the noise past the trip flipped
  OUT, but the decision copy, at half the output inverter's size and with
  the NOR gates on it, had not yet reached the level that steers Ih, so the
  band was not there when the input came back. At the output inverter's own
  size it still let a runt through at HYST 3. Fix: the copy is twice the
  output inverter's size (two PBIAS units at most, only while OUT2 sits at
  the trip), so DEC switches ahead of INV and OUT. And the supply at HYST 3
  was 0.46 uA over HYST 0 at code 0 with a separate PMOS and NMOS leg for
  the string bottoms; the bottoms now come from their own 0.1 uA NREF
  stacks, which brings it to 0.38 uA.

  On the extracted macro three rows missed in the first fresh-clone CI
  run, and each got the attempts below (single extracted runs at the
  failing point unless said otherwise):

  - The centre of the HYST 3 band read +2.1 mV at ff_hot, code 7, vcm
    0.1 V against 2 mV (1.75 mV on the schematic). 15 copies on D1 instead
    of 14 brought it to +1.6 mV there and moved the other end to -1.8 mV (tt,
    code 0, vcm 0.35 V). That is the circuit now.
  - The code-7 delay with HYST 3, 10 mV past the band edge, read 6.17 ns at
    ss_hot, vcm 0.35 V, against 6 ns (4.75 ns on the schematic). Attempts:
    the decision copy at twice the output inverter's size (6.17 ns, from
    4.75 on the schematic), 15 copies on D1 (6.25 ns), and a pull-up of
    four PBIAS units in the copy (6.23 ns, not kept). The falling edge is
    the slow one.
  - On the rising noisy ramp at ss_hot, HYST 1, OUT made 3 edges (1 at
    every other case). Attempts: the decision copy at half, equal and twice
    the output inverter's size (the last clean on the schematic, 3 edges on
    the extracted macro), and its pull-up at four PBIAS units (3 edges, not
    kept). In the extracted run OUT rose while DEC had reached only 0.4 V.

  Both transient misses have one cause in the layout: the steering logic
  sits at the far side of the hysteresis block, so DEC runs about 50 um from
  stage 2 to the logic and the two switch gates run back to stage 1, and the
  steered arrays' wires put about 20 fF on D1 or OUT1. The next step is
  to draw the steering logic beside the switches and the decision copy. Both
  rows stay in signoff/pending with these figures.

  make hysteresis at 5062173 (schematic) lost four of its 136 runs, all at
  -40 C (ss_cold and ss 1.08 V, code 7, vcm 0.35 V; sf 1.32 V, code 0, vcm
  0.35 V; fs 1.32 V, code 7, vcm 0.1 V): ngspice found no operating point
  at the start of a sweep even with 500 iterations and the 1 TOhm shunt.
  The tables mark them as not run. The CI runs on the extracted macro
  converged at every corner.

  Three smaller failures came on the way to 5062173:

  - The strings began at 45 um a segment. With every level about 5% wide
    we cut them to 43 um, and then the 15th copy on D1 widened HYST 1 to
    13.6 mV at ff_hot, code 0, vcm 0.35 V (CI of 563b0bb) against 13.5. At
    42 um it reads 13.43 mV there and 8.4 mV at its narrowest. 41 um would
    leave more room but put the strings' bottom ends within Metal1 spacing
    of the tap switches.
  - Shortened about their middle, the strings' top ends landed on the INP
    and INN wires that cross the block, and LVS found INP and INN shorted.
    The strings now hang from the same top and only their bottom moves.
  - The steering fault patch carried the schematic's comment line as
    context, so it stopped applying when the D1 side went to 15 copies (CI
    of 563b0bb: patch failed). It is regenerated whenever the hysteresis
    schematic changes.

  The strings' current sources do not match exactly, and the difference
  leaves through the input pins: at HYST 3 the schematic gave 5 to 6 nA out
  of INP and INN at tt, vcm 0.35 V, and 16 and 34 nA at ff_hot, vcm 0.1 V,
  against under 1 nA at HYST 0. After a HYST change or a wake-up the
  amplifier slews Ih in, so the band settles in about 0.6 us at ff_hot and
  1.3 us at ss_cold at code 0 (prototype transients); the decision is valid
  throughout.

Hysteresis block in the drawn core
  layout/thurcmp_hyst.tcl draws thurcmp_hyst into the core, left of the
  core's own devices: the two rppd strings upright in one pitch, the tap
  switches in a column between them and the core, and rows for the output
  arrays, the replica and amplifier loads, the amplifier pair in its own
  well, the logic and the three reference copies with the PMOS mirror. The
  core's script draws the replica pair and its clamps in the input pair's
  first row and well, Msd and Mso at the left end of the stage-1 clamp row,
  and the decision copy beside stage 2. These went wrong on the way, each
  found by Magic's DRC or by signoff run --only drc,lvs on the core or the
  macro:

  - Logic outputs on one stripe gave 0.4 um Metal2 tracks, under the
    Metal2 minimum area and 0.2 um from their neighbours (M2.d, M2.b). Such
    outputs now stand on an upright via pad, and neighbouring gates take
    their output tracks on two levels in turn.
  - Tied dummies at the ends of the 4 um array rows put their tie 0.06 um
    from the long gate contact (M1.b). The arrays now have no dummies; every
    row ends in a unit of Mhd or Mho on gf, and Mf stands in the middle row.
  - The tap switches stood 0.39 um from the nearest string (Magic's rppd to
    diffusion rule of 0.4 um). Moved right, the last one sat 0.04 um from
    the core's VDD well (NW.d), so the switch column's pitch went from 1.6
    to 1.5 um.
  - Mso's drain, run down to its own track to OUT1, came 0.09 um from its
    gate strap (M1.b). Mso's gate now faces up.
  - The first LVS found DEC on VSS, because Mdd's DEC and VSS tracks shared
    one y, the Mso track without its via to the OUT1 trunk, and the
    amplifier's well without its lane to Mot. Mdd stands apart with its
    tracks on two levels, and both vias were added.
  - The kit's deck found the upper tap switches more than 20 um from a
    substrate tie (LU.b). A tie above the string tops now joins the core's
    VSS trunk.
  - In the macro a VDD via of the macro's supply stack partly overlapped
    the core's own (Magic's subcell overlap rule). The macro now lands on
    the core's Metal4 there without a stack of its own, and its VSS stack on
    the core moved off the new HYST0 wire.
  - With tests/faults/out1_beside_vss.patch applied, the OUT1 trunk below
    the core came 0.16 um from the HYST1 pin's Metal3. The HYST pins moved
    1 um left.

  The extracted core carries 10.6 fF of wiring on OUT1 against 9.3 fF
  before, so it is over the 10 fF budget of the Budgets section. Of the
  1.4 fF added, 0.65 fF is coupling to d1 from Mso's 5 um Metal2 link to
  the OUT1 trunk, which runs 0.24 um from the d1 track over about 3 um; the
  rest is the link's own area and its crossings of the hd and ho wires
  (signoff extract signoff/thurcmp_core.toml thurcmp_core, summed as for
  the first core). D1 carries 17.9 fF and OUT2 11.4 fF, 1.8 fF more than
  before, from the wire to the decision copy.

CI time with the hysteresis circuit
  The hysteresis rows, the bigger core and a fifth fault took CI over its
  budget. The fresh-clone CI of 563b0bb took 44.5 minutes wall and 269
  processor-minutes (user plus system from /usr/bin/time -v), against 25.6
  and 164 for 2ba98fa. The run-folder times of 5062173, which cut the
  hysteresis sweeps to the span that each level needs (12, 19 and 33 mV)
  and the band search of the delay deck to 0.1 mV steps, summed over the
  runs of each bench:

  ==========  ====  ==========  ================================
  bench       runs  all (s)     each (s)
  ==========  ====  ==========  ================================
  function    4     1854        415 to 497 (365 to 408 before)
  wake        4     1529        366 to 419 (299 to 358 before)
  codes       8     1516        174 to 206 (123 to 180 before)
  delay       32    1302        30 to 54, 8 of them at HYST 3
  pdpulse     3     1089        325 to 386 (215 to 272 before)
  hysteresis  16    666         26 to 64
  offset      160   616         2 to 5
  pdcurrent   5     383         71 to 85
  current     2     355         176 to 179
  ramp        1     319
  noise       6     87          13 to 17
  ==========  ====  ==========  ================================

  Every transient bench of the whole macro runs 15 to 40% longer with the
  hysteresis circuit's 109 devices and their wiring in the netlist, and the
  faults run one simulation at a time, so the new steering fault adds its
  16 hysteresis runs end to end (the five faults took 1731 s of the main
  configuration's wall time). The CI of 5062173 took 53.7 minutes wall
  and 276 processor-minutes (its last five minutes beside a record run),
  with SIGNOFF OPEN on signoff/thurcmp.toml for the two pending hysteresis
  rows and SIGNOFF PASS on the other two. The budget of 30 minutes and 200
  processor-minutes is not met, and the next step is to take time out of
  the long transient decks (function, wake, pdpulse, codes).

  The fresh-clone CI of f7fd41b, with the READY pull-down of 0.3u/2u and
  three more PD-pulse cases at ff_hot, took 98.3 minutes wall and 453
  processor-minutes (user plus system from /usr/bin/time -v) on an
  otherwise idle machine, with SIGNOFF OPEN on signoff/thurcmp.toml for the
  same two pending rows and SIGNOFF PASS on the other two. The spec check
  of signoff/thurcmp.toml took 2521 s and its faults 3347 s after it. The
  run-folder times, summed over the runs of each bench:

  ==========  ====  =======  ==============
  bench       runs  all (s)  5062173 (s)
  ==========  ====  =======  ==============
  function    4     2949     1854
  codes       8     2717     1516
  model       4     2633     not summed
  wake        4     2303     1529
  delay       32    2183     1302
  pdpulse     3     1735     1089
  hysteresis  16    1038     666
  offset      160   954      616
  pdcurrent   5     689      383
  current     2     567      355
  ramp        1     440      319
  noise       6     153      87
  ==========  ====  =======  ==============

  The analog netlist is the one of 5062173, and only pdpulse at ff_hot
  simulates more (eight cases against five), yet every bench took 1.5 to
  1.8 times as long. Single runs on the same machine are faster than the
  same runs inside CI: the eight-case PD-pulse run at ff_hot took 545 s of
  processor time alone and 796 s in CI, so a full machine slows each
  simulation here. The planted steering fault is the critical path: its 16
  hysteresis runs, two at a time, took 182 to 617 s each on the patched
  circuit, whose band is closed (3337 s in all, against 1718 s for the
  code-leg fault on the codes bench and 1474 s on the model bench). The
  budget of 30 minutes and 200 processor-minutes is missed by three times,
  and the run came within 22 minutes of CI's hard limit of 120 minutes.

  The fresh-clone CI of f8ce26e, with HOLD taken from the first synchroniser
  stage and the PD-pulse rows at seven cases (ss_cold, ss_hot) and ten
  (ff_hot), failed after 127.0 minutes wall and 643 processor-minutes (user
  plus system from /usr/bin/time -v; exit 2). signoff/thurcmp.toml ended in
  SIGNOFF FAIL on two time-outs: the model bench at ss_cold was still
  running after its 20 minutes (its block runs took 240 to 387 s each, three
  at once), so model_delay7, model_monotonic and model_width3 gave no value
  at ss_cold and signoff refused the code_legs_swapped_model fault, since
  its row failed without the fault too; and the steering fault had started
  only 13 of its 16 hysteresis runs when signoff's 60-minute time-out for a
  fault ended it. Every other row passed or was a pending miss. The worst
  figures compared with the CI of f7fd41b were the same: the code-7 and
  code-0 delays, both supply rows, the three power-down rows, the wake-up
  time, the core's delay, the offset sigma, the HYST 3 supply, the two
  pending rows and the 5 mV stretch row; the hysteresis widths and centres,
  the HYST 0 width, the delay step and the model rows at the other corners
  were not compared. thurcmp_analog and thurcmp_core passed. The spec check
  took 3981 s and the faults 3608 s. Every bench ran 1.2 to 1.6 times as
  long as in the CI of f7fd41b on the same analog netlist, summed over its
  runs: function 4477 s (2949 s then), codes 3581 (2717), wake 3286 (2303),
  delay 3234 (2183), hysteresis 1663 (1038), offset 1372 (954), pdcurrent
  895 (689), current 769 (567), ramp 687 (440) and noise 233 (153); pdpulse,
  with its two more cases a run, took 3385 s (1735). One gate input of the
  logic is the only change of the circuit, and no other bench simulates
  more, so the longer times are taken to come from the machine; no single
  run was repeated to show it. Taking time out of the simulations, so that
  CI fits its budget with margin on a slower machine, is the next step.

CI time: cuts inside the simulations
  The CI of f8ce26e ran out of time, so every long bench was cut again,
  keeping every row, case, corner and fault. Each cut was checked against
  the former deck by signoff sim on the extracted macro, at the corners
  named; the times are user time of one run on a machine shared with up to
  ten other simulations.

  - The delay and codes benches take each edge without hysteresis as its
    own transient from the operating point of the input before it, 10 ns
    long at code 7 and 10 ns more for each slower code, and find the trip
    by sweeps of 5 mV, 0.25 mV and 20 uV steps. The delay deck's transients
    at code 7 cover twice 15 ns in place of 135 ns, and the codes bench's
    twice 15 ns at code 7 and twice 85 ns at code 0 in place of 70 and
    525 ns. At ss_cold, code 7, vcm = 0.1 V the delay deck gave 3.6499 and
    3.7186 ns against 3.6484 and 3.7185 ns, and the codes bench at ss_cold
    moved no code by more than 8 ps (30.646 against 30.638 ns at code 0).
    The codes bench's falls now start settled, so its smallest step at
    ss_hot, vcm = 0.1 V reads 298.0 ps against 294.1 ps.
  - The same split at HYST 3 took the fall at ss_hot, vcm = 0.35 V from an
    operating point 0.8 ns faster than 60 ns after the rising decision
    (5.376 against 6.194 ns), so the band has not settled in that time.
    That would have met the pending HYST 3 row by changing what it
    measures, and was not taken: with hysteresis the delay deck keeps one
    transient for both edges, as before (6.1943 ns again).
  - The offset bench uses the same three sweeps, with 10 uV steps last: the
    same offsets to within 5 uV in about half the time.
  - The hysteresis bench runs its four levels in one DC sweep of an index
    through a piecewise-linear path, with 0.1 mV steps only near each trip.
    Each sweep start and each fold crossed costs an operating point with
    gmin stepping, which is most of the run. It gave the same widths,
    centres, supplies and input currents at ss_cold (code 7, vcm = 0.1 V)
    and tt (code 0, vcm = 0.35 V), and the same extremes at the four
    corners, in 812 s for the 16 runs.
  - The function bench drops 390 ns of idle pattern after 1460 ns and after
    2400 ns and keeps every strobe, sign change, code change and power-down
    (2670 ns). It made no decision error at the four corners.
  - The wake bench takes a truncation tolerance of 20. Over its first case
    at ss_cold READY and OUT moved by 17 ps and the run took 31% less time,
    and the whole bench gave the same wake-up at the four corners (163.2 to
    164.8 ns) with no glitch. The current bench takes the same tolerance:
    the code-0 current at tt moved by 0.3% (11.038 against 11.005 uA) and
    the runs took 30% less time.
  - The power-down current bench averages ten running clock cycles instead
    of thirty: at ff_hot both gave 763.17 nA.
  - The model bench's output deck takes a step of a 250th of its window
    instead of a 1000th. The output delays moved by at most 8 ps at ss_cold
    (2.2048 against 2.2131 ns at code 0), in 47 s against 148 s.
  - The steering fault is aimed at noise_down_edges. With the steering
    swapped OUT chatters on the noisy ramp, 29 to 157 edges on its falling
    half at tt and ss_hot, HYST 1 to 3, and its six runs took 96 to 308 s
    each, where its 16 DC runs of the width rows had taken 182 to 617 s.

  The model bench's bias deck was tried as one DC sweep of an index that
  drives the code pins, INP and PDI through behavioural sources, in place of
  its 17 operating points, most of which at ss_cold only converge in
  ngspice's transient fallback. It ran in 16 s at ss_cold, where the
  operating points had taken 195 s on a busier machine, with the supply
  currents within 1e-5 and PBIAS within 2e-6 of the former figures, but in
  the fresh-clone CI of bdd6445 its ramp of PDI stopped on "timestep too
  small" at the gate of the bias-alone block's reference at ss_cold with the
  code legs swapped, so the model bench crashed and the code_legs_swapped_model
  fault was not caught. A separate power-down operating point gave NaN on
  the unpatched circuit, and the deck went back to its operating points
  (32d10a4). The sweep showed a fault of that deck which stays open: in its
  bias-alone copy of the core both stages are switched off and OUT2 floats,
  so DEC floats and the inverter on DEC in the hysteresis leaf draws a
  crowbar current set only by where the solver stops (0.80, 2.69 or
  3.17 uA at code 0, ss_cold, by the order of solution; 12 to 13 uA at tt,
  where the bias current read more than the whole path's supply at code 0).
  The bias current ib of the model's parameter file carries that current.
  The model does not read ib, so no model row moves, but the figure is
  wrong until the deck holds OUT1 and OUT2 of that copy.

  Tried and not taken: sweeps of 1 mV that find each fold first, followed by
  a sweep through a piecewise-linear path with 0.1 mV steps near the fold,
  ran the hysteresis bench in 141 s against 84 s and the model's hysteresis
  deck in 144 s against 107 s, since every further sweep start and fold
  crossing costs an operating point with gmin stepping. The model's
  hysteresis deck with the Newton limit at its default of 100 ran in 66 s
  against 107 s at ss_cold but failed every fallback at tt inside the HYST 2
  band, so that deck stays as it was. A truncation tolerance of 20 in the
  PD-pulse bench stopped the seven-case run at ss_cold on "timestep too
  small" at the gate of the bench reference, 42 ns after the 0.3 ns pulse. A
  maximum step of 100, 200 and 500 ps in the delay deck's transients, with
  or without a truncation tolerance of 1 or 0.5, moved the code-7 delay by
  34 to 199 ps.

  The fresh-clone CI of bdd6445 took 78.5 minutes wall and 424
  processor-minutes (user plus system from /usr/bin/time -v), against 127.0
  and 643 for f8ce26e, and failed only on the bias deck's crash above. The
  fresh-clone CI of 32d10a4, with the former bias deck, took 77.5 minutes
  wall and 407 processor-minutes and passed, with SIGNOFF OPEN on
  signoff/thurcmp.toml for the two pending hysteresis rows and SIGNOFF PASS
  on the other two. Each row's worst figure equalled the README table's
  figure from the CI of f7fd41b to its printed digits, or the pending
  figure, except the smallest code step (293.4 ps at tt, vcm = 0.1 V,
  against 294.1 ps at ss_hot), the supply at code 0 (11.04 against
  11.00 uA) and the model's code-7 delay error at ss_cold (8.35 against
  8.3%). The spec check took 2797 s and the faults 1827 s, the steering
  fault six noise runs. The run-folder times of 32d10a4, summed over the
  runs of each bench:

  ==========  ====  =======  ===========  ==============
  bench       runs  all (s)  bdd6445 (s)  f8ce26e (s)
  ==========  ====  =======  ===========  ==============
  function    4     3377     3478         4477
  model       4     3122     3248         not summed
  pdpulse     3     2593     2940         3385
  wake        4     2127     2327         3286
  codes       8     1904     1957         3581
  delay       32    1436     1648         3234
  offset      160   931      1113         1372
  hysteresis  16    825      946          1663
  pdcurrent   5     573      652          895
  current     2     542      588          769
  ramp        1     505      563          687
  noise       6     168      212          233
  ==========  ====  =======  ===========  ==============

  The whole-circuit transients (function, pdpulse, wake) and the model bench
  are now most of the time. Each CLK edge costs 45 to 60 time points of
  10 to 30 ps while the sequencer's 664 transistors switch, against 326 in
  the analog path, and the one PD-pulse run at ff_hot (ten cases) took
  1142 s in the CI of 32d10a4, the longest of the run. The budget of 30
  minutes and 200 processor-minutes is still missed by about two times, and
  those benches are where time must come out next.

Records
-------

Current at the trip point
  make attrip sweeps INP through the trip of thurcmp_analog in DC at every
  code, at the four corners and at vcm = 0.1, 0.225 and 0.35 V, on the
  extracted analog path, VDD pin and reference together, the sequencer's
  logic not included (doc/attrip.rst, generated, made at f8b6259). With OUT
  at VDD/2 the macro draws 49.4 uA at code 0 and 164.4 uA at code 7 at tt,
  against 9.5 and 118.8 uA with the decision settled (49.3 and 164.3 uA in
  the first release's record on the extracted core). The excess, about 40 to 45 uA at tt at every code, is
  the crowbar current of the sg13g2_buf_2 on OUT while INV sits at its
  threshold. It grows with the supply and the process, from about 3 uA at
  ss_cold to about 145 uA at ff_hot (1.32 V). At tt and code 0 the current
  was above 11 uA over about 70 uV of input only (a one-off reading of the
  fine sweep of the first release; the bench keeps no sweep data). The first release
  recorded 12.7 uA at the trip (15.1 uA peak) from one DC run with coarser
  steps, which stepped over the spike: the same bench with 0.5 mV steps
  reads a peak of 10.3 uA. The sweep now closes in on the trip in 0.1 uV
  steps. An input that rests within some tens of microvolts of the
  threshold therefore draws up to four times the code-0 supply row at tt.
  The datasheet states it. The planned hysteresis mode would leave no
  resting point at the trip at HYST 1 to 3.

Reference current range
  make iref runs the delay bench at codes 0 and 7 (10 mV, and 5 mV at code
  7), the current bench at codes 0 and 7 and the wake bench at code 7 with
  the bench reference at 1.6 and 2.4 uA, at the four corners, on the
  extracted analog path (doc/iref.rst, generated, made at 55039f4). Every
  delay, wake-up and glitch row holds at both ends: the code-7 delay is at
  most 4.88 ns (ss_hot, 1.6 uA), the code-0 delay at most 45.21 ns (ss_hot,
  1.6 uA), the wake-up at most 164.8 ns, with no glitch. The supply follows
  IREF. At tt the code-0 supply reads 9.3 uA at 1.6 uA and 12.7 uA at
  2.4 uA, over the 12 uA of the specification above about 2.23 uA, and the
  code-7 supply 100.1 and 139.0 uA. The datasheet therefore states 1.6 to
  2.2 uA as the range in which every row holds. The first release's record,
  on the extracted core, gave 4.57 and 42.21 ns and the same currents.

Wake-up counts
  make wakecounts ran the wake bench with its awake reference path at every
  code and corner of the configuration, all 32 runs to completion
  (doc/wake_counts.rst, generated). The ss_hot and ff_hot runs were made by
  two more signoff sim calls with the same options beside the first, to use
  the free cores, and the run at ss_cold, code 1 again with a bench
  reference that scaled with its supply (see the design failures). Every
  run was made before CLK moved out of the supply ramp, which happens 360 ns
  before the first release. The counts of codes 0 to 6 are the need of the slowest corner
  plus one cycle: 12, 11, 11, 11, 11, 12 and 12. Against the first record,
  code 4 needs one cycle less (10 at every corner) and codes 5 and 6 one
  more at ss_hot (11), so the package follows. Code 7 stays at 6, so READY
  rises on the eighth CLK edge after a PD launched from a register and the
  first correct decision comes at most 163.7 ns after the release (ss_hot).
  The first decision after READY is slower than a settled one by up to
  12.2% at tt and codes 1 to 7 (11.5% at code 7), and at code 0 by 29% at
  tt and 86% at ss_cold (31.6 against 17.0 ns), where the bias had been inside its
  2% band for 41.8 ns before READY. That case comes from HOLD and OUT1
  recovering at the lowest current, not from a short count.
  An earlier record, made with the provisional counts (30, 20, 14, 11, 9,
  8, 7) and without the ss_cold runs of codes 0 and 1, set the first
  release's counts. Its table had codes 3 and 4 transposed in the package
  (see the design failures).

Offset at every corner
  signoff sim offset, 40 samples (make mc CORNER=...), sigma over codes 0
  and 7 and both ends of the common mode, schematic mismatch with the
  clamps and every mirror unit as its own device:

  ========  ==================  ===========================
  corner    this circuit        first circuit (9b3e12c)
  ========  ==================  ===========================
  tt        1.58 to 1.74 mV     1.42 to 1.57 mV
  ss_cold   1.49 to 1.68 mV     1.44 to 1.58 mV
  ss_hot    1.39 to 1.63 mV     1.37 to 1.55 mV
  ff_hot    1.36 to 1.63 mV     1.41 to 1.61 mV
  ========  ==================  ===========================

Code-7 delay with mismatch
  signoff sim delay at ss_hot, code 7, 20 fixed seeds, 10 mV overdrive,
  each sample at its own trip point, extracted core with the kit's mismatch
  libraries (the runs of make mcdelay, figures from each sample's log):

  ============  =========  ========  =========
  vcm           mean       sigma     largest
  ============  =========  ========  =========
  0.1 V         4.05 ns    0.08 ns   4.20 ns
  0.35 V        4.04 ns    0.07 ns   4.16 ns
  ============  =========  ========  =========

  The first circuit gave 4.98 and 5.39 ns mean (make mcdelay on 9b3e12c).

Code-7 delay with the clamps
  signoff sim delay at code 7, 10 mV overdrive, schematic with wire loads:

  ========  ==================  ==================
  corner    vcm = 0.1 V         vcm = 0.35 V
  ========  ==================  ==================
  tt        2.87 / 3.18 ns      2.65 / 3.61 ns
  ss_cold   2.91 / 3.26 ns      2.76 / 3.50 ns
  ss_hot    4.02 / 3.68 ns      3.72 / 4.20 ns
  ff_hot    3.62 / 3.28 ns      3.36 / 3.96 ns
  ========  ==================  ==================

  Each cell gives the rising and the falling output edge. Code 0 at ss_hot
  gives 29.6 and 36.7 ns (first circuit 41.3 ns). The supply current at tt
  is 11.0 uA at code 0 and 120.0 uA at code 7 (current bench).

OUT1 clamps at the trip
  From make clamps (DC sweep of INP, code 7, schematic). Gain is
  dOUT1/dINP at the trip; the bounds are OUT1 90 mV either side of it.

  ========  =========  ==============  ==============  =================
  corner    OUT1 trip  bounds, 0.1 V   stage-1 gain    clamp currents
  ========  =========  ==============  ==============  =================
  tt        363 mV     167 / 554 mV    11.6 and 16.2   0.07 to 0.13 uA
  ss_cold   451 mV     279 / 614 mV    12.0 and 17.4   0.03 to 0.08 uA
  ss_hot    349 mV     134 / 524 mV    8.5 and 13.1    0.05 to 0.29 uA
  ff_hot    257 mV     82 / 452 mV     8.2 and 13.0    0.11 to 0.19 uA
  ========  =========  ==============  ==============  =================

  The gains are at vcm = 0.1 and 0.35 V. Each clamp stays under the
  1 uA that the review allowed at the trip.

Systematic offset, three attempts
  The nominal trip (trip_mv of the delay bench, code 7) lies between
  -3.6 mV (ff_hot, vcm = 0.1 V) and +2.8 mV (ss_cold, vcm = 0.1 V), against
  a budget of 2 mV. The first circuit gave -1.7 to +3.8 mV. The spread comes
  from the mirror: at the trip OUT1 sits at the stage-2 trip voltage and d1
  at the load's VGS, and these two have different temperature coefficients
  (d1 is 41 mV below OUT1 at ss_cold and 32 mV above it at ff_hot, one-off
  delay deck). Attempts, all one-off delay decks at code 7, vcm = 0.1 V:

  1. Clamp currents balanced (replica mirror 1u/1u to 0.5u/1u): -3.6 and
     +2.8 mV at ff_hot and ss_cold. Kept.
  2. Stage-2 NMOS 9.6u/0.3u: -6.5 and -5.5 mV.
  3. Stage-2 NMOS 16u/0.5u: -13.7 and +0.7 mV.

  A longer stage-2 NMOS lowers its threshold and moves the trip the wrong
  way at the hot corner. Matching the two coefficients would take a stage-2
  NMOS of the load's channel length, which adds about 20 fF to OUT1. The
  miss stays recorded; the offset rows see it as a mean shift.

Headroom at the trip point, code 7, three attempts
  From make headroom (operating point at the trip, schematic with the
  clamps). The saturation voltage is the model's vdss. The budget is
  vdss + 50 mV for the pair at vcm = 0.1 V at every corner, and vdss +
  100 mV for the tail at vcm = 0.35 V and ss_cold.

  ========  ========================  ========================  ========================
  corner    tail VSD / vdss, 0.35 V   pair VSD / vdss, 0.1 V    load VDS / vdss
  ========  ========================  ========================  ========================
  tt        386 / 202 mV              190 / 143 mV              364 / 159 mV
  ss_cold   198 / 164 mV              171 / 115 mV              452 / 123 mV
  ss_hot    282 / 239 mV              184 / 174 mV              349 / 203 mV
  ff_hot    613 / 249 mV              191 / 181 mV              257 / 215 mV
  ========  ========================  ========================  ========================

  Both budgets are missed: the tail keeps 34 mV at ss_cold and the pair
  10 mV at ss_hot. The pair's VSG enters both with opposite signs. With
  VDD = 1.08 V, the tail needs VSG below about 0.46 V at ss_cold and the
  pair needs it above about 0.47 V at ss_hot, while VSG falls with
  temperature, so both cannot be met. Attempts (one-off headroom decks on
  the full leaf netlists):

  1. Every PBIAS unit 16u/1u instead of 8u/1u: tail 70 mV over vdss at
     ss_cold, pair unchanged. Costs twice the area and capacitance on PBIAS.
  2. Pair 30u/0.5u instead of 0.3u: pair 21 mV over at ss_hot, tail 24 mV
     at ss_cold.
  3. Both: tail 61 mV at ss_cold, pair 22 mV at ss_hot.

  None meets both budgets, and we kept the 8u/1u units and the 0.3u pair.
  The shortfall costs little: at ss_hot the code-7 delay is 4.02 ns at
  vcm = 0.1 V against 4.20 ns at 0.35 V, and the trip moves by 0.1 mV
  between the two ends; at ss_cold the figures are 3.26 against 3.50 ns and
  0.9 mV.

Drawn core
  layout/thurcmp_core.tcl draws the core with the kit's Magic device
  generators; doc/thurcmp_core_layout.png shows it (make layout-png). It
  measures 33 x 47.6 um (1573 um^2). The pair is an ABBA over BAAB array of
  7.5u/0.3u units in its own well tied to tail, the load is ABBA of 6u/1u
  units, and the PBIAS sources and the bias legs are each one array of one
  unit, with the base leg between dummies in the leg array. The kit's
  KLayout decks find no error and LVS matches (signoff run
  signoff/thurcmp_core.toml --only drc,lvs,pex). The extracted core has
  187 fF of wiring in all, of which 9.3 fF is on OUT1, 16.9 fF on d1 and
  9.6 fF on OUT2 (build/extracted/thurcmp_core.spice).

  Code-7 delay of the extracted core, with the output stage and the
  power-down switches from the schematic (signoff sim
  signoff/thurcmp_core.toml delay --at code=7, one corner a run):

  ========  =============  ==============
  corner    vcm = 0.1 V    vcm = 0.35 V
  ========  =============  ==============
  tt        2.95 ns        3.44 ns
  ss_cold   3.03 ns        3.30 ns
  ss_hot    4.05 ns        4.02 ns
  ff_hot    3.62 ns        3.82 ns
  ========  =============  ==============

  With OUT1 folded beside VSS below the cell (tests/faults/out1_beside_vss.patch,
  141 fF on OUT1) the same run at ss_hot gives 8.03 and 7.86 ns. Every row
  of signoff/thurcmp.toml then simulated the extracted core, and since the
  macro was drawn it simulates the extracted analog path; the README gives
  the figures of the last CI run.

Drawn analog path
  layout/thurcmp_analog.tcl places the drawn core, the three drawn leaves
  and the kit inverter for PDIB, wires them in Metal4 and Metal5 and writes
  the GDS and the LEF abstract; doc/thurcmp_analog_layout.png shows it. The
  macro measures 50 x 61 um (3050 um^2); the leaves measure 5.5 x 9.3 um
  (output stage), 4.1 x 6.6 um (switches) and 26.6 x 7.8 um (sequencer power
  devices). signoff run signoff/thurcmp_analog.toml --only drc,lvs,lef
  passes: no error in the kit's KLayout decks, LVS matches
  spice/thurcmp_analog.spice with its leaves, and the LEF gives the size,
  the pins on their own nets' metal and every other shape as obstruction.
  The extracted macro carries 12.1 fF of wiring on OUT1, 14.9 fF on OUT2 and
  40.2 fF on PBIAS (signoff extract signoff/thurcmp_analog.toml
  thurcmp_analog). The power-down current at 125 C on the extracted macro
  is 555 nA at ff_hot (signoff sim signoff/thurcmp_analog.toml pdcurrent,
  row analog_powerdown_hot, at most 1000 nA).

Drawn core and macro with the hysteresis block
  The core with the hysteresis block measures 79.62 x 47.68 um (3798 um^2)
  and the macro 96.62 x 61 um (5894 um^2); the macro grew only by the
  core's new width. signoff run --only drc,lvs passes on
  signoff/thurcmp_core.toml, and --only drc,lvs,lef on
  signoff/thurcmp_analog.toml. The extracted macro carries 13.3 fF of
  wiring on OUT1, 16.7 fF on OUT2 and 59.8 fF on PBIAS (signoff extract
  signoff/thurcmp_analog.toml thurcmp_analog). The code-7 delay of the
  extracted core at tt, HYST low, is 3.26 ns at vcm = 0.1 V and 3.77 ns at
  vcm = 0.35 V (signoff sim signoff/thurcmp_core.toml delay --corner tt),
  against 2.95 and 3.44 ns for the first core; on the schematic with the
  hysteresis circuit the same run gives 3.16 and 3.58 ns, so the drawn
  wiring adds 0.10 and 0.19 ns. The other corners were not run.

Offset on the drawn macro
  With the whole analog path extracted, the 40 fixed-seed samples at
  ss_cold, ss_hot and ff_hot give a sigma of 1.75 to 2.06 mV, against 1.36 to
  1.68 mV on the extracted core of the first release (signoff sim
  signoff/thurcmp.toml offset --samples 40 at each corner). The flat netlist
  numbers its devices anew, so the same seeds draw other mismatch values for
  the pair and the load, and every case moves together. 300 samples at tt,
  code 0 and vcm = 0.1 V give 1.87 mV, with blocks of 40 between 1.71 and
  2.13 mV (signoff sim signoff/thurcmp.toml offset --samples 300), so the
  40-sample figure of the first release sat at the low end of its spread.
  The design is unchanged there, and both the limit (4 mV) and the stretch
  (2.5 mV) hold.

Corner crossings
  make crossings runs the delay, power-down and wake benches on the
  schematic at the 18 crossings of process (ss, ff, sf, fs), supply (1.08,
  1.32 V) and temperature (-40, 125 C), and at tt at both supply ends, all
  through signoff sim on records/thurcmp.toml, whose corners hold the
  crossings (doc/crossings.rst, generated). The slowest crossing of each
  delay row is then run again on the extracted analog path. No binding row
  is missed at any crossing. The worst figures of the run at f8b6259 are a
  code-7 delay of 4.30 ns (fs, 1.32 V, 125 C; 4.67 ns on the extracted
  analog path), a code-0 delay of 33.40 ns (ss, 1.32 V, 125 C; 37.72 ns
  extracted), 557 nA in power-down (ff, 1.32 V, 125 C) and a first correct
  decision 163.7 ns after the release. The 5 mV stretch row is missed at 16
  of the 18 crossings, up to 5.92 ns (6.34 ns extracted). The nominal trip
  runs from -3.61 to +3.51 mV. The record of the first release, with the
  core alone extracted, gave 4.42, 35.40 and 6.01 ns at the same crossings.

PD pulses and power-down entries while awake
  make pdpulse: PD pulses of 0.1 ns at four CLK phases, of 0.18, 0.2 and
  0.3 ns on a rising edge, of 0.33 and 0.37 ns on a rising edge and 0.35
  ns 10 ns after one, of 0.3 ns at the other three phases and of 1 and 5
  ns at four phases, and PD entered for 100 ns at four phases, in both
  decision states, at ss_cold, ss_hot and ff_hot, whole circuit on
  transistors with the extracted macro (signoff sim, 25 cases a run). On
  the first circuit every run was clean. Later runs found, in turn, the
  READY dip, the READY runt and the half reset above; the READY runt at
  ff_hot and the OUT pulse after about 0.2 ns were found by one-off runs
  and are cases of the deck since. On the present circuit (0.3u/2u READY
  pull-down, HOLD from the first synchroniser stage) the record stands as
  follows:

  =======  ========  ========  =======  ======  ========  ======
  corner   decision  restarts  ignored  errors  glitches  misses
  =======  ========  ========  =======  ======  ========  ======
  ss_cold  low       21        4        0       0         0
  ss_cold  high      21        4        0       0         0
  ss_hot   low       21        4        0       0         0
  ss_hot   high      21        4        0       0         0
  ff_hot   low       25        0        0       0         0
  ff_hot   high      25        0        0       0         0
  =======  ========  ========  =======  ======  ========  ======

  Every restart brought READY back after the full count (8 CLK edges, 9
  when the release met an edge), and OUT made exactly the edges that READY
  and the input ask for (43 with the decision high at ss_cold and ss_hot,
  51 at ff_hot, none with the decision low). The 0.1 ns pulses were
  ignored at ss_cold and ss_hot and restarted the count at ff_hot. The runs
  took 46 to 50 minutes each, six at once.

  The rows of the configuration run the first seven cases at ss_cold and
  ss_hot (pd_pulse_wake, pd_pulse_glitches and pd_pulse_misses) and the
  first ten at ff_hot (pd_pulse_ff_wake, pd_pulse_ff_glitches and
  pd_pulse_ff_misses), with the decision high, in CI.

Supply ramp with PD high
  make ramp: VDD ramped in 1 and 10 us with PD high at ss_cold and ff_hot,
  then two wake-ups, whole circuit on transistors with the extracted core.
  READY and OUT are judged from the point where two kit inverters with rail
  inputs hold their outputs within 10% of a rail. On the first circuit
  ff_hot was clean and ss_cold failed at both ramp times (READY high, see
  the design failures above). With the READY pull-down and its 60 fF PD
  filter, ss_cold failed again (PD not held high). On the final circuit,
  with the 25 um resistor as the filter, all four cases are clean:

  =======  =====  ==========  ========  =======  ======
  corner   ramp   READY peak  OUT peak  wake     errors
  =======  =====  ==========  ========  =======  ======
  ss_cold  1 us   224 mV      157 mV    160 ns   none
  ss_cold  10 us  186 mV      143 mV    160 ns   none
  ff_hot   1 us   19 mV       58 mV     159 ns   none
  ff_hot   10 us  9 mV        46 mV     159 ns   none
  =======  =====  ==========  ========  =======  ======

  Each wake-up after the ramp took 8 CLK edges, as after a normal release,
  with no glitch and no missed decision. The runs took 7 to 41 minutes,
  two at once beside the PD-pulse runs; the ramp and PD-pulse benches allow
  120 minutes.

  This record was made with the 4u/0.13u READY pull-down and with the
  inverted PD in the HOLD gate. On the present circuit, with the 0.3u/2u
  device and HOLD taken from the first synchroniser stage, only the 1 us
  cases were run again (signoff sim ramp, extracted): READY peaks at 134.7
  mV and OUT at 173.5 mV at ss_cold, 19.2 and 63.1 mV at ff_hot, with no
  error and the wake-up after 8 CLK edges (160 and 159.4 ns). The 10 us
  cases were not run again.

  The 1 us case at ss_cold is a row set of the configuration (ramp_high,
  ramp_wake, ramp_output and ramp_misses), run in CI. signoff notes on this
  bench that its operating point converged only by ngspice's transient
  fallback: at time 0 every supply and source of the deck is at 0 V, so
  there is no level for the DC solver to settle, and the ramp itself sets
  every node from there.

Model against the transistors
  The model bench at every corner (signoff sim model), code 7, 10 mV
  overdrive, worse edge, extracted core. The parameters come from block
  runs of the same corner.

  ========  ===================  ===================  =====
  corner    model / transistors  model / transistors  error
            vcm = 0.1 V          vcm = 0.35 V
  ========  ===================  ===================  =====
  tt        3.04 / 2.95 ns       3.56 / 3.44 ns       3.4%
  ss_cold   3.03 / 3.03 ns       3.36 / 3.30 ns       1.9%
  ss_hot    4.23 / 4.05 ns       4.11 / 4.02 ns       4.3%
  ff_hot    3.90 / 3.62 ns       3.90 / 3.82 ns       7.9%
  ========  ===================  ===================  =====

  The first attempt, with one gm2, gave 20.0% at tt (see the design
  failures). The second, with gm2 piece by piece, is the model as it
  stands. The model's smallest step between codes is 239 to 281 ps over the
  corners. Its code-0 delay is 30.5 ns at tt against 29.2 ns on transistors
  (make sweep). Each corner's bench took 144 to 172 s with three decks at
  once on a shared machine.

Hysteresis in the model
  The model keeps the decision at the input of the output stage as its
  state, which is where the circuit takes DEC from OUT2. While that state is
  low it compares against the rising trip, while it is high against the
  falling trip, and the delay equation takes the overdrive past the trip in
  use. A crossing that is still pending leaves the trip where it is, so a
  short excursion is cancelled at the same trip, as in the circuit, where
  the hysteresis current moves only once OUT2 has switched. Each trip is the
  HYST 0 trip plus a shift per level and direction, taken from DC sweeps up
  and down of the core with the output stage (model/hysteresis.sp) at codes
  0 and 7 and both ends of the common mode, in 0.1 mV steps. The shift is
  interpolated in the common mode like the trip offset, and linearly in the
  code between codes 0 and 7, because the bias current is linear in the
  code. At HYST 0 the shift is zero, and the delay testbench and the control
  test of the model printed the same lines as before with the tt parameters.
  The model applies a new level at once, while the circuit's band settles
  within about 1.5 us after a change of HYST or a wake-up, so the bench
  around the model judges the band from 1.5 us after READY.

  The model bench at tt on the schematic (signoff sim model --corner tt
  --schematic) read these widths at code 7 and vcm = 0.1 V, the model's
  from ramps of 10 uV every 400 ns in model/hysteresis_tb.sv:

  =====  ==========  ===========
  HYST   model       transistors
  =====  ==========  ===========
  1      9.41 mV     9.45 mV
  2      18.44 mV    18.40 mV
  3      36.65 mV    36.65 mV
  =====  ==========  ===========

  The block runs gave shifts of +4.85 to +5.15 and -4.45 to -5.55 mV at
  HYST 1, and +18.55 to +20.65 and -18.05 to -22.95 mV at HYST 3, over both
  codes and both ends of the common mode. The code-7 delay error (2.4%) and
  the smallest code step (270 ps) read as in the same bench on the
  schematic before the change. Run alone, the two block runs took about
  14.5 s of processor time each and the transistors' hysteresis deck
  at code 7 35 s, and Icarus takes about 3 s more. They run in three lanes
  beside stage 1 and the bias in the last step of the bench. On two cores
  of the shared machine the whole bench took 153 s and 274 processor-seconds
  against 111 s and 201 processor-seconds before, though the unchanged
  output and stage-1 decks also ran a fifth slower in that run.
  Other corners have not been run.

  In the bench around the model, at code 7 and tt parameters, INP ramps
  through the threshold at 5 mV/us with a Gaussian sample of 2 mV rms
  every 20 ns. At HYST 0 the fixed seed gave 19 edges up and 21 down, and
  at HYST 1 to 3 one edge per crossing. Over seeds 1 to 100 (one-off runs of
  a copy of the bench that takes the seed as an argument) HYST 2 and 3
  gave one edge per crossing every time, and HYST 1 (9.4 mV wide) gave a
  second edge with 3 seeds, so HYST 1 holds against this noise with little
  margin.

Delay against overdrive
  make sweep ran all 64 cases (eight codes, both ends of the common mode,
  four corners, 2 to 50 mV, both edges) on the extracted analog path with
  no failed run, in 58 minutes with four runs at once (doc/sweep.rst, made
  at 62891f4). The worst code-7 delay is 4.35 ns at 10 mV (ss_hot) and
  7.91 ns at 2 mV (ff_hot, falling edge, vcm = 0.35 V). At code 0 and 2 mV
  it is 75.9 ns at ss_hot. The first release's record, on the extracted
  core, gave 4.05, 7.54 and 71.4 ns.

Supply current at the corners
  signoff sim current at codes 0 and 7 on records/thurcmp.toml, larger of
  both decision states, extracted analog path: 102.4, 109.6 and 138.0 uA at
  code 7 at ss_cold, ss_hot and ff_hot, and 9.6, 10.3 and 15.0 uA at code 0,
  against 119.9 and 11.0 uA at tt in CI. The limits hold at tt only.

Sequencer through the OpenROAD flow
  make flow, both parts at the flow's slow and fast Liberty corners with a
  5% derate: worst setup slack 4.145 ns (core, slow corner, the recovery
  check on RESET_B), worst hold slack 0.144 ns (always-on part, fast
  corner, PDI), no routing violations. Both parts together take about a
  minute. The detailed router is not bit-identical between runs; the core's
  setup slack moved between 4.145 and 4.152 ns over seven runs.
