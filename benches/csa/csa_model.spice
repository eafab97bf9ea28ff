* ----------------------------------------------------------------------------
* csa_model.spice : the Verilog-A model in place of the csa subcircuit
* ----------------------------------------------------------------------------

* The compiled model (build/csa/csa.osdi) must be loaded before this file is
* read, with osdi in the run folder's .spiceinit.
.subckt csa IN OUT VREF IBIAS RST VDD VSS
NCSA IN OUT VREF IBIAS RST VDD VSS csa_va
.ends csa

.model csa_va csa
