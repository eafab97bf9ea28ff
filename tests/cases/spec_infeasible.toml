# ----------------------------------------------------------------------------
# spec_infeasible.toml : a spec that no CSA sizing meets (test input)
# ----------------------------------------------------------------------------

block  = "csa"
limits = "tests/cases/infeasible.limits.toml"

# ----------------------------------------------------------------------------
# Operating conditions
# ----------------------------------------------------------------------------

[conditions]
detector_f     = 1.0e-12
load_f         = 0.5e-12
shaper_order   = 2
peaking_s      = 1.0e-6
vdd_v          = [1.14, 1.26]
ibias_a        = 1.0e-6
# VREF as every bench in benches/csa/ drives it
vref_v         = 0.27
reset_high_s   = 4.0e-6

# ----------------------------------------------------------------------------
# Margins the search keeps on every binding row, at every corner
# ----------------------------------------------------------------------------

# A relative margin is a fraction of the limit, an absolute one is in the
# row's unit. The mismatch rows are held through the margins of their corner
# rows.
[margins]
charge_gain        = { relative = 0.01 }
dc_gain            = { absolute = 3.0 }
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

[wiring]
IN       = 60.0
OUT      = 70.0
core_out = 35.0
fold_out = 90.0
fold_ref = 90.0
mir      = 60.0
IN_OUT   = 2.5
