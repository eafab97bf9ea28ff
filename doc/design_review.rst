.. ----------------------------------------------------------------------------
.. design_review.rst : review findings on the CSA plan and their cover
.. ----------------------------------------------------------------------------

=========================================
CSA design review: findings and cover
=========================================

1. Findings
===========

The plan of the charge-sensitive amplifier was reviewed before design work by
reviewers who had only the requirements and the plan. The table below keeps
each failing case they showed, its severity, the fix that went into the plan
and the test or run that covers it now. A cover that is not built yet is named
by its row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With VREF at 0.2 V, core_out rests at VREF plus a native VGS that
       falls to -0.01 V at ff, 1.26 V, 85 C, so the NMOS cascode leaves
       saturation and the DC gain collapses.
     - Blocks dc_gain and charge_gain at a CI corner.
     - The core_out window is budgeted at both ends at every corner with one
       VREF of 0.27 V, weak-inversion output devices and a long native
       follower whose VGS stays positive. The first cut had a 0.7/0.9 um
       follower. The committed sizing has a 2.0/0.9 um follower of one
       finger, and the search holds core_out at least 20 mV from either end
       of its window at every corner. On the schematic of commit 5452653
       the follower's VGS is 41 mV at ff_hot and 193 mV at most (ss_cold),
       read from the operating point of the hand-analysis deck.
     - The openloop bench at ff_hot in the sign-off run (57.2 dB after
       extraction in the sign-off run of commit 5452653, against 56.3 dB for
       the first cut on commit 1b430e2), and the crossing runs of
       `umbis crossings` on the extraction of commit 6e6a267, whose sizing
       is the committed one (53.6 dB at sf, 1.26 V, 85 C, and 53.8 dB at sf,
       1.14 V, 85 C, doc/csa_crossings.md). tests/test_search.py holds the
       search's window bound just inside and just past its limit.
   * - 2
     - With RST low, IN has no DC path but leakage, so op, ac and noise
       benches linearise a saturated amplifier, or read the ENC low with
       RST high.
     - Blocks enc, phase_margin and psrr, and could pass enc falsely.
     - The supply, openloop, noise and psrr benches keep RST low and close
       the loop at DC through a bench-only 10 Gohm resistor with noisy=0
       from OUT to IN (Section 3, case 11).
     - Each of these benches prints vin_offset_mv, and
       tests/test_input_offset.py holds it below 10 mV on the schematic at
       all five corners. tests/test_benches.py runs the noise bench on an
       ideal integrator whose only noise is a 60 kohm series resistor and
       holds its ENC within 2 % of the closed form (202.3 against 200.0 e-).
   * - 3
     - One 7 um MIM square spends 1.321 of the 1.353 gain window on its own
       spread, so the gain reads 8.46 mV/fC at ss with high passives.
     - Blocks charge_gain.
     - Cf is two squares in series, centred both on the sign-off
       extraction and on a copy without the overlap that the top plate
       shields (Section 5, case 20). The first cut had 9.85 um squares. The
       committed sizing has 9.7 um squares, whose side the search sets so
       that the charge gain sits in the middle of its window over the
       capacitor corners.
     - The charge bench at every corner and over 40 samples in the sign-off
       run (8.76 to 11.35 mV/fC at the corners and 9.87 to 10.01 mV/fC over
       the samples after extraction in the sign-off run of commit 5452653,
       against 8.68 to 11.24 mV/fC for the first cut on commit 1b430e2), and
       `umbis shielding` after it. tests/test_search.py holds the centring of
       Cf between the gains of the two capacitor corners.
   * - 4
     - Charges injected after one reset sum to 33 fC and saturate OUT, so
       range_fc reads about 10 fC.
     - Blocks input_range.
     - The linearity bench resets before each charge and waits 10 us.
     - The linearity bench resets for 4 us before each of fourteen charges
       from 1 to 80 fC, and its post script fails when a baseline moves by
       more than 5 mV. The range is 40 to 50 fC at the CI corners after
       extraction on commit 1b430e2, measured and not the sweep's end
       (Section 5, case 21).
   * - 5
     - Without compensation the RST-low margin is 30 to 46 deg, and with RST
       high and a 3 kohm switch it is negative.
     - Blocks phase_margin.
     - A MIM square at core_out and an xhigh_po resistor in series with the
       reset switch. The first cut had a 10 um square and a 600 um resistor
       (about 4.4 Mohm). The committed sizing has a 7 um square and a
       400 um resistor in 8 segments of 50 um, 2.96 Mohm at tt and 2.51 to
       3.42 Mohm over the corners in `umbis predict` on commit 5452653.
     - The loop command in the sign-off run, with RST low and high, at every
       corner after extraction (least phase margins 61.2 deg at ff_cold and
       52.5 deg at ff_hot in the sign-off run of commit 5452653, against
       65.7 deg and 57.1 deg for the first cut on commit 1b430e2).
   * - 6
     - Cf joins OUT and IN inside the flat extracted cell, so a probe in a
       plain deck measures the wrong transfer, and an unlabelled core_out
       cannot be probed under a layout fault.
     - Breaks the flow and CI.
     - core_out is labelled on metal in the top cell. The loop bench will
       be a command that edits a copy of the extracted netlist.
     - The openloop bench probes core_out, and the loop command moves the
       follower's gate, on the extracted netlist in the sign-off run.
   * - 7
     - The table sweep and about 170 ngspice runs do not fit 60 minutes on
       two cores.
     - Breaks CI.
     - Tables and search stay out of CI, which builds from the committed
       sizing.json.
     - The README records one .ci/run on this machine (171 s on 8 cores)
       and one restricted to two cores (324 s).
   * - 8
     - short_cascode leaves the gain above 50 dB and half_tail leaves the ENC
       under 400 e-, so neither fault would be caught.
     - Breaks CI, since an uncaught fault fails the run.
     - Both patches act on the step from sizing.json to devices, and a fault
       predicted or found not to be caught is listed with its figure.
     - Section 6 gives each fault's result. Both are caught.
   * - 9
     - A long NMOS switch of 0.42 by 8 um injects about 7 fC, a 70 mV
       pedestal in the direction of the signal.
     - Degrades the margin of input_range.
     - The switch is 0.42 by 0.15 um, and the reset resistance comes from the
       series resistor.
     - The charge bench prints pedestal_mv (1.9 to 5.5 mV after extraction
       on commit 1b430e2, Section 3, case 15). The sizing search holds the
       predicted pedestal to 10 mV (blocks/csa/spec.toml, pedestal_mv); the
       committed sizing's figures stand in blocks/csa/sizing_report.md.

