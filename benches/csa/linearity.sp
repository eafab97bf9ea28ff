csa linearity
* ----------------------------------------------------------------------------
* linearity.sp : shaper peaks of either charge sign, reset before each
* ----------------------------------------------------------------------------

* The series MIM pair leaves Cf's middle node without a DC path, so every
* node gets a 1e15 ohm shunt to keep the operating point solvable.
.option rshunt=1e15

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
VDD   vdd   0      {vdd}
VREF  vref  0      {v_ref}
IB    vdd   ibias  {i_bias}

* ----------------------------------------------------------------------------
* Reset and charge sequence
* ----------------------------------------------------------------------------
* Each cycle holds RST high for exactly t_reset, lets the shaper settle as
* the noise bench does (10 peaking times, at least 10 us), and sends its
* charge. The next reset follows 4 peaking times later.
.param t_settle = {max(10u, 10*t_peak)}
.param t_first  = {t_reset + t_settle}
.param t_cycle  = {t_first + 4*t_peak}
.csparam t_first = {t_first}
.csparam t_cycle = {t_cycle}

VRST  rst   0      pulse({vdd} 0 {t_reset} 5n 5n {t_cycle - t_reset - 5n} {t_cycle})

* Each charge is a 20 ns pulse of Q / 20 ns, given first as electrons and
* then as holes. The charges run to 80 fC, past the largest electron range
* found at any corner or crossing (65 fC), so that the range is measured and
* not read off the end of the sweep. They are 5 fC apart from 30 fC up to
* resolve the range there.

* Electrons arriving at IN, a current drawn out of IN
IQ1   in    0      pulse(0 50n   {t_first}                5n 5n 15n 1)
IQ5   in    0      pulse(0 250n  {t_first + 1*t_cycle}    5n 5n 15n 1)
IQ10  in    0      pulse(0 500n  {t_first + 2*t_cycle}    5n 5n 15n 1)
IQ20  in    0      pulse(0 1u    {t_first + 3*t_cycle}    5n 5n 15n 1)
IQ30  in    0      pulse(0 1.5u  {t_first + 4*t_cycle}    5n 5n 15n 1)
IQ35  in    0      pulse(0 1.75u {t_first + 5*t_cycle}    5n 5n 15n 1)
IQ40  in    0      pulse(0 2u    {t_first + 6*t_cycle}    5n 5n 15n 1)
IQ45  in    0      pulse(0 2.25u {t_first + 7*t_cycle}    5n 5n 15n 1)
IQ50  in    0      pulse(0 2.5u  {t_first + 8*t_cycle}    5n 5n 15n 1)
IQ55  in    0      pulse(0 2.75u {t_first + 9*t_cycle}    5n 5n 15n 1)
IQ60  in    0      pulse(0 3u    {t_first + 10*t_cycle}   5n 5n 15n 1)
IQ65  in    0      pulse(0 3.25u {t_first + 11*t_cycle}   5n 5n 15n 1)
IQ70  in    0      pulse(0 3.5u  {t_first + 12*t_cycle}   5n 5n 15n 1)
IQ80  in    0      pulse(0 4u    {t_first + 13*t_cycle}   5n 5n 15n 1)

* Holes arriving at IN, a current pushed into IN
IH1   0     in     pulse(0 50n   {t_first + 14*t_cycle}   5n 5n 15n 1)
IH5   0     in     pulse(0 250n  {t_first + 15*t_cycle}   5n 5n 15n 1)
IH10  0     in     pulse(0 500n  {t_first + 16*t_cycle}   5n 5n 15n 1)
IH20  0     in     pulse(0 1u    {t_first + 17*t_cycle}   5n 5n 15n 1)
IH30  0     in     pulse(0 1.5u  {t_first + 18*t_cycle}   5n 5n 15n 1)
IH35  0     in     pulse(0 1.75u {t_first + 19*t_cycle}   5n 5n 15n 1)
IH40  0     in     pulse(0 2u    {t_first + 20*t_cycle}   5n 5n 15n 1)
IH45  0     in     pulse(0 2.25u {t_first + 21*t_cycle}   5n 5n 15n 1)
IH50  0     in     pulse(0 2.5u  {t_first + 22*t_cycle}   5n 5n 15n 1)
IH55  0     in     pulse(0 2.75u {t_first + 23*t_cycle}   5n 5n 15n 1)
IH60  0     in     pulse(0 3u    {t_first + 24*t_cycle}   5n 5n 15n 1)
IH65  0     in     pulse(0 3.25u {t_first + 25*t_cycle}   5n 5n 15n 1)
IH70  0     in     pulse(0 3.5u  {t_first + 26*t_cycle}   5n 5n 15n 1)
IH80  0     in     pulse(0 4u    {t_first + 27*t_cycle}   5n 5n 15n 1)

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

