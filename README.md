# Umbis

Umbis sizes analog front ends on SKY130 for a 1.2 V supply by gm/ID and keeps
the smallest layout that meets a written specification. Each block is carried
through schematic, layout, DRC, LVS, extraction and re-simulation. The first
block is a charge-sensitive amplifier (CSA) for a beam monitor. A photodiode
transimpedance amplifier and a gm-C shaper follow.

The committed CSA sizing (blocks/csa/sizing.json) is the point that the
sizing search returned from blocks/csa/spec.toml on commit 6e6a267, and the
block is drawn, extracted and signed off from it. The search of this commit,
whose options follow the specification, returns a smaller point that misses
a corner crossing with mismatch, so it is not committed (Section 6.3). blocks/csa/first_cut.json keeps the first
gm/ID pass, made by hand with quick ngspice runs, for comparison.

## 1. Set-up and commands

The project needs the machine's tools: ngspice 45, Magic 8.3, Netgen, KLayout,
xschem 3.4, OpenVAF and the command `signoff`. PDK_ROOT must name the folder that holds sky130A
(for example /opt/pdk), and every make goal that needs the kit stops at once
with a one-line error where it does not. The Makefile builds its own venv (`.venv`, from
requirements.txt) from a Python 3.11 that it looks for in
/root/.pyenv/versions/3.11*/bin and then on PATH, leaving out pyenv's shims,
so it also works with an empty HOME. Another interpreter can be named with
`make PYTHON311=/path/to/python3.11`. All Python packages named by the
project are served at the pinned versions, so none was replaced. matplotlib
draws the table plots.

Two commands do all the set-up and run the work.

| Command | What it does |
|---|---|
| `make csa` | Builds the venv, the CSA netlist, the layout and its views and the hand analysis from blocks/csa/sizing.json, runs `umbis area`, `signoff run signoff/csa.toml`, the prediction document (Section 5), `umbis shielding`, `umbis reset-temperature --sweep`, then `make model-compare`. |
| `make check` | Builds the same, runs the tests (`pytest tests/`), then `umbis area`, the sign-off, the prediction document, `umbis shielding`, `umbis reset-temperature --sweep` and `make model-compare`. This is what CI runs, through .ci/run. |

The `umbis` command, which the venv holds as .venv/bin/umbis, has the
subcommands below. Each refuses a bad path or count with a one-line error
and a non-zero exit.

| Subcommand | What it does |
|---|---|
| `umbis schematic` | Writes the CSA netlist build/csa/csa.spice from the sizing file. |
| `umbis symbol` | Writes the xschem symbol build/csa/csa.sym from the pin table (`make symbol`). |
| `umbis conditions` | Writes the bench conditions include build/csa/conditions.spice from blocks/csa/spec.toml (`make conditions`), or from the specification given with `--spec`. |
| `umbis layout` | Writes the Magic script and runs Magic for build/csa/csa.mag, .gds and .lef. |
| `umbis lut` | Sweeps the gm/ID tables into build/lut/ (`make lut`). `--check` compares random lookups with ngspice, and `--plot` draws the tt tables under build/lut/plots/. |
| `umbis hand` | Writes the CSA core's figures in the thesis's square-law form beside ngspice, to build/hand/hand_analysis.rst unless `--out` names another file. `make hand` writes build/csa/hand_analysis.rst, to which the sign-off holds doc/hand_analysis.rst. |
| `umbis predict` | Prints the model's figures at the five corners from the sizing's own gm/ID tables, which it sweeps into build/lut/csa/ where they are missing. `--check` sets them beside ngspice on the schematic (`make predict`), and `--signoff VALUES` beside the extracted figures of a sign-off run. |
| `umbis size` | Searches the CSA sizing of least floorplan area that meets blocks/csa/spec.toml at the five corners, on the full tables of `umbis lut`, and writes it to build/size/sizing.json with build/size/sizing_report.md, or where `--out` and `--report` say. `make size` writes blocks/csa/sizing.json and blocks/csa/sizing_report.md. |
| `umbis square-law` | Sizes the CSA by the thesis's square-law method on the same specification and runs it in ngspice. |
| `umbis crossings --netlist NETLIST` | Runs every bench at the corner crossings that CI leaves out. `--at NAME --samples N` runs N mismatch samples at chosen crossings. |
| `umbis area` | Holds the outline that the layout writer reports for the sizing to the bounding box of build/csa/csa.gds, to the kit's 0.005 um grid, and prints the drawn area by part (`make area`). `--report` also writes it as a file. |
| `umbis guard-ring` | Holds the input pair of build/csa/csa.gds to a closed n-tap ring of its own, tied to the pair's body net, read from the layout with KLayout. |
| `umbis wiring` | Sets the floorplan's wiring estimate of each net beside the parasitic capacitance of an extracted netlist. |
| `umbis veriloga` | Writes the Verilog-A model build/csa/csa.va, or the file named by `--out`, from the tt figures of a sign-off run and four tt runs on its extracted netlist. `make veriloga` writes blocks/csa/csa.va and compiles it with OpenVAF. `make model-compare` runs the compiled model beside the run's extracted netlist at tt, at the bench conditions and at points the model was not fitted at. |
| `umbis datasheet` | Writes the datasheet build/datasheet/csa_datasheet.rst and its figures and data under build/datasheet/figures/ from a sign-off run's values.csv, or where `--out`, `--figures` and `--data` say. `--measure` reruns the datasheet's own benches, and the reset sweep of `umbis reset-temperature`, on the run's extracted netlist. `make datasheet` writes doc/csa_datasheet.rst and doc/figures/. |
| `umbis shielding` | Runs the charge bench on the sign-off's extracted netlist and on a copy without the coupling that each MIM's top plate shields, and fails when a gain leaves the charge_gain row. |
| `umbis reset-temperature` | Runs the charge bench and the RST-high loop bench at every corner on the sign-off's extracted netlist and on a copy whose xhigh_po segments are lengthened by the kit's tc1 and tc2 at the corner's temperature, prints both, and fails when the copy misses the charge_gain or phase_margin_reset row or the sizing's residue bound. `--sweep` also shortens the second reset over the datasheet's times. |

## 2. Results after a run

