csa input capacitance and leakage
* ----------------------------------------------------------------------------
* input.sp : input capacitance, feedback capacitance and leakage at IN
* ----------------------------------------------------------------------------

* The series MIM pair leaves Cf's middle node without a DC path, so every
* node gets a 1e15 ohm shunt. gmin is lowered from ngspice's 1e-12 S,
* because that much across each junction would add 0.27 pA at IN.
.option rshunt=1e15 gmin=1e-15

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
VDD   vdd   0      {vdd}
VREF  vref  0      {v_ref}
IB    vdd   ibias  {i_bias}
VRST  rst   0      {vdd}

* ----------------------------------------------------------------------------
* Detector, load and bench-only holds
* ----------------------------------------------------------------------------
CDET  in    0      {c_det}
COUT  out   0      {c_load}

* IN and OUT are held through RHIN and RHOUT, which start open so that the
* first operating point, with RST high, finds IN's own level. VPIN carries
* the current into the block's IN pin.
RHIN  in    hold_in   1e15
VHIN  hold_in  0   dc {v_ref} ac 0
RHOUT out   hold_out  1e15
VHOUT hold_out 0   dc {v_ref} ac 0
VPIN  in    pin    0

XDUT  pin out vref ibias rst vdd 0 csa

.control
set num_threads=1

* IN's level with the loop closed through the reset path
op
let level = v(in)
let in_offset_mv = (level - v_ref)*1e3
print in_offset_mv

* IN and OUT held at that level, so the reset path carries no current
alter rhin = 1m
alter rhout = 1m
alter @vhin[dc] = level
alter @vhout[dc] = level
op
let leak_high_pa = i(vpin)*1e12
print leak_high_pa
alter @vrst[dc] = 0
op
let leak_low_pa = i(vpin)*1e12
print leak_low_pa

* IN moved alone, then IN and OUT together, RST low. The difference of the
* two currents is the one through the feedback capacitance.
alter @vhin[acmag] = 1
ac lin 1 100k 100k
let held_ff = imag(i(vpin))/(2*pi*100k)*1e15
set held = $&held_ff
alter @vhout[acmag] = 1
ac lin 1 100k 100k
let c_in_ff = imag(i(vpin))/(2*pi*100k)*1e15
let c_feedback_ff = $held - c_in_ff
print c_in_ff
print c_feedback_ff
.endc
.end
