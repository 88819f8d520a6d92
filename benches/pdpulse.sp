* thurcmp PD pulses and power-down entries while awake, at four CLK phases, one decision state
.include $ROOT/spice/thurcmp_analog.spice
.include $ROOT/spice/thurcmp_seq.spice
.include $ROOT/spice/thurcmp.spice
.include $ROOT/benches/common/bench_parts.sp
.param vcm_level=0.225 overdrive_level=0.03

* LENGTH
* cases, set by the caller, is how many of the 25 cases below are run: 25 in make pdpulse, the
* first seven (the 0.1 ns pulses at four phases, and pulses of 0.3, 0.18 and 0.2 ns on a rising
* edge) in the rows of the configuration at ss_cold and ss_hot, and the first ten at ff_hot, where
* pulses of 0.33 to 0.37 ns once left a READY runt. Each pulse case lasts 280 ns and each
* power-down entry 360 ns.
.param stop_time={cases > 21 ? 300n + 21 * 280n + (cases - 21) * 360n : 300n + cases * 280n}
.csparam stop_time={stop_time}

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xref iref vbench bench_reference

* PD PULSES
* One PD pulse with 50 ps edges, centred on a CLK phase 50 ns into its case. Case k of the
* pulses starts at 300 ns + k 280 ns, and CLK rises at 10 ns + m 20 ns (50% at 10.05 ns).
.subckt bench_pd_pulse out in start=0 phase=0 width=1n
vpulse out in pulse(0 {vdd} {start + 50.05n + phase - width / 2 - 25p} 50p 50p {width - 50p} 1)
.ends

* CONTROL PINS
* The operating point is found awake with CLK low, since the discharged core supply of
* power-down leaves the DC solver nothing to converge on at ss_cold. PD rises at 1 ns, and the
* data start at 20 ns, with PD high. PD falls 1 ns after a rising CLK edge at 51 ns. The pulse
* sources are stacked in series, and none overlap. Each entry into power-down lasts 100 ns and has a
* case of 360 ns, after the twenty-one pulse cases. PD is driven through 1 kOhm rather than a kit
* buffer, which would shorten the 0.1 ns pulse at the pin or swallow it at ss_hot.
xclock clk vbench bench_clock
vpd0 pd0 0 pwl(0 0 1n 0 1.1n {vdd} 51n {vdd} 51.1n 0)
xpulse1 pd1 pd0 bench_pd_pulse start=300n phase=0 width=0.1n
xpulse2 pd2 pd1 bench_pd_pulse start=580n phase=5n width=0.1n
xpulse3 pd3 pd2 bench_pd_pulse start=860n phase=10n width=0.1n
xpulse4 pd4 pd3 bench_pd_pulse start=1140n phase=15n width=0.1n
xpulse5 pd5 pd4 bench_pd_pulse start=1420n phase=0 width=0.3n
xpulse6 pd6 pd5 bench_pd_pulse start=1700n phase=0 width=0.18n
xpulse7 pd7 pd6 bench_pd_pulse start=1980n phase=0 width=0.2n
xpulse8 pd8 pd7 bench_pd_pulse start=2260n phase=0 width=0.33n
xpulse9 pd9 pd8 bench_pd_pulse start=2540n phase=10n width=0.35n
xpulse10 pd10 pd9 bench_pd_pulse start=2820n phase=0 width=0.37n
xpulse11 pd11 pd10 bench_pd_pulse start=3100n phase=5n width=0.3n
xpulse12 pd12 pd11 bench_pd_pulse start=3380n phase=10n width=0.3n
xpulse13 pd13 pd12 bench_pd_pulse start=3660n phase=15n width=0.3n
xpulse14 pd14 pd13 bench_pd_pulse start=3940n phase=0 width=1n
xpulse15 pd15 pd14 bench_pd_pulse start=4220n phase=5n width=1n
xpulse16 pd16 pd15 bench_pd_pulse start=4500n phase=10n width=1n
xpulse17 pd17 pd16 bench_pd_pulse start=4780n phase=15n width=1n
xpulse18 pd18 pd17 bench_pd_pulse start=5060n phase=0 width=5n
xpulse19 pd19 pd18 bench_pd_pulse start=5340n phase=5n width=5n
xpulse20 pd20 pd19 bench_pd_pulse start=5620n phase=10n width=5n
xpulse21 pd21 pd20 bench_pd_pulse start=5900n phase=15n width=5n
xentry1 pd22 pd21 bench_pd_pulse start=6180n phase=0 width=100n
xentry2 pd23 pd22 bench_pd_pulse start=6540n phase=5n width=100n
xentry3 pd24 pd23 bench_pd_pulse start=6900n phase=10n width=100n
xentry4 pd_source pd24 bench_pd_pulse start=7260n phase=15n width=100n
rpd pd_source pd 1k
xcode code0 code1 code2 vbench bench_code code={code}
xhyst hyst0 hyst1 vbench bench_hyst

* INPUTS
* INP rests 30 mV above INN (decision 1) or below it (decision 0) for the whole run.
vinp inp_source 0 {vcm_level + (2 * decision - 1) * overdrive_level}
rinp inp_source inp 1k
vinn inn_source 0 {vcm_level}
rinn inn_source inn 1k
bexpect expect 0 v = v(inp_source) > vcm_level ? vdd : 0

* DEVICE AND LOAD
xdut inp inn iref clk pd code0 code1 code2 hyst0 hyst1 out ready vdd 0 thurcmp
xload out vbench bench_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(pd_source) v(pd) v(ready) v(out) v(expect)
tran 100p $&stop_time 20n 500p
wrdata pdpulse.dat v(clk) v(pd_source) v(pd) v(ready) v(out) v(expect)
.endc
.end