The sign-off run writes its table of figures to
build/signoff/csa/spec/table.md, every value by row and corner to
build/signoff/csa/spec/values.csv, and the verdict, figures and checks to
build/signoff/csa/report.json. Each bench's deck and log sit beside them,
under build/signoff/csa/spec/BENCH/CORNER/. The extracted netlist that the
benches ran on is build/signoff/csa/netlists/csa.spice. The layout can be
looked at with `klayout build/csa/csa.gds`.

A binding row must hold at every corner, and over the 40 mismatch samples
where it names them, for the run to end in SIGNOFF PASS. A stretch row is
measured and printed with the rest, but gates nothing, so a stretch miss
still ends in PASS. The stretch rows are enc_low (250 e-), gain_spread and
psrr (40 dB at 10 kHz).

## 3. Sign-off

The project needs the command `signoff`, which is installed and tested on the
machine. It runs the kit's DRC and LVS, extracts parasitics and holds every
row of signoff/csa.limits.toml on the extracted netlist at five corners and
over 40 mismatch samples. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is listed in
signoff/pending, and SIGNOFF FAIL means that at least one is not.

The benches of benches/csa/ take their operating conditions from the include
benches/csa/conditions.spice, which `umbis conditions` writes from
blocks/csa/spec.toml: VREF, IBIAS, the detector and load capacitance, the
shaper, the RST high time and the charge of the input_range row. The charge,
linearity and noise benches time their resets, charges and measurements from
the RST high time and the peaking time. signoff/csa.toml includes the file
in every deck and in the header of the loop bench, and a [[rebuilt]] entry
holds it to the copy that `make csa` and `make check` build. A deck run
without it stops on an undefined parameter.

signoff/pending is the one list of unmet figures and unbuilt parts. Rows under
`csa:` are judged by `signoff run`. Rows under `umbis:`, `tia:` and `shaper:`
are the project's own items, which `signoff` does not judge. No release is
cut while the list holds a row.

The CSA as sized by `umbis size` meets every binding row after extraction,
and the sign-off run on commit 6e6a267 ends in SIGNOFF PASS at 6,188 um2.
With the planted faults and the committed views added, the sign-off run of
.ci/run on commit 017a3a9 ends in SIGNOFF PASS as well. The block is not
released while signoff/pending holds the rows of the later blocks.
blocks/csa/sizing_report.md gives the model's figures and what binds each
size, doc/design_review.rst the review findings and their
cover, doc/csa_crossings.md the benches at the corner crossings and
doc/hand_analysis.rst the core in the thesis's hand form. A [[rebuilt]]
entry of signoff/csa.toml holds doc/hand_analysis.rst to the copy that `make
hand` builds, so the hand analysis follows the committed sizing.
blocks/csa/first_cut.md keeps the reasons behind the first cut.

The sign-off's fault check plants the four faults of the specification from
the patches in tests/faults/ in a copy of the project and expects each to
fail its item: doubled_cf (spec:charge_gain and lvs), short_cascode
(spec:dc_gain), half_tail (spec:enc) and no_guard_ring (`umbis
guard-ring`). Every one is caught. short_cascode needs ncasc at the kit's
0.15 um with eight fingers, which the floorplan draws with interleaved gate
contacts. doc/design_review.rst, Section 6, gives each fault's figure.

The kit's Magic technology file lets metal4 over a MIM's top plate couple to
the bottom plate's metal3, which the top plate shields in the device. The
MIM top plates therefore take metal4 only on a narrow strip, and
`umbis shielding` holds the charge gain on both extractions (doc/design_review.rst,
case 20).

## 4. gm/ID tables

The tables hold, for each transistor type and each corner of
signoff/csa.limits.toml, the figures of one finger of fixed width over L, VGS,
VDS and VSB. They are swept in ngspice 45 from the FET models of the process
section of libs.tech/combined/sky130.lib.spice, one folder and one thread per
run, and stored as build/lut/MODEL_CORNER.npz. The header of each file names
the kit's library, its open_pdks and sky130_fd_pr versions, a digest of the
model files, the corner, the finger width and the grid, and the loader refuses
a file whose header differs from what is asked for. The devices are listed
below.

| Device | Finger width | Lengths | VGS |
|---|---|---|---|
| sky130_fd_pr__nfet_01v8_lvt | 1.5 um | 29 from 0.15 to 8 um | -0.2 to 1.3 V |
| sky130_fd_pr__pfet_01v8_lvt | 2.0 um | 17 from 0.35 to 8 um | -0.2 to 1.3 V |
| sky130_fd_pr__nfet_03v3_nvt | 2.0 um | 16 from 0.5 to 0.9 um | -0.5 to 1.3 V |

VGS is swept in 25 mV steps and VSB from 0 to 0.9 V in 0.15 V steps. VDS runs
from 0.05 to 1.3 V in 10 mV steps up to 0.2 V, 25 mV steps up to 0.4 V and
50 mV steps above, one ngspice DC sweep for each step size. The DC quantities
are id, the drain terminal current, gm, gds, gmbs, cgg, cgs, cgd, cdd, vth
and vdsat. The drain current
noise is read from .noise runs at every second VGS, at five VDS and four VSB
values, as a white level and a flicker coefficient with its exponent. The kit
computes its threshold shift (delvto) from the total width of a device, so the
tables also hold that shift for 1 to 64 fingers, and a lookup for a device of
several fingers moves VGS and vth by it.

The fine VDS steps are needed because the drain current of a device in
triode or weak inversion bends too fast in VDS below about 0.2 V for
interpolation in log id. With 50 mV steps throughout (commit 5452653), id and
gm read up to 7.7 % low between VDS = 0.05 and 0.1 V, and gds was up to 21 %
off below 0.2 V. Interpolation in log VDS instead brought id and gm within
4.2 % but left gds up to 16 % off, so the grid was refined instead.

