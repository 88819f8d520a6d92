* thurcmp VDD ramp with PD high and CLK running, then a wake-up and a second wake-up for reference
.include $ROOT/spice/thurcmp_analog.spice
.include $ROOT/spice/thurcmp_seq.spice
.include $ROOT/spice/thurcmp.spice
.include $ROOT/benches/common/bench_parts.sp
.param vcm_level=0.225 overdrive_level=0.03 release={ramp + 211n}
.csparam release={release}

* SUPPLIES
* The macro and every bench part ramp together from 0 V, so PD, CLK, CODE and the reference
* follow the supply as they would on the chip.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
xref iref vdd ramp_reference

* REFERENCE
* The bench reference with its current ramped with VDD. A fixed 2 uA would have no path at
* 0 V and would drive the mirror gate far below ground.
.subckt ramp_reference iref vdd
iset gate 0 pwl(0 0 {ramp} 2u)
xdiode gate gate vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
xcopy iref gate vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
cref iref 0 0.5p
.ends

* CONTROL PINS
* PD falls 1 ns after a rising CLK edge, 211 ns after the ramp ends. It rises again with OUT low
* and falls 600 ns after the first release, also 1 ns after a rising edge.
xclock clk vdd bench_clock
vpd pd_source 0 pwl(0 {vdd} {release} {vdd} {release + 100p} 0 {release + 400n} 0
+ {release + 400.1n} {vdd} {release + 600n} {vdd} {release + 600.1n} 0)
xpdbuf pd pd_source vdd 0 sg13g2_buf_1
xcode code0 code1 code2 vdd bench_code code={code}
xhyst hyst0 hyst1 vdd bench_hyst

* INPUTS
* INP sits 30 mV above INN through the ramp and the first wake-up, so that a released OUT would
* rise. It falls below INN 300 ns after the release and goes back up in the second power-down.
vsign sign 0 pwl(0 1 {release + 300n} 1 {release + 300.1n} -1 {release + 500n} -1
+ {release + 500.1n} 1)
binp inp_source 0 v = vcm_level + overdrive_level * v(sign)
rinp inp_source inp 1k
vinn inn_source 0 {vcm_level}
rinn inn_source inn 1k
bexpect expect 0 v = v(sign) > 0 ? vdd : 0

* DEVICE AND LOAD
xdut inp inn iref clk pd code0 code1 code2 hyst0 hyst1 out ready vdd 0 thurcmp
xload out vdd bench_load

* LOGIC REFERENCE
* Two kit inverters with their inputs at the rails, each loaded by a third. While VDD is too
* low for the kit's gates to hold a level at this ramp rate, every node follows the supply by
* its capacitance, and the post script does not judge READY and OUT there.
xlogic_low logic_low vdd vdd 0 sg13g2_inv_1
xlogic_low_load logic_low_load logic_low vdd 0 sg13g2_inv_1
xlogic_high logic_high 0 vdd 0 sg13g2_inv_1
xlogic_high_load logic_high_load logic_high vdd 0 sg13g2_inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(pd) v(ready) v(out) v(expect) v(logic_low) v(logic_high)
let stop = release + 900n
tran 100p $&stop 0 500p
wrdata ramp.dat v(vdd) v(clk) v(pd) v(ready) v(out) v(expect) v(logic_low) v(logic_high)
.endc
.end
