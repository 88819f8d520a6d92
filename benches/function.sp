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
* The operating point is found awake with CLK low, in whatever state the flops take, and PD
* rises at 1 ns. With the core supply discharged, no node of the core has a conductance that
* the DC solver can use at ss_cold.
* PD falls 1 ns after a rising CLK edge at 50 ns and at 2030 ns, and rises at 1900 ns while
* OUT is high. CODE goes from 7 to 0 at 971 ns while awake. The code-0 count of 10 to 14 cycles
* ends 250 to 340 ns after the code change and after the second release.
xclock clk vbench bench_clock
vpd pd_source 0 pwl(0 0 1n 0 1.1n {vdd} 51n {vdd} 51.1n 0 1900n 0 1900.1n {vdd} 2031n {vdd}
+ 2031.1n 0)
xpdbuf pd pd_source vbench 0 sg13g2_buf_1
vcode code_source 0 pwl(0 {vdd} 971n {vdd} 971.1n 0)
xcode0 code0 code_source vbench 0 sg13g2_buf_1
xcode1 code1 code_source vbench 0 sg13g2_buf_1
xcode2 code2 code_source vbench 0 sg13g2_buf_1
xhyst hyst0 hyst1 vbench bench_hyst

* INPUTS
* INN moves from 0.1 V to 0.35 V between 580 and 630 ns. INP sits 30 mV above or below it,
* as the sign source asks. At code 7 the strobes are 40 ns apart, about ten times the delay,
* and the sign changes 10 ns after a strobe. At code 0 they are 100 ns or more apart.
vinn inn_source 0 pwl(0 0.1 580n 0.1 630n 0.35)
vsign sign 0 pwl(0 1 300n 1 300.1n -1 340n -1 340.1n 1 420n 1 420.1n -1 500n -1 500.1n 1
+ 540n 1 540.1n -1 680n -1 680.1n 1 720n 1 720.1n -1 800n -1 800.1n 1
+ 880n 1 880.1n -1 920n -1 920.1n 1 1570n 1 1570.1n -1 1780n -1 1780.1n 1
+ 2470n 1 2470.1n -1 2570n -1 2570.1n 1)
binp inp_source 0 v = v(inn_source) + overdrive_level * v(sign)
rinp inp_source inp 1k
rinn inn_source inn 1k

* EXPECTED DECISIONS
* OUT must follow the input in the valid windows and be low elsewhere: during the wake
* counts after the release and after the code change, and in power-down.
vvalid valid 0 pwl(0 0 250n 0 250.1n 1 971n 1 971.1n 0 1400n 0 1400.1n 1 1900n 1 1900.1n 0
+ 2460n 0 2460.1n 1)
bexpect expect 0 v = (v(sign) > 0 && v(valid) > 0.5) ? vdd : 0
vstrobe strobe 0 pwl(0 0
+ 290n 0 290.1n {vdd} 291n {vdd} 291.1n 0 330n 0 330.1n {vdd} 331n {vdd} 331.1n 0
+ 370n 0 370.1n {vdd} 371n {vdd} 371.1n 0 410n 0 410.1n {vdd} 411n {vdd} 411.1n 0
+ 450n 0 450.1n {vdd} 451n {vdd} 451.1n 0 490n 0 490.1n {vdd} 491n {vdd} 491.1n 0
+ 530n 0 530.1n {vdd} 531n {vdd} 531.1n 0 570n 0 570.1n {vdd} 571n {vdd} 571.1n 0
+ 670n 0 670.1n {vdd} 671n {vdd} 671.1n 0 710n 0 710.1n {vdd} 711n {vdd} 711.1n 0
+ 750n 0 750.1n {vdd} 751n {vdd} 751.1n 0 790n 0 790.1n {vdd} 791n {vdd} 791.1n 0
+ 830n 0 830.1n {vdd} 831n {vdd} 831.1n 0 870n 0 870.1n {vdd} 871n {vdd} 871.1n 0
+ 910n 0 910.1n {vdd} 911n {vdd} 911.1n 0 950n 0 950.1n {vdd} 951n {vdd} 951.1n 0
+ 1060n 0 1060.1n {vdd} 1061n {vdd} 1061.1n 0 1160n 0 1160.1n {vdd} 1161n {vdd} 1161.1n 0
+ 1460n 0 1460.1n {vdd} 1461n {vdd} 1461.1n 0 1560n 0 1560.1n {vdd} 1561n {vdd} 1561.1n 0
+ 1670n 0 1670.1n {vdd} 1671n {vdd} 1671.1n 0 1770n 0 1770.1n {vdd} 1771n {vdd} 1771.1n 0
+ 1880n 0 1880.1n {vdd} 1881n {vdd} 1881.1n 0 2000n 0 2000.1n {vdd} 2001n {vdd} 2001.1n 0
+ 2220n 0 2220.1n {vdd} 2221n {vdd} 2221.1n 0 2560n 0 2560.1n {vdd} 2561n {vdd} 2561.1n 0
+ 2660n 0 2660.1n {vdd} 2661n {vdd} 2661.1n 0)

* DEVICE AND LOAD
xdut inp inn iref clk pd code0 code1 code2 hyst0 hyst1 out ready vdd 0 thurcmp
xload out vbench bench_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(expect) v(strobe) v(pd)
* With a maximum step of 1 ns the transient stopped at ff_hot on a time step too small at the
* gate node of the bench reference. The bench reads logic levels at strobes 40 ns apart, so a
* truncation tolerance of 20 (ngspice's default is 7) serves. At ss_cold it moved OUT edges by
* at most 15 ps over the first 700 ns and took half the time.
option trtol=20
tran 100p 2670n 0 500p
wrdata function.dat v(out) v(expect) v(strobe) v(pd)
.endc
.end