A lookup takes L, gm/ID, VDS, VSB and the finger count and returns current
density, gm/gds, transit frequency, capacitances per width, VGS, vth, vdsat
and the noise terms. It interpolates whole curves at fixed VGS between the
neighbouring grid points and then finds gm/ID on the interpolated curve. A
point outside the grid, the kit's length range or the gm/ID reach raises an
error that names the bound. Three length bin edges are not interpolated
across, because the kit's bins do not meet there, and the lengths just below
each edge are refused. The native device's threshold jumps by about 0.11 V at
L = 0.6 um, and the nfet's current at a fixed VGS jumps by up to 30 % in weak
inversion at 0.18 um and 0.25 um. The table below gives the refused spans.
The nfet's spans hold no length on the kit's 5 nm grid. These jumps were
measured 1 nm either side of each edge in a one-off scan with the sweep code
of commit 1578485 (all five corners, VSB 0 to 0.9 V, VDS 0.1 to 1.3 V, gm/ID
of at least 3), whose script is not committed. The other lvt edges moved the
current at a fixed VGS by 6 % or less in that scan.

| Device | Refused lengths |
|---|---|
| sky130_fd_pr__nfet_01v8_lvt | above 0.175 and below 0.18 um, above 0.245 and below 0.25 um |
| sky130_fd_pr__nfet_03v3_nvt | above 0.599 and below 0.6 um |

The nfet's bin from 0.25 um bends hard in L just above its lower edge (gds
at L = 0.262 um, VDS = 0.99 V and VSB = 0.66 V was 13 % off between the grid
points 0.25 and 0.3 um), and so does its bin from 2 um, so the grid adds
0.26, 0.275 and 2.2 um.

The accuracy check compares each lookup at random points with an ngspice
operating point of the same device, fingers and bias, taken through the whole
corner section of the kit's library. The limits are 5 % for id, gm and gds
and 10 % for cgg. In CI it draws, for each device at each of the five
corners, 50 points (seed 3) and 10 more below VDS = 0.1 V on a slice of the
tables that CI sweeps. The slice has fewer lengths and a coarser noise grid,
and keeps the full VGS, VDS and VSB axes up to VSB = 0.9 V. On commit 1578485
(`pytest tests/test_lut.py`) no point missed, the medians were 0.2 to 0.8 %
for id, gm and gds, and the worst figure was gds at 3.6 %. A planted patch that
doubles the stored gm (tests/faults/lut_double_gm.patch) makes the check
fail.

`umbis lut --check --points 200` checks the full tables in the same way,
with VDS and VSB drawn over the whole grid. The table below gives the
worst error of each figure over the 3,000 points of the 15 tables, on commit
5452653 (50 mV VDS steps) and on commit 1578485. On 5452653, 98 id and gm
figures and 87 gds figures were past 5 %, every id and gm miss lay between
VDS = 0.064 and 0.088 V, and the table read low. On 1578485 no figure was
past its limit at either seed, and below VDS = 0.1 V the worst id, gm and
gds errors were 2.2 % or less.

| Commit | Seed | id | gm | gds | cgg |
|---|---|---|---|---|---|
| 5452653 | 20261224 | 7.1 % | 7.7 % | 21.2 % | 1.8 % |
| 1578485 | 20261224 | 3.6 % | 3.0 % | 4.2 % | 1.8 % |
| 1578485 | 20261225 | 3.6 % | 3.1 % | 4.2 % | 1.0 % |

The threshold that the tables give by the kit's own method (the drain driven
from 3.3 V through 100 ohm, the drain current extrapolated to zero between
VGS = 0.85 and 0.98 V, at the kit's test geometry) was compared with the kit's
baseline results in the same run. The tolerance is 2 mV.

| Device | Tables | Kit baseline | Difference |
|---|---|---|---|
| sky130_fd_pr__nfet_01v8_lvt | 0.47564 V | 0.47650 V | -0.85 mV |
| sky130_fd_pr__pfet_01v8_lvt | 0.54565 V | 0.54550 V | +0.16 mV |
| sky130_fd_pr__nfet_03v3_nvt | -0.13185 V | -0.13188 V | +0.03 mV |

## 5. CSA model and predictions

The model (umbis/blocks/csa/model.py) predicts the CSA's figures at a corner
from sizing.json and gm/ID tables of the sizing's own devices, one table for
each model and finger width at the sizing's lengths (build/lut/csa/). It
solves the closed loop's bias node by node from the mirror ratios, with OUT
and IN at VREF plus the input offset, and takes each device's small-signal
figures from its table. The core's DC gain, output resistance and the
transfer of each device's noise follow from a nodal solve of the core, the
charge gain from 1/Cf at the corner's capacitor value less the loop-gain
error, the ENC from the input-referred spectrum behind CR-RC2, and the phase
margins from pole estimates at core_out, the fold nodes, OUT and the mirror.
`umbis predict` prints every figure at the five corners with its margin to
the specification and, where the thesis has an equation, the square-law
figure beside it. The model's input range and nonlinearity apply the linearity bench's rules
(benches/csa/linearity.py) to OUT's rise, which the model follows in 10 mV
steps of core_out as the output branch leaves saturation.

The prediction check (`umbis predict --check`, `make predict`) sets the gm of
every device beside an ngspice operating point of the schematic, and the
supply current, DC gain and ENC beside the supply, openloop and noise
benches. A difference above 20 % is a miss, which the check prints with
MISS and which does not fail CI. tests/test_model.py runs the same check in
CI.

doc/csa_predictions.md gives the check's median and worst difference of
each kind, and sets the model, with the specification's wiring budget,
beside the extracted figures of the sign-off at the five corners. `make
predictions` writes it from the sign-off's values.csv, and `make csa` and
`make check` rebuild it after every sign-off and stop where it differs from
the committed copy. On commit f8fa462, with the values of its sign-off run,
no figure of 115 on the schematic and none of 40 after extraction differed
by more than 20 %. The supply current at tt was 17.58 uA in the model and
17.59 uA after extraction. The largest differences were in the input range
(40 fC in the model against 45 fC at ss_cold) and the open-loop gain at
ff_hot (56.51 dB in the model, 57.21 dB after extraction). The model's
RST-high phase margin takes the reset resistor with its temperature drift,
which the sign-off's loop bench does not, and reads up to 6.6 % lower
(49.06 against 52.50 deg at ff_hot).

## 6. CSA sizing search

