# thurcmp

thurcmp is a continuous-time voltage comparator hard macro for the analog
peripheral block of an MCU on IHP SG13G2. Its whole analog path is drawn as
one macro, thurcmp_analog, of 96.6 x 61 um (5894 um^2), with a LEF abstract
for placement. A 3-bit code scales every bias current together, so speed
and power move over eight steps while the ratio between the stages stays
fixed (the step-tuned bias of "Dependable Digitally-Assisted Mixed-Signal
IPs Based on Integrated Self-Test & Self-Calibration", section 6.2). A small
sequencer of kit standard cells, placed by the integrator beside the macro,
counts 50 MHz clock cycles after power-down is released and holds the
output low for a count set per code (11 or 12 cycles at codes 0 to 6, 6 at
code 7), so the wake-up time is known to the cycle.

![thurcmp_analog as drawn](doc/thurcmp_analog_layout.png)

The macro holds the core (bias, first and second stage, with a
common-centroid input pair, and the hysteresis block with its two resistor
strings in its left half) on the left, the output stage, the power-down
switches and the kit inverter that makes PDIB in a column on the right, and
the sequencer's power devices (the header of its switched supply VDDC, the
VDDC decap and discharge, and the READY pull-down with its PD filter) along
the top. VDD and VSS run as TopMetal1 straps over the whole height for a
grid above, and a ring of substrate ties surrounds the macro.

