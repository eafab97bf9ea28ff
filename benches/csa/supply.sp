csa supply current
* ----------------------------------------------------------------------------
* supply.sp : quiescent supply current, RST low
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
* Detector, load and bench-only DC path
* ----------------------------------------------------------------------------
CDET  in    0      {c_det}
COUT  out   0      {c_load}
RDC   out   in     10G noisy=0

* The solver can land IN and OUT on forward-biased junctions near -0.9 V,
* so it starts from VREF.
.nodeset v(in)={v_ref} v(out)={v_ref}

XDUT  in out vref ibias rst vdd 0 csa

.control
set num_threads=1
op
let idd_ua = -i(VDD)*1e6
let vin_offset_mv = (v(in)-v(vref))*1e3
print idd_ua
print vin_offset_mv
* An operating point off VREF belongs to a railed amplifier, so the run is
* voided rather than measured.
if abs(vin_offset_mv) > 50
  echo "Error: IN is more than 50 mV from VREF at the operating point"
end
.endc
.end
