# Umbis

Umbis sizes analog front ends on SKY130 for a 1.2 V supply by gm/ID and keeps
the smallest layout that meets a written specification. Each block is carried
through schematic, layout, DRC, LVS, extraction and re-simulation. The first
block is a charge-sensitive amplifier (CSA) for a beam monitor. A photodiode
transimpedance amplifier and a gm-C shaper follow.

## 1. Commands

Two commands do all the set-up on a fresh machine, including the project
venv (`.venv`, Python 3.11, from requirements.txt).

| Command | What it does |
|---|---|
| `make csa` | Builds the venv, the CSA netlist, the layout and its views from blocks/csa/sizing.json, and runs `signoff run signoff/csa.toml`. |
| `make check` | Builds the same, runs the tests (`pytest tests/`), then runs `signoff run signoff/csa.toml`. This is what CI runs, through .ci/run. |
| `make lut` | Sweeps the full gm/ID tables into build/lut/ (outside CI). `umbis lut --check` also compares random lookups with ngspice, and `umbis lut --plot` draws the tt tables under build/lut/plots/. |
| `umbis hand` | Writes doc/hand_analysis.rst, the CSA core's figures in the thesis's square-law form beside ngspice (outside CI). |

The tools come with the machine: ngspice 45, Magic 8.3, Netgen, KLayout and
the sky130A PDK under `$PDK_ROOT`. All Python packages named by the project
are served at the pinned versions, so none was replaced. matplotlib draws the
table plots.

## 2. Sign-off

The project needs the command `signoff`, which is installed and tested on the
machine. It runs the kit's DRC and LVS, extracts parasitics and holds every
row of signoff/csa.limits.toml on the extracted netlist at five corners and
over 40 mismatch samples. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is listed in
signoff/pending, and SIGNOFF FAIL means that at least one is not.

signoff/pending is the one list of unmet figures and unbuilt parts. Rows under
`csa:` are judged by `signoff run`. Rows under `umbis:`, `tia:` and `shaper:`
are the project's own items, which `signoff` does not judge. No release is
cut while the list holds a row.

The first cut of the CSA meets every binding row after extraction, and its
sign-off run ends in SIGNOFF PASS. It is not released, because the planted
faults, the views, the gm/ID tables and the sizing search are still open in
signoff/pending. blocks/csa/sizing.md gives its figures and the reason for
each size, doc/design_review.rst the review findings and their cover, and
doc/csa_crossings.md the benches at the corner crossings, which
`umbis crossings --netlist build/signoff/csa/netlists/csa.spice` runs outside
CI after a sign-off run.

## 3. gm/ID tables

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
| sky130_fd_pr__nfet_01v8_lvt | 1.5 um | 24 from 0.15 to 8 um | -0.2 to 1.3 V |
| sky130_fd_pr__pfet_01v8_lvt | 2.0 um | 17 from 0.35 to 8 um | -0.2 to 1.3 V |
| sky130_fd_pr__nfet_03v3_nvt | 2.0 um | 16 from 0.5 to 0.9 um | -0.5 to 1.3 V |

VGS is swept in 25 mV steps, VDS from 0.05 to 1.3 V in 50 mV steps and VSB
from 0 to 0.9 V in 0.15 V steps. The DC quantities are id, the drain terminal
current, gm, gds, gmbs, cgg, cgs, cgd, cdd, vth and vdsat. The drain current
noise is read from .noise runs at every second VGS, at five VDS and four VSB
values, as a white level and a flicker coefficient with its exponent. The kit
computes its threshold shift (delvto) from the total width of a device, so the
tables also hold that shift for 1 to 64 fingers, and a lookup for a device of
several fingers moves VGS and vth by it.

A lookup takes L, gm/ID, VDS, VSB and the finger count and returns current
density, gm/gds, transit frequency, capacitances per width, VGS, vth, vdsat
and the noise terms. It interpolates whole curves at fixed VGS between the
neighbouring grid points and then finds gm/ID on the interpolated curve. A
point outside the grid, the kit's length range or the gm/ID reach raises an
error that names the bound. The native device's two length bins do not meet
(its threshold jumps by about 0.11 V at L = 0.6 um), so lengths between
0.599 um and 0.6 um are refused.