| view | file | made by |
|---|---|---|
| GDS | build/layout/thurcmp_analog.gds | make layout, from layout/thurcmp_analog.tcl and the leaf scripts in layout/ |
| LEF abstract | build/layout/thurcmp_analog.lef | make layout, Magic's lef write |
| extracted netlist | build/extracted/thurcmp_analog.spice | make lvs, signoff's extraction |
| schematic for LVS | spice/thurcmp_analog.spice and the leaf schematics in cells/ | make netlist |
| sequencer | logic/*.sv, build/logic/thurcmp_seq.v | make logic, Yosys to kit cells |

OUT1, the output of the first stage, is bounded on both sides about 160 to
215 mV from the stage-2 trip. A low clamp from the tail and a high clamp to
VSS are biased by replicas of the stage-2 NMOS, so the bound follows the trip
over corners and codes while each clamp carries under 0.3 uA at the trip.

HYST[1:0] selects a band around the threshold of about 10, 20 or 40 mV on
nominal devices. The hysteresis leaf takes a current out of stage 1's own
current and sinks it from D1 while the decision is high and from OUT1 while
it is low, so the trip moves against the last decision. A replica of the
input pair on stage 1's tail, with its gates on rppd strings centred on INP
and INN, sets that current, so the width follows the strings' resistance and
not the pair's transconductance. A copy of the output inverter (DEC) steers
it on the same edge as OUT. HYST 0 switches the whole leaf off.

```
   IREF (2 uA in)            CODE_Q[2:0]
      |                          |
   +==v==========================v==================+   +--------------------------+
   | thurcmp_core                                   |   | power-down switches      |
   |  bias: NREF diode, legs I + 1/2/4 x dI,        |<--|   PDI: IREF, NREF,       |
   |    PMOS diode PBIAS                            |   |   PBIAS, OUT1 low,       |
   |  stage 1: PMOS pair, tail 5 Ib, NMOS mirror,   |   |   OUT2 high              |
   |    OUT1 clamps with replica bias               |   |   HOLD: VINV, INV low    |
   |  stage 2: NMOS common source, PMOS load 2 Ib,  |   +--------------------------+
   |    decision copy DEC                           |
   |  hysteresis: replica of the pair on strings    |
   |    at INP and INN, current steered by DEC      |
   |    into D1 or OUT1                             |
   +==========================+=====================+
                              | OUT2
                              v
                  inverter (pull-up ~Ib) -INV-> sg13g2_buf_2 -> OUT

 CLK, PD, CODE[2:0], HYST[1:0] ---> sequencer ---> CODE_Q[2:0], HYST_Q[1:0], PDI, HOLD, READY
                                    (always-on synchroniser and clock gate,
                                     core on VDDC behind the macro's PMOS header)
```

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, one supply for analog and logic |
| INP, INN | analog in | common mode 0.1 to 0.35 V, driven through 1 kOhm |
| IREF | analog in | reference current sunk by the macro, 2 uA nominal |
| CLK | in | 50 MHz sequencer clock; may run in power-down |
| PD | in | power-down, asserted high, asynchronous; must be high while VDD ramps |
| CODE[2:0] | in | speed and power code, 0 slowest, 7 fastest, synchronous to CLK |
| HYST[1:0] | in | hysteresis width, 0 none, 1 about 10 mV, 2 about 20 mV, 3 about 40 mV, synchronous to CLK; a change while awake restarts the wake count of the present code |
| OUT | out | high when INP is above INN; low in power-down and while READY is low |
| READY | out | high once the wake count of the current code has expired |

These are the pins of thurcmp, the macro with its sequencer. The drawn
thurcmp_analog also brings out the sequencer's side (CODE_Q[2:0] on its
CODE pins, PDI, HOLD, PD, READY and VDDC); doc/datasheet.rst gives their
positions from the LEF and the rules for VDDC and READY.

## Results

Worst case over the four corners of the configuration (tt; ss_cold at 1.08 V,
-40 C; ss_hot at 1.08 V, 125 C; ff_hot at 1.32 V, 125 C), from `signoff run`
on the three configurations as `make test` ran it in a fresh clone of commit
32d10a4 (.ci/run, 77.5 minutes wall and 407 processor-minutes, user plus
system from /usr/bin/time -v, on 8 cores; SIGNOFF OPEN on
signoff/thurcmp.toml for two pending hysteresis rows, SIGNOFF PASS on the
other two). That is still over the CI budget of 30 minutes and 200
processor-minutes, though inside CI's hard limit of 120 minutes on this
machine; two cores would need about 200 minutes. The cuts of dbd5aa4,
every row, case, corner and fault kept, brought it down from the 127.0
minutes and 643 processor-minutes of f8ce26e, whose CI failed on two
time-outs; doc/design_notes.rst gives each cut and the time of each bench.
Before the hysteresis circuit, the CI of 2ba98fa took 25.6 minutes and 164
processor-minutes.
Every
row of signoff/thurcmp.toml simulates the extracted analog path, the whole
drawn macro as one flat netlist from its layout, with the sequencer as its
gate netlist of kit cells; signoff labels those rows "met on the schematic"
because of the sequencer and the bench's kit cells. The offset rows apply
the kit's mismatch models to the same netlists. The model rows compare the
real-number model with the transistors at the same corner, and the logic
and flow rows come from Icarus and the stock OpenROAD flow. The datasheet
adds the crossings of process, supply and temperature that gave the
extremes of the last crossings record.

| row | limit | worst | where | source |
|---|---|---|---|---|
| delay, code 7, 10 mV overdrive | 6 ns | 4.83 ns | ss_hot, vcm 0.1 V | extracted analog path |
| delay, code 7, core alone (thurcmp_core) | 6 ns | 4.41 ns | ss_hot, vcm 0.1 V | extracted core, rest schematic |
| delay, code 0, 10 mV overdrive | 60 ns | 40.6 ns | ss_hot, vcm 0.35 V | extracted analog path |
| smallest delay step between codes | 1 ps | 293.4 ps | tt, vcm 0.1 V | extracted analog path |
| delay, code 7, 5 mV overdrive (stretch) | 4 ns | 6.35 ns, missed | ss_hot, vcm 0.1 V | extracted analog path |
| supply current, code 7 | 150 uA | 119.9 uA | tt | extracted analog path |
| supply current, code 0 | 12 uA | 11.0 uA | tt | extracted analog path |
| power-down current | 100 nA | 11.1 nA | tt | extracted analog path |
| power-down current, 125 C | 1000 nA | 763 nA | ff_hot | extracted analog path |
| power-down current, 125 C, macro alone (thurcmp_analog) | 1000 nA | 763 nA | ff_hot | extracted analog path |
| wake-up to first correct decision, code 7 | 200 ns | 164.8 ns | ss_hot | extracted analog path |
| output glitches after PD release | 0 | 0 | all corners | extracted analog path |
| offset sigma, 40 samples | 4 mV (stretch 2.5 mV) | 1.76 mV | tt, code 0, vcm 0.1 V | extracted analog path, mismatch models |
| decision errors, whole circuit | 0 | 0 | all corners | extracted analog path |
| own rows: READY errors, OUT glitches and missed OUT edges around PD pulses of 0.1, 0.18, 0.2 and 0.3 ns while awake, and of 0.33 to 0.37 ns at ff_hot | 0 | 0 | ss_cold, ss_hot, ff_hot | extracted analog path |
| own rows: READY or OUT high, wake errors, OUT glitches and misses with VDD ramped in 1 us, PD high | 0 | 0 | ss_cold | extracted analog path |
| own rows: hysteresis width at HYST 1, 2, 3 | 10, 20, 40 mV within 35% | 8.4 to 13.4, 16.5 to 22.2, 31.6 to 43.1 mV | all corners, codes 0 and 7, both vcm | extracted analog path |
| own row: width at HYST 0 | below 1 mV | 0 | all corners | extracted analog path |
| own rows: band centre less the HYST 0 trip | 2 mV | -1.70 to 1.55 mV | all corners | extracted analog path |
| own row: supply at HYST 3 less HYST 0, code 0 | 0.5 uA | 0.38 uA | tt | extracted analog path |
| own row: code-7 delay with HYST 3, 10 mV past the band edge | 6 ns | 6.19 ns, missed | ss_hot, vcm 0.35 V | extracted analog path |
| own rows: OUT edges per crossing of a noisy ramp, HYST 1 to 3 | 1 | 3 on the rising ramp at ss_hot, HYST 1, missed; 1 elsewhere | tt, ss_hot | extracted analog path |
| model's code-7 delay against the transistors | 15% | 8.4% | ss_cold | model, extracted analog path |
| own row: smallest delay step between codes in the model | 1 ps | 251 ps | ss_hot | model |
| own row: model's HYST 3 width against the transistors | 15% | 0.5% | ff_hot | model, extracted analog path |
| failed checks of the bench around the model | 0 | 0 | RTL and model | model |
| unknown outputs after reset | 0 | 0 | RTL and model | model |
| setup slack of the routed sequencer, 5% derate | 0 ns | 4.06 ns | core part, slow corner | OpenROAD |
| hold slack of the routed sequencer, 5% derate | 0 ns | 0.144 ns | always-on part, fast corner | OpenROAD |
| routing violations of the sequencer | 0 | 0 | both parts | OpenROAD |

signoff/thurcmp_analog.toml also checks the macro's DRC in the kit's
KLayout decks, its LVS against spice/thurcmp_analog.spice and its LEF
abstract, and signoff/thurcmp_core.toml the core alone. The extracted macro
carries 13.3 fF of wiring on OUT1 and 16.7 fF on OUT2, against 10.6 and
11.4 fF in the core alone with the hysteresis circuit (9.3 and 9.6 fF
before it). signoff/pending lists
what is not met or not built: the stretch row at 5 mV, the
specification's own script for two kit rules, which signoff's DRC holds,
two hysteresis rows of the extracted macro (the delay with HYST 3 and one
noisy-ramp case), and the model bench's bias-current figure, which a
floating node of its bias deck spoils and which the model does not read.
doc/design_notes.rst keeps the per-corner figures, the mismatch runs, the
processor time of each bench and the recorded attempts at each missed
budget. doc/datasheet.rst is the integrator's datasheet, with the macro's
pin positions and its integration rules.

## Use

Set up the tools listed below, then run the main job and the tests:

    make sim
    make test

`make sim` builds the netlists, the sequencer and the layout, then runs the
delay bench (both ends of the common mode), the current bench and the wake
bench at tt and code 7 on the extracted macro, and prints their figures. Other
conditions are set with CORNER (tt, ss, ff, sf, fs or a corner name), VDD
(1.08 to 1.32 V), TEMP (-40 to 125 C) and CODE (0 to 7), for example
`make sim CORNER=ss VDD=1.08 TEMP=125 CODE=7`; a value outside those ranges
stops at once with the allowed values. It runs on the records configuration
records/thurcmp.toml, which holds the corners and crossings but no rows, so
it fails only when a simulation fails.

`make test` builds everything from source, runs the logic tests, the tests
of the measurement, record, wake-table, model, flow and sweep scripts,
prints signoff/pending and runs `signoff run` on every configuration in
signoff/ (both at once, printed in turn). The wake-table test compares the
wake counts of the RTL with the record of make wakecounts. The model, the
bench around it and the OpenROAD flow run inside signoff as command
benches. Its last line is the verdict of signoff. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

| target | what it does |
|---|---|
| make netlist | xschem netlists of the leaf cells into build/netlist |
| make logic | Yosys synthesis of the sequencer to kit cells and its SPICE gate netlist |
| make logic-test | Icarus testbench on the RTL and the gate netlist, and the netlist converter's tests |
| make model CORNER=tt | the model bench at one corner: block runs, parameter file, model against the delay and hysteresis benches |
| make logic-bench | the self-checking bench of the RTL sequencer around the model, and the reset test |
| make flow | both parts of the sequencer placed and routed by the stock OpenROAD flow, with slack and violations |
| make measure-test, records-test, wake-table-test, model-test, flow-test, sweep-test | tests of the measurement, record, wake-table, model, flow and sweep scripts |
| make sim CORNER=ss VDD=1.08 TEMP=125 CODE=7 | delay, current and wake-up benches at one corner or crossing, figures only, on the records configuration |
| make mc CORNER=tt CODE=0 | the fixed-seed mismatch offset bench, 40 samples, at a corner of the configuration |
| make headroom | headroom of tail, pair and load at the trip point, four corners |
| make clamps | OUT1 against the input at the trip: stage-1 gain, OUT1 bounds and clamp currents, four corners |
| make test | everything above that gates, then `signoff run` |
| make layout | each leaf alone (thurcmp_core, thurcmp_output, thurcmp_pdsw, thurcmp_seqpower) and the macro thurcmp_analog with its LEF, from the Magic scripts in layout/ into build/layout, with Magic's DRC counts |
| make drc | the kit's KLayout DRC decks on the core and on the macro, through signoff |
| make lvs | signoff's extraction and LVS of the core and of the macro, into build/extracted |
| make pex CORNER=ss_hot | the code-7 delay bench at one corner on the extracted core, then on the extracted macro |
| make layout-png | doc/thurcmp_core_layout.png and doc/thurcmp_analog_layout.png from the GDS, in KLayout |
| make crossings | delay, power-down and wake-up benches at the 18 crossings of process (sf and fs included), supply and temperature on the records configuration, and the slowest crossing of each delay row again on the extracted macro, into doc/crossings.rst |
| make iref | delay, supply and wake-up benches with IREF at 1.6 and 2.4 uA at the four corners, into doc/iref.rst |
| make attrip | supply current with the input swept through the trip point, every code, four corners, into doc/attrip.rst |
| make hysteresis | the hysteresis bench at every code and both ends of the common mode at the four corners, and at codes 0 and 7 at the 18 crossings, on the schematic, into doc/hysteresis.rst and doc/hysteresis_crossings.rst |
| make mcdelay | the code-7 delay with 20 mismatch samples at ss_hot |
| make pdpulse | PD pulses of 0.1 to 5 ns and power-down entries at four CLK phases, at ss_cold, ss_hot and ff_hot |
| make ramp | VDD ramped in 1 and 10 us with PD high, then two wake-ups, at ss_cold and ff_hot |
| make wakecounts | the wake bench at every code and corner, into the generated doc/wake_counts.rst; WAKE_CODES and WAKE_CORNERS narrow it |
| make sweep | delay against overdrive (2 to 50 mV) at every code, corner and vcm end, both edges, into the generated doc/sweep.rst |
| make plots | the datasheet's plots in doc/, from make sweep and runs of the current, power-down and wake benches |

The last nine are records outside CI, on the records configuration except
make mcdelay, make pdpulse and make ramp. Each runs RECORD_JOBS simulations
at once (two unless set). On this machine's eight cores, on the drawn macro,
make crossings took about 25 minutes with RECORD_JOBS=6 beside make attrip
(about 10 minutes with RECORD_JOBS=2), and make iref about 31 minutes and
make sweep about 58 minutes with RECORD_JOBS=4 each, side by side, then
make plots about 10 minutes with RECORD_JOBS=8. From earlier runs:
make wakecounts about 90 minutes with its corners split over three signoff
sim calls of four jobs each, and, before the cuts of the benches, make
pdpulse about 50 minutes with RECORD_JOBS=6, make ramp about 40 minutes and
make mcdelay about 13 minutes. doc/crossings.rst, doc/wake_counts.rst,
doc/iref.rst, doc/attrip.rst and doc/sweep.rst are the generated tables of
the last runs, and each names its commit.

## Tools

- `signoff`, the project's sign-off command. Only its SIGNOFF PASS is a sign-off.
- ngspice 45 with the kit's OSDI models, xschem, Yosys with read_slang, Icarus Verilog 13, tclsh 8.6.
- Magic and netgen for the layout, its extraction and LVS; KLayout with its Python module for the layout picture.
- OpenROAD-flow-scripts under $FLOW_HOME (default /opt/orfs/flow), with OpenROAD and its platform ihp-sg13g2.
- gnuplot from Debian's gnuplot-nox for the plots; make plots installs it when it is missing.
- The IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk).

.ci/run installs the Debian packages it needs (make, tcl), checks that the
tools above are present, and runs `make test` with an empty HOME.
