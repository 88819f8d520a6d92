* thurcmp delay against overdrive at one code and common mode, 2 to 50 mV, both output edges
.include $ROOT/spice/thurcmp_analog.spice
.include $ROOT/benches/common/bench_parts.sp

* TIMING
* A phase lasts 60 ns at code 7 and 60 ns more for each slower code. Each edge must decide
* within one phase, and code 0 at 2 mV (71 ns at ss_hot in make sweep) has 480 ns.
.param od=0.01 trip={vcm} phase={60n * (8 - code)}
.csparam phase={phase} vcm_level={vcm} mid={vdd / 2} max_step={20p * (8 - code)}

* SUPPLY, REFERENCE AND CONTROL PINS
* PD and HOLD stay low through one kit buffer each.
vdd vdd 0 {vdd}
vpd pd_source 0 0
xref iref vdd bench_reference
xcode code0 code1 code2 vdd bench_code code={code}
xpdbuf pdi pd_source vdd 0 sg13g2_buf_1
xholdbuf hold pd_source vdd 0 sg13g2_buf_1

* INPUTS
* INP steps by 100 mV in 100 ps to od above the trip after one phase, rises slowly to 100 mV
* past the trip over the next two, and steps back to od below it after the fourth.
vtrip trip 0 {trip}
vstep inp_source trip dc 0 pwl(0 {od - 0.1} {phase} {od - 0.1} {phase + 100p} {od}
+ {2 * phase} {od} {3 * phase} {0.1 - od} {4 * phase} {0.1 - od} {4 * phase + 100p} {-od})
rinp inp_source inp 1k
vinn inn_source 0 {vcm}
rinn inn_source inn 1k

* LOAD AND DEVICE
xload out vdd bench_load
xdut inp inn iref code0 code1 code2 0 0 pdi pdi hold out 0 vddc vdd 0 thurcmp_analog

.control
set num_threads=1
save v(out)

* TRIP POINT
* A 1 mV sweep over 300 mV, then a 20 uV sweep around its crossing.
let from = vcm_level - 0.15
let to = vcm_level + 0.15
dc vtrip $&from $&to 1m
meas dc trip_coarse when v(out)=$&mid
let from = trip_coarse - 2m
let to = trip_coarse + 2m
dc vtrip $&from $&to 20u
meas dc trip_fine when v(out)=$&mid
let trip_mv = 1000 * (trip_fine - vcm_level)
print trip_mv
set trip_text = "$&trip_fine"
alterparam trip = $trip_text

* STEPS
* Scalars go in the const plot, so that every transient sees them. A delay is printed only
* when its crossing was found inside its window, so a missing figure marks a missed edge.
setplot const
let rise_step = phase + 50p
let fall_step = 4 * phase + 50p
let window_ns = 1e9 * (phase - 100p)
let stop = 5 * phase
print window_ns

foreach overdrive 2 5 10 20 50
  alterparam od = {$overdrive}e-3
  reset
  tran $&max_step $&stop
  let out_rise = -1
  let out_fall = -1
  meas tran out_rise when v(out)=$&mid rise=1 td=$&rise_step
  meas tran out_fall when v(out)=$&mid fall=1 td=$&fall_step
  let rise_ns = 1e9 * (out_rise - rise_step)
  let fall_ns = 1e9 * (out_fall - fall_step)
  if rise_ns > 0
    if rise_ns < window_ns
      let tpd_rise_{$overdrive}mv_ns = rise_ns
      print tpd_rise_{$overdrive}mv_ns
    end
  end
  if fall_ns > 0
    if fall_ns < window_ns
      let tpd_fall_{$overdrive}mv_ns = fall_ns
      print tpd_fall_{$overdrive}mv_ns
    end
  end
end
.endc
.end
