# ----------------------------------------------------------------------------
# hand_analysis.py : CSA figures in the thesis's hand form
# ----------------------------------------------------------------------------

import hashlib
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from umbis import PROJECT_ROOT, UmbisError, hand, kit
from umbis.blocks.csa.devices import load_sizing
from umbis.blocks.csa.spec import csa_conditions
from umbis.enc import enc_from_spectrum
from umbis.spice import bench_text, corner_header, parse_figures, run_deck, run_text

BENCHES = PROJECT_ROOT / "benches" / "csa"

# Devices read from the operating point, one instance of each
ROLES = {
    "pair_out":      kit.PFET_LVT,
    "fold_sink_out": kit.NFET_LVT,
    "ncasc_out":     kit.NFET_LVT,
    "pcasc_out":     kit.PFET_LVT,
    "pmirror_out":   kit.PFET_LVT,
    "tail":          kit.PFET_LVT,
    "follower":      kit.NFET_NATIVE,
}
QUANTITIES = ("id", "gm", "gds", "gmbs", "vgs", "vds", "vth", "vdsat", "cgg", "cgd", "capbd")

# Frequencies of the input-referred noise, as points of a 10-per-decade
# sweep from 100 Hz
NOISE_POINTS = {1e3: 10, 1e4: 20, 1e5: 30, 1e6: 40, 1e7: 50}

# MIM capacitance of the kit's typical corner: C = ca (w + dw)(l + dw)
MIM_AREA_F_PER_UM2 = 2.0e-15
MIM_EDGE_UM = 0.15


class HandAnalysisError(UmbisError):
    pass


# ----------------------------------------------------------------------------
# Operating point, ac and noise run
# ----------------------------------------------------------------------------

def deck(corner):
    """The open-loop bench's circuit with an op, ac and noise control block."""
    source = (BENCHES / "openloop.sp").read_text()
    if "\n.control" not in source:
        raise HandAnalysisError("benches/csa/openloop.sp has no control block to replace")
    # A test current into core_out, off during the gain run, gives the node's
    # impedance with IN held at AC ground by the 1 F capacitor. ngspice counts
    # plot names across analyses, so the earlier plots are destroyed before
    # the noise run to make its spectrum noise1.
    circuit = source.split("\n.control")[0] + "\nIZ 0 xdut.core_out dc 0 ac 0\n"
    lines = [".control", "set num_threads=1", "op",
             "let vin_offset_mv = (v(in)-v(vref))*1e3", "print vin_offset_mv",
             "if abs(vin_offset_mv) > 50",
             '  echo "Error: IN is more than 50 mV from VREF at the operating point"',
             "end"]
    for role, model in ROLES.items():
        device = f"@m.xdut.x{role}_1.m{model}"
        for quantity in QUANTITIES:
            lines.append(f"let {role}_{quantity} = {device}[{quantity}]")
        lines.append("print " + " ".join(f"{role}_{quantity}" for quantity in QUANTITIES))
    for node in ("tail", "fold_out", "pm_out", "core_out", "OUT", "VREF"):
        name = node.lower()
        path = name if node.isupper() else f"xdut.{node}"
        lines += [f"let node_{name} = v({path})", f"print node_{name}"]
    lines += [
        "ac dec 20 1 1e9",
        "let gain_rel = vdb(xdut.core_out) - vdb(in)",
        "meas ac dc_gain_db find gain_rel at=10",
        "let corner_db = dc_gain_db - 3",
        "meas ac pole_hz when gain_rel=corner_db fall=1",
        "meas ac unity_hz when gain_rel=0 fall=1",
        "alter VAC acmag = 0",
        "alter IZ acmag = 1",
        "ac dec 20 1 1e9",
        "let impedance = abs(v(xdut.core_out))",
        "let node_capacitance = 1/(2*pi*frequency*impedance)",
        "meas ac core_resistance find impedance at=10",
        "meas ac core_capacitance find node_capacitance at=1e6",
        "alter VAC acmag = 1",
        "alter IZ acmag = 0",
        "destroy all",
        "noise v(xdut.core_out) VAC dec 10 100 100e6",
        "setplot noise1",
    ]
    for frequency, index in NOISE_POINTS.items():
        lines += [f"let input_noise_{index} = inoise_spectrum[{index}]",
                  f"let output_noise_{index} = onoise_spectrum[{index}]",
                  f"let noise_frequency_{index} = frequency[{index}]",
                  f"print input_noise_{index} output_noise_{index} noise_frequency_{index}"]
    lines += [".endc", ".end", ""]
    return circuit + "\n" + "\n".join(lines)


