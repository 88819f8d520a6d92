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
       the synchroniser flop that PD resets. The second synchroniser stage
       is reset by the first, so a pulse that resets the first restarts the
       whole count; the READY pull-down sees PD through a 0.8 ns filter.
     - function bench enters power-down with OUT high and counts OUT edges;
       make pdpulse (PD pulses of 0.1 to 5 ns, four CLK phases, 120 cases):
       clean; rows pd_pulse_wake, pd_pulse_glitches and pd_pulse_misses
     - yes
   * - R10
     - VDD ramping with PD low leaves the flops in random states.
     - risk
     - PD must be high while VDD ramps; the pin table says so. A PD-gated
       NMOS holds READY low before the gates in front of it hold a level;
       its filter is a resistor alone, so the PD pin stays lightly loaded.
     - make ramp (1 and 10 us at ss_cold and ff_hot): clean; rows
       ramp_high, ramp_wake, ramp_output and ramp_misses
     - yes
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

Review of the first circuit and of the revised plan
---------------------------------------------------

The first whole circuit on transistors was reviewed (C1 to C6), and then the
revised plan (P1 to P5). The design notes keep the runs and figures behind
each fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 16 6

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - exists
   * - C1
     - OUT1 travels rail to rail. At ss_hot, code 7, vcm = 0.35 V it climbed
       from 0.036 V to the stage-2 trip in 3.56 ns of the 5.39 ns delay.
     - binding
     - A low clamp from the tail and a high clamp to VSS bound OUT1, biased
       by replicas of the stage-2 trip (see P1, P2).
     - delay bench, every corner, both vcm, OUT1 levels printed; make clamps
     - yes
   * - C2
     - The nominal trip moves from -1.7 to +3.8 mV over the corners.
     - risk
     - Clamp currents at the trip kept under 0.3 uA. Three attempts at
       2 mV are recorded; the spread comes from the different temperature
       coefficients of the load and the stage-2 NMOS.
     - trip_mv of the delay bench; make clamps
     - yes
   * - C3
     - Tail 33 mV over its saturation voltage at ss_cold, vcm = 0.35 V;
       pair 10 mV over at ss_hot, vcm = 0.1 V.
     - risk
     - Not met. Three attempts are recorded; both budgets depend on the
       pair's VSG with opposite signs and cannot both be met at 1.08 V.
       The delay rows pass at both ends of the common mode.
     - make headroom
     - yes
   * - C4
     - VDDC floats in power-down, and ss_cold converges only with a global
       rshunt option.
     - risk
     - PD-switched discharge device on VDDC; option removed.
     - every bench at ss_cold; pdcurrent at ff_hot
     - yes
   * - C5
     - The wake counts of codes 0 to 6 are unchecked.
     - risk
     - Codes 0 to 6 take the need of their slowest corner plus one cycle
       (12, 11, 11, 11, 12, 11, 11), judged by the bias settling within 2%
       of its current. Code 7 stays at 6: it needs 10 by that measure, which
       the 200 ns wake-up row does not allow, and its first decision is
       correct within 164 ns. The ss_cold runs of codes 0 and 1 failed in
       ngspice and are listed in the record.
     - make wakecounts, every code at tt, ss_cold, ss_hot and ff_hot
     - yes
   * - C6
     - CI time of 23.7 minutes before new rows and faults.
     - risk
     - Idle windows of the whole-circuit benches and of the codes bench
       shortened, no case dropped (at tt wake 644 to 393 s and function
       738 to 411 s; codes from about 330 s to 103 to 122 s in CI). With the
       model, the logic bench, the flow and four faults, CI took 37 minutes
       in a fresh clone on an otherwise idle machine, over the aim of 30 and
       within the 40 allowed. signoff runs the faults after the rows, two
       runs at a time for each fault.
     - CI wall time
     - yes
   * - P1
     - A bound 100 mV from the trip loads OUT1 and cuts stage 1's gain to
       about 2.
     - binding
     - Each clamp carries under 0.3 uA at the trip; the bound sits about
       160 to 215 mV from the trip. Stage-1 gain at the trip is 8 to 17.
     - make clamps, four corners
     - yes
   * - P2
     - A low clamp fed from VDD adds stage 1's imbalance to the supply and
       leaks in power-down.
     - binding
     - The low clamp draws from the tail node and the high clamp returns
       to VSS from OUT1. The replicas run from 1/8 of a PBIAS unit behind
       the tail switch, and GL and GH are clamped low in power-down.
     - current bench both states; pdcurrent at ff_hot
     - yes
   * - P3
     - Code 0 has room for one PBIAS unit.
     - binding
     - Replica current 1/8 of a unit.
     - current bench at code 0
     - yes
   * - P4
     - Drawing the base leg from the common unit undoes the code-0 trim.
     - binding
     - Base leg drawn as its own 0.8u/2u device between dummies.
     - LVS of thurcmp_core; current bench on the extracted core
     - yes
   * - P5
     - A fixed stage-2 slew in the model reads 10 to 16% short.
     - binding
     - Stage 2 driven by OUT1's ramp in the model, with gm2 taken piece by
       piece from a DC table of the current into OUT2, so that the early,
       saturating current is not read from one slope. The model is within
       7.9% of the transistors at code 7 at every corner.
     - model bench (rows model_delay7 and model_monotonic), every corner
     - yes

