* REFERENCE
* The 2 uA reference comes from a PMOS mirror, so IREF sees a real compliance up to VDD. The IREF
* record sets iref_current 20% low and high.
.param iref_current=2e-6
.subckt bench_reference iref vdd
iset gate 0 {iref_current}
xdiode gate gate vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
xcopy iref gate vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
cref iref 0 0.5p
.ends

* The decks that start from a supply ramp need a sink that stops at ground, as a real one does.
* An ideal 2 uA sink on the mirror gate with the supply still near 0 V drove the gate far below
* ground and stopped the wake deck at ss_cold on a time step too small at IREF or at the gate.
* This one carries the full current above 100 mV.
.subckt bench_reference_ramp iref vdd
bset gate 0 i = {iref_current} * max(min(v(gate) / 0.1, 1), 0)
xdiode gate gate vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
xcopy iref gate vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
cref iref 0 0.5p
.ends

* CODE PINS
.subckt bench_code code0 code1 code2 vdd code=7
vb0 b0 0 {vdd * (code - 2 * floor(code / 2))}
vb1 b1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vb2 b2 0 {vdd * floor(code / 4)}
xbuf0 code0 b0 vdd 0 sg13g2_buf_1
xbuf1 code1 b1 vdd 0 sg13g2_buf_1
xbuf2 code2 b2 vdd 0 sg13g2_buf_1
.ends

* HYSTERESIS PINS
.subckt bench_hyst hyst0 hyst1 vdd hyst=0
vb0 b0 0 {vdd * (hyst - 2 * floor(hyst / 2))}
vb1 b1 0 {vdd * floor(hyst / 2)}
xbuf0 hyst0 b0 vdd 0 sg13g2_buf_1
xbuf1 hyst1 b1 vdd 0 sg13g2_buf_1
.ends

* OUTPUT LOAD
.subckt bench_load out vdd
xflop q qn clk out reset vdd 0 sg13g2_dfrbp_1
xinv y out vdd 0 sg13g2_inv_2
cwire out 0 10f
vclk clk 0 0
vreset reset 0 0
.ends

* CLOCK
* 50 MHz with rising edges at 10 ns + k 20 ns, through a kit buffer
.subckt bench_clock clk vdd
vsource source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xbuf clk source vdd 0 sg13g2_buf_1
.ends
