thurcmp datasheet
=================

thurcmp is a continuous-time voltage comparator hard macro for the analog
peripheral block of an MCU on IHP SG13G2. OUT is high when INP is above INN.
A 3-bit code trades speed against supply current in eight steps, from about
11 uA and 35 ns at code 0 to about 120 uA and 4 ns at code 7, and the
ratio between the two gain stages holds at every code. HYST[1:0] adds a
hysteresis band of about 10, 20 or 40 mV. PD powers the macro down to about
10 nA at 27 C. When PD is released, a sequencer counts cycles
of the 50 MHz clock and holds OUT low and READY low until the bias of the
selected code has settled, so the wake-up time is known to the cycle.

The macro contains a PMOS-input first stage with an NMOS mirror load and
bounded output swing, a common-source second stage, a current-limited
inverter with a kit buffer (sg13g2_buf_2) on OUT, power-down switches, and
the wake-up sequencer built from kit standard cells. Every device is
sg13_lv. The whole analog path is drawn as one hard macro, thurcmp_analog,
of 96.6 x 61 um (5894 um^2): the core (bias, first and second stage, and
the hysteresis block with its resistor strings on the core's left), the
output stage, the power-down switches, the PDIB inverter and the
sequencer's power devices (the header of its switched supply VDDC, the
VDDC decap and discharge, and the READY pull-down). The sequencer's logic
is kit standard cells, which the integrator places beside the macro from
the RTL or from the routed reference of the stock OpenROAD flow.

.. image:: thurcmp_analog_layout.png
   :width: 360

thurcmp_analog as built by make layout (drawing layers and ports, KLayout,
made by make layout-png). The core is the block on the left, with its
hysteresis block (output arrays, logic, reference copies and the two
resistor strings) in its left half, the leaves stand in a column on the
right, and the sequencer's power devices lie along the top.

Pins
----

=======  =========  ===========================================================
pin      direction  function
=======  =========  ===========================================================
VDD      supply     1.08 to 1.32 V, one supply for the analog path and the logic
VSS      supply     ground
INP      analog in  non-inverting input
INN      analog in  inverting input
IREF     analog in  reference current of 2 uA sunk by the macro
CLK      in         50 MHz sequencer clock, may run in power-down
PD       in         power-down, asserted high, asynchronous
CODE2:0  in         speed and power code, 0 slowest, 7 fastest, synchronous to CLK
HYST1:0  in         hysteresis width, 0 none, 1 about 10 mV, 2 about 20 mV,
                    3 about 40 mV, synchronous to CLK
OUT      out        comparator decision, low in power-down and while READY is low
READY    out        high once the wake count of the present code has expired
=======  =========  ===========================================================

Drawn macro
-----------

build/layout/thurcmp_analog.gds and build/layout/thurcmp_analog.lef are
written by make layout from the Magic scripts in layout/. The LEF abstract
is a block of 96.62 x 61 um with its origin at the lower left. Every signal
pin is a wire that ends on the outline, VDD and VSS are TopMetal1 straps
over the whole height, and the rest of Metal1 to TopMetal1 is obstruction.
Positions are in um from the origin, as the LEF gives them.

======  ========  =========  ====================  ======================================
pin     edge      layer      position (um)         connects to
======  ========  =========  ====================  ======================================
INP     left      Metal4     y 28.40 to 28.70      comparator input
INN     left      Metal4     y 29.26 to 29.56      comparator input
HYST0   bottom    Metal3     x 57.69 to 57.95      sequencer HYST_Q0
HYST1   bottom    Metal3     x 58.39 to 58.65      sequencer HYST_Q1
CODE0   bottom    Metal3     x 60.45 to 60.71      sequencer CODE_Q0
CODE1   bottom    Metal3     x 61.98 to 62.24      sequencer CODE_Q1
CODE2   bottom    Metal3     x 65.04 to 65.30      sequencer CODE_Q2
IREF    bottom    Metal5     x 89.10 to 89.40      reference current source
PDI     right     Metal4     y 28.25 to 28.55      sequencer PDI
HOLD    right     Metal4     y 32.00 to 32.30      sequencer HOLD
OUT     right     Metal4     y 39.25 to 39.55      comparator output
PD      right     Metal4     y 55.45 to 55.75      the same PD net as the sequencer
READY   right     Metal4     y 58.25 to 58.55      sequencer READY output
VDDC    right     Metal4     y 59.02 to 59.32      supply pins of the sequencer's switched part
VSS     straps    TopMetal1  x 49.12 to 51.12 and  ground grid
                             79.12 to 81.12