2. Cases from the second review
===============================

A second reading of the plan raised the case below. It held for the plan and
is now part of the design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - No reset duration was specified. With the reset resistance setting a
       time constant near 0.5 us, a user who asserts RST for 0.5 us between
       30 fC events leaves a residue that builds up on Cf and uses up the
       output range.
     - Degrades input_range in use.
     - The minimum RST high time is 4 us, stated in the pin table. Every
       transient bench (charge, linearity) uses exactly that pulse, and the
       charge bench starts its measured reset from 30 fC on Cf.
     - The charge bench prints residue_mv, the shift of the baseline after a
       4 us reset of 30 fC (0.08 mV or less after extraction on commit
       1b430e2, at every corner and crossing). The sizing search holds the
       residue after the RST high time to 1 mV at every corner (residue_mv),
       with the reset resistor's temperature drift put back (Section 8,
       case 25).

3. Cases found during the first cut
===================================

The cases below came up in the first cut's own simulation and sign-off runs,
after the plan was fixed. Each changed the design or a bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - With the 1 GH inductor as the DC path, 3 of 40 mismatch samples of
       the extracted netlist solved to a second operating point, with a
       milliampere circulating through the inductor and the reset path and
       IN far outside the rails (dc_gain read -177 dB).
     - Blocks dc_gain_mismatch.
     - The DC path is a 10 Gohm resistor with noisy=0, which cannot carry
       such a current, and the op starts from VREF through a nodeset.
     - The openloop bench over 40 samples in the sign-off run, and the
       vin_offset_mv test.
   * - 12
     - The charge bench's starting point, with RST high, solved to IN far
       outside the rails at fs, -20 C on the extracted netlist.
     - Blocks charge_gain at a crossing, and could at a CI corner.
     - The bench starts from .ic on IN and OUT at VREF.
     - The crossing runs of `umbis crossings`.
   * - 13
     - The transient stalled on the charge edges (time step too small) at
       ss, 85 C and at fs, -20 C.
     - Blocks charge_gain at those corners.
     - The charges arrive as 20 ns pulses and the time step is capped at
       20 ns.
     - The charge bench at every corner and crossing.
   * - 14
     - With the input pair's body on VDD, VDD ripple reached IN through the
       gate-to-body capacitance, and the rejection at 10 kHz was 15 to 17 dB.
     - Misses the psrr stretch row by 23 dB.
     - The pair sits in an n-well of its own, tied to its source (tail) by
       its n-tap ring. The first cut gave 40.0 to 41.7 dB after extraction
       on commit 1b430e2, at a cost of about 0.5 dB of DC gain and 2 to 4 %
       of ENC. The committed sizing keeps the tied well and gives 24.1 dB
       (ff_hot) to 27.3 dB (ss_cold) after extraction in the sign-off run of
       commit 5452653, so it misses the stretch row again, by 15.9 dB. The
       sizing search has no PSRR in its model.
     - The psrr bench at every corner in the sign-off run.
   * - 15
     - RST ran beside IN in the first layout (1.0 fF), so the extracted
       reset pedestal was 11 to 18 mV against 1.4 to 4.1 mV on the schematic.
     - Degrades the margin of input_range.
     - RST and rst_mid leave the switch away from IN, tail leaves the pair
       downwards, and IN runs above a VSS shield track (0.045 fF).
     - The charge bench's pedestal_mv after extraction.
   * - 16
     - The extraction puts about 9 fF beside each Cf square, so with 9.85 um
       squares the extracted charge gain read 8.37 mV/fC at ss, 85 C.
     - Blocks charge_gain.
     - The squares were cut to 9.63 um. Case 20 showed that most of the
       9 fF is shielded in the device, and replaced this fix.
     - Case 20.

