# ----------------------------------------------------------------------------
# infeasible.limits.toml : a CSA specification that no sizing can meet
# ----------------------------------------------------------------------------
#
# Test input of tests/test_size.py: the binding rows of the CSA with the
# supply current held to 3 uA. Every point of the search draws IBIAS (1 uA),
# three bias legs of one 0.5 uA unit each, a tail, two fold sinks of more
# than half of it and a follower sink, and the least that any point reached
# in one run on commit e871193 was 4.09 uA. Only the tt corner is listed, so
# that the test runs quickly.

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 27

[[spec]]
name    = "charge_gain"
figure  = "charge.gain_mv_fc"
min     = 8.5
max     = 11.5
unit    = "mV/fC"
about   = "rise of OUT 2 us after 10 fC of electrons reach IN, per fC, with 1 pF on IN and 0.5 pF on OUT"

[[spec]]
name    = "dc_gain"
figure  = "openloop.dc_gain_db"
min     = 50
unit    = "dB"
about   = "core open-loop gain from IN to core_out at 10 Hz, at the closed-loop operating point"

[[spec]]
name    = "enc"
figure  = "noise.enc_e"
max     = 400
unit    = "e-"
about   = "rms noise at the CR-RC2 shaper output (1 us peaking, 100 Hz to 100 MHz) over the shaper peak for one electron"

[[spec]]
name    = "supply_current"
figure  = "supply.idd_ua"
max     = 3
unit    = "uA"
about   = "quiescent current from VDD plus the current into IBIAS, RST low"

[[spec]]
name    = "input_range"
figure  = "linearity.range_fc"
min     = 30
unit    = "fC"
about   = "largest charge Q for which every shaper peak from 1 fC to Q lies within 2 % of the fitted value at Q from the least-squares line through them"

[[spec]]
name    = "nonlinearity"
figure  = "linearity.deviation_pct"
max     = 2
unit    = "%"
about   = "largest deviation of shaper peaks from 1 fC to 30 fC from their least-squares line, in % of the line's value at 30 fC"

[[spec]]
name    = "phase_margin"
figure  = "loop.phase_margin_deg"
min     = 45
unit    = "deg"
about   = "phase margin of the loop gain with 1 pF on IN and 0.5 pF on OUT, RST low"

[[spec]]
name    = "phase_margin_reset"
figure  = "loop.phase_margin_reset_deg"
min     = 45
unit    = "deg"
about   = "phase margin of the loop gain with 1 pF on IN and 0.5 pF on OUT, RST high"

[[spec]]
name    = "area"
figure  = "csa.area_um2"
max     = 12000
unit    = "um2"
about   = "bounding box of the csa layout (0.012 mm2)"

# ----------------------------------------------------------------------------
# Stretch rows
# ----------------------------------------------------------------------------
