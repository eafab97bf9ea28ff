* ----------------------------------------------------------------------------
* leaky_csa.spice : ideal integrator with known capacitances and leakage
* ----------------------------------------------------------------------------

* The amplifier is an ideal VCVS behind 10 kohm. IN carries 150 fF of
* wiring, one kit transistor's gate and a 1 Tohm leak, and the reset path is
* a switch of 1 Mohm across a 100 fF Cf, so R Cf is 0.1 us. The lines follow Magic's
* extracted form, which the datasheet's readers take.
.subckt csa IN OUT VREF IBIAS RST VDD VSS
X1 VDD IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1
EAMP core VSS VREF IN 1e4
ROUT core OUT 10k
CF OUT IN 1e-13
Cw1 IN VSS 1.5e-13
RLEAK IN VSS 1T
SRST IN OUT RST VSS reset
RBIAS IBIAS VSS 1k
.model reset sw vt=0.6 vh=0 ron=1meg roff=1e15
.ends csa
