# ----------------------------------------------------------------------------
# variant.limits.toml : a CSA for a 2 pF detector (test input)
# ----------------------------------------------------------------------------
#
# The CSA's rows with another detector, shaper and gain: 2 pF on IN, CR-RC2
# of 0.5 us peaking, 5 mV/fC within 15 %, 60 fC of input range and an ENC of
# at most 900 e-. The output swing of the range (300 mV) is the CSA's own.

kind = "analog"
kit  = "sky130"

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.14
temp    = -20
res     = "high"
cap     = "high"

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.14
temp    = 85
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.26
temp    = -20
res     = "low"
cap     = "low"

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.26
temp    = 85
res     = "low"
cap     = "low"

# ----------------------------------------------------------------------------
# Binding rows
# ----------------------------------------------------------------------------

[[spec]]
name    = "charge_gain"
figure  = "charge.gain_mv_fc"
min     = 4.25
max     = 5.75
unit    = "mV/fC"
about   = "rise of OUT 2 us after 10 fC of electrons reach IN, per fC, with 2 pF on IN and 0.5 pF on OUT"

[[spec]]
name    = "charge_gain_mismatch"
figure  = "charge.gain_mv_fc"
min     = 4.25
max     = 5.75
unit    = "mV/fC"
samples = 40
about   = "charge gain over 40 mismatch samples at tt"

[[spec]]
name    = "dc_gain"
figure  = "openloop.dc_gain_db"
min     = 50
unit    = "dB"
about   = "core open-loop gain from IN to core_out at 10 Hz, at the closed-loop operating point"

[[spec]]
name    = "dc_gain_mismatch"
figure  = "openloop.dc_gain_db"
min     = 50
unit    = "dB"
samples = 40
about   = "core open-loop gain over 40 mismatch samples at tt"

[[spec]]
name    = "enc"
figure  = "noise.enc_e"
max     = 900
unit    = "e-"
about   = "rms noise at the CR-RC2 shaper output (0.5 us peaking, 100 Hz to 100 MHz) over the shaper peak for one electron"

[[spec]]
name    = "supply_current"
figure  = "supply.idd_ua"
max     = 20
unit    = "uA"
about   = "quiescent current from VDD plus the current into IBIAS, RST low"

[[spec]]
name    = "input_range"
figure  = "linearity.range_fc"
min     = 60
unit    = "fC"
about   = "largest charge Q for which every shaper peak from 1 fC to Q lies within 2 % of the fitted value at Q from the least-squares line through them"

[[spec]]
name    = "input_range_mismatch"
figure  = "linearity.range_fc"
min     = 60
unit    = "fC"
samples = 40
about   = "input range over 40 mismatch samples at tt"

[[spec]]
name    = "nonlinearity"
figure  = "linearity.deviation_pct"
max     = 2
unit    = "%"
about   = "largest deviation of shaper peaks from 1 fC to 60 fC from their least-squares line, in % of the line's value at 60 fC"

[[spec]]
name    = "phase_margin"
figure  = "loop.phase_margin_deg"
min     = 45
unit    = "deg"
about   = "phase margin of the loop gain with 2 pF on IN and 0.5 pF on OUT, RST low"

[[spec]]
name    = "phase_margin_reset"
figure  = "loop.phase_margin_reset_deg"
min     = 45
unit    = "deg"
about   = "phase margin of the loop gain with 2 pF on IN and 0.5 pF on OUT, RST high"

[[spec]]
name    = "area"
figure  = "csa.area_um2"
max     = 12000
unit    = "um2"
about   = "bounding box of the csa layout (0.012 mm2)"

# ----------------------------------------------------------------------------
# Stretch rows
# ----------------------------------------------------------------------------

[[spec]]
name    = "enc_low"
figure  = "noise.enc_e"
max     = 600
unit    = "e-"
stretch = true
about   = "ENC as in the enc row, held to the stretch limit"

[[spec]]
name      = "gain_spread"
figure    = "charge.gain_mv_fc"
max       = 0.016667
samples   = 40
statistic = "sigma/mean"
stretch   = true
about     = "relative sigma of the charge gain at tt, so that 3 sigma is at most 5 %"

[[spec]]
name    = "psrr"
figure  = "psrr.psrr_10k_db"
min     = 40
unit    = "dB"
stretch = true
about   = "-20 log10 |v(OUT)/v(VDD)| at 10 kHz, closed loop, RST low"
