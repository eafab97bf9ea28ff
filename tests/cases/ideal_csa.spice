* ----------------------------------------------------------------------------
* ideal_csa.spice : ideal integrator with a known series noise source
* ----------------------------------------------------------------------------

* The series resistor is the only noisy element, so the amplifier's
* input-referred noise is exactly 4kTR. The amplifier is an ideal VCVS.
.subckt csa IN OUT VREF IBIAS RST VDD VSS
RN    VREF   plus   60k
EAMP  OUT    VSS    plus  IN  1e5
CF    OUT    IN     100f
RBIAS IBIAS  VSS    1k    noisy=0
.ends csa