def simulate(netlist, corner, folder=None):
    """Figures of the hand deck and of the openloop and noise benches, under the CSA's bench conditions."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise HandAnalysisError(f"netlist {netlist} does not exist; run make schematic first")
    conditions = csa_conditions().spice()
    full = bench_text(deck(corner), corner, netlist, conditions=conditions)
    where = f"hand-analysis deck at {corner.name}"
    figures = parse_figures(run_text(full, where, folder), where)
    for frequency, index in NOISE_POINTS.items():
        found = figures.get(f"noise_frequency_{index}")
        if found is None or not math.isclose(found, frequency, rel_tol=1e-6):
            raise HandAnalysisError(f"{where}: noise point {index} is at {found} Hz, not {frequency:g} Hz")
    for bench in ("openloop", "noise"):
        run = None if folder is None else Path(folder) / bench
        figures.update({f"{bench}.{name}": value
                        for name, value in run_deck(BENCHES / f"{bench}.sp", corner, netlist, run,
                                                    conditions=conditions).items()})
    return figures


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    """One role's operating point, all its parallel units together, in SI units."""
    role:      str
    model:     str
    count:     int
    current:   float
    gm:        float
    gmb:       float
    gds:       float
    vgs:       float
    vds:       float
    vsb:       float
    overdrive: float
    vdsat:     float
    threshold: float
    cgg:       float
    cgd:       float
    cdb:       float
    width:     float
    length:    float
    fingers:   int

    @property
    def ro(self):
        return 1.0 / self.gds

    @property
    def gm_id(self):
        return self.gm / self.current


# Source-to-bulk voltage of each role, from the printed nodes
BODY = {
    "pair_out":      lambda nodes, vdd: 0.0,
    "fold_sink_out": lambda nodes, vdd: 0.0,
    "ncasc_out":     lambda nodes, vdd: nodes["fold_out"],
    "pcasc_out":     lambda nodes, vdd: vdd - nodes["pm_out"],
    "pmirror_out":   lambda nodes, vdd: 0.0,
    "tail":          lambda nodes, vdd: 0.0,
    "follower":      lambda nodes, vdd: nodes["out"],
}


def devices(figures, sizing, vdd):
    """Devices of the roles in ROLES from the printed op, scaled by their counts."""
    by_role = {device.role: device for device in sizing.transistors}
    nodes = {}
    for node in ("tail", "fold_out", "pm_out", "core_out", "out", "vref"):
        if f"node_{node}" not in figures:
            raise HandAnalysisError(f"the operating point printed no node_{node}")
        nodes[node] = figures[f"node_{node}"]
    found = {}
    for role in ROLES:
        base = role.removesuffix("_out")
        if base not in by_role:
            raise HandAnalysisError(f"the sizing has no role {base}")
        sized = by_role[base]
        values = {}
        for quantity in QUANTITIES:
            key = f"{role}_{quantity}"
            if key not in figures:
                raise HandAnalysisError(f"the operating point printed no {key}")
            values[quantity] = figures[key]
        count = sized.count
        found[role] = Device(
            role=role, model=ROLES[role], count=count,
            current=count * abs(values["id"]), gm=count * values["gm"], gmb=count * values["gmbs"],
            gds=count * values["gds"],
            vgs=abs(values["vgs"]), vds=abs(values["vds"]), vsb=BODY[role](nodes, vdd),
            overdrive=abs(values["vgs"]) - abs(values["vth"]),
            vdsat=abs(values["vdsat"]), threshold=values["vth"],
            cgg=count * values["cgg"], cgd=count * abs(values["cgd"]), cdb=count * abs(values["capbd"]),
            width=count * sized.total_width * 1e-6, length=sized.l * 1e-6, fingers=sized.nf)
    return found, nodes