The accuracy check draws 50 random points (seed 3) of each device at each of
the five corners on a slice of the tables that CI sweeps (fewer lengths, VSB
up to 0.3 V), and compares each lookup with an ngspice operating point of the
same device, fingers and bias, taken through the whole corner section of the
kit's library. The limits are 5 % for id and gm and 10 % for gds and cgg. On
commit 3bc016a (`pytest tests/test_lut.py`) no point missed. The medians
were 0.2 to 0.9 % for id and gm, and the worst id error was 4.7 % (pfet,
ff_cold, at VDS below 0.1 V). A planted patch that doubles the stored gm
(tests/faults/lut_double_gm.patch) makes the check fail.

The threshold that the tables give by the kit's own method (the drain driven
from 3.3 V through 100 ohm, the drain current extrapolated to zero between
VGS = 0.85 and 0.98 V, at the kit's test geometry) was compared with the kit's
baseline results in the same run. The tolerance is 2 mV.

| Device | Tables | Kit baseline | Difference |
|---|---|---|---|
| sky130_fd_pr__nfet_01v8_lvt | 0.47564 V | 0.47650 V | -0.85 mV |
| sky130_fd_pr__pfet_01v8_lvt | 0.54565 V | 0.54550 V | +0.16 mV |
| sky130_fd_pr__nfet_03v3_nvt | -0.13185 V | -0.13188 V | +0.03 mV |

## 4. CSA operating conditions

The block's bias and timing are fixed values, the same at every corner and
mismatch sample, and every bench uses them. They are given here until the
datasheet exists.

| Pin | Direction | Value or function |
|---|---|---|
| IN | input | detector node, takes electrons (OUT rises), 1 pF to VSS in every bench |
| OUT | output | follower output, 0.5 pF load in every bench |
| VREF | input | 0.27 V |
| IBIAS | input | 1 uA into the pin |
| RST | input | active high, 1.2 V logic, high for at least 4 us |
| VDD | supply | 1.14 to 1.26 V |
| VSS | supply | ground and substrate |

After power-up RST must be asserted, because with RST low the input has no DC
path. A reset shorter than 4 us leaves part of the last charge on Cf, and the
residue builds up over repeated events. The charge bench starts its measured
reset from 30 fC on Cf and prints the baseline shift it leaves (residue_mv).

## 5. Layout of the repository

The table lists the folders.

| Folder | Contents |
|---|---|
| umbis/ | The tool: kit data, ngspice runner, gm/ID tables, the thesis's hand analysis, ENC, own checks, Magic writer, command line |
| umbis/blocks/csa/ | The CSA's sizing reader, Hdl21 generator, floorplan and crossing runs |
| blocks/csa/ | sizing.json and the note on how each size was chosen |
| benches/csa/ | ngspice testbenches of the specification, the linearity post script and the loop command |
| signoff/ | csa.toml, the locked csa.limits.toml and the open items (pending) |
| tests/ | pytest tests. tests/cases/ holds inputs written here, tests/fixtures/ files taken from elsewhere, tests/faults/ deliberate-bug patches |
| doc/ | design_review.rst, the crossing runs and the hand analysis |

## 6. Run times

The times below are benchmarks, not tests. Each is one run of .ci/run on a
fresh clone with an empty HOME, venv set-up included, on the commit named.
The restricted run was pinned with `taskset -c 0,1`.

| Commit | Cores | Wall time | pytest | signoff spec check |
|---|---|---|---|---|
| 2718e2b | 8 | 171 s | 53 s | 81 s |
| 5d0b362 | 2 | 324 s (10.8 core-minutes at most) | 50 s | 239 s |

DRC, LVS, extraction and the LEF check take under 10 s together. The crossing
runs of doc/csa_crossings.md take 36 s on 6 workers.

The table sweeps were timed on commit 3bc016a. The full build is the median
of three runs on 8 workers, and the CI slice is the median of three runs of
`pytest tests/test_lut.py` (slice sweep, 750 accuracy points, noise and
threshold checks) pinned to two cores.

| Run | Cores | Wall time | CPU time | Peak memory |
|---|---|---|---|---|
| `umbis lut --workers 8`, 15 tables | 8 | 51 s | 5.2 core-minutes | 0.42 GB |
| `umbis lut --workers 2`, 15 tables | 2 | 152 s | 4.8 core-minutes | 0.39 GB |
| CI slice, `pytest tests/test_lut.py` | 2 | 46 s | 1.2 core-minutes | 0.17 GB |
