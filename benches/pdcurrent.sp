* thurcmp current in power-down, clock stopped low and clock running
.include $ROOT/spice/thurcmp_analog.spice
.include $ROOT/spice/thurcmp_seq.spice
.include $ROOT/spice/thurcmp.spice
.include $ROOT/benches/common/bench_parts.sp
.param vcm_level=0.225 run_start=1000n
.csparam run_start={run_start}

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xref iref_source vbench bench_reference
viref iref_source iref 0

* CONTROL PINS
* CLK stays low until run_start, then runs at 50 MHz. CODE is 7 throughout. The operating
* point is found awake, in whatever state the flops take, and PD rises at 1 ns. With the core
* supply discharged, no node of the core has a conductance that the DC solver can use at ss_cold.
vclock clock_source 0 pulse(0 {vdd} {run_start} 100p 100p 9.9n 20n)
xclkbuf clk clock_source vbench 0 sg13g2_buf_1
vpd pd_source 0 pwl(0 0 1n 0 1.1n {vdd})
xpdbuf pd pd_source vbench 0 sg13g2_buf_1
xcode code0 code1 code2 vbench bench_code code=7
xhyst hyst0 hyst1 vbench bench_hyst

* INPUTS
vinp inp_source 0 {vcm_level + 0.05}
rinp inp_source inp 1k
vinn inn_source 0 {vcm_level}
rinn inn_source inn 1k

* DEVICE AND LOAD
xdut inp inn iref clk pd code0 code1 code2 hyst0 hyst1 out ready vdd 0 thurcmp
xload out vbench bench_load

.control
set num_threads=1
save v(out) v(ready) i(vdd) i(viref)
let stop = run_start + 600n
tran 200p $&stop 0 1n
let supply = -i(vdd) + i(viref)

* The first 400 ns of each half let the IREF node and the clock settle. Ten clock cycles then
* give the running current: at ff_hot they gave the thirty cycles' figure to 0.003%.
let low_start = run_start - 600n
let run_settled = run_start + 400n
meas tran ipd_low avg supply from=$&low_start to=$&run_start
meas tran ipd_run avg supply from=$&run_settled to=$&stop
* The awake operating point leaves the flops in any state until PD resets them.
meas tran out_max max v(out) from=20n to=$&stop
meas tran ready_max max v(ready) from=20n to=$&stop
let ipd_clock_low_na = ipd_low * 1e9
let ipd_clock_running_na = ipd_run * 1e9
let ipd_na = max(ipd_clock_low_na, ipd_clock_running_na)
print ipd_clock_low_na ipd_clock_running_na out_max ready_max ipd_na
.endc
.end
