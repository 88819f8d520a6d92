* thurcmp decisions over a pattern at both ends of the common mode, a code change and a power-down
.include $ROOT/spice/thurcmp_analog.spice
.include $ROOT/spice/thurcmp_seq.spice
.include $ROOT/spice/thurcmp.spice
.include $ROOT/benches/common/bench_parts.sp
.param overdrive_level=0.03

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xref iref vbench bench_reference

* CONTROL PINS
* PD falls 1 ns after a rising CLK edge at 50 ns and at 3810 ns, and rises at 3600 ns while
* OUT is high. CODE goes from 7 to 0 at 2011 ns while awake.
xclock clk vbench bench_clock
vpd pd_source 0 pwl(0 {vdd} 51n {vdd} 51.1n 0 3600n 0 3600.1n {vdd} 3811n {vdd} 3811.1n 0)
xpdbuf pd pd_source vbench 0 sg13g2_buf_1
vcode code_source 0 pwl(0 {vdd} 2011n {vdd} 2011.1n 0)
xcode0 code0 code_source vbench 0 sg13g2_buf_1
xcode1 code1 code_source vbench 0 sg13g2_buf_1
xcode2 code2 code_source vbench 0 sg13g2_buf_1

* INPUTS
* INN moves from 0.1 V to 0.35 V between 1100 and 1150 ns. INP sits 30 mV above or below it,
* as the sign source asks.
vinn inn_source 0 pwl(0 0.1 1100n 0.1 1150n 0.35)
vsign sign 0 pwl(0 1 400n 1 400.1n -1 500n -1 500.1n 1 700n 1 700.1n -1 900n -1 900.1n 1
+ 1000n 1 1000.1n -1 1300n -1 1300.1n 1 1400n 1 1400.1n -1 1600n -1 1600.1n 1
+ 1800n 1 1800.1n -1 1900n -1 1900.1n 1 2900n 1 2900.1n -1 3300n -1 3300.1n 1
+ 4500n 1 4500.1n -1 4700n -1 4700.1n 1)
binp inp_source 0 v = v(inn_source) + overdrive_level * v(sign)
rinp inp_source inp 1k
rinn inn_source inn 1k

* EXPECTED DECISIONS
* OUT must follow the input in the valid windows and be low elsewhere: during the wake
* counts after the release and after the code change, and in power-down.
vvalid valid 0 pwl(0 0 300n 0 300.1n 1 2011n 1 2011.1n 0 2700n 0 2700.1n 1 3600n 1 3600.1n 0
+ 4500n 0 4500.1n 1)
bexpect expect 0 v = (v(sign) > 0 && v(valid) > 0.5) ? vdd : 0
vstrobe strobe 0 pwl(0 0
+ 390n 0 390.1n {vdd} 391n {vdd} 391.1n 0 490n 0 490.1n {vdd} 491n {vdd} 491.1n 0
+ 590n 0 590.1n {vdd} 591n {vdd} 591.1n 0 690n 0 690.1n {vdd} 691n {vdd} 691.1n 0
+ 790n 0 790.1n {vdd} 791n {vdd} 791.1n 0 890n 0 890.1n {vdd} 891n {vdd} 891.1n 0
+ 990n 0 990.1n {vdd} 991n {vdd} 991.1n 0 1090n 0 1090.1n {vdd} 1091n {vdd} 1091.1n 0
+ 1290n 0 1290.1n {vdd} 1291n {vdd} 1291.1n 0 1390n 0 1390.1n {vdd} 1391n {vdd} 1391.1n 0
+ 1490n 0 1490.1n {vdd} 1491n {vdd} 1491.1n 0 1590n 0 1590.1n {vdd} 1591n {vdd} 1591.1n 0
+ 1690n 0 1690.1n {vdd} 1691n {vdd} 1691.1n 0 1790n 0 1790.1n {vdd} 1791n {vdd} 1791.1n 0
+ 1890n 0 1890.1n {vdd} 1891n {vdd} 1891.1n 0 1990n 0 1990.1n {vdd} 1991n {vdd} 1991.1n 0
+ 2100n 0 2100.1n {vdd} 2101n {vdd} 2101.1n 0 2300n 0 2300.1n {vdd} 2301n {vdd} 2301.1n 0
+ 2500n 0 2500.1n {vdd} 2501n {vdd} 2501.1n 0 2890n 0 2890.1n {vdd} 2891n {vdd} 2891.1n 0
+ 3090n 0 3090.1n {vdd} 3091n {vdd} 3091.1n 0 3290n 0 3290.1n {vdd} 3291n {vdd} 3291.1n 0
+ 3490n 0 3490.1n {vdd} 3491n {vdd} 3491.1n 0 3700n 0 3700.1n {vdd} 3701n {vdd} 3701.1n 0
+ 4200n 0 4200.1n {vdd} 4201n {vdd} 4201.1n 0 4690n 0 4690.1n {vdd} 4691n {vdd} 4691.1n 0
+ 4890n 0 4890.1n {vdd} 4891n {vdd} 4891.1n 0)

* DEVICE AND LOAD
xdut inp inn iref clk pd code0 code1 code2 out ready vdd 0 thurcmp
xload out vbench bench_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(expect) v(strobe) v(pd) v(ready)
tran 200p 4900n
wrdata function.dat v(out) v(expect) v(strobe) v(pd)
.endc
.end