4. Review of the changes
========================

Cases 11 and 14 changed the benches and the input pair after the plan was
fixed, so both changes went to a reviewer who had only the requirements, the
plan, the sizes and the schematic netlist, and who could not read the
project's benches. The table keeps what the review showed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 17
     - The midpoint of the series Cf has no DC path, so a bench without a
       shunt on every node reaches its operating point only through
       ngspice's transient fallback, which can stop on a railed amplifier
       (at tt the reviewer's own deck read -79 dB of open-loop gain).
     - Would void dc_gain, enc and psrr, which could then pass or fail by
       chance.
     - Every project bench sets rshunt to 1e15 ohm, and none of the 210
       ngspice logs of the CI sign-off run on commit e551f6b shows a
       fallback. The project's runner now fails a run that falls
       back, and each RST-low bench voids a run whose IN sits more than
       50 mV from VREF.
     - tests/test_input_offset.py, which also plants a lowered limit in a
       copy of each bench and expects the run to be voided.
   * - 18
     - With the pair's body on tail, the DC gain at the fs, 1.26 V, 85 C
       crossing falls by 3.1 dB (63.3 to 60.2 dB on the schematic), more than
       the 0.5 dB first stated.
     - Degrades the dc_gain margin at a crossing, 10 dB above the row.
     - None needed. The rejection gain of 28 to 32 dB outweighs it.
     - The crossing runs of `umbis crossings`.
   * - 19
     - On the schematic the charge gain reads 11.84 mV/fC at ff, -20 C,
       above the 11.5 mV/fC limit.
     - None for sign-off, which holds the extracted netlist.
     - Case 20 re-centred Cf without the shielded overlap, and the schematic
       now reads 11.32 mV/fC at ff, -20 C on commit 1b430e2.
     - The charge bench at every corner in the sign-off run, and
       `umbis shielding`.

The review found that the body on tail holds on headroom (the pair keeps
0.22 V or more of VSD against 0.1 V of saturation voltage at the fs, 85 C
crossing), on phase margin, and on start-up from a 1 us supply ramp with RST
high at ss, -20 C. It did not look at the layout, the well capacitance of
tail, or mismatch away from tt.

5. Cases from the first repairs
===============================

A review of the first cut re-ran its own benches on the extracted netlist of
commit e551f6b and found the cases below. The figures of the fix come from
the CI check on commit 1b430e2 and the runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The kit's Magic technology file puts the MIM layers last in its plane
       order, so the extraction counts metal4 over metal3 through a MIM's
       top plate, which shields it in the device. The generator covers the
       whole plate with metal4, and an isolated 9.85 um square extracts
       9.22 fF between its plates beside the kit model's 200.0 fF (the
       technology file's area and side terms give 10.19 fF). Cf was centred
       on that coupling, so without it the charge gain read 11.80 mV/fC at
       ff, -20 C.
     - The charge_gain row fails in the device while the sign-off passes.
     - The top plates of Cf and Cc take metal4 only on a 0.4 um strip along
       the edge where their wire lands (the generator's contact coverage),
       which leaves 1.94 fF on the isolated square (1.72 fF from the
       terms). The first cut's Cf was two 9.85 um squares, centred on both
       extractions. The committed sizing's Cf is two 9.7 um squares.
       `umbis shielding` removes from a copy of the sign-off extraction the
       coupling between each MIM's plates, up to what the technology file's
       terms give for the metal4 inside its outline, and runs the charge
       bench on both.
     - tests/test_shielding.py runs benches/mim/isolated_mim.py and holds
       Magic's figure within 15 % of the terms. `umbis shielding` runs in CI
       after every sign-off at the five corners. Run once with 40 samples
       and the 14 crossings on the extraction of commit 1b430e2, the gain
       spans 8.630 to 11.259 mV/fC on the sign-off extraction and 8.687 to
       11.356 mV/fC on the copy, and the two differ by 0.86 % at most, so no
       'tool:' row is needed.
   * - 21
     - The linearity bench stopped at 40 fC, and at ss, -20 C and 85 C the
       40 fC peak was already 2.1 to 2.3 % below the 1 to 10 fC slope, so
       range_fc read the sweep's end and not the block's range.
     - Blocks input_range from being measured.
     - The bench injects 1 to 80 fC, past the largest range found at any
       corner or crossing (65 fC), and prints range_capped = 1 where the
       2 % band is never left. The same charges of holes give
       range_holes_fc, which gates nothing.
     - The linearity bench in the sign-off run (range 40 to 50 fC at the
       corners, 45 to 55 fC over 40 samples, never capped), and the crossing
       runs (35 to 65 fC).

6. Planted faults
=================

The four faults of the specification are planted by the patches in
tests/faults/ and run by the sign-off's fault check (signoff/csa.toml). The
figures come from the sign-off run of .ci/run on commit 017a3a9, whose
design is the one of commit 6e6a267. The runs of `signoff run
signoff/csa.toml --only faults` on commit c064c51 (four faults) and
2969078 (short_cascode at the kit's minimum) gave the same figures.

.. list-table::
   :header-rows: 1
   :widths: 16 34 20 30

   * - Fault
     - What the patch does
     - Must fail
     - Result
   * - doubled_cf
     - The layout writer draws each Cf square with sides 1.41 times the
       sizing's.
     - spec:charge_gain, and lvs
     - Caught by both: the charge gain reads 4.51 to 5.79 mV/fC over the
       corners, and LVS reports 188.24 um2 in the layout against 94.09 um2
       in the schematic for each square.
   * - short_cascode
     - The cascodes take the kit's minimum length, 0.15 um for ncasc and
       0.35 um for pcasc. The floorplan draws the eight fingers of ncasc
       with gate contacts alternating top and bottom and both gate rails
       tied on metal1.
     - spec:dc_gain
     - Caught: the extracted open-loop gain falls from 57.2 to 59.6 dB to
       37.56 to 46.21 dB over the corners (37.56 dB at ss_cold, 43.06 dB at
       ff_hot). The patched layout passes DRC and LVS. The model does not
       settle on that design at tt, ss_cold and ff_cold, and gives 46.41 dB
       at ss_hot and 42.49 dB at ff_hot.
   * - half_tail
     - The step from sizing.json to devices halves the tail's units.
     - spec:enc
     - Caught: ENC 424.9 to 595.2 e- over the corners, against 400 e-. The
       model, without its wiring budget, predicts 412.8 to 599.9 e-.
   * - no_guard_ring
     - The layout writer places the input pair without its n-tap ring.
     - `umbis guard-ring`
     - Caught: no closed n-tap ring encloses the pair's 48 gates.

7. Cases from the sizing of other specifications
================================================

A specification held out from the project, with another detector
capacitance, peaking time and gain, was refused by `umbis size` on commit
095f5be although a point exists. The cases below came from that refusal
and from the runs made to repair it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - Only the search's vectorised stage read the specification's
       conditions. The model that confirms its points fixed the detector at
       1 pF, the load at 0.5 pF and the shaper at CR-RC2 of 1 us, and read
       phase margins of 36 to 44 deg at the other detector where ngspice
       read 52 to 59 deg. Every bench fixed the same conditions, the
       current and finger options were fixed lists, shortfalls were clipped
       at one bound, so the refusal named no row ("none alone", violation
       0.0000), and the nonlinearity fit ended at 30 fC whatever the range
       row said.
     - Blocks the sizing of any specification but the CSA's own.
     - The conditions are one object of the specification, which the
       search, the confirming model, `umbis predict --spec`, `umbis
       square-law --spec` and the report take. The benches read them from
       benches/csa/conditions.spice, which `umbis conditions` writes from
       the specification. The options follow from the supply, noise and
       detector bounds. A refusal names each row that no point met with the
       best figure reached, and each point that the two models judge
       differently with both figures.
     - tests/test_conditions.py holds that each condition moves the
       confirming model's figures in the expected sense, the ENC exactly
       with the input capacitance. tests/test_bench_conditions.py holds the
       include and its shaper of orders 1 to 3. The sign-off of the CSA
       with the include gave the same values, to the last printed digit, as
       the run of commit 095f5be. tests/test_variant.py holds the 2 pF
       variant of tests/cases/variant_spec.toml, sized by `umbis size` at
       9,350 um2, against ngspice at its own conditions at the five corners
       (no difference above 20 %, ENC +6.2 % at worst).
   * - 23
     - With the options free, the search returns a CSA of 5,202 um2 that
       passes the sign-off but misses dc_gain at sf, 1.14 V, 85 C in one of
       40 mismatch samples (49.82 dB), and holds the input range at exactly
       30 fC at ss, 1.14 V, -20 C with low passives.
     - Blocks committing the search's point.
     - None yet. The committed sizing stays the 6,188 um2 point of commit
       6e6a267. Holding dc_gain with 7 dB gives 7,288 um2 and with 6.5 dB
       another 5,203 um2 point, so a margin does not stand in for the
       crossings and mismatch, which the search must evaluate.
     - The sign-off run of commit f694750 and the crossing runs on its
       extraction (README Section 6.3).
   * - 24
     - The linearity bench stops on a timestep too small (node
       vref#branch) on the variant's schematic at tt, ss_hot, ff_cold and
       ff_hot, 7 to 9 us after a reset release.
     - The variant's input range and nonlinearity cannot be measured in
       ngspice.
     - None yet. Gear integration and a tighter abstol did not clear it,
       and a 10 ns step cap cleared it at two corners of three tried.
     - The runs named in README Section 6.4. It is not a test, because a
       stalled run takes several minutes.

8. Cases from the third review
==============================

The review re-ran the sign-off of commit 095f5be on a clean clone and
checked its figures by second methods. The cases below are the faults it
found. Figures named "reset runs" come from `umbis reset-temperature
--sweep` on the extracted netlist of the sign-off run of commit 5452653,
with benches/csa/charge.sp of commit bc05d6b.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - ngspice 45 drops the tc1 and tc2 of the xhigh_po body, whose value
       holds v() and becomes a behavioural source. A 50 um segment reads
       368.6 kohm at tt and 423.9 kohm at ss at every temperature. The
       kit's combined library gives the body tc1 = -1.47e-3 - 5e-7 times
       the sheet resistance (-2.47e-3 at tt, -2.62e-3 at ss, -2.32e-3 at
       ff), tc2 = 2.7e-6 and tnom = 25 C, so the body is 12.3 % higher at
       ss, -20 C and 14.8 % lower at ss, 85 C. With it the ss_cold residue
       after 2 us of RST high rises from 0.68 to 1.34 mV.
     - The datasheet's shortest reset was optimistic at ss_cold (2 us
       against 3 us). The benches' 4 us holds (0.0075 mV at worst).
     - `umbis reset-temperature` copies the extracted netlist with every
       xhigh_po segment lengthened so that its body carries the factor at
       the corner's temperature, reruns the charge bench and the RST-high
       loop bench on both, prints both and fails where the copy misses
       charge_gain, phase_margin_reset or the sizing's residue bound. The
       model's reset resistor, and with it the search's residue and
       RST-high margin, and the datasheet's shortest reset take the
       lengthened segments. CI runs it after the sign-off.
     - tests/test_temperature.py holds the coefficients read from the kit,
       the factor by hand, and at ss_cold a lengthened segment against a
       plain resistor with the same coefficients (476.12 against 476.16
       kohm, the unlengthened one 423.86). It also fails if ngspice ever
       applies the body's coefficients itself. tests/test_reset_temperature.py
       holds the judgement. The reset runs give phase_margin_reset 50.7 to
       60.4 deg with the drift, against 52.5 to 59.7 deg without.
   * - 26
     - At ff_hot the residue of the reset sweep stayed at 0.38 to 0.42 mV
       from 1.5 to 4 us, which is no RC decay. Under trapezoidal
       integration with a 20 ns step cap the baseline after the first reset
       came out 0.38 mV below the one after the second, 4 us reset.
     - The residue measured the solver, not the circuit.
     - benches/csa/charge.sp integrates with gear. At ff_hot the residue
       after 1.5 and 4 us is then 0.035 and 0.000 mV, and a 2 ns step cap
       under trapezoidal integration gives 0.036 and 0.000 mV.
     - The reset runs, and the datasheet's reset table. At ff_hot the reset
       pedestal is 6.33 to 6.36 mV with gear and 5.94 to 5.97 mV with the
       2 ns cap, so the pedestal carries about 6 % of integration error.
   * - 27
     - blocks/csa/csa.va scaled its noise with Cdet + Cf and left out the
       capacitance at IN. Beside the extracted netlist of the sign-off run
       of commit 5452653 at tt its ENC was 26.4 % low with a 0.25 pF
       detector and 8.5 % high with 3 pF, and its residue after 1 us of RST
       high 30.5 % high. model_compare.py compared it only at the points it
       was fitted on.
     - The model reproduced its run and did not predict.
     - The generator fits an input capacitance from noise runs at 1 and
       0.5 pF (191 fF, an effective value above the 150 fF of the pair's
       gate and IN's wiring) and a reset resistance from charge runs with
       the second reset cut to 0.5 and 1.5 us. The model holds at tt only,
       which its header and the datasheet state.
     - `make model-compare` judges the unfitted points: detector 0.25 and
       3 pF, charges of 3 and 30 fC, peaking 0.5 and 2 us and the residue
       after 1 us. On that run every judged figure is within 5 % (ENC at
       0.25 pF -2.9 % at worst).
   * - 28
     - `umbis lut --check --points 200 --seed 20261224` on the full tables
       of commit 5452653 found 98 id and gm figures past 5 % (gm -7.71 % at
       worst, nfet at ss_cold, L 1.989 um, VDS 0.071 V), every one at VDS
       0.064 to 0.088 V, and gds up to +21.2 % with 87 figures past 5 %
       under a gds bound of 10 %. The CI slice stopped at VSB 0.3 V.
     - The model read triode and knee points wrongly, and gds was held to
       twice the bound of id and gm.
     - The VDS step is 10 mV up to 0.2 V and 25 mV up to 0.4 V, each step
       size one ngspice sweep. The nfet gains lengths of 0.175, 0.245,
       0.26, 0.275 and 2.2 um around the bin edges where its gds bends, and
       lookups between 0.175 and 0.18 um and between 0.245 and 0.25 um,
       where the kit's bins do not meet, are refused. gds is held to 5 %.
     - On commit 1578485 the check gives no miss at seed 20261224 (worst
       gds 4.16 %) nor at 20261225 (worst gds 4.20 %). tests/test_lut.py
       sweeps a slice with the whole VSB axis and draws 10 points below
       VDS 0.1 V on each table.
   * - 29
     - `umbis datasheet` and `umbis veriloga` stopped on "report.json
       names no commit", because signoff 1.6c writes none, and the tests
       planted a report that had one. hand, veriloga, datasheet and size
       wrote committed files by default.
     - The datasheet could not be rebuilt as documented.
     - A run is named by --run, or by HEAD where every tracked input of
       the report has its recorded sha256 at HEAD. The four commands write
       under build/ unless told otherwise, and the Makefile names the
       committed files.
     - tests/test_datasheet.py reads a real report.json and values.csv of
       a sign-off run (tests/fixtures/, with their origin in its README).
   * - 30
     - The README had electrons going into IN where the datasheet had them
       drawn out of IN. Cases 1, 3, 5 and 14 described the first cut. The
       hand analysis and README Section 5 came from earlier sizings, and the
       datasheet gave the ss value of Cf with no corner.
     - Readers were told figures of a design that is not drawn.
     - Electrons arrive at IN, which the benches draw out of IN as a
       current. The cases give the first cut beside the committed sizing.
       doc/hand_analysis.rst is held by a [[rebuilt]] entry, and
       doc/csa_predictions.md, which replaces Section 5's tables, is
       compared with a fresh build after every sign-off. The datasheet
       gives Cf at every corner.
     - signoff/csa.toml and the csa and check targets of the Makefile.
   * - 31
     - `umbis schematic --out` into a read-only folder ended in a traceback,
       the Makefile ran for 27 minutes without PDK_ROOT before it failed,
       and `umbis lut --check --points 0` was refused only after the sweep.
     - Bad input was not refused at once.
     - Each is refused at the start with one line and a non-zero exit.
       write_text_atomically keeps its first error when its clean-up fails.
     - tests/test_errors.py, tests/test_make_kit.py and tests/test_lut.py.

9. Cases found after the sign-off
=================================

The case below was run on the extracted netlist of the sign-off run of
commit f8fa462, under conditions that the datasheet did not state.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - IBIAS after VDD (ff_hot) or 2 pC (ss_cold) before one 4 us reset
       leaves the next charge low, and with no detector the loop oscillates.
     - Unstated conditions.
     - Datasheet Sections 2 and 7.4 state them.
     - No test or bench.