Review of the first release and of the second-release plan
----------------------------------------------------------

The signed-off first release was reviewed against its own records (F1 to
F9), and then the plan of the second release (N1 to N5). N1 to N4 are
answered by the drawn macro, the hysteresis mode and the stage-1 rework of
the second release, so their runs are named here and built with those
parts. The drawn macro is built, so N1 is covered. The hysteresis mode is
built too: N2 is covered by its width, centre and supply rows, and N3 stays
open on one noisy-ramp case of the extracted macro (design notes, section
Hysteresis: the width followed the subtraction, not the resistor). N4 waits
for the stage-1 rework.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 16 6

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - exists
   * - F1
     - A fresh-clone CI took 45.8 minutes and about 300 processor-minutes on
       8 cores; the wake bench at ss_cold alone ran 19 minutes.
     - binding
     - Cuts inside the simulations, every row, case and corner kept: one
       overdrive per delay run and shorter waits, a maximum step in the PD
       pulse, ramp and current decks, the wake deck without its awake
       reference path, KLU for every simulation, a looser truncation
       tolerance in the function bench. The two configurations share the
       cores. The bench table of the design notes gives each cut.
     - fresh-clone .ci/run of b5bd9c2: 26.9 minutes wall, 157
       processor-minutes (user plus system), longest simulation 7.3 minutes
       (function at ff_hot); the bench table of the design notes;
       with the drawn macro, fresh-clone .ci/run of 2ba98fa: 25.6 minutes
       wall, 164 processor-minutes, longest simulation 6.8 minutes
     - yes
   * - F2
     - Current at ss_cold, code 0, and wake at ss_cold, codes 0 and 1, stopped
       in ngspice, so the counts of codes 0 and 1 rested on three corners.
     - risk
     - The wake and current decks start from a supply ramp with PD high, as
       the chip does; the wake deck finds its trip on the reference path
       alone.
     - current at ss_cold, code 0 (9.61 uA); make wakecounts with all 32
       runs complete
     - yes
   * - F3
     - The RTL packed 12 cycles for code 3 and 11 for code 4 where the record
       proposes 11 and 12.
     - risk
     - WAKE_CYCLES follows the record of make wakecounts, and make test
       compares the RTL's table with that record (not with itself), with a
       test that fails on two entries swapped.
     - make wake-table-test; make wakecounts at code 4, ss_hot
     - yes
   * - F4
     - The datasheet gave 8.6% for the slower first decision at code 7 where
       the record gives 11.2% at tt.
     - risk
     - Every datasheet figure is taken from the record or run that it names.
     - the datasheet's run labels; doc/wake_counts.rst
     - yes
   * - F5
     - The datasheet's minimum and maximum covered only the four corners,
       while fs at 1.08 V and 125 C is slower.
     - risk
     - Minimum and maximum over the corners and the 18 crossings, with the
       slowest crossing of each delay row rerun on the extracted core.
     - make crossings on the records configuration (doc/crossings.rst)
     - yes
   * - F6
     - make sim failed on a good run, because signoff sim judged the rows of
       other codes.
     - risk
     - make sim runs the records configuration, which has no rows, checks
       CORNER, VDD, TEMP and CODE against the specification's ranges, runs
       at tt without arguments, and is the README's first command.
     - make sim CORNER=ss VDD=1.08 TEMP=125 CODE=7 exits 0 (delay 4.05 and
       4.02 ns, 109.6 uA, wake-up 164.2 ns; working tree of the first
       release's extracted core); make sim with no arguments exits 0 in a
       fresh clone of 5c18f91 with an empty HOME (tt, code 7: 2.95 and
       3.44 ns, 119.9 uA, wake-up 162.7 ns); CODE=9, TEMP=200 and CORNER=xx
       stop at once; the sim_check tests of make records-test
     - yes
   * - F7
     - scripts/corner_run.tcl wrote its own SPICE header for sf and fs.
     - risk
     - The script is gone. The records run through signoff sim on
       records/thurcmp.toml, whose corners include the crossings.
     - make crossings, make wakecounts, make iref and make attrip on that
       configuration
     - yes
   * - F8
     - The range of IREF was not stated.
     - risk
     - A record at 1.6 and 2.4 uA at the four corners, and the range in the
       datasheet.
     - make iref (doc/iref.rst)
     - yes
   * - F9
     - The current with the input at the trip was not in the datasheet.
     - risk
     - The current at the trip and its peak per code at the four corners, in
       the datasheet.
     - make attrip (doc/attrip.rst)
     - yes
   * - N1
     - The sequencer's power devices are drawn nowhere.
     - binding
     - A drawn leaf thurcmp_seqpower inside a drawn thurcmp_analog, with VDDC
       and READY as pins; rhigh gets nSD and EXTBlock from a read-only cell.
     - analog_powerdown_hot on the extracted macro and the DRC, LVS and LEF
       checks of thurcmp_analog, in signoff run signoff/thurcmp_analog.toml;
       powerdown_hot and ramp_high in signoff/thurcmp.toml, which now
       simulates the extracted macro
     - yes
   * - N2
     - A hysteresis current that is a fixed fraction of Ib misses the width
       band and the code-0 supply.
     - binding
     - Ih out of the stage-1 tail, set by a gm-tracking replica driven by a
       voltage across a kit resistor.
     - the width rows at every corner, codes 0 and 7, both vcm ends
       (hyst1_width to hyst3_width, hyst0_width), the centre rows and
       hyst3_supply, in signoff run signoff/thurcmp.toml on the extracted
       macro; the replica takes its current from the tail, so the supply
       at HYST 3 is 0.38 uA over HYST 0 at code 0
     - yes
   * - N3
     - A kit inverter for DEC draws crowbar current and splits the decision.
     - risk
     - DEC from a scaled copy of the current-limited output inverter.
     - the noisy-ramp rows (noise_up_edges, noise_down_edges) at tt and
       ss_hot, HYST 1 to 3; make attrip at HYST 3 was not run. The copy is
       current-limited and switches where the output stage does on the
       schematic, but on the extracted macro its long wire to the steering
       logic lets OUT move first at ss_hot, HYST 1 (3 edges, pending)
     - no
   * - N4
     - The 60% target for C_OUT1 leaves no margin at fs.
     - risk
     - Target of about 50% of today's C_OUT1 on the falling edge at fs,
       1.08 V, 125 C, with thurcmp_hyst and DEC in the capacitance table.
     - the 5 mV delay at fs, 1.08 V, 125 C on the extracted core (make
       crossings, extracted rerun); delay_code7_5mv
     - no
   * - N5
     - 150 processor-minutes is below the floor of the benches kept.
     - binding
     - A budget of 200 processor-minutes, with the cuts made inside the
       simulations and listed per bench.
     - the bench tables of the design notes; the fresh-clone CI of 32d10a4
       in the README, 77.5 minutes wall and 407 processor-minutes, so the
       budget is not met since the hysteresis circuit
     - yes
   * - D1
     - READY made a runt after PD pulses of 0.33 to 0.37 ns at ff_hot.
     - risk
     - READY pull-down 0.3u/2u, too weak to override the sequencer's gate.
     - pd_pulse_ff_wake and pd_pulse_ff_misses
     - yes
   * - D2
     - OUT rose again after PD pulses of about 0.2 ns at ss_cold and ss_hot.
     - risk
     - HOLD from the first synchroniser stage, not the inverted PD: high
       from that stage's reset until RUNNING falls.
     - pd_pulse_glitches at 0.18 and 0.2 ns
     - yes