def mim_capacitance(side_w, side_l):
    return MIM_AREA_F_PER_UM2 * (side_w + MIM_EDGE_UM) * (side_l + MIM_EDGE_UM)


# ----------------------------------------------------------------------------
# Device noise at the operating point
# ----------------------------------------------------------------------------

# Flicker noise is read far below every device's corner frequency and the
# white level far above it, as the gm/ID tables do.
NOISE_FREQUENCIES = (1e-3, 1e-1, 1e9)


@dataclass(frozen=True)
class DeviceNoise:
    """Gate-referred noise of a whole role: white level and 1/f^a flicker at 1 Hz, V2/Hz."""
    white:    float
    flicker:  float
    exponent: float

    def density(self, frequency):
        return self.white + self.flicker / np.asarray(frequency, dtype=float) ** self.exponent


def device_noise(found, corner, folder=None):
    """Runs .noise on one unit of each role at its own size and bias."""
    lines = ["* hand-analysis device noise", corner_header(corner)]
    for index, device in enumerate(found.values(), start=1):
        sign = 1 if kit.transistor(device.model).polarity == "n" else -1
        unit_width = device.width / device.count * 1e6
        lines += [f"vg{index} g{index} 0 dc {sign * device.vgs:.9g} ac 1",
                  f"vd{index} d{index} 0 dc {sign * device.vds:.9g}",
                  f"vb{index} b{index} 0 dc {-sign * device.vsb:.9g}",
                  f"vs{index} d{index} m{index} 0",
                  f"x{index} m{index} g{index} 0 b{index} {device.model} w={unit_width:.6g} "
                  f"l={device.length * 1e6:.6g} nf={device.fingers}",
                  f"h{index} o{index} 0 vs{index} 1"]
    lines += [".control", "set num_threads=1"]
    for index in range(1, len(found) + 1):
        lines += [f"noise v(o{index}) vg{index} dec 1 1e-3 1e9",
                  f"let low_{index} = noise1.onoise_spectrum[0]",
                  f"let mid_{index} = noise1.onoise_spectrum[2]",
                  f"let high_{index} = noise1.onoise_spectrum[12]",
                  f"print low_{index} mid_{index} high_{index}",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    where = f"hand-analysis device noise at {corner.name}"
    figures = parse_figures(run_text("\n".join(lines), where, folder), where)

    low, mid, _ = NOISE_FREQUENCIES
    result = {}
    for index, (role, device) in enumerate(found.items(), start=1):
        try:
            densities = [figures[f"{name}_{index}"] ** 2 for name in ("low", "mid", "high")]
        except KeyError as error:
            raise HandAnalysisError(f"{where}: ngspice printed no {error.args[0]}") from None
        white = densities[2]
        flicker_low, flicker_mid = densities[0] - white, densities[1] - white
        if not (flicker_low > 0 and flicker_mid > 0 and white > 0):
            raise HandAnalysisError(f"{where}: {role} has no usable flicker and white levels")
        exponent = math.log(flicker_low / flicker_mid) / math.log(mid / low)
        # The units' drain noise adds in power, and the role's gm refers it
        # to the gate.
        scale = device.count / device.gm ** 2
        result[role] = DeviceNoise(white=white * scale, flicker=flicker_low * low ** exponent * scale,
                                   exponent=exponent)
    return result


# ----------------------------------------------------------------------------
# Figures in the thesis's form
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    equation: str
    figure:   str
    unit:     str
    hand:     float
    ngspice:  float
    note:     str = ""
    absolute: bool = False

    @property
    def difference(self):
        """Hand less ngspice for figures in dB, else hand over ngspice less one.

        A figure in dB is compared as the ratio of the two gains, so that
        20 % stands for 1.58 dB. NaN where either figure is not a number.
        """
        if not (math.isfinite(self.hand) and math.isfinite(self.ngspice)):
            return math.nan
        if self.absolute:
            return self.hand - self.ngspice
        if self.ngspice == 0:
            return math.nan
        return self.hand / self.ngspice - 1

    @property
    def missed(self):
        if self.absolute:
            return not abs(self.difference) <= 20 * math.log10(1 + MISS)
        return not abs(self.difference) <= MISS


MISS = 0.20


def _try(function, *arguments):
    """The hand figure, or NaN with the reason where the equation cannot take the inputs."""
    try:
        return function(*arguments), ""
    except hand.HandError as error:
        return math.nan, f"not defined here: {error}"


def overdrive(device):
    """Vov = VGS - Vth, or the model's vdsat where VGS sits at or below Vth.

    The square law has no Vov below threshold, and a device there still
    conducts, so the model's own saturation voltage stands in and the note
    says so.
    """
    if device.overdrive > 0:
        return device.overdrive, f"Vov = VGS - Vth = {device.overdrive * 1e3:.0f} mV"
    return device.vdsat, (f"VGS - Vth = {device.overdrive * 1e3:.0f} mV, so Vov is the model's "
                          f"vdsat of {device.vdsat * 1e3:.0f} mV")


def figures(found, noise, simulated, sizing, corner):
    """Rows of hand figures beside their ngspice counterparts."""
    pair, sink, ncasc = found["pair_out"], found["fold_sink_out"], found["ncasc_out"]
    pcasc, mirror, tail, follower = found["pcasc_out"], found["pmirror_out"], found["tail"], found["follower"]
    temperature = corner.temp + 273.15
    gain_db = simulated["openloop.dc_gain_db"]
    ro_simulated = simulated["core_resistance"]
    rows = []

    # Transconductance
    pair_overdrive, pair_why = overdrive(pair)
    gm_hand = hand.transconductance_from_overdrive(pair.current, pair_overdrive)
    rows.append(Row("(3.1)", "Gm of one input device, 2 ID / Vov", "uS", gm_hand * 1e6, pair.gm * 1e6,
                    f"{pair_why}, at gm/ID = {pair.gm_id:.1f} /V; ngspice figure is the op's gm"))

    # Output resistance
    upper = pcasc.gm * pcasc.ro * mirror.ro
    fold = hand.parallel(sink.ro, pair.ro)
    ro_33 = hand.cascode_output_resistance(pcasc.gm, pcasc.ro, mirror.ro, ncasc.gm, ncasc.ro, sink.ro, pair.ro)
    def full_cascode(device, source_resistance):
        return device.ro + (1 + (device.gm + device.gmb) * device.ro) * source_resistance

    ro_full = hand.parallel(full_cascode(pcasc, mirror.ro), full_cascode(ncasc, fold))
    body = (f"with gm + gmb (gmb adds {ncasc.gmb / ncasc.gm:.0%} on the n side, {pcasc.gmb / pcasc.gm:.0%} on "
            f"the p side) and the full ro + (1 + (gm + gmb) ro) rs of each cascode, the same op gives "
            f"{ro_full / 1e6:.1f} Mohm")
    rows.append(Row("(3.3)", "Ro at core_out", "Mohm", ro_33 / 1e6, ro_simulated / 1e6,
                    f"ngspice figure is the node's impedance at 10 Hz; {body}"))
    ro_323 = hand.preamplifier_output_resistance(upper, fold, ncasc.gm, ncasc.ro)
    rows.append(Row("(3.23)", "Ro, lower cascode as ro2 + gm9 ro9 ro2", "Mohm", ro_323 / 1e6, ro_simulated / 1e6,
                    body))

    def early(device):
        return device.ro * device.current / device.length, device.length, device.current

    cascode_overdrive, cascode_why = overdrive(ncasc)
    ro_34 = hand.cascode_output_resistance_early(early(ncasc)[0], ncasc.length, cascode_overdrive,
                                                 [early(pair), early(sink), early(mirror)])
    stretch = ncasc.current / (cascode_overdrive * ncasc.gm)
    rows.append(Row("(3.4)", "Ro from Early voltages", "Mohm", ro_34 / 1e6, ro_simulated / 1e6,
                    f"{cascode_why}; VAL8 L8 / Vov8 is {stretch:.2f} times the op's gm8 ro8, and M12's rds "
                    f"is put in parallel with the lower node"))

    # Gain
    split = fold / (fold + 1.0 / (ncasc.gm + ncasc.gmb))
    gain_32 = hand.voltage_gain(pair.gm, ro_33)
    rows.append(Row("(3.2)", "core DC gain, op gm and (3.3) Ro", "dB", 20 * math.log10(gain_32), gain_db,
                    f"each fold node passes {split:.0%} of the pair's signal current to its cascode and loses "
                    f"the rest in the sinks and the pair ({fold / 1e3:.0f} kohm against 1 / (gm + gmb) of "
                    f"{1e-3 / (ncasc.gm + ncasc.gmb):.0f} kohm); with that split and the full cascode form the "
                    f"same op gives {20 * math.log10(split * pair.gm * ro_full):.1f} dB", absolute=True))
    gain_35 = hand.cascode_ota_gain(pair.current, pair_overdrive, early(ncasc)[0], ncasc.length,
                                    cascode_overdrive, [early(pair), early(sink), early(mirror)])
    rows.append(Row("(3.5)", "core DC gain, (3.1) Gm and (3.4) Ro", "dB", 20 * math.log10(gain_35), gain_db,
                    "carries the misses of (3.1) and (3.4)", absolute=True))

    # Input common-mode range, as room either side of VREF
    vref = simulated["node_vref"]
    tail_overdrive, tail_why = overdrive(tail)
    sink_overdrive, sink_why = overdrive(sink)
    low, high = hand.common_mode_range_pmos(corner.vdd, tail_overdrive, pair_overdrive, sink_overdrive,
                                            pair.threshold)
    rows.append(Row("(3.8)", "room above VREF before the tail leaves saturation", "mV", (high - vref) * 1e3,
                    (tail.vds - tail.vdsat) * 1e3,
                    f"ngspice figure is the tail's VSD less its vdsat; tail {tail_why}"))
    rows.append(Row("(3.8)", "room below VREF before the pair leaves saturation", "mV", (vref - low) * 1e3,
                    (pair.vds - pair.vdsat) * 1e3,
                    f"ngspice figure is the pair's VSD less its vdsat; the thesis puts the fold node at "
                    f"Vov3 = {sink_overdrive * 1e3:.0f} mV, the op at {simulated['node_fold_out'] * 1e3:.0f} mV"))

    # Output node pole and crossover
    cc = mim_capacitance(sizing.cc.w, sizing.cc.l)
    load = cc + follower.cgd
    pole = hand.dominant_pole((ncasc.cgd + pcasc.cgd) / 2, (ncasc.cdb + pcasc.cdb) / 2, load, ro_33)
    capacitance = load + ncasc.cgd + pcasc.cgd + ncasc.cdb + pcasc.cdb
    rows.append(Row("(3.24)", "dominant pole at core_out", "kHz", pole / (2 * math.pi) / 1e3,
                    simulated["pole_hz"] / 1e3,
                    f"(3.3) Ro with {capacitance * 1e15:.0f} fF, where the node's impedance gives "
                    f"{simulated['core_capacitance'] * 1e15:.0f} fF at 1 MHz; with the simulated Ro the same C "
                    f"gives {1e-3 / (2 * math.pi * ro_simulated * capacitance):.1f} kHz"))
    fold_pole = (ncasc.gm + ncasc.gmb) / (2 * math.pi * ncasc.cgg)
    crossover = hand.voltage_gain(pair.gm, 1.0 / capacitance) / (2 * math.pi)
    bandwidth = split * crossover
    # Unity gain of a single pole at bandwidth with a second pole at fold_pole
    square = (-fold_pole ** 2 + math.sqrt(fold_pole ** 4 + 4 * bandwidth ** 2 * fold_pole ** 2)) / 2
    rows.append(Row("(3.14)", "core unity-gain frequency, Gm / C", "MHz", crossover / 1e6,
                    simulated["unity_hz"] / 1e6,
                    f"one input pair, so Gm in place of 2 Gm; with {split:.0%} of Gm and the fold nodes' pole at "
                    f"{fold_pole / 1e6:.0f} MHz (cascode gm + gmb over its Cgg) the same C gives "
                    f"{math.sqrt(square) / 1e6:.1f} MHz"))

    # Noise of one device
    thermal = {role: hand.thermal_density(device.gm, temperature) for role, device in found.items()}
    rows.append(Row("(3.30)", "thermal density of one input device", "nV/rtHz",
                    math.sqrt(thermal["pair_out"]) * 1e9, math.sqrt(noise["pair_out"].white) * 1e9,
                    "ngspice figure is the device's own white level at its size and op"))

    # Input-referred noise: both sides of the pair, the sinks and the
    # mirror, and the four cascodes with (3.26)'s Gm = 1 / rds
    def input_density(frequency):
        densities = {role: thermal[role] + noise[role].flicker / frequency ** noise[role].exponent
                     for role in found}
        listed = [(pair.gm, densities["pair_out"])] * 2 + [(sink.gm, densities["fold_sink_out"])] * 2 \
            + [(mirror.gm, densities["pmirror_out"])] * 2 \
            + [(1.0 / fold, densities["ncasc_out"])] * 2 + [(1.0 / mirror.ro, densities["pcasc_out"])] * 2
        return hand.output_noise(ro_33, listed) / (pair.gm * ro_33) ** 2, densities

    excess = {role: noise[role].white / thermal[role] for role in found}
    referral = (f"each device's white level at its own op is {excess['fold_sink_out']:.1f} times 8kT / (3 gm) "
                f"for the sinks, {excess['ncasc_out']:.1f} for the n cascodes and {excess['pmirror_out']:.1f} for "
                f"the mirror; the mirror's noise enters after the fold nodes' {split:.0%} split")
    for frequency, index in NOISE_POINTS.items():
        if frequency not in (1e4, 1e6):
            continue
        label = f"{frequency / 1e3:g} kHz" if frequency < 1e6 else f"{frequency / 1e6:g} MHz"
        density, densities = input_density(frequency)
        rows.append(Row("(3.25), (3.26)", f"input-referred noise at {label}, every device", "nV/rtHz",
                        math.sqrt(density) * 1e9, simulated[f"input_noise_{index}"] * 1e9,
                        f"flicker from each device's own noise run; {referral}"))
        thesis = hand.input_noise(pair.gm, densities["pair_out"], sink.gm, densities["fold_sink_out"],
                                  fold, densities["ncasc_out"])
        rows.append(Row("(3.27)", f"input-referred noise at {label}, pair and sinks", "nV/rtHz",
                        math.sqrt(thesis) * 1e9, simulated[f"input_noise_{index}"] * 1e9,
                        "leaves out the PMOS mirror, which the thesis's pre-amplifier does not have; "
                        f"{referral}"))

    # Closed forms of the pair over its NMOS sinks, K from the square law
    def process_k(device):
        value, _ = overdrive(device)
        return 2 * device.current / value ** 2 * device.length / device.width

    frequency = 1e4
    coefficient = {role: noise[role].flicker / frequency ** noise[role].exponent * frequency
                   * found[role].width * found[role].length for role in ("pair_out", "fold_sink_out")}
    k_p, k_n = process_k(pair), process_k(sink)
    flicker_pair = hand.flicker_density(coefficient["pair_out"], frequency, pair.width, pair.length)
    flicker = hand.flicker_input_noise(flicker_pair, k_n, coefficient["fold_sink_out"], k_p,
                                       coefficient["pair_out"], pair.length, sink.length)
    simulated_flicker = simulated["input_noise_20"] ** 2 - hand.input_noise(
        pair.gm, thermal["pair_out"], sink.gm, thermal["fold_sink_out"])
    equal = (f"assumes one current in M1 and M3 (here {pair.current * 1e6:.2f} and {sink.current * 1e6:.2f} uA) "
             f"and K from 2 ID / Vov2")
    rows.append(Row("(3.28), (3.29)", "flicker input-referred noise at 10 kHz, pair and sinks", "nV/rtHz",
                    math.sqrt(flicker) * 1e9, math.sqrt(max(simulated_flicker, 0.0)) * 1e9,
                    f"B from each device's noise run at 10 kHz; {equal}; ngspice figure is the simulated density "
                    f"less the hand thermal part"))
    thermal_total = hand.thermal_input_noise(thermal["pair_out"], k_n, sink.width, sink.length, k_p,
                                             pair.width, pair.length)
    rows.append(Row("(3.31)", "thermal input-referred noise, pair and sinks", "nV/rtHz",
                    math.sqrt(thermal_total) * 1e9, simulated["input_noise_50"] * 1e9,
                    f"{equal}; the sinks' white level is {excess['fold_sink_out']:.1f} times (3.30); ngspice figure "
                    f"is the density at 10 MHz"))

    # ENC behind the benches' shaper
    conditions = csa_conditions()
    grid = np.logspace(2, 8, 601)
    density = np.array([input_density(frequency)[0] for frequency in grid])
    cf = mim_capacitance(sizing.cf.w, sizing.cf.l) / 2
    total = conditions.detector_f + cf + pair.cgg
    enc = enc_from_spectrum(grid, density, total, conditions.peaking_s, conditions.shaper_order)
    shaper = f"CR-RC{conditions.shaper_order} of {conditions.peaking_s * 1e6:g} us peaking"
    rows.append(Row("(3.25) with umbis.enc", f"ENC, {shaper}", "e-", enc, simulated["noise.enc_e"],
                    f"CT = Cdet + Cf + Cgg of the pair = {total * 1e12:.3f} pF, 100 Hz to 100 MHz; thermal noise "
                    f"from (3.30), which the sinks exceed {excess['fold_sink_out']:.1f} times; the follower and the "
                    f"bias devices are left out"))
    return rows


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def _value(number):
    return "n/a" if not math.isfinite(number) else f"{number:.4g}"


def _difference(row):
    if not math.isfinite(row.difference):
        return "n/a"
    return f"{row.difference:+.2f} dB" if row.absolute else f"{row.difference:+.1%}"


def _cell(text):
    return text.replace("\n", " ")


def render(rows, found, corner, run):
    """doc/hand_analysis.rst from the rows and the devices."""
    misses = sum(row.missed for row in rows)
    lines = [
        f".. Generated by {run}. Edits are lost on the next run.",
        "",
        "=====================================",
        "CSA core in the thesis's hand form",
        "=====================================",
        "",
        "1. Design",
        "=========",
        "",
        "The square-law hand analysis of \"Design of the Analog Blocks Used in a Field Programmable Mixed Array",
        "(FPMA) in 90-nm CMOS Technology\" (Sections 3.1, 3.2 and 3.5), ported as umbis.hand, is applied to the",
        "CSA core of blocks/csa/sizing.json. Each hand figure takes the schematic's operating point from",
        "ngspice (currents, gm, gds, capacitances and node voltages) and each device's own noise from a",
        "noise run of one unit at its size and bias, and is set beside what ngspice gives for the whole",
        "core: the openloop bench's gain, the noise bench's ENC, and the impedance, poles and input-referred",
        "noise of an open-loop run of the same circuit. A row is a miss where the two differ by more than",
        "20 % (1.58 dB for a gain), and its note gives the reason found.",
        "",
        f"The figures come from the run named in the first line, at the {corner.name} corner ({corner.process},",
        f"{corner.vdd:g} V, {corner.temp:g} C). {misses} of {len(rows)} rows miss. That line names the command and",
        "the sizing file with the start of its SHA-256 digest, and no commit, so that the copy in doc/ stays equal",
        "to the one that ``make hand`` builds until the design or this program changes.",
        "",
        "2. Operating point",
        "==================",
        "",
        "The table lists the devices that the equations take, each role's parallel units together. The",
        "thesis's M1,2 is the input pair, M4 the folding sink, M8 the n cascode, M10 the p cascode and M12",
        "the PMOS mirror.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Role",
        "     - Units",
        "     - ID (uA)",
        "     - gm (uS)",
        "     - gm/ID (1/V)",
        "     - ro (Mohm)",
        "     - VGS - Vth (mV)",
        "     - VDS (mV)",
        "     - vdsat (mV)",
    ]
    for device in found.values():
        lines += [f"   * - {device.role}",
                  f"     - {device.count}",
                  f"     - {device.current * 1e6:.3f}",
                  f"     - {device.gm * 1e6:.2f}",
                  f"     - {device.gm_id:.1f}",
                  f"     - {device.ro / 1e6:.3f}",
                  f"     - {device.overdrive * 1e3:.0f}",
                  f"     - {device.vds * 1e3:.0f}",
                  f"     - {device.vdsat * 1e3:.0f}"]
    lines += [
        "",
        "3. Figures",
        "==========",
        "",
        "The table sets each hand figure beside its ngspice counterpart. The difference is hand over ngspice",
        "less one, or hand less ngspice in dB for a gain.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Equation",
        "     - Figure",
        "     - Unit",
        "     - Hand",
        "     - ngspice",
        "     - Difference",
        "     - Miss",
        "     - Note",
    ]
    for row in rows:
        lines += [f"   * - {row.equation}",
                  f"     - {_cell(row.figure)}",
                  f"     - {row.unit}",
                  f"     - {_value(row.hand)}",
                  f"     - {_value(row.ngspice)}",
                  f"     - {_difference(row)}",
                  f"     - {'miss' if row.missed else ''}",
                  f"     - {_cell(row.note)}"]
    return "\n".join(lines) + "\n"


def describe_run(command, sizing_path):
    """The command and the sizing that a generated file names.

    No commit is named, because the committed copy would then differ from a
    rebuilt one on every commit. The digest of the sizing file stands in.
    """
    sizing_path = Path(sizing_path)
    try:
        digest = hashlib.sha256(sizing_path.read_bytes()).hexdigest()
    except OSError as error:
        raise HandAnalysisError(f"sizing {sizing_path} cannot be read ({error.strerror})") from None
    return f"``{command}`` from {sizing_path} (SHA-256 {digest[:12]})"


def generate(netlist, sizing_path, corner, out, command, folder):
    """Runs the benches, works the rows and writes the document; returns the rows."""
    sizing = load_sizing(sizing_path)
    folder = Path(folder)
    simulated = simulate(netlist, corner, folder / "circuit")
    found, _ = devices(simulated, sizing, corner.vdd)
    noise = device_noise(found, corner, folder / "devices")
    rows = figures(found, noise, simulated, sizing, corner)
    text = render(rows, found, corner, describe_run(command, sizing_path))

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(f".{out.name}.partial")
    partial.write_text(text)
    partial.replace(out)
    return rows
