csa recovery after a large charge
* ----------------------------------------------------------------------------
* recovery.sp : baseline, pedestal and recovery after ten times the range
* ----------------------------------------------------------------------------

* The series MIM pair leaves Cf's middle node without a DC path, so every
* node gets a 1e15 ohm shunt. gmin is lowered as in the power-up bench, so
* the two baselines can be set side by side.
.option rshunt=1e15 gmin=1e-15

* Gear integration, as in charge.sp, because trapezoidal integration left
* a baseline after a reset that depended on the step history.
.option method=gear

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
VDD   vdd   0      {vdd}
VREF  vref  0      {v_ref}
IB    vdd   ibias  {i_bias}

* ----------------------------------------------------------------------------
* Reset and charge sequence
* ----------------------------------------------------------------------------
* Both RST pulses last exactly t_reset. A charge of ten times q_range
* arrives 10 us after the first reset and the second reset 6 us after that,
* as in the charge bench. q_sign is 1 for electrons, drawn out of IN, and -1
* for holes. OUT and IN are written to 20 us after the second reset.
.param q_sign    = 1
.param q_large   = {10*q_range}
.param t_charge  = {t_reset + 10u}
.param t_second  = {t_charge + 6u}
.param t_release = {t_second + t_reset}
.param t_stop    = {t_release + 20u}
.csparam q_sign    = {q_sign}
.csparam q_large   = {q_large}
.csparam t_charge  = {t_charge}
.csparam t_second  = {t_second}
.csparam t_release = {t_release}
.csparam t_stop    = {t_stop}

VRST  rst   0      pwl(0 {vdd} {t_reset} {vdd} {t_reset + 5n} 0 {t_second} 0 {t_second + 5n} {vdd}
+                      {t_release} {vdd} {t_release + 5n} 0)
IQ    in    0      pulse(0 {q_sign*q_large/20n} {t_charge} 5n 5n 15n 1)

* ----------------------------------------------------------------------------
* Detector and load
* ----------------------------------------------------------------------------
CDET  in    0      {c_det}
COUT  out   0      {c_load}

* The starting point is solved with IN and OUT held at VREF, as in the
* charge bench.
.ic v(in)={v_ref} v(out)={v_ref}

XDUT  in out vref ibias rst vdd 0 csa

.control
set num_threads=1

* Source times read again from their microsecond text, as in the charge
* bench, so the steps meet the breakpoints.
let shape = @vrst[pwl]
let times_us = shape/1u
set text = ""
foreach point 0 1 2 3 4 5 6
  let time_us = times_us[2*$point]
  set time = $&time_us
  set text = "$text {$time}u 0"
end
alter @vrst[pwl] = [ $text ]
let parsed = @vrst[pwl]
foreach index 2 4 6 8 10 12
  let shape[$index] = parsed[$index]
end
alter @vrst[pwl] = shape

let shape = @iq[pulse]
let current_ua = shape[1]/1u
let delay_us = shape[2]/1u
set current = $&current_ua
set delay = $&delay_us
alter @iq[pulse] = [ 0 {$current}u {$delay}u 0 0 0 0 ]
let shape[1] = @iq[pulse][1]
let shape[2] = @iq[pulse][2]
alter @iq[pulse] = shape

let stop_us = t_stop/1u
set stop = $&stop_us
tran 2n {$stop}u 0 20n

* OUT late in the first reset and before the charge, IN and OUT late in
* the charge's hold, and OUT late in the second reset
let in_reset_us = t_reset/1u - 0.1
let base_us = t_charge/1u - 0.1
let held_us = t_second/1u - 0.1
let cleared_us = t_release/1u - 0.1
let charge_us = t_charge/1u
set in_reset = $&in_reset_us
set base = $&base_us
set held = $&held_us
set cleared = $&cleared_us
set charge = $&charge_us
meas tran in_reset find v(out) at={$in_reset}u
meas tran base find v(out) at={$base}u
meas tran in_base find v(in) at={$base}u
meas tran out_held find v(out) at={$held}u
meas tran in_held find v(in) at={$held}u
meas tran out_cleared find v(out) at={$cleared}u

let charge_fc = q_sign*q_large*1e15
let second_us = t_second/1u
let release_us = t_release/1u
print charge_fc
print second_us
print release_us
let baseline_mv = (base - v_ref)*1e3
let pedestal_mv = (base - in_reset)*1e3
let out_step_mv = (out_held - base)*1e3
let in_step_mv = (in_held - in_base)*1e3
print baseline_mv
print pedestal_mv
print out_step_mv
print in_step_mv

set wr_singlescale
linearize v(out) v(in)
wrdata recovery.txt v(out) v(in)
.endc
.end
