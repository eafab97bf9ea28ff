# CSA first-cut sizing

The sizes in first_cut.json come from a first gm/ID pass, made with quick
ngspice operating-point, ac, noise and transient runs of the schematic at the
five corners of the specification. They were the committed CSA until the
sizing search replaced them; blocks/csa/sizing.json and sizing_report.md are
now written by `umbis size`. The comparisons quoted in Section 2 come from
those design-only runs, whose scratch decks are not kept in the repository.
Section 3 gives the sign-off figures that the first cut had when it was the
committed block (commit 1b430e2).

## 1. Operating point

The core is biased from IBIAS = 1 uA by repeated unit devices. The NMOS unit is
an nfet_01v8_lvt of 1 um by 6 um carrying 0.5 uA, and the PMOS unit a
pfet_01v8_lvt of 4 um by 4 um carrying 0.5 uA. VREF is 0.27 V.

| Branch | Units | Nominal current |
|---|---|---|
| IBIAS diode (nbias) | 2 n | 1.0 uA |
| vbp1, vbp2 and vbn2 bias branches | 1 n or 1 p each | 3 x 0.5 uA |
| Input tail | 18 p | 9.0 uA |
| Folding sinks, each side | 12 n | 6.0 uA |
| Cascode branches, each side | sink less half the tail | 1.0 uA |
| Follower sink | 6 n | 3.0 uA |

The supply bench reads 16.66 to 16.92 uA over the five corners, IBIAS
included (Section 3).

## 2. How each size was chosen

The table gives the reason for each device group.

| Role | Size (um) | Reason |
|---|---|---|
| pair | 4 x 5 / 0.5 a side | gm/ID of 14 to 17 at 4.5 uA a side. A shorter, wider pair was quieter than 20/1 because its gate adds less to the input capacitance, and the loss of output resistance cost about 2 dB. The pair's n-well is tied to tail, because with the body on VDD the supply reached IN through the gate-to-body capacitance (PSRR near 16 dB). |
| tail, pbias, vbn2_source | 4 / 4 | Low saturation voltage for the tail at ss, 1.14 V, -20 C, where it has about 0.24 V. The long channel holds the mirror ratio when the tail's VSD moves from 0.24 to 0.65 V. |
| fold_sink and the other n units | 1 / 6 | A sink of lower gm/ID adds less noise than the input pair. The 6 um length gives a gm/gds near 100 at 0.2 V. Wider sinks gave 3 dB more gain and 40 e- more ENC at ff, 85 C. |
| ncasc | 8 / 3 | Weak inversion, so the fold nodes can sit near 0.18 V. The long channel keeps gm/gds above 45 at the small VDS of the ff, 85 C corner. |
| pcasc | 2 x 8 / 2 | Low saturation voltage, which sets the ceiling of core_out at ss, 1.14 V, -20 C. |
| pmirror | 8 / 1 | Near weak inversion, so it saturates with the 0.15 to 0.25 V that the low-voltage cascode leaves it. |
| ncasc_bias | 0.42 / 5 | Its VGS sets the fold nodes 0.16 to 0.22 V above VSS. |
| pcasc_bias | 0.42 / 2.5 | Its VSG sets the mirror's VSD near 0.15 to 0.2 V. |
| follower | 0.7 / 0.9 (nvt) | A narrow, long native device keeps its VGS above 0.1 V at ff, 85 C, so core_out stays on the cascodes' good side. |
| reset_switch | 0.42 / 0.15 | Small gate, so the pedestal stays at 1.4 to 4.1 mV. |
| Cf | 2 x 9.85 x 9.85 MIM in series | Centres the charge gain in the window after the loop-gain error, both on the sign-off extraction and on a copy without the metal4 coupling that the top plate shields in the device (doc/design_review.rst, case 20). Each top plate takes metal4 only on a 0.4 um strip, so the two extractions differ by 0.86 % at most. |
| Cc | 10 x 10 MIM | Crossover near 2.5 MHz with RST low and a phase margin near 67 deg. Its top plate takes metal4 on a strip too. |
| reset resistor | 0.35 x 600 xhigh_po, 12 segments | About 4.4 Mohm, which moves the reset zero well below crossover. A design-only loop run gave about 60 deg with RST high, and about 52 deg with 350 um. |

## 3. Sign-off figures

The figures below were printed by `signoff run signoff/csa.toml` in the CI
check of commit 1b430e2 (build/signoff/csa/spec/values.csv and the benches'
run logs). Every binding row is met, and the run ends in SIGNOFF PASS.
doc/csa_crossings.md holds the same benches at the corner crossings.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| charge gain (mV/fC) | 9.84 | 8.69 | 8.68 | 11.24 | 11.18 |
| open-loop gain (dB) | 62.8 | 64.3 | 63.0 | 62.0 | 56.3 |
| ENC (e-) | 244 | 220 | 282 | 212 | 278 |
| supply current (uA) | 16.79 | 16.66 | 16.92 | 16.66 | 16.89 |
| input range (fC) | 45 | 40 | 45 | 50 | 50 |
| input range for holes (fC) | 10 | 20 | 10 | 10 | 5 |
| nonlinearity (%) | 0.022 | 0.106 | 0.120 | 0.009 | 0.036 |
| phase margin, RST low (deg) | 66.8 | 66.2 | 65.7 | 67.6 | 69.3 |
| phase margin, RST high (deg) | 60.2 | 62.5 | 60.8 | 58.7 | 57.1 |
| PSRR at 10 kHz (dB) | 40.7 | 41.7 | 41.2 | 40.0 | 41.2 |
| reset pedestal (mV) | 3.3 | 1.9 | 2.3 | 4.9 | 5.5 |
| reset residue after 4 us (mV) | -0.008 | 0.077 | 0.071 | -0.018 | -0.004 |

Over 40 mismatch samples at tt the charge gain spans 9.80 to 9.86 mV/fC
(sigma over mean 0.0012), the open-loop gain 59.9 to 64.4 dB and the input
range 45 to 55 fC. V(IN) - VREF in the openloop bench is 4.8 mV rms over the
samples, with a largest sample of 11.8 mV. The ENC misses the 250 e- stretch
row at the hot corners, and the PSRR misses the 40 dB stretch row by 0.002 dB
at ff_cold. `umbis shielding` on the same extraction gives 9.92, 8.74, 8.74,
11.33 and 11.28 mV/fC at the five corners without the shielded overlap.

The bench-only phase margins of Section 2 came from a design-only bench that
broke the loop at the follower's gate with a 1 GH inductor and a 1 F
capacitor. The loop command of the sign-off gives the figures above.