`umbis size` (`make size`) searches the CSA sizing of least layout area that
meets a specification at every corner. blocks/csa/spec.toml gives the
block's operating conditions (detector and load capacitance, shaper order
and peaking time, supply range, IBIAS, least RST high time), the margin that
the search keeps on each binding row, and its own design constraints: 20 mV
of VDS above vdsat for every device at rest, a 20 mV core_out window, a
reset pedestal of at most 10 mV, a residue of at most 1 mV after the
least RST high time, and a folded branch that keeps 15 % of its current
3.5 standard deviations of mirror mismatch below nominal. It also gives the
wiring capacitance that the model adds to each core net and across Cf. The
limits themselves are read from the file that it names
(signoff/csa.limits.toml for the CSA).

The conditions are read once, into one object (`Spec.conditions` of
umbis/blocks/csa/spec.py), and every step takes them from there: the
vectorised search, the scalar model that confirms its end points, `umbis
predict --spec`, `umbis square-law --spec`, the sizing report and the bench
include of `umbis conditions`. The model refuses a sizing whose VREF or IBIAS
differs from the conditions it is given, and ends the nonlinearity fit at
the charge of the input_range row, which must be one of the linearity
bench's charges. The square-law sizing takes Cf from the middle of the
charge_gain row and VREF from the conditions.

The variables are the length and finger count of each device group on the
gm/ID tables' own grid (so gm/ID follows from the width at the branch
current), and the tail, fold-sink and follower-sink currents in units of
the mirror unit (IBIAS over the two nbias units). VREF is the
specification's and is not searched. For each point the search sets Cf so that the
charge gain sits in the middle of its window over the capacitor corners, and
takes the smallest Cc square and the fewest reset-resistor segments that
hold both phase margins and the residue. Every figure comes from a
vectorised form of the CSA model of Section 5 (umbis/blocks/csa/search.py):
the bias node by node, the core's nodal small signal, the noise behind the
shaper and the loop's pole estimates, for thousands of points at once. The
cost is the floorplan area that the layout writer's own placement code
(umbis/floorplan.py and umbis/blocks/csa/layout.py) gives without Magic. A fixed-seed pool of
points is drawn, and climbs move one option at a time (and, when stuck,
every pair of moves) first towards meeting every check and then towards less
area. The scalar model of Section 5 then takes the feasible end points in
area order, and the first that holds every bound at every corner is the
answer, provided the wiring that the floorplan draws for it
(umbis/blocks/csa/wiring.py) stays inside the budget.

The options follow from the specification (`search.options`), so that the
supply, noise and capacitance bounds end them rather than a fixed list. They
are given in the table below.

| Variable | Least | Most |
|---|---|---|
| tail units | the tail whose input pair, at the white-noise limit of weak inversion (2qI with n = 1 at the hottest corner) and with the detector alone at IN, just meets the ENC bound | the unit budget |
| fold-sink units | one more than half the tail | the unit budget |
| follower-sink units | one | the unit budget |
| pair fingers | 2 | the first count whose least gate capacitance reaches the detector's, and at most the tables' last finger count (64) |
| fingers of the other groups | 1 | the tables' last finger count (64) |
| lengths | the first length of the group's table (the kit's least for the full tables) | the last length of the group's table (8 um for the lvt devices, whose models reach 20.2 um, and 0.9 um for the native follower, below the bin edge of 0.908 um) |

The unit budget is what the supply bound (its margin included) leaves once
IBIAS and the three bias legs are taken off, with every unit counted at
85 % of its nominal 0.5 uA. The units of 111 points that held 20 mV above
vdsat at every corner drew at least 91 % of nominal in the model at their
corner of most supply current, so a point one unit past the budget misses
the supply bound anyway. The fold sinks, the
tail and the follower sink each get the most units that the budget allows
with the other sinks at their least. The pool is drawn only from the part
of each option list that the search's own pool lists hold (8 to 24 tail
units, 1 to 6 fold-sink units past half the tail, 2 to 8 follower-sink
units, up to 24 pair fingers, and each group's own range of lengths), so
that the CSA's specification draws the same pool as it did before the
options followed the specification. The climbs move over every option.

An infeasible specification ends with a non-zero exit. The message names
every check that no evaluated point met, with the best figure that any
point reached at its worst corner and its shortfall in the row's unit. It
then gives each point that the vectorised search took as feasible and the
scalar model refused, with the model's worst figure and corner beside the
search's figure for every check missed, and last the closest point of the
search, the one of least unclipped shortfall over every evaluation, with
its shortfalls and the variables that sit on an end of their options.
Note that the climbs still steer on shortfalls clipped at the width of one
bound, so a row far out of reach does not pull them.

The run writes blocks/csa/sizing.json, from which the block is drawn and
signed off, and blocks/csa/sizing_report.md, both generated: the predicted
figures and margins at each corner, the area broken down into devices,
capacitors, resistor, rings and routing, the wiring estimate of each net
against its budget, what stops each variable from moving, the thesis's
square-law sizing of the same specification (`umbis square-law`) with its
area and its ngspice figures, and the least area for ENC limits below the
specification's, 25 e- apart, down to the first limit that no point meets.
At that limit the report names the checks that its closest point misses,
with their figures, and the variables that sit on an end of their options.
The report names the specification and limits given, and compares the
area with the first cut only for blocks/csa/spec.toml. `umbis area` breaks
the drawn GDS down the same way.

### 6.1 What the first searched point missed

The search's first point (4,473 um2 on the floorplan of that time, commit
09dd53b) was drawn and signed off on commit 3ec6eb3, and failed. One
mismatch sample of 40 starved the folded branch (charge gain 1.28 mV/fC, DC
gain 25 dB), and five fell below 50 dB, because the branch carries the small
difference between a fold sink and half the tail, and the mirror units were
short single devices. The RST-high phase margin was 44.9 deg at ff_hot,
where the model gave 50.5 deg, because the extracted wiring on fold_out
(38 fF) and the other core nets had no place in the model. The model was
corrected at both causes: the branch current's spread from the kit's
threshold mismatch (6.0 mV um for nfet_01v8_lvt and 10.5 mV um for
pfet_01v8_lvt, fitted to 200-instance runs of the kit's mismatch models and
checked again in tests/test_mismatch.py), and a wiring budget per net. The
next point (5,304 um2, commit 6d677bf) met both and missed the charge gain
at ss_cold (8.47 mV/fC), because the model left out about 2.2 fF of
extracted coupling across Cf. With that coupling in the model the third
point (4,748 um2, commit 6c47986) signed off, but at the crossing of sf,
1.14 V and 85 C its open-loop gain fell to 48.2 dB in the worst of 40
mismatch samples (10 of 40 under 50 dB, 51.6 dB nominal). The dc_gain row
is now held with 6 dB in the search in place of 3 dB, which costs 30 % of
area, and the fourth point is the committed one.