VDD     straps    TopMetal1  x 71.72 to 73.72 and  supply grid
                             89.82 to 91.82
======  ========  =========  ====================  ======================================

A ring of substrate ties runs inside the outline, and every leaf ties its
own substrate and wells, so the macro needs no tap cells around it.

Operating conditions
--------------------

===========================  =============  =======  ========  =====
parameter                    min            typical  max       unit
===========================  =============  =======  ========  =====
supply VDD                   1.08           1.2      1.32      V
junction temperature         -40            27       125       C
input common mode            0.1                     0.35      V
input source resistance                     1                  kOhm
reference current IREF       1.6            2        2.4       uA
clock CLK                                   50                 MHz
load on OUT                                 17                 fF
===========================  =============  =======  ========  =====

The figures below were taken with the inputs driven through 1 kOhm with
100 ps edges, IREF from a PMOS mirror with 0.5 pF on the pin, CLK, PD and
CODE through kit buffers, and OUT loading an sg13g2_dfrbp_1 D pin, an
sg13g2_inv_2 input and 10 fF of wire.

Electrical characteristics
--------------------------

Minimum, typical and maximum are taken over the four corners of the sign-off
(tt at 1.2 V and 27 C; ss_cold at 1.08 V and -40 C; ss_hot at 1.08 V and
125 C; ff_hot at 1.32 V and 125 C) and, for delays, over both ends of the
common-mode range. Typical is tt. For the delays at 5 and 10 mV and the trip
point, minimum and maximum also take in the crossings of process, supply and
temperature that gave the extremes of the last crossings record (sf at 1.08
V and -40 C and fs at 1.32 V and 125 C for code 7, ff at 1.32 V and -40 C
and ss at 1.32 V and 125 C for code 0), run again on the present circuit.
Delays are the worse of both output edges, for a 100 mV input step ending
the overdrive past the trip point. Each figure names its run:

- CI: the signoff run of signoff/thurcmp.toml in .ci/run on a fresh clone
  of commit f7fd41b.
- corners: signoff sim of the same bench at the other corners, on the same
  circuit (current at every code, power-down current at ff_hot and 27 C,
  offset with 40 samples), run for this datasheet.
- crossings: signoff sim of the delay bench on records/thurcmp.toml at the
  four crossings above, extracted analog path, run for this datasheet.
  The full record of the 18 crossings (make crossings, doc/crossings.rst)
  was made before the hysteresis circuit and was not run again.
- sweep and plots: the records of make sweep and make plots
  (doc/sweep.rst), at the four corners, made before the hysteresis circuit.
  Its loads on the pair's tail, D1, OUT1 and OUT2 made the code-7 delay at
  10 mV about 0.5 ns longer.
- model: the model bench in CI at every corner.

