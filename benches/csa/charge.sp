csa charge gain
* ----------------------------------------------------------------------------
* charge.sp : charge gain, reset pedestal and reset residue
* ----------------------------------------------------------------------------

* The series MIM pair leaves Cf's middle node without a DC path, so every
* node gets a 1e15 ohm shunt to keep the operating point solvable.
.option rshunt=1e15

* Under trapezoidal integration the baseline after the first reset came out
* 0.4 mV off the later ones at ff_hot, which read as a residue that never
* decayed. Gear integration and a 2 ns step both remove it, and gear is
* taken because it keeps the 20 ns step.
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
* Both RST pulses last exactly t_reset. The range charge q_range arrives
* 10 us after the first reset and the second reset 6 us after that, so the
* second reset starts from q_range on Cf and any residue shows in the 10 fC
* baseline. The second pulse is t_clear long, so that the datasheet's reset
* sweep can shorten it alone.
.param t_range   = {t_reset + 10u}
.param t_second  = {t_range + 6u}
.param t_clear   = {t_reset}
.param t_measure = {t_second + t_reset + 10u}
.csparam t_range   = {t_range}
.csparam t_second  = {t_second}
.csparam t_clear   = {t_clear}
.csparam t_measure = {t_measure}

VRST  rst   0      pwl(0 {vdd} {t_reset} {vdd} {t_reset + 5n} 0 {t_second} 0 {t_second + 5n} {vdd}
+                      {t_second + t_clear} {vdd} {t_second + t_clear + 5n} 0)
IQR   in    0      pulse(0 {q_range/20n} {t_range}   5n 5n 15n 1)
IQ10  in    0      pulse(0 0.5u          {t_measure} 5n 5n 15n 1)

* ----------------------------------------------------------------------------
* Detector and load
* ----------------------------------------------------------------------------
CDET  in    0      {c_det}
COUT  out   0      {c_load}

* The starting point is solved with IN and OUT held at VREF. Left free, the
* solver found operating points with IN far outside the rails, through the
* voltage terms of the xhigh_po resistor model.
.ic v(in)={v_ref} v(out)={v_ref}

XDUT  in out vref ibias rst vdd 0 csa

.control
set num_threads=1

* ngspice writes a brace value out to 16 digits and reads it back, which can
* leave a time some ulps off the same time written as a number. The
* transient's steps follow the breakpoints that closely, so each source time
* and the range charge's current are read again from their 6-digit
* microsecond text.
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

foreach source iqr iq10
  let shape = @{$source}[pulse]
  let current_ua = shape[1]/1u
  let delay_us = shape[2]/1u
  set current = $&current_ua
  set delay = $&delay_us
  alter @{$source}[pulse] = [ 0 {$current}u {$delay}u 0 0 0 0 ]
  let shape[1] = @{$source}[pulse][1]
  let shape[2] = @{$source}[pulse][2]
  alter @{$source}[pulse] = shape
end

* The time step is capped at 20 ns because the solver stalled on the charge
* edges at some corners when it was left free.
let stop_us = t_measure/1u + 3
set stop = $&stop_us
tran 2n {$stop}u 0 20n

* OUT before each charge and late in the second reset, and the 10 fC step
let first_base_us = t_range/1u - 0.1
let in_reset_us = (t_second + t_clear)/1u - 0.1
let base_us = t_measure/1u - 0.1
let step_us = t_measure/1u + 2
set first_base = $&first_base_us
set in_reset = $&in_reset_us
set base = $&base_us
set step = $&step_us
meas tran first_base find v(out) at={$first_base}u
meas tran in_reset find v(out) at={$in_reset}u
meas tran base find v(out) at={$base}u
meas tran step find v(out) at={$step}u

let gain_mv_fc = (step-base)*1e3/10
let pedestal_mv = (base-in_reset)*1e3
let residue_mv = (base-first_base)*1e3
print gain_mv_fc
print pedestal_mv
print residue_mv
.endc
.end