### 6.2 Results

The figures below are from `make size` on commit 6e6a267 and from the
sign-off run on the same commit.

| Figure | Value |
|---|---|
| floorplan area of the point, and the GDS bounding box | 6,188 um2 (87.13 x 71.02 um) |
| first cut (blocks/csa/first_cut.json) by the same floorplan code | 6,144 um2, and 6,858 um2 as it was drawn before the compaction |
| the same search with dc_gain held by 3 dB (commit 6c47986) | 4,748 um2 |
| square-law sizing of the same specification | 3,455 um2, a ratio of 0.558 to the point |
| drawn area by part | devices 1,063, capacitors 299, resistor 430, rings 870, routing 3,526 um2 (57 %) |

The square-law sizing misses dc_gain and enc at all five corners and
charge_gain at three in ngspice, so its smaller area is not a design that
meets the specification, and the ratio does not measure what gm/ID sizing
saves.

The area front, each ENC limit held with the enc row's 10 % margin:

| ENC limit (e-) | Least area (um2) | Worst ENC in the model (e-) |
|---|---|---|
| 400 | 6,188 | 357 |
| 375 | 8,250 | 331 |
| 350 | none met | |

The least margin of each binding row after extraction, from the sign-off
run on commit 6e6a267, is given below, with the corner where it falls.

| Row | Least margin | Where (value) |
|---|---|---|
| charge_gain | 0.15 mV/fC | ff_hot (11.35 mV/fC) |
| charge_gain_mismatch | 1.37 mV/fC | tt sample 27 (9.87 mV/fC) |
| dc_gain | 7.2 dB | ff_hot (57.2 dB) |
| dc_gain_mismatch | 5.5 dB | tt sample 27 (55.5 dB) |
| enc | 52 e- | ss_hot (348 e-) |
| supply_current | 2.1 uA | ff_hot (17.9 uA) |
| input_range | 15 fC | ss_cold (45 fC) |
| input_range_mismatch | 20 fC | every sample (50 fC) |
| nonlinearity | 1.87 % | ss_cold (0.13 %) |
| phase_margin | 16.2 deg | ff_cold (61.2 deg) |
| phase_margin_reset | 7.5 deg | ff_hot (52.5 deg) |
| area | 5,812 um2 | 6,188 um2 |

The stretch rows enc_low (348 e- at ss_hot against 250 e-) and psrr
(24.1 dB at ff_hot against 40 dB) are missed, and gain_spread is met
(0.0035). The PSRR of the first cut was 39 to 41 dB; the searched point
has no PSRR in its model, and the row gates nothing. doc/csa_crossings.md
holds the crossings, where every binding row is met, also over 40 mismatch
samples at the two tightest.

`umbis predict --check --signoff` on the same commit sets the model beside
ngspice on the schematic and beside the extracted sign-off figures at the
five corners. No figure differs by more than 20 %.

| Kind | Schematic: median, worst | Extracted: median, worst |
|---|---|---|
| gm of 20 devices | 0.29 %, -2.07 % (ncasc_ref, ff_cold) | |
| supply current | 0.20 %, -0.30 % (ss_cold) | 0.20 %, -0.31 % (ss_cold) |
| DC gain | 4.23 %, -6.83 % (ff_hot) | 3.90 %, -10.42 %, that is -0.96 dB (ff_hot) |
| ENC | 1.17 %, +2.05 % (ss_hot) | 1.59 %, +2.47 % (ss_hot) |
| charge gain | | 0.79 %, -1.65 % (ff_hot) |
| phase margin, RST low and high | | 1.37 % and 3.23 %, worst -3.97 % (RST high, ff_cold) |
| input range | | 10 %, -11.1 % (ss_cold, the model's 40 fC against 45 fC) |
| nonlinearity | | 6.6 %, +18.3 % (ff_hot) |

The floorplan's wiring estimate (`umbis wiring`), whose cell-wiring
factors were fitted on the drawing of commit 6d677bf, came within 4 % of
the extracted wiring of this drawing on IN, OUT, core_out, fold_out and
fold_ref, and 63 % above it on mir. Every net's extracted wiring is inside
its budget (fold_ref 82.2 fF against 90 fF is the closest).

The layout was compacted before this run (commits 87705cb to ca559a8): the
floorplan code moved to umbis/floorplan.py, the reset resistor may stand as
a column at the right edge, nets whose trunks lie apart share a channel
track, and the spacing of parts, groups and channels came down to the
kit's rules. The same code draws the first search point in 3,637 um2
against 4,473 um2 before.

### 6.3 The search with options from the specification

With its options taken from the specification, `make size` on commit
c3bbc83 returns a point of 5,202 um2 in place of the committed 6,188 um2.
The follower sink has 12 units (past the old end of 8), the tail 15 and the
fold sinks 11, the pair 20 fingers of 0.7 um (24 of 0.85 um before), and
the mirror units one finger each. The point was committed as f694750,
drawn and signed off in the sign-off run of that commit, and taken out
again in commit ae7b255. Its sign-off ended in SIGNOFF PASS (spec 13 of 13,
faults 5 of 5), with its least margins at charge_gain (11.39 mV/fC at
ff_cold), phase_margin_reset (52.4 deg at ff_hot) and supply_current
(18.82 uA at ff_hot), and ENC 339 e- and PSRR 31.2 dB at their worst.

The crossings of that run's extraction (`umbis crossings`, with 40
mismatch samples at the three tightest) are where it falls short. At sf,
1.14 V, 85 C sample 16 gives an open-loop gain of 49.82 dB against the
dc_gain row's 50 dB (53.26 dB nominal there, 50.59 dB in the next worst
sample). At ss, 1.14 V, -20 C with low passives the input range reads
exactly 30 fC in the nominal run and in 26 of 40 samples, and over the
samples the nonlinearity reaches 1.86 % against 2 % and the supply current
19.89 uA against 20 uA. The committed point gave 50.86 dB at the first of
these crossings in its worst sample. The committed sizing therefore stays
the 6,188 um2 point, whose crossings (doc/csa_crossings.md) meet every row.

