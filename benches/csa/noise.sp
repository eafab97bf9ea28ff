csa equivalent noise charge
* ----------------------------------------------------------------------------
* noise.sp : ENC behind the CR-RC shaper of the bench conditions
* ----------------------------------------------------------------------------

* The series MIM pair leaves Cf's middle node without a DC path, so every
* node gets a 1e15 ohm shunt. Its noise current is near 4e-18 A/rtHz and
* adds well under one electron.
.option rshunt=1e15

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
VDD   vdd   0      {vdd}
VREF  vref  0      {v_ref}
IB    vdd   ibias  {i_bias}
VRST  rst   0      0

* ----------------------------------------------------------------------------
* Detector, load, DC path and 1 fC of electrons
* ----------------------------------------------------------------------------
* The shaper starts from zero and sees the DC level of OUT as a step, so the
* charge arrives 10 peaking times in, and no earlier than 10 us, when that
* step has decayed.
.param t_charge = {max(10u, 10*t_peak)}
.csparam t_charge = {t_charge}

CDET  in    0      {c_det}
COUT  out   0      {c_load}
RDC   out   in     10G noisy=0
IQ    in    0      dc 0 ac 1 pulse(0 0.5u {t_charge} 1n 1n 1n 1)

* The solver can land IN and OUT on forward-biased junctions near -0.9 V,
* so it starts from VREF.
.nodeset v(in)={v_ref} v(out)={v_ref}

XDUT  in out vref ibias rst vdd 0 csa

* ----------------------------------------------------------------------------
* Ideal CR-RC shaper of the bench conditions
* ----------------------------------------------------------------------------
ASHAPE out shaped shaper

.control
set num_threads=1
op
let vin_offset_mv = (v(in)-v(vref))*1e3
print vin_offset_mv
* An operating point off VREF belongs to a railed amplifier, so the run is
* voided rather than measured.
if abs(vin_offset_mv) > 50
  echo "Error: IN is more than 50 mV from VREF at the operating point"
end

noise v(shaped) IQ dec 20 100 100e6
setplot noise2
let noise_uv = onoise_total*1e6
print noise_uv

* ngspice writes a brace value out to 16 digits and reads it back, which can
* leave a time some ulps off the same time written as a number. The
* transient's steps follow the breakpoints that closely, so the charge time
* is read again from its 6-digit microsecond text.
let shape = @iq[pulse]
let delay_us = shape[2]/1u
set delay = $&delay_us
alter @iq[pulse] = [ 0 0 {$delay}u 0 0 0 0 ]
let shape[2] = @iq[pulse][2]
alter @iq[pulse] = shape

* The peak is read within 5 peaking times of the charge, on a time step of
* at most a fiftieth of the peaking time.
let start_us = t_charge/1u
let stop_us = start_us + 5*t_peak/1u
let rest_us = start_us - 0.01
let step_ns = t_peak/50/1n
if step_ns > 20
  let step_ns = 20
end
set start = $&start_us
set stop = $&stop_us
set rest = $&rest_us
set step = $&step_ns
tran 2n {$stop}u 0 {$step}n
meas tran rest find v(shaped) at={$rest}u
meas tran top max v(shaped) from={$start}u to={$stop}u
let peak_uv_per_e = (top-rest)*1e6*1.602177e-19/1e-15
let enc_e = noise2.noise_uv/peak_uv_per_e
print peak_uv_per_e
print enc_e
.endc
.end
