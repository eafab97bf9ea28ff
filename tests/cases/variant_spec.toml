# ----------------------------------------------------------------------------
# variant_spec.toml : a CSA for a 2 pF detector (test input)
# ----------------------------------------------------------------------------

block  = "csa"
limits = "tests/cases/variant.limits.toml"

# ----------------------------------------------------------------------------
# Operating conditions
# ----------------------------------------------------------------------------

[conditions]
detector_f     = 2.0e-12
load_f         = 0.5e-12
shaper_order   = 2
peaking_s      = 0.5e-6
vdd_v          = [1.14, 1.26]
ibias_a        = 1.0e-6
vref_v         = 0.27
reset_high_s   = 4.0e-6

# ----------------------------------------------------------------------------
# Margins the search keeps on every binding row, at every corner
# ----------------------------------------------------------------------------

# A relative margin is a fraction of the limit, an absolute one is in the
# row's unit, as in blocks/csa/spec.toml.
[margins]
charge_gain        = { relative = 0.01 }
dc_gain            = { absolute = 6.0 }
enc                = { relative = 0.10 }
supply_current     = { relative = 0.05 }
input_range        = { relative = 0.10 }
nonlinearity       = { relative = 0.50 }
phase_margin       = { absolute = 5.0 }
phase_margin_reset = { absolute = 5.0 }
area               = { relative = 0.0 }

# ----------------------------------------------------------------------------
# The search's own constraints
# ----------------------------------------------------------------------------

[design]
saturation_mv  = 20.0
window_mv      = 20.0
pedestal_mv    = 10.0
residue_mv     = 1.0
mismatch_sigma = 3.5
branch_floor   = 0.15

# ----------------------------------------------------------------------------
# Wiring capacitance the model adds to each net (fF)
# ----------------------------------------------------------------------------

# The floorplans of a larger pair route longer nets, so every budget is set
# above the CSA's. The first run with the CSA's own budget found five
# points that the vectorised search took as feasible, from 10,122 to
# 16,032 um2, and the model refused each on its wiring (IN up to 105 fF,
# fold_ref up to 144 fF).
[wiring]
IN       = 110.0
OUT      = 115.0
core_out = 55.0
fold_out = 150.0
fold_ref = 150.0
mir      = 140.0
IN_OUT   = 2.5