Holding the dc_gain row with more margin does not serve as a fix. With
7 dB in place of 6 dB the search returns 7,288 um2, more than the committed
point, and with 6.5 dB it returns another point of 5,203 um2 whose input
range margin is again 2 fC at the search's bound. The search sees neither
the crossings nor mismatch beyond the folded branch's floor, so the margins
stand in for both, and the point it returns sits on whichever row they
leave thinnest. The input range and the open-loop gain at the crossings,
with mismatch, must enter the search before its point can be committed.

blocks/csa/sizing.json and blocks/csa/sizing_report.md are therefore the
files that `make size` wrote on commit 6e6a267, and the report has neither
the option table nor the end of the area front that Section 6 describes. A
run of `make size` on this commit overwrites both with the 5,202 um2 point.

### 6.4 A variant specification

tests/cases/variant_spec.toml, with its limits in
tests/cases/variant.limits.toml, asks for a CSA behind a 2 pF detector with
CR-RC2 shaping of 0.5 us peaking, a charge gain of 5 mV/fC within 15 %, an
input range of 60 fC and an ENC of at most 900 e-, at the CSA's five corners.
Its wiring budgets are larger than the CSA's, because the first run with the
CSA's budgets ended with five points that the search took as feasible, from
10,122 to 16,032 um2, each refused by the model on its wiring. `umbis size`
on commit c3bbc83 sized it in 522 s on four cores (tests/cases/variant_sizing.json,
9,350 um2, with its report tests/cases/variant_sizing_report.md). The pair
has 48 fingers, twice the end of the pair's option list before the options
followed the specification. The area front stops at 875 e-, where the
closest point misses the supply bound by 0.1 %.

`umbis predict --spec tests/cases/variant_spec.toml --sizing
tests/cases/variant_sizing.json --check` ran the model beside ngspice on the
variant's schematic at its own conditions, and no figure of 115 differed by
more than 20 %. The charge and loop benches, which the check does not run,
were run once on the same schematic through the bench runner of `umbis
crossings`. The table below gives both at the corner where each row has its
least margin in ngspice.

| Figure | Corner | Model | ngspice | Difference |
|---|---|---|---|---|
| charge gain (mV/fC) | ss_cold | 4.418 | 4.420 | -0.04 % |
| charge gain (mV/fC) | ff_cold | 5.685 | 5.688 | -0.05 % |
| DC gain (dB) | ff_hot | 56.18 | 56.58 | -0.40 dB |
| ENC (e-) | ss_hot | 772.3 | 728.0 | +6.1 % |
| supply current (uA) | ff_hot | 18.98 | 19.00 | -0.1 % |
| phase margin, RST low (deg) | ff_cold | 65.81 | 66.05 | -0.4 % |
| phase margin, RST high (deg) | ff_cold | 57.57 | 58.05 | -0.8 % |

