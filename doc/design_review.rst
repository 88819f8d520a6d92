Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Ten faults (R1 to R10) came from the first review
and two more (S1, S2) from a second reading of the plan. Each row below gives
the failing case, its severity, what the design does about it and the run
that covers it. "Exists" says whether that run is built today.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 16 6

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - exists
   * - R1
     - Stage 1 slews OUT1 too slowly at code 7: a weak-inversion pair and a
       4:1 copy of the load as stage 2 put about 120 fF on OUT1, about 12 ns
       at ss_hot.
     - binding
     - Pair 30u/0.3u near moderate inversion, tail 5 Ib (the plan had 4 Ib),
       second stage 2 Ib with its own 8u/0.25u NMOS sized for its trip.
     - delay bench, all corners, both vcm and edges; prints OUT1's saturated
       levels and its crossing time of the stage-2 trip
     - yes
   * - R2
     - Code-0 delay scales with 1/Ib, a span of 15 against a limit span of 10.
     - binding risk
     - Code 0 keeps extra gm/I in weak inversion; the code law can move to
       I = dI if the code-0 row binds.
     - delay bench at code 0; codes bench prints each code and the ratio
     - yes
   * - R3
     - A clock-gate enable of "counting or CODE != CODE_Q" never opens when
       CODE equals CODE_Q's reset value; a free-running synchroniser costs
       2.6 uA at code 0.
     - binding
     - Enable !READY | (CODE != CODE_Q), every flop behind the one clock
       gate.
     - Icarus test releases PD at all eight codes, code 0 included; current
       bench at code 0
     - yes
   * - R4
     - A clock left running in power-down costs 0.65 uA in the clock gate.
     - binding
     - CLK reaches the clock gate only through an OR with PD, which parks
       it high.
     - pdcurrent bench, the worse of CLK low and CLK at 50 MHz, all corners
     - yes
   * - R5
     - Current read in the favourable decision state, and crowbar current in
       the inverter at the trip.
     - risk
     - Current bench takes the larger of both states; inverter pull-up is
       one PBIAS unit.
     - current bench, both states; the at-trip current is a one-off run in
       the design notes
     - yes
   * - R6
     - Pair headroom at vcm = 0.1 V is worst hot, tail headroom at
       vcm = 0.35 V worst at ss_cold.
     - risk
     - Pair bulk tied to its source, wide long-channel load (12u/1u) for a
       low VGS, wide tail units.
     - headroom deck (make headroom), four corners, both vcm; figures in the
       design notes
     - yes
   * - R7
     - Power-down leakage at ff_hot can pass 1 uA.
     - binding
     - Series switch on every bias branch, CODE_Q cleared, a foot switch
       under the stage-2 NMOS, and a stacked PMOS header on the sequencer
       core.
     - pdcurrent bench at ff_hot with the sequencer on transistors
     - yes
   * - R8
     - The NMOS load sets the offset, which conflicts with a 4:1 copy as
       stage 2.
     - binding
     - Load 12u/1u (12 um2), second stage sized on its own.
     - offset bench, 40 samples, codes 0 and 7, both vcm
     - yes
   * - R9
     - Entering power-down could pulse OUT high, and a PD pulse shorter than
       the flop's reset width could half reset the sequencer.
     - risk
     - OUT2 clamped high; every analog switch driven from PDI, the output of
       the synchroniser flop that PD resets.
     - function bench enters power-down with OUT high and counts OUT edges;
       the runs with PD pulses of 0.1 to 5 ns and four CLK phases are not
       built yet
     - partly
   * - R10
     - VDD ramping with PD low leaves the flops in random states.
     - risk
     - PD must be high while VDD ramps; the pin table says so.
     - VDD ramp runs at ss_cold and ff_hot are not built yet
     - no
   * - S1
     - An AND of CLK with PDB makes an extra rising edge when PD falls while
       CLK is high, so the wake count is uncertain by one cycle.
     - risk
     - CLK is blocked by an OR with PD, which parks the gate input high, so
       a release in either CLK phase makes no edge.
     - Icarus test releases PD in both CLK phases on the RTL and the gate
       netlist and checks the READY edge
     - yes
   * - S2
     - With the sequencer supply gated by PD, the flops power up after their
       only reset has gone and may start with READY high.
     - risk
     - Both synchroniser flops, the clock gate and the output forcing stay on
       the always-on supply. The switched core is held in reset and its
       outputs forced safe until the second synchroniser flop releases.
     - Icarus test starts the core flops in wrong states; wake bench on
       transistors
     - yes
