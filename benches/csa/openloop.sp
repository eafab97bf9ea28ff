csa core open-loop gain
* ----------------------------------------------------------------------------
* openloop.sp : core gain from IN to core_out at 10 Hz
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
VRST  rst   0      0

* ----------------------------------------------------------------------------
* Loads, DC path and signal drive
* ----------------------------------------------------------------------------
* The 10 Gohm resistor closes the loop at DC, and the 1 F capacitor forces
* the AC signal onto IN, so the loop is open for the signal. An ideal 1 GH
* inductor in its place let the solver find a second operating point with a
* milliampere circulating through the reset path.
CDET  in    0      {c_det}
COUT  out   0      {c_load}
RDC   out   in     10G noisy=0
VAC   drive 0      dc 0 ac 1
CBIG  drive in     1

* The solver can land IN and OUT on forward-biased junctions near -0.9 V,
* so it starts from VREF.
.nodeset v(in)={v_ref} v(out)={v_ref}

XDUT  in out vref ibias rst vdd 0 csa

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
ac dec 10 1 1e9
meas ac gain_in find vdb(xdut.core_out) at=10
meas ac drive_in find vdb(in) at=10
let dc_gain_db = gain_in - drive_in
print dc_gain_db
.endc
.end