gm of the 20 devices differed by 0.25 % in the median and -1.81 % at worst
(ncasc_out at tt). tests/test_variant.py runs the same check in CI. The
linearity bench did not finish on the variant's schematic: at tt, ss_hot,
ff_cold and ff_hot it stops on a timestep too small (node vref#branch), each
time 7 to 9 us after a reset release, where nothing switches. Gear
integration and a tighter abstol did not clear it at tt, and a 10 ns step
cap cleared it at tt and ff_cold but not at ss_hot. Its cause is not known,
so the variant's input range and nonlinearity were not measured in ngspice.
The CSA's own linearity runs are not affected.

## 7. CSA datasheet and views

doc/csa_datasheet.rst is the CSA's datasheet, generated by `umbis datasheet`
from the sign-off run of commit f8fa462. It gives the pins, the operating
conditions (VREF 0.27 V, IBIAS 1 uA, RST high for at least 4 us, electrons
arriving at IN), the figures at the five corners against their limits, the
mismatch statistics, the crossings of doc/csa_crossings.md, the area and a
picture of the layout, with plots of linearity, noise and ENC against
peaking time under doc/figures/. Its Section 7 gives Cf and the input
capacitance at every corner, the leakage at IN, the OUT baseline and the
reset pedestal, the recovery after 300 fC of either sign and the power-up
from a VDD ramp, from benches/csa/input.sp, recovery.sp and powerup.sp,
which the sign-off does not run. The measured data behind the plots and
tables sit beside them as CSV files, which name the run.

The datasheet is rebuilt from a sign-off run in two steps.

```
make csa
make datasheet
```

`make datasheet` reruns the datasheet's benches on
build/signoff/csa/netlists/csa.spice at every corner, writes the data
under doc/figures/ and then doc/csa_datasheet.rst. With three workers it took
66 s. signoff 1.6c records no commit in its report.json, only the
sha256 of every input. The run is therefore named by HEAD when every input
that git tracks has the recorded sha256 at HEAD (inputs under build/ are
not tracked and are not compared). Otherwise the command stops and names
the first input that differs, and the run must be named by hand, for
example `make datasheet SIGNOFF_RUN=f8fa462`. `make veriloga` names its run
in the same way. Without --out, --figures and --data, `umbis datasheet`
writes under build/datasheet/, so a trial run leaves the committed files
alone. Without --measure it redraws the datasheet from the data files of
the --data folder, which must name the same run.

A user places the block through the views below, each in blocks/csa/.

| View | Written by | Held by |
|---|---|---|
| csa.sym | `umbis symbol`, from the pin table | a [[rebuilt]] entry of signoff/csa.toml, and tests/test_symbol.py, which netlists a schematic that places it with xschem |
| csa.lef | Magic's `lef write` in `umbis layout` | a [[rebuilt]] entry of signoff/csa.toml |
| csa.va | `umbis veriloga`, from the tt figures of the sign-off run of 5452653 | tests/test_veriloga.py, which compiles it with OpenVAF, and `make model-compare`, which `make check` runs after the sign-off |

The symbol is a spice_primitive, so xschem writes only the instance line
and the netlist of the block (build/csa/csa.spice or an extracted one) must
be included beside it.

### 7.1 Verilog-A model

The Verilog-A model covers charge integration into Cf, the output range with
a soft limit on either side, two poles fitted to the loop's DC gain,
crossover and phase margin, the amplifier's input capacitance, the reset
with its pedestal, the input-referred white and flicker noise and the supply
current. The model holds at tt only. Every parameter is taken from the tt
figures and tt runs of one sign-off, and nothing in the model follows the
process corner, the supply or the temperature. Its poles are fitted with
1 pF on IN, and it does not show the oscillation without a detector (CSA
datasheet, Section 2).

Besides the run's own files, `umbis veriloga` runs four benches on the
extracted netlist at tt. The .noise run of the noise bench with 1 pF and
with 0.5 pF on IN gives the input capacitance, and the ENC is taken to
follow Cdet + Cf + Cin. On the run of 5452653 the two spectra give 291.3
and 178.4 e-, which puts Cf + Cin at 290 fF and Cin at 191 fF (the pair's
gate and the wiring of IN). The charge bench with its second reset cut to
0.5 and 1.5 us gives the reset decay. The reset resistance is set so that
the model's own state, carried through the reset with its loop, leaves the
residues of those two runs (36.32 and 0.626 mV). It comes to 2.74 Mohm,
6 % below the 2.90 Mohm of the zero of the loop with RST high. The model of
c91ea63 took the resistance of the zero and left 6.27 mV after 1 us of RST
high against 4.80 mV extracted (31 % high), because its two-pole loop
followed the start of the reset 25 to 40 ns later than the extracted
circuit.

The extracted ENC is not exactly proportional to Cdet + Cf + Cin. In the
generator's spectrum run on the extracted netlist at 0.25, 0.5, 1, 2 and
3 pF, the squared noise density at each frequency follows the square of
Cdet + 0.19 to 0.21 pF plus a term that does not depend on the detector,
so a straight line through two detectors bends away from the ENC outside
them. Fitted at 1 and 2 pF in place of 0.5 and 1 pF, the same spectra
put the ENC at 0.25 pF 7.1 % low.

`make model-compare` runs every bench point on the compiled model and on
the extracted netlist, and fails when a judged figure differs by more than
5 %. The first four rows are at the conditions that the model was fitted
at, and the others move one condition each (the detector, the peaking
time, the charge of the charge bench or the RST high time of its second
reset). On the run of 5452653, with the committed model that `umbis
veriloga --run 5452653` wrote from it, it gave the figures below.

| Figure | Point | Extracted | Model | Difference |
|---|---|---|---|---|
| charge gain | fitted | 9.957 mV/fC | 9.957 mV/fC | +0.00 % |
| ENC, CR-RC2 of 1 us | fitted | 293.9 e- | 294.2 e- | +0.11 % |
| input range | fitted | 50 fC | 50 fC | +0.00 % |
| supply current | fitted | 17.59 uA | 17.59 uA | +0.00 % |
| ENC, 0.25 pF detector | not fitted | 127.0 e- | 123.3 e- | -2.92 % |
| ENC, 3 pF detector | not fitted | 752.5 e- | 740.5 e- | -1.59 % |
| charge gain, 0.25 pF detector | not fitted | 10.055 mV/fC | 10.037 mV/fC | -0.17 % |
| charge gain, 3 pF detector | not fitted | 9.709 mV/fC | 9.751 mV/fC | +0.43 % |
| ENC, 0.5 us peaking | not fitted | 412.7 e- | 414.6 e- | +0.46 % |
| ENC, 2 us peaking | not fitted | 209.7 e- | 209.3 e- | -0.17 % |
| charge gain, 3 fC | not fitted | 9.958 mV/fC | 9.957 mV/fC | -0.00 % |
| charge gain, 30 fC | not fitted | 9.940 mV/fC | 9.942 mV/fC | +0.02 % |
| residue after 1 us of RST high | not fitted | 4.801 mV | 4.826 mV | +0.51 % |

No judged figure misses. The comparison also prints, without judging them,
the hole range (10 fC on both), the nonlinearity (0.056 % extracted against
0.086 % in the model, from a difference of 0.03 % in the shaper's gain at
20 fC), the reset pedestal (3.748 mV on both) and the residue after the
bench's 4 us of RST high (-0.019 mV against 0). The 0.5 and 1 pF ENC and
the 0.5 and 1.5 us residues are the generator's own fit points and are not
compared. The model's 10 to 90 % rise after 10 fC was 54.9 ns against
47.4 ns on the extracted netlist (16 % slow) in one run outside the bench,
on the model of c91ea63, before the input capacitance was added, and was
not run again.

On the sign-off run of f8fa462, whose charge bench integrates with gear,
every judged figure stayed within 5 %. The residue after 1 us of RST high
was 4.822 mV extracted against 4.791 mV in the model (-0.66 %), and the
reset pedestal, which is not judged, 4.016 mV against 3.748 mV, because
the model's pedestal was fitted on the trapezoidal run of 5452653.

## 8. Layout of the repository

The table lists the folders.

| Folder | Contents |
|---|---|
| umbis/ | The tool: kit data, ngspice runner, gm/ID tables, the thesis's hand analysis, ENC, own checks, Magic writer, the floorplan parts and band placement that every block uses, command line |
| umbis/blocks/csa/ | The CSA's sizing reader, Hdl21 generator, floorplan, crossing runs, hand-form figures, model, sizing search and square-law sizing |
| blocks/csa/ | spec.toml, and sizing.json and sizing_report.md, which `umbis size` generates; first_cut.json and first_cut.md, the first gm/ID pass and the reasons for its sizes; the views csa.sym and csa.lef |
| benches/csa/ | ngspice testbenches of the specification and of the datasheet, their conditions include, the linearity post script, the loop command and the model comparison |
| benches/mim/ | The extraction of one isolated MIM square with full and strip metal4 |
| signoff/ | csa.toml, the locked csa.limits.toml and the open items (pending) |
| tests/ | pytest tests. tests/cases/ holds inputs written here, tests/fixtures/ files taken from elsewhere, tests/faults/ deliberate-bug patches |
| doc/ | csa_datasheet.rst with its figures and data under doc/figures/, design_review.rst, the crossing runs, the hand analysis and the model's predictions |

## 9. Run times

The times below are benchmarks, not tests. Each is one run of .ci/run on a
fresh clone with an empty HOME, venv set-up included, on the commit named.
The restricted run was pinned with `taskset -c 0,1`.

| Commit | Cores | Wall time | pytest | signoff spec check |
|---|---|---|---|---|
| 2718e2b | 8 | 171 s | 53 s | 81 s |
| 5d0b362 | 2 | 324 s (10.8 core-minutes at most) | 50 s | 239 s |
| 1b430e2 | 8 | 422 s (30 core-minutes of CPU) | 152 s | 205 s |
| c451696 | 2 | 802 s (23 core-minutes of CPU) | 136 s | 606 s |
| c064c51 | 2 | 2,074 s | 709 s | 1,292 s |
| bd0c086, with the five faults | 2 | 2,069 s | 712 s | 1,253 s, and 34 s for the faults |
| a35e0a9, with the five faults | 8 | 1,015 s | 601 s | 323 s, and 29 s for the faults |
| c91ea63, with the five faults | 8 | 997 s | 569 s | 345 s, and 29 s for the faults |
| 017a3a9, with the five faults, views and model comparison | 8 | 996 s | 580 s | 296 s, and 24 s for the faults |
| 8fa6277, with the five faults, the prediction document, the reset runs with the resistor's drift and the model comparison | 8 | 1,179 s (58 core-minutes of CPU) | 694 s | 283 s, and 23 s for the faults |
| 98b8f6b, with the bench conditions include, the variant and the condition tests | 8 | 1,056 s | 630 s | 304 s, and 23 s for the faults |

DRC, LVS, extraction and the LEF check take under 10 s together. The
searched point of commit c064c51 is a larger circuit than the first cut (it
has longer mirrors and more units), so its benches take longer, and the
fault check adds one run for each fault, of the rows it names, which took
34 s in all on two cores and 29 s on eight. The
linearity bench grew from 10 to 28 reset cycles on commit 1b430e2, and takes
24 to 28 s a run at tt in place of 9 to 10 s. The crossing runs of
doc/csa_crossings.md took 59 s on 8 workers on commit 1b430e2.

The table sweeps were timed on commit 3bc016a. The full build is the median
of three runs on 8 workers, and the CI slice is the median of three runs of
`pytest tests/test_lut.py` (slice sweep, 750 accuracy points, noise and
threshold checks) pinned to two cores. The finer VDS grid, the nfet's five
added lengths and the slice's full VSB axis of commit 1578485 were timed
once each with `taskset -c 4,5` (second table).

| Run | Cores | Wall time | CPU time | Peak memory |
|---|---|---|---|---|
| `umbis lut --workers 8`, 15 tables | 8 | 51 s | 5.2 core-minutes | 0.42 GB |
| `umbis lut --workers 2`, 15 tables | 2 | 152 s | 4.8 core-minutes | 0.39 GB |
| CI slice, `pytest tests/test_lut.py` | 2 | 46 s | 1.2 core-minutes | 0.17 GB |

The runs of the second table were made with `make lut WORKERS=2` and
`pytest tests/test_lut.py`. The same pytest run on commit 5452653 took 58 s
and 1.5 core-minutes on the same cores.

| Run | Commit | Cores | Wall time | CPU time | Peak memory |
|---|---|---|---|---|---|
| `make lut WORKERS=2`, 15 tables | 1578485 | 2 | 210 s | 6.6 core-minutes | 0.65 GB |
| CI slice, `pytest tests/test_lut.py` | 1578485 | 2 | 106 s | 2.7 core-minutes | 0.50 GB |

The prediction check was timed once each on commit 5e96408. The CI run
sweeps the sizing's 8 device kinds at the five corners and checks all five.

| Run | Cores | Wall time | CPU time |
|---|---|---|---|
| CI check, `pytest tests/test_model.py` | 2 | 57 s | 1.3 core-minutes |
| `make predict` with the tables swept afresh | 8 | 28 s | 1.2 core-minutes |

The model comparison was timed once on commit 70a7d96, pinned to two cores
with `taskset` and run as `benches/csa/model_compare.py --workers 2` on the
extracted netlist of the run of 5452653. The comparison of commit 5452653,
with its four bench runs on each side, was timed the same way. The two
linearity runs take most of the wall time in both.

| Run | Cores | Wall time | CPU time |
|---|---|---|---|
| model comparison, 13 points | 2 | 46 s | 1.3 core-minutes |
| model comparison of 5452653, 4 points | 2 | 49 s | 0.9 core-minutes |

`make size` was timed three times on commit 73fb050, pinned to six cores
with `taskset -c 2-7` (the search's five worker processes and the main
one), each run from blocks/csa/spec.toml to the sizing and its report,
with the area front and the square-law comparison, in a fresh clone after
`make lut`. All three runs wrote exactly the committed blocks/csa/sizing.json
and blocks/csa/sizing_report.md. Commit 09dd53b, before the model's
mismatch and wiring terms, took a median of 583 s and 28.6 core-minutes on
the same six cores.

| Run | Cores | Wall time (median of 3) | CPU time (median of 3) | Peak memory of the largest process |
|---|---|---|---|---|
| `umbis size` | 6 | 511 s (479 to 531 s) | 23.9 core-minutes | 0.70 GB |

On commit c3bbc83, where the search's options first follow the
specification, `make size` ran once, pinned to four cores with `taskset -c
4-7` (four worker processes), while the variant of Section 6.4 was sized on
the other four. It wrote the 5,202 um2 point of Section 6.3, which is not
committed, and a run of the same code on commit e871193, also on four
cores, had found the same point. The climbs evaluate
more points than before (76,367 against 56,703), because they can move
further. These are single runs, not medians.

| Run | Cores | Wall time | CPU time | Peak memory of the largest process |
|---|---|---|---|---|
| `make size`, the CSA | 4 | 957 s | 36.8 core-minutes | 0.75 GB |
| `umbis size --spec tests/cases/variant_spec.toml` | 4 | 522 s | 17.3 core-minutes | 0.74 GB |
