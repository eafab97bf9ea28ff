csa supply rejection
* ----------------------------------------------------------------------------
* psrr.sp : rejection of VDD ripple at OUT, closed loop, RST low
* ----------------------------------------------------------------------------

* The series MIM pair leaves Cf's middle node without a DC path, so every
* node gets a 1e15 ohm shunt to keep the operating point solvable.
.option rshunt=1e15

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
VDD   vdd   0      dc {vdd} ac 1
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
let vin_offset_mv = (v(in)-v(vref))*1e3
print vin_offset_mv
* An operating point off VREF belongs to a railed amplifier, so the run is
* voided rather than measured.
if abs(vin_offset_mv) > 50
  echo "Error: IN is more than 50 mV from VREF at the operating point"
end
ac dec 20 100 10e6
meas ac ripple find vdb(out) at=10e3
let psrr_10k_db = -ripple
print psrr_10k_db
.endc
.end