"Extracted" means the drawn analog path from its layout, with the
sequencer's logic as its gate netlist of kit cells. The offset runs apply
the kit's mismatch models to the same netlists.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 6 9 24

   * - parameter
     - min
     - typical
     - max
     - unit
     - limit
     - run, netlist
   * - delay, code 7, 10 mV overdrive
     - 3.30
     - 4.10
     - 5.16
     - ns
     - 6
     - CI, extracted; crossings (min sf 1.08 V -40 C, max fs 1.32 V 125 C), extracted
   * - delay, code 7, 5 mV overdrive
     - 4.20
     - 5.55
     - 7.09
     - ns
     - 4 (stretch, missed)
     - CI, extracted; crossings (min sf 1.08 V -40 C, max fs 1.32 V 125 C), extracted
   * - delay, code 7, 2 mV overdrive
     - 6.12 [#before]_
     - 7.13 [#before]_
     - 7.91 [#before]_
     - ns
     - 
     - sweep, extracted
   * - delay, code 0, 10 mV overdrive
     - 22.3
     - 33.9
     - 40.7
     - ns
     - 60
     - CI, extracted; crossings (min ff 1.32 V -40 C, max ss 1.32 V 125 C), extracted
   * - delay, code 0, 2 mV overdrive
     - 48.4 [#before]_
     - 65.6 [#before]_
     - 75.9 [#before]_
     - ns
     - 
     - sweep, extracted
   * - smallest delay step between codes
     - 294
     - 296
     - 302
     - ps
     - at least 1
     - CI, extracted
   * - supply current, code 7, larger of both decisions
     - 102.4
     - 119.9
     - 138.5
     - uA
     - 150 at tt
     - CI (tt), corners, extracted
   * - supply current, code 0, larger of both decisions
     - 9.6
     - 11.0
     - 15.5
     - uA
     - 12 at tt
     - CI (tt), corners, extracted
   * - power-down current, 27 C
     - 11.1
     - 11.1
     - 43.7
     - nA
     - 100 at tt
     - CI (tt), corners (ff_hot at 27 C), extracted
   * - power-down current, 125 C
     - 40.1
     - 171
     - 763
     - nA
     - 1000
     - CI, extracted
   * - wake-up, PD release to first correct decision, code 7
     - 163.3
     - 163.3
     - 164.8
     - ns
     - 200
     - CI, extracted
   * - output glitches after PD release, code 7
     - 0
     - 0
     - 0
     - 
     - 0
     - CI, extracted
   * - nominal trip point less INN, codes 0 and 7
     - -3.5
     - 
     - 4.8
     - mV
     - 
     - CI (delay bench), extracted; crossings, extracted
   * - offset sigma, codes 0 and 7
     - 1.53
     - 1.76
     - 1.78
     - mV
     - 4 at tt (stretch 2.5)
     - CI (tt), corners, extracted
   * - model's code-7 delay against the transistors
     - 3.0
     - 4.4
     - 8.3
     - %
     - 15
     - CI (model bench), extracted

.. [#before] Measured before the hysteresis circuit and not run again.

The supply current includes IREF and the clocked sequencer. The power-down current is the worse of CLK
low and CLK running, IREF included. The minimum at 27 C is tt's own
figure, since only tt and ff_hot were run at that temperature. At 125 C
each corner's process and supply were run at that temperature, so the
minimum comes from ss at 1.08 V and the typical from tt.

Current with the input at the trip point
----------------------------------------

The supply figures above are for a settled decision. While INP rests at
the trip point, INV sits at the switching point of the output buffer, whose
crowbar current adds to the supply. Each cell gives the current with the
decision settled (the larger of both states, 1.5 mV either side of the
trip) and with OUT at VDD/2, in uA, the worse of vcm = 0.1, 0.225 and
0.35 V. The peak of each sweep lies within 0.1 uA of the figure at the
trip. The sequencer's logic is not included (about 1.5 uA clocked), its
power devices in the macro are.

====  =============  =============  =============  =============
code  tt             ss_cold        ss_hot         ff_hot
====  =============  =============  =============  =============
0     9.5 / 50.8     8.4 / 12.4     9.1 / 28.7     14.5 / 161.8
1     27.1 / 73.1    23.6 / 28.4    25.5 / 48.9    39.6 / 185.4
2     43.7 / 93.8    38.0 / 42.9    41.0 / 66.2    63.4 / 208.5
3     59.7 / 112.7   51.7 / 56.6    55.9 / 81.7    85.9 / 231.0
4     75.2 / 130.1   64.8 / 69.9    70.2 / 96.3    107.2 / 253.1
5     90.2 / 146.5   77.6 / 82.6    84.1 / 110.2   127.2 / 274.5
6     104.8 / 162.0  89.9 / 95.0    97.6 / 123.6   146.2 / 295.4
7     119.1 / 176.9  101.9 / 106.9  110.7 / 136.5  164.5 / 315.6
====  =============  =============  =============  =============

The excess exists only within some tens of microvolts of the threshold (at
tt and code 0 it was above 11 uA over about 70 uV of input in a one-off
reading of the first release's fine sweep), so an input that crosses the
threshold adds little charge. At code 0, an input that rests at the
threshold, for example a slow signal with no noise, draws over four times
the code-0 supply at tt and up to 162 uA at ff_hot. The figures come from
DC sweeps of thurcmp_analog through the trip in steps down to 0.1 uV (make
attrip, doc/attrip.rst, extracted analog path).

Speed and power codes
---------------------

The code sets every bias current together. Delays are the worse of both
edges and common-mode ends at 10 mV overdrive (codes bench in CI,
extracted), the supply current is at tt (current bench, in CI at codes 0
and 7 and run for this datasheet at the others, extracted), and the model's
delay is its code-by-code figure at tt (model bench in CI). The delays at
2 mV come from make sweep and were measured before the hysteresis circuit.

====  ===========  ===========  =============  ==================  =========  ==========
code  supply, tt   delay, tt    delay, worst   delay 2 mV, worst   model, tt  wake count
====  ===========  ===========  =============  ==================  =========  ==========
0     11.0 uA      33.9 ns      40.7 ns        75.9 ns [#before]_  32.9 ns    12
1     28.5 uA      12.3 ns      14.5 ns        26.4 ns [#before]_  12.0 ns    11
2     45.1 uA      8.33 ns      9.78 ns        17.3 ns [#before]_  8.19 ns    11
3     61.0 uA      6.60 ns      7.71 ns        13.4 ns [#before]_  6.48 ns    11
4     76.4 uA      5.60 ns      6.52 ns        11.3 ns [#before]_  5.49 ns    11
5     91.3 uA      4.94 ns      5.73 ns        9.8 ns [#before]_   4.83 ns    12
6     105.8 uA     4.46 ns      5.17 ns        8.8 ns [#before]_   4.36 ns    12
7     119.9 uA     4.10 ns      4.83 ns        7.9 ns [#before]_   3.99 ns    6
====  ===========  ===========  =============  ==================  =========  ==========

The worst delay at 10 mV is at ss_hot for every code. At 2 mV it was at
ss_hot for codes 0 to 2 and at ff_hot for the others.

Hysteresis
----------

HYST[1:0] sets a band around the threshold. While OUT is low the rising
trip sits about half the width above the HYST 0 trip, and while OUT is high
the falling trip sits about half the width below it, so the trip moves
against the last decision. A replica of the input pair on stage 1's tail,
with its gates on rppd strings centred on INP and INN, sets the current that
moves the trip, so the width follows the strings' resistance and the 2 uA
reference rather than the pair's transconductance. HYST 0 switches the
hysteresis circuit off and leaves the single trip point.

The figures below are DC sweeps of INP up and down through the band in
0.1 mV steps with INN at vcm (hysteresis bench), at the four corners, codes
0 and 7 and vcm = 0.1 and 0.35 V, on the extracted analog path, from the CI
run of commit f7fd41b. The width is the rising less the falling trip, and
the centre is the middle of the band less the HYST 0 trip.

=====  =======  ============  ============  ===============  ===========
HYST   nominal  width, tt     width, all    centre, all      band
=====  =======  ============  ============  ===============  ===========
0      0        0             0             -0.05 to 0.05    below 1
1      10       9.2 to 10.3   8.4 to 13.4   -0.30 to 1.25    6.5 to 13.5
2      20       18.0 to 20.6  16.5 to 22.2  -0.75 to 1.25    13 to 27
3      40       35.6 to 42.1  31.6 to 43.1  -1.70 to 1.55    26 to 54
=====  =======  ============  ============  ===============  ===========

All figures in mV. The widest bands come at ff_hot, code 0 and vcm = 0.35 V,
and the narrowest at ss_cold, code 7 and ff_hot, code 7, vcm = 0.1 V.
The widths are for nominal devices. The replica pair's own offset spreads
them from part to part, and with the kit's mismatch models the HYST 1 band
closes entirely on some parts. The
width at every code is recorded in doc/hysteresis.rst and at the 18
crossings of process, supply and temperature in doc/hysteresis_crossings.rst
(make hysteresis, schematic). Four of those runs, all at -40 C, found no
operating point at the start of a sweep and are marked as not run there.

.. image:: hysteresis_temperature.png
   :width: 480

Width against temperature at tt, codes 0 and 7 (hysteresis bench of make
plots, extracted analog path).

- Supply: HYST 3 adds 0.38 uA at code 0 and 1.5 uA at code 7 at tt, in the
  high decision state (0.30 to 0.44 uA at code 0 and 1.2 to 1.7 uA at code 7
  over the corners). HYST 1 and 2 run the same reference copies and
  amplifier; their supply was not measured on its own.
- Input current: at HYST 1 to 3 the strings' current sources, which do not
  match exactly, let a small current out of INP and INN: at most 22 nA out
  of INP and 34 nA out of INN (ff_hot, vcm = 0.1 V), 5 to 6 nA at tt and
  vcm = 0.35 V. At HYST 0 it is at most 2.1 nA (ff_hot, vcm = 0.35 V).
- Delay: with HYST 3 the code-7 delay for a step ending 10 mV past the edge
  of the band that the last decision set is 4.26 to 5.40 ns at tt and at
  most 6.19 ns (ss_hot and ss_cold, vcm = 0.35 V, falling edge). That is
  over the 6 ns of the hysteresis row, which stays open.
- Noise: on a ramp of 100 mV/us with 2 mV rms noise through the band, OUT
  makes exactly one edge each way at HYST 1 to 3 at tt, and at HYST 2 and 3
  at ss_hot. At ss_hot and HYST 1 it made 3 edges on the rising ramp, where
  OUT moved before the hysteresis current did. This case stays open. These
  runs are at code 7. At code 0, OUT can make more than one edge as a slow
  input crosses the threshold, with or without hysteresis, because the band
  follows OUT only long after it has switched.
- Changing HYST: HYST is sampled with CODE, and a change while awake drops
  READY and OUT and restarts the wake count of the present code (see
  Wake-up). After a change or a wake-up the band settles over about 1 us:
  the gate of the hysteresis current reached 90% of its final voltage in
  0.58 to 1.02 us at code 0 and 0.17 to 0.45 us at code 7 (one-off
  transients of a HYST 0 to 3 step on the schematic at tt, ss_cold and
  ff_hot). The decision is valid throughout.

Offset
------

The offset is untrimmed. Its sigma comes from 40 fixed-seed mismatch samples
(the kit's mismatch models on the extracted analog path),
at codes 0 and 7 and at both ends of the common-mode range.

Each cell gives the mean and the sigma of the 40 samples in mV. The mean
holds the systematic offset of the nominal design.

========  ==============  ==============  ==============  ==============
corner    code 0, 0.1 V   code 0, 0.35 V  code 7, 0.1 V   code 7, 0.35 V
========  ==============  ==============  ==============  ==============
tt        1.78 / 1.76     1.45 / 1.74     1.17 / 1.63     0.79 / 1.58
ss_cold   2.30 / 1.74     1.93 / 1.71     3.41 / 1.65     2.33 / 1.60
ss_hot    2.30 / 1.75     1.79 / 1.73     1.16 / 1.63     1.13 / 1.54
ff_hot    1.33 / 1.78     0.93 / 1.76     -3.34 / 1.68    -1.30 / 1.53
========  ==============  ==============  ==============  ==============

The tt samples are those of the offset rows in CI (signoff run of
signoff/thurcmp.toml in a fresh clone of commit f7fd41b). The other corners
come from signoff sim offset with 40 fixed-seed samples (as make mc runs it)
at each corner on the same circuit. The specification limits the sigma to
4 mV at tt (stretch 2.5 mV); the largest sigma at any corner is 1.78 mV.
Before the hysteresis circuit, 300 samples at tt, code 0 and vcm = 0.1 V
gave a sigma of 1.87 mV against 2.04 mV from 40, so the 40-sample figures
carry a spread of about 0.2 mV.

Wake-up
-------

PD resets the synchroniser asynchronously. After PD falls, the first rising
CLK edge sets the first synchroniser stage, which releases the analog path
(PDI low). The second stage releases the counter on the next falling edge.
READY rises, and OUT is released, exactly 2 + N rising edges after a PD
release launched from a register on the rising edge, where N is the wake
count of the code. An asynchronous release adds at most one edge. A change
of CODE while awake drops READY and OUT at the next rising edge and restarts
the count for the new code, so READY returns 1 + N edges after the change.

HYST is sampled on the same edges as CODE. A change of HYST while awake, with
or without a change of CODE, also drops READY and OUT at the next rising edge
and restarts the count of the code then in force, so READY returns 1 + N
edges after the change with N the count of that code. Power-down clears the
sampled HYST, and the first edge after a release takes it again.

====  ============  ===========================  ===================
code  wake count N  READY after release (edges)  at 50 MHz (ns)
====  ============  ===========================  ===================
0     12            14                           280
1     11            13                           260
2     11            13                           260
3     11            13                           260
4     11            13                           260
5     12            14                           280
6     12            14                           280
7     6             8                            160
====  ============  ===========================  ===================

The counts of codes 0 to 6 are the need of their slowest corner plus one
cycle, where a code needs the count after which its bias current lies
within 2% of its settled value (make wakecounts, all 32 runs of the four
corners, doc/wake_counts.rst, schematic, made before the hysteresis
circuit). Code 7 keeps a count of 6, so that its first correct decision
comes within 200 ns of an asynchronous release, with no output glitch, at
every corner (164.8 ns worst in CI). Its bias is then still settling, and
in the wake-count record the first decision after READY was slower than a
settled one: at code 7 by up to 11.5% (tt), at codes 1 to 6 by up to 12.2%
(tt), and at code 0 by up to 29% at tt and 86% at ss_cold (31.6 against
17.0 ns), where HOLD and OUT1 recover at the lowest current. Later
decisions run at the settled delay.

.. image:: wake_code7.png
   :width: 480

PD release to READY and OUT at code 7, first release of the wake bench at
tt, extracted analog path (make plots, before the hysteresis circuit).

Model
-----

model/thurcmp_analog_model.sv is a real-number SystemVerilog model of the
analog path, and model/thurcmp_model.sv joins it to the RTL sequencer as a
model of the whole macro. It decides when INP - INN crosses the trip point
and moves OUT after

    t = C_OUT1 dV_OUT1 / I_1(Vod) + t_2 + t_out

where stage 2 is driven by OUT1's ramp of slope S1 = I_1 / C_OUT1 until
OUT1 is held A1 Vod past the stage-2 trip, and t_2 integrates the current
into OUT2 from a DC table against OUT1's distance past the trip. It
reports the supply current per code. Its parameters come from block runs
of the same corner (make model), written to a parameter file that the
model reads at start (+thurcmp_params=FILE).

===========  ==================  ==================  =====
corner       model, vcm 0.1 V    model, vcm 0.35 V   error
===========  ==================  ==================  =====
tt           3.44 (3.60) ns      3.99 (4.10) ns      4.5%
ss_cold      3.41 (3.72) ns      3.76 (3.98) ns      8.4%
ss_hot       4.62 (4.83) ns      4.53 (4.74) ns      4.4%
ff_hot       4.32 (4.30) ns      4.36 (4.50) ns      3.1%
===========  ==================  ==================  =====

Each cell gives the model's code-7 delay at 10 mV, worse edge, with the
transistors' in parentheses (model bench in the fresh-clone CI of 32d10a4,
extracted analog path). The model
releases OUT t_out after HOLD falls, as the output stage does.

Plots
-----

.. image:: delay_overdrive_tt.png
   :width: 480

.. image:: delay_overdrive_ss_hot.png
   :width: 480

Delay against overdrive at every code, worse edge and common-mode end, at
tt and at ss_hot (make sweep, extracted analog path, before the hysteresis
circuit).

.. image:: delay_current_code.png
   :width: 480

Delay at 10 mV and supply current against code at tt (make sweep and the
current bench of make plots, extracted analog path, before the hysteresis
circuit).

.. image:: pdcurrent_temperature.png
   :width: 480

Power-down current against temperature at tt and at ff_hot process and
supply (pdcurrent bench of make plots, extracted analog path, before the
hysteresis circuit).

Integration rules
-----------------

- PD must be high while VDD ramps. With PD high, READY and OUT stay low
  through ramps of 1 us at ss_cold and ff_hot (ramp bench) and of 10 us
  (make ramp, recorded with an earlier and stronger READY pull-down and an
  earlier HOLD gate, which took the inverted PD). A ramp with PD low was
  not simulated, and the READY pull-down acts only with PD high.
- CODE and HYST are sampled on the rising CLK edge and must meet the
  sequencer's setup and hold to CLK. A change of either while awake restarts
  the wake count.
- PD may be asynchronous. Pulses down to 0.1 ns while awake either are
  ignored or restart the full count, and OUT makes no edge that READY and
  the input do not ask for (PD-pulse rows: pulses of 0.1, 0.18, 0.2 and
  0.3 ns at ss_cold, ss_hot and ff_hot and of 0.33 to 0.37 ns at ff_hot,
  driven through 1 kOhm; make pdpulse adds pulses of 0.3, 1 and 5 ns at
  four CLK phases and power-down entries in both decision states; one-off
  runs through a kit buffer at ss_cold and ss_hot, flat tops of 0.15 to
  0.25 ns on a rising CLK edge).
- IREF must be a current of 2 uA sunk into the macro from a source that
  holds it down to 0.41 V on the pin. Every bias current of the macro is a
  copy of IREF, so the supply current scales with it, and the delays scale
  about inversely. With IREF at 1.6 and at 2.4 uA every delay, wake-up and
  glitch row holds at the four corners. The code-0 supply at tt reads 9.3
  uA at 1.6 uA and 12.7 uA at 2.4 uA, so the 12 uA of the specification
  holds up to about 2.23 uA (linear between the two runs). The code-7
  supply at tt reads 100.1 and 139.0 uA. Every row therefore holds for IREF
  from 1.6 to 2.2 uA (make iref, doc/iref.rst, extracted analog path,
  measured before the hysteresis circuit). The pin sits at 0.24 to 0.41 V at
  2 uA over the corners (operating point of the delay bench at code 7,
  extracted core of the first release, one-off). In power-down the series switch opens and the
  pin rises towards VDD, so the source must tolerate zero current there.
  The wake counts assume the 0.5 pF of the bench on IREF, which recovers
  with a time constant of about 25 ns; a larger capacitance on the pin
  needs longer counts.
- VDDC is the switched supply of the sequencer's core part and must feed
  the VDD pins of those cells and nothing else. It comes from a stacked
  PMOS header of two 4u/0.13u devices in the macro, with about 0.6 pF of
  decap inside, and is held at VSS while PD is high. Its cells must sit in
  a well and rail of their own, apart from the always-on part and from
  other logic on VDD.
- READY is the output of the sequencer's always-on part. The macro's READY
  pin must be wired to that output, since the pull-down in the macro holds
  READY low while PD is high and VDD ramps, where the kit gates in front of
  it hold no level. The pull-down is too weak to pull down a READY that the
  sequencer's kit AND2 drives high, so READY follows the sequencer once VDD
  is up.
- PD reaches the macro's header, discharge and READY pull-down through its
  own pin, so the same PD net must drive both the macro and the sequencer.
- VDD and VSS come from a grid above TopMetal1, which should reach every
  one of the four straps. The straps of each net are also joined inside the
  macro (VSS through the substrate ring, VDD through a Metal4 bar over the
  core), so that the macro is one net each for LVS.
- OUT drives kit standard-cell inputs. The delays above include a load of
  about 17 fF.
- The inputs must stay within the common-mode range of 0.1 to 0.35 V for
  the delays above.