* ----------------------------------------------------------------------------
* Ideal CR-RC shaper of the bench conditions
* ----------------------------------------------------------------------------
ASHAPE out shaped shaper

.control
set num_threads=1

* Charges of the sources in their order, electrons in cycles 0 to 13 and
* holes in cycles 14 to 27
set charges = ( 1 5 10 20 30 35 40 45 50 55 60 65 70 80 )

* ngspice writes a brace value out to 16 digits and reads it back, which can
* leave a time some ulps off the same time written as a number. The
* transient's steps follow the breakpoints that closely, and the shaper
* peaks with them, so each source time is read again from its 6-digit
* microsecond text.
let shape = @vrst[pulse]
let width_us = shape[5]/1u
let period_us = shape[6]/1u
set width = $&width_us
set period = $&period_us
alter @vrst[pulse] = [ 0 0 0 0 0 {$width}u {$period}u ]
let shape[5] = @vrst[pulse][5]
let shape[6] = @vrst[pulse][6]
alter @vrst[pulse] = shape

foreach charge $charges
  foreach source iq{$charge} ih{$charge}
    let shape = @{$source}[pulse]
    let delay_us = shape[2]/1u
    set delay = $&delay_us
    alter @{$source}[pulse] = [ 0 0 {$delay}u 0 0 0 0 ]
    let shape[2] = @{$source}[pulse][2]
    alter @{$source}[pulse] = shape
  end
end

* The time step is capped at 20 ns because the solver stalled on the charge
* edges at some corners when it was left free.
let stop_us = 28*t_cycle/1u
set stop = $&stop_us
tran 2n {$stop}u 0 20n

* OUT baseline, shaper rest and shaper peak of every cycle, the peak ending
* before the next reset. A hole's peak is the dip of the shaper output.
set bases    = ( base hole_base )
set rests    = ( rest hole_rest )
set tops     = ( top hole_low )
set extremes = ( max min )
let first_us = t_first/1u
let cycle_us = t_cycle/1u
let cycle = 0
foreach sign 1 2
  foreach charge $charges
    let base_us = first_us + cycle*cycle_us - 0.1
    let rest_us = first_us + cycle*cycle_us - 0.01
    let start_us = first_us + cycle*cycle_us
    let end_us = (cycle + 1)*cycle_us - 0.1
    set base = $&base_us
    set rest = $&rest_us
    set start = $&start_us
    set end = $&end_us
    meas tran {$bases[$sign]}_{$charge}fc find v(out) at={$base}u
    meas tran {$rests[$sign]}_{$charge}fc find v(shaped) at={$rest}u
    meas tran {$tops[$sign]}_{$charge}fc $extremes[$sign] v(shaped) from={$start}u to={$end}u
    let cycle = cycle + 1
  end
end

* Heights from the shaper's own baseline
foreach charge $charges
  let peak_{$charge}fc = top_{$charge}fc - rest_{$charge}fc
  let hole_peak_{$charge}fc = hole_rest_{$charge}fc - hole_low_{$charge}fc
end
foreach charge $charges
  print peak_{$charge}fc
end
foreach charge $charges
  print hole_peak_{$charge}fc
end

* The nonlinearity is fitted up to the charge of the input range row
let deviation_top_fc = q_range*1e15
print deviation_top_fc
.endc
.end
