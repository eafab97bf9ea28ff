csa power-up
* ----------------------------------------------------------------------------
* powerup.sp : VDD ramp from 0 with RST held high, then released
* ----------------------------------------------------------------------------

* The series MIM pair leaves Cf's middle node without a DC path, so every
* node gets a 1e15 ohm shunt. gmin is lowered from ngspice's 1e-12 S,
* because that much across each junction would swamp the leakage at IN that
* the drift after the release shows.
.option rshunt=1e15 gmin=1e-15

* Gear integration, as in charge.sp, because trapezoidal integration left
* a baseline after a reset that depended on the step history.
.option method=gear

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* VDD and RST ramp together from 0 over t_ramp, and RST falls t_reset after
* the ramp ends. VREF and IBIAS are there from the start.
.param t_ramp    = 10u
.param t_release = {t_ramp + t_reset}
.param t_stop    = {t_release + 60u}
.csparam t_ramp    = {t_ramp}
.csparam t_release = {t_release}
.csparam t_stop    = {t_stop}

VDD   vdd   0      pwl(0 0 {t_ramp} {vdd})
VREF  vref  0      {v_ref}
IB    vdd   ibias  {i_bias}
VRST  rst   0      pwl(0 0 {t_ramp} {vdd} {t_release} {vdd} {t_release + 5n} 0)

* ----------------------------------------------------------------------------
* Detector and load
* ----------------------------------------------------------------------------
CDET  in    0      {c_det}
COUT  out   0      {c_load}

XDUT  in out vref ibias rst vdd 0 csa

.control
set num_threads=1

* Every node starts at 0 V, with no operating point.
let stop_us = t_stop/1u
set stop = $&stop_us
tran 2n {$stop}u 0 20n uic

* OUT late in the reset, 10 us after the release and at the end
let in_reset_us = t_release/1u - 0.1
let base_us = t_release/1u + 10
let late_us = t_stop/1u - 0.1
set in_reset = $&in_reset_us
set base = $&base_us
set late = $&late_us
meas tran in_reset find v(out) at={$in_reset}u
meas tran base find v(out) at={$base}u
meas tran late find v(out) at={$late}u

let ramp_us = t_ramp/1u
let release_us = t_release/1u
print ramp_us
print release_us
let baseline_mv = (base - v_ref)*1e3
let pedestal_mv = (base - in_reset)*1e3
let drift_mv_ms = (late - base)*1e3/((late_us - base_us)*1e-3)
print baseline_mv
print pedestal_mv
print drift_mv_ms

set wr_singlescale
linearize v(out) v(in)
wrdata powerup.txt v(out) v(in)
.endc
.end
