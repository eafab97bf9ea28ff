# ----------------------------------------------------------------------------
# veriloga.py : CSA Verilog-A model from the sign-off figures
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq, least_squares, minimize_scalar

from umbis import PROJECT_ROOT, UmbisError
from umbis.blocks.csa.model import NOISE_BAND, bench_module
from umbis.blocks.csa.prediction import run_name as signoff_run
from umbis.blocks.csa.prediction import signoff_lines
from umbis.blocks.csa.spec import csa_conditions
from umbis.enc import EncError, enc_closed_form, enc_from_spectrum
from umbis.kit import corners
from umbis.spice import SpiceError, run_deck

BENCHES = PROJECT_ROOT / "benches" / "csa"
CORNER  = "tt"

ROWS = {
    "charge_gain":    "mV/fC",
    "dc_gain":        "dB",
    "enc":            "e-",
    "supply_current": "uA",
    "input_range":    "fC",
    "nonlinearity":   "%",
    "phase_margin":   "deg",
}

# Bench conditions
CHARGE_BENCH_FC = 10
RANGE_TOLERANCE = 0.02

# Ranges of the fits
NOISE_FIT_HZ = (NOISE_BAND[0], 1e7)
RESET_FIT_HZ = (1e3, 1e7)
SHARPNESS    = (1.0, 30.0)
RESISTANCE   = (0.25, 4.0)

# Fit runs on the extracted netlist
SECOND_DETECTOR_F = 0.5e-12
RESET_FIT_US      = (0.5, 1.5)
RESIDUE_COLUMNS   = ["reset_us", "residue_mv"]

# Model constants, which no sign-off figure sets
RST_THRESHOLD_V = 0.6
RST_WIDTH_V     = 0.02
OUTPUT_OHM      = 1e3
LEAK_OHM        = 1e15

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NODE   = re.compile(r"^([A-Za-z_][\w.#]*)\s+(\S+)\s*$")


class VerilogAError(UmbisError):
    pass


# ----------------------------------------------------------------------------
# Sign-off inputs
# ----------------------------------------------------------------------------

def read_values(path):
    """{row: value} of the tt column of a sign-off values.csv, for the rows the model needs."""
    found = {}
    for number, row, where, value, unit in signoff_lines(path, VerilogAError):
        if row not in ROWS or where != CORNER:
            continue
        if unit != ROWS[row]:
            raise VerilogAError(f"{path}, line {number}: {row} is in {unit!r}, not {ROWS[row]}")
        if row in found:
            raise VerilogAError(f"{path}, line {number}: {row} at {CORNER} is given twice")
        found[row] = value
    missing = [row for row in ROWS if row not in found]
    if missing:
        raise VerilogAError(f"{path} has no {CORNER} figure for {', '.join(missing)}")
    return found


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise VerilogAError(f"{what} {path} does not exist")
    return path.read_text(errors="replace")


def printed(path, names, what):
    """{name: value} of figures printed once each as 'name = number' in a log."""
    found = {}
    for line in read_text(path, what).splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise VerilogAError(f"{path}: {match[1]} is printed twice")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise VerilogAError(f"{path}: {match[1]} is not a number: {match[2]!r}") from None
        if not math.isfinite(found[match[1]]):
            raise VerilogAError(f"{path}: {match[1]} is {match[2]}")
    missing = [name for name in names if name not in found]
    if missing:
        raise VerilogAError(f"{path} prints no {', '.join(missing)}")
    return found


def node_voltages(path, names):
    """{node: volts} from the operating-point listing of an ngspice log."""
    lines = read_text(path, "noise bench log").splitlines()
    start = next((index for index, line in enumerate(lines) if line.split()[:2] == ["Node", "Voltage"]), None)
    if start is None:
        raise VerilogAError(f"{path} holds no operating-point listing")
    found = {}
    for line in lines[start + 2:]:
        match = NODE.match(line.strip())
        if not match:
            break
        if match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise VerilogAError(f"{path}: node {match[1]} is not a number: {match[2]!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise VerilogAError(f"{path}: the operating-point listing has no {', '.join(missing)}")
    return found


def read_peaks(path):
    """Shaper peaks of the tt linearity run, electrons and holes, in volts by charge in fC."""
    linearity = bench_module("linearity")
    try:
        found = linearity.read_figures(read_text(path, "linearity bench log"))
    except linearity.LinearityError as error:
        raise VerilogAError(f"{path}: {error}") from None
    return found["peak"], found["hole_peak"]


def read_loop(path):
    """Frequencies and complex loop gain of one run of the loop bench."""
    loop = bench_module("loop")
    try:
        frequencies, drive, load, current = loop.read_data(read_text(path, "loop bench data"), Path(path).name)
        return np.array(frequencies), np.array(loop.loop_gain(drive, load, current))
    except loop.LoopError as error:
        raise VerilogAError(f"{path}: {error}") from None


def read_spectrum(path):
    """Frequencies and input-referred noise current density (A/rtHz) from a wrdata file."""
    lines = read_text(path, "noise spectrum").splitlines()
    if not lines:
        raise VerilogAError(f"{path} is empty")
    header = lines[0].split()
    if header[:2] != ["frequency", "inoise_spectrum"]:
        raise VerilogAError(f"{path} does not start with the columns frequency, inoise_spectrum")
    frequencies, density = [], []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise VerilogAError(f"{path}, line {number}: cannot read {line.strip()!r}") from None
        if len(values) != len(header) or not all(map(math.isfinite, values)):
            raise VerilogAError(f"{path}, line {number}: expected {len(header)} finite numbers")
        frequencies.append(values[0])
        density.append(values[1])
    frequencies, density = np.array(frequencies), np.array(density)
    if frequencies.size < 10 or np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise VerilogAError(f"{path}: the frequencies must rise from above zero over at least 10 points")
    if np.any(density <= 0):
        raise VerilogAError(f"{path}: a noise density is not above zero")
    low, high = NOISE_BAND
    if frequencies[0] > low * 1.001 or frequencies[-1] < high * 0.999:
        raise VerilogAError(f"{path} does not span the noise bench's {low:g} to {high:g} Hz")
    return frequencies, density


def read_residues(path):
    """{RST high time in us: residue in mV} of the shortened-reset runs, one row per time of RESET_FIT_US."""
    lines = [line for line in read_text(path, "reset residues").splitlines()
             if line.strip() and not line.startswith("#")]
    if not lines or [word.strip() for word in lines[0].split(",")] != RESIDUE_COLUMNS:
        raise VerilogAError(f"{path} does not start with the columns {', '.join(RESIDUE_COLUMNS)}")
    found = {}
    for line in lines[1:]:
        words = line.split(",")
        try:
            reset_us, residue_mv = (float(word) for word in words)
        except ValueError:
            raise VerilogAError(f"{path}: cannot read {line.strip()!r} as two numbers") from None
        if not math.isfinite(residue_mv) or residue_mv <= 0:
            raise VerilogAError(f"{path}: the residue after {reset_us:g} us must be above zero, not {residue_mv:g} mV")
        if reset_us in found:
            raise VerilogAError(f"{path}: {reset_us:g} us is given twice")
        found[reset_us] = residue_mv
    if sorted(found) != sorted(RESET_FIT_US):
        raise VerilogAError(f"{path} gives residues after {', '.join(f'{time:g}' for time in sorted(found)) or 'no time'}"
                            f" us, not {', '.join(f'{time:g}' for time in RESET_FIT_US)} us")
    early, late = min(found), max(found)
    if found[late] >= found[early]:
        raise VerilogAError(f"{path}: the residue does not fall from {early:g} to {late:g} us")
    return found


# ----------------------------------------------------------------------------
# Runs on the extracted netlist
# ----------------------------------------------------------------------------

SPECTRUM_CONTROL = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
noise v(shaped) IQ dec 20 {low:g} {high:g}
setplot noise1
wrdata spectrum.txt inoise_spectrum onoise_spectrum
.endc
.end
"""


def simulate_spectrum(netlist, folder, detector_f=None):
    """Runs the noise bench's .noise on a netlist at tt, under the CSA's bench conditions with the
    detector capacitance given, and returns the spectrum file it wrote."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise VerilogAError(f"extracted netlist {netlist} does not exist")
    source = (BENCHES / "noise.sp").read_text()
    if "\n.control" not in source:
        raise VerilogAError("benches/csa/noise.sp has no control block to replace")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "noise_spectrum.sp"
    deck.write_text(source.split("\n.control")[0] + SPECTRUM_CONTROL.format(low=NOISE_BAND[0], high=NOISE_BAND[1]))
    conditions = csa_conditions()
    if detector_f is not None:
        conditions = replace(conditions, detector_f=detector_f)
    spectrum = folder / "spectrum.txt"
    spectrum.unlink(missing_ok=True)
    try:
        run_deck(deck, typical(), netlist, folder, conditions=conditions.spice())
    except SpiceError as error:
        raise VerilogAError(str(error)) from None
    return spectrum


def simulate_residues(netlist, folder):
    """Runs the charge bench on a netlist at tt with its second reset cut to each time of RESET_FIT_US,
    and returns the residues file it wrote."""
    from umbis.blocks.csa.reset_temperature import ResetTemperatureError, reset_deck

    netlist = Path(netlist)
    if not netlist.is_file():
        raise VerilogAError(f"extracted netlist {netlist} does not exist")
    folder = Path(folder)
    lines = [",".join(RESIDUE_COLUMNS)]
    for reset_us in RESET_FIT_US:
        run = folder / f"reset_{reset_us:g}us"
        run.mkdir(parents=True, exist_ok=True)
        try:
            text, conditions = reset_deck(reset_us), csa_conditions().spice()
            deck = run / "charge_reset.sp"
            deck.write_text(text)
            figures = run_deck(deck, typical(), netlist, run, conditions=conditions)
        except (ResetTemperatureError, SpiceError) as error:
            raise VerilogAError(str(error)) from None
        if "residue_mv" not in figures:
            raise VerilogAError(f"the {reset_us:g} us reset run printed no residue_mv; see {run / 'run.log'}")
        lines.append(f"{reset_us:g},{figures['residue_mv']:.6g}")
    residues = folder / "residues.csv"
    residues.write_text("\n".join(lines) + "\n")
    return residues


def typical():
    return next(corner for corner in corners() if corner.name == CORNER)


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def crossing(peaks):
    """Charge in fC where the bench's range ratio passes 2 %, interpolated between its charges."""
    linearity = bench_module("linearity")
    charges = sorted(peaks)[1:]
    ratios = [linearity.range_ratio(peaks, charge) for charge in charges]
    for index, (charge, ratio) in enumerate(zip(charges, ratios)):
        if ratio <= RANGE_TOLERANCE:
            continue
        if index == 0:
            return float(charge)
        below, ratio_below = charges[index - 1], ratios[index - 1]
        return below + (charge - below) * (RANGE_TOLERANCE - ratio_below) / (ratio - ratio_below)
    return math.inf


def soft_limit(step, swing, sharpness):
    """OUT's rise for a linear step, the model's limit of knee swing and the given sharpness."""
    return step / (1 + (abs(step) / swing) ** sharpness) ** (1 / sharpness)


def limited_peaks(charges, slope, swing, sharpness, start):
    """The model's rises for each charge from a baseline start volts from the limit's centre."""
    rest = soft_limit(start, swing, sharpness)
    return {charge: soft_limit(start + slope * charge, swing, sharpness) - rest for charge in charges}


def knee_at(peaks, slope, sharpness, target, start=0.0):
    """Knee swing in volts whose peaks cross the bench's 2 % at the target charge."""

    def excess(swing):
        model = limited_peaks(peaks, slope, swing, sharpness, start)
        return min(crossing(model), 10 * max(peaks)) - target

    # A fully saturated sweep is flat and so lies on its own line, which
    # makes the crossing rise again at small knees. The knee is therefore
    # taken from the top down, at the first sign change.
    swings = np.geomspace(1e2, 1e-3, 61)
    before = excess(swings[0])
    for index in range(1, len(swings)):
        after = excess(swings[index])
        if before > 0 >= after:
            return brentq(excess, swings[index], swings[index - 1], xtol=1e-12, rtol=1e-12)
        before = after
    return None


def knee(peaks, slope, sign, start=0.0):
    """Knee swing, sharpness, crossing and deviation of one charge sign.

    The knee puts the model's 2 % crossing at the run's, and the sharpness
    gives the run's deviation from 1 fC to the input range row's charge.
    start is the baseline after reset, in volts towards this sign's limit.
    """
    linearity = bench_module("linearity")
    top_fc = csa_conditions().range_fc
    target = crossing(peaks)
    if not math.isfinite(target):
        raise VerilogAError(f"the {sign} peaks stay within {RANGE_TOLERANCE * 100:g} % of their line up to "
                            f"{max(peaks)} fC, so no knee can be set from them")
    try:
        deviation = linearity.deviation(peaks, top_fc)
    except linearity.LinearityError as error:
        raise VerilogAError(f"the {sign} peaks give no deviation ({error})") from None
    if deviation <= 0:
        raise VerilogAError(f"the {sign} peaks lie exactly on their line up to {top_fc:g} fC")

    def excess(sharpness):
        swing = knee_at(peaks, slope, sharpness, target, start)
        if swing is None:
            raise VerilogAError(f"no knee between 1 mV and 100 V gives the {sign} crossing at {target:.2f} fC")
        model = limited_peaks(peaks, slope, swing, sharpness, start)
        return math.log(linearity.deviation(model, top_fc) / deviation)

    low, high = SHARPNESS
    if excess(low) * excess(high) > 0:
        raise VerilogAError(f"no sharpness from {low:g} to {high:g} gives the {sign} deviation of {deviation:.3g} %")
    sharpness = brentq(excess, low, high, xtol=1e-6, rtol=1e-8)
    return knee_at(peaks, slope, sharpness, target, start), sharpness, target, deviation


def effective_capacitance(gain, swing, sharpness, start=0.0):
    """C of the step Q/C that the rising limit compresses to the charge bench's gain."""
    charge = CHARGE_BENCH_FC * 1e-15
    target = gain * 1e12

    def excess(capacitance):
        rise = limited_peaks([charge], 1 / capacitance, swing, sharpness, start)[charge]
        return rise / charge - target

    return brentq(excess, 0.5 / target, 2 / target, xtol=1e-24, rtol=1e-12)


def poles(loop_gain, crossover, margin):
    """Two pole frequencies that put a loop of DC gain loop_gain through 0 dB at crossover with margin."""
    lag = math.radians(180 - margin)
    if not 0 < lag < math.pi:
        raise VerilogAError(f"a phase margin of {margin:g} deg is out of reach for two poles")
    even = math.tan(lag / 2)
    if (1 + even**2) ** 2 >= loop_gain**2:
        raise VerilogAError(f"a loop gain of {loop_gain:.3g} cannot cross 0 dB with {margin:g} deg on two poles")

    def second(first):
        return math.tan(lag - math.atan(first))

    def excess(first):
        return (1 + first**2) * (1 + second(first) ** 2) - loop_gain**2

    first = brentq(excess, even, 2 * loop_gain, xtol=1e-12, rtol=1e-12)
    return crossover / first, crossover / second(first)


def noise_fit(frequencies, density, capacitance):
    """White level (V2/Hz), 1 Hz flicker level (V2/Hz) and exponent of the series noise on capacitance."""
    low, high = NOISE_FIT_HZ
    inside = (frequencies >= low * 0.999) & (frequencies <= high * 1.001)
    frequency = frequencies[inside]
    series = density[inside] ** 2 / (2 * np.pi * frequency * capacitance) ** 2

    def residual(terms):
        white, flicker, exponent = terms
        return np.log(np.exp(white) + np.exp(flicker) / frequency**exponent) - np.log(series)

    start = [math.log(series.min()), math.log(series[0] * frequency[0]), 1.0]
    fitted = least_squares(residual, start, bounds=([-np.inf, -np.inf, 0.3], [np.inf, np.inf, 1.7]),
                           x_scale=[1.0, 1.0, 0.1], xtol=1e-12, ftol=1e-12)
    if not fitted.success:
        raise VerilogAError(f"the noise fit did not converge ({fitted.message})")
    white, flicker, exponent = fitted.x
    return math.exp(white), math.exp(flicker), float(exponent)


def reset_zero(frequencies, reset_low, reset_high):
    """Zero of the reset path's feedback, from the loop gain with RST high over RST low."""
    low, high = RESET_FIT_HZ
    inside = (frequencies >= low * 0.999) & (frequencies <= high * 1.001)
    if inside.sum() < 10:
        raise VerilogAError(f"the loop data hold fewer than 10 points from {low:g} to {high:g} Hz")
    frequency = frequencies[inside]
    ratio = np.log(reset_high[inside] / reset_low[inside])

    def residual(terms):
        level, zero, pole = terms
        model = level + np.log((1 + 1j * frequency / np.exp(zero)) / (1 + 1j * frequency / np.exp(pole)))
        return np.concatenate([(model - ratio).real, (model - ratio).imag])

    middle = frequency[np.argmin(ratio.imag)]
    start = [ratio[0].real, math.log(middle * 3), math.log(middle / 3)]
    fitted = least_squares(residual, start, xtol=1e-12, ftol=1e-12)
    if not fitted.success:
        raise VerilogAError(f"the reset fit did not converge ({fitted.message})")
    _, zero, pole = fitted.x
    if zero <= pole:
        raise VerilogAError("the loop gain with RST high shows no reset zero above its pole")
    return math.exp(zero)


def spectrum_enc(spectrum):
    """ENC of an input-referred noise current spectrum behind the bench's shaper."""
    conditions = csa_conditions()
    frequencies, density = spectrum
    reference = 1e-12
    series = density**2 / (2 * np.pi * frequencies * reference) ** 2
    try:
        return enc_from_spectrum(frequencies, series, reference, conditions.peaking_s, conditions.shaper_order)
    except EncError as error:
        raise VerilogAError(f"a noise spectrum gives no ENC ({error})") from None


def input_capacitance(enc, detector, second_enc, second_detector):
    """Capacitance C0 at IN besides the detector, from the ENC at two detectors, taking ENC to follow
    Cdet + C0."""
    if detector == second_detector:
        raise VerilogAError("the two spectra must be taken at different detector capacitances")
    ratio = enc / second_enc
    if (ratio - 1) * (detector - second_detector) <= 0:
        raise VerilogAError(f"the ENC of {enc:.4g} e- at {detector * 1e12:g} pF and {second_enc:.4g} e- at "
                            f"{second_detector * 1e12:g} pF does not rise with the detector capacitance")
    total = (detector - ratio * second_detector) / (ratio - 1)
    if total <= 0:
        raise VerilogAError(f"the ENC of {enc:.4g} e- at {detector * 1e12:g} pF and {second_enc:.4g} e- at "
                            f"{second_detector * 1e12:g} pF leaves no capacitance at IN besides the detector")
    return total


def model_residue(reset_s, charge, cf, grounded, a0, f1, f2, r_reset):
    """Residue in volts at OUT that the model leaves after RST is high for reset_s, starting from charge
    on Cf and settled with RST low again. grounded is the capacitance from IN to ground, the detector's
    included.

    With RST high the model is linear in v(IN), the two pole nodes and
    the charge at IN, so its state is carried through the reset by the
    matrix exponential. The pedestal is the same charge at either reset,
    so it drops out of the residue.
    """
    w1, w2, g = 2 * math.pi * f1, 2 * math.pi * f2, 1 / r_reset
    total = grounded + cf
    matrix = np.array([
        [-g / total, cf * w2 / total, (g - cf * w2) / total],
        [-w1 * a0,   -w1,             0.0],
        [0.0,        w2,              -w2],
    ])
    held = grounded + cf * (1 + a0)
    start = -charge / held
    state = expm(matrix * reset_s) @ np.array([start, -a0 * start, -a0 * start])
    left = total * state[0] - cf * state[2]
    return -a0 * left / held


def reset_resistance(residues_mv, charge, cf, grounded, a0, f1, f2, start):
    """Reset resistance whose model residues come closest, in log, to those of the runs."""
    times = sorted(residues_mv)

    def misfit(log_resistance):
        error = 0.0
        for reset_us in times:
            model = model_residue(reset_us * 1e-6, charge, cf, grounded, a0, f1, f2, math.exp(log_resistance))
            if model <= 0:
                return math.inf
            error += math.log(model * 1e3 / residues_mv[reset_us]) ** 2
        return error

    low, high = (math.log(start * factor) for factor in RESISTANCE)
    fitted = minimize_scalar(misfit, bounds=(low, high), method="bounded", options={"xatol": 1e-9})
    if not fitted.success or not math.isfinite(fitted.fun):
        raise VerilogAError("the reset fit did not converge")
    resistance = math.exp(fitted.x)
    if min(abs(fitted.x - low), abs(fitted.x - high)) < 1e-3:
        raise VerilogAError(f"the residues ask for a reset resistance outside {RESISTANCE[0]:g} to "
                            f"{RESISTANCE[1]:g} times the {start / 1e6:.4g} Mohm of the reset zero")
    return resistance


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Parameters:
    cf:          float
    a0:          float
    f1:          float
    f2:          float
    swing_rise:  float
    sharp_rise:  float
    swing_fall:  float
    sharp_fall:  float
    out_offset:  float
    cin:         float
    white:       float
    flicker:     float
    flicker_exp: float
    r_reset:     float
    q_pedestal:  float
    idd:         float
    ibias:       float
    vbias:       float


@dataclass(frozen=True)
class Sources:
    values:          dict
    crossover:       float
    range_rise:      float
    range_fall:      float
    hole_deviation:  float
    fitted_enc:      float
    spectrum_enc:    float
    zero_r_reset:    float
    pedestal_mv:     float
    second_enc:      float
    residues:        dict
    fitted_residues: dict


def parameters(values, crossover_mhz, peaks, hole_peaks, loop_low, loop_high, spectrum, second_spectrum,
               residues, pedestal_mv, in_reset, nodes):
    """The model's parameters and the figures they came from."""
    conditions = csa_conditions()
    detector, ibias = conditions.detector_f, conditions.ibias_a
    gain = values["charge_gain"]
    a0 = 10 ** (values["dc_gain"] / 20)

    # The knees and the effective capacitance depend on each other only
    # through the small compression at the charge bench's 10 fC, so a few
    # rounds settle them. Every charge starts from the baseline after reset,
    # which the pedestal has moved towards the electrons' limit.
    start = pedestal_mv * 1e-3
    capacitance = 1e-15 / (gain * 1e-3)
    for _ in range(2):
        slope = 1e-15 / capacitance
        swing_rise, sharp_rise, range_rise, _ = knee(peaks, slope, "electron", start)
        swing_fall, sharp_fall, range_fall, hole_deviation = knee(hole_peaks, slope, "hole", -start)
        capacitance = effective_capacitance(gain, swing_rise, sharp_rise, start)

    # Cf + Cin from the ENC at two detectors. With a loop of DC gain a0, OUT
    # steps by Q / (Cf + (Cf + Cin + Cdet) / a0), which then gives Cf.
    measured = spectrum_enc(spectrum)
    second_enc = spectrum_enc(second_spectrum)
    around = input_capacitance(measured, detector, second_enc, SECOND_DETECTOR_F)
    cf = capacitance - (detector + around) / a0
    cin = around - cf
    if cf <= 0:
        raise VerilogAError(f"charge gain {gain:g} mV/fC and DC gain {values['dc_gain']:g} dB leave no Cf")
    if cin <= 0:
        raise VerilogAError(f"the ENC at {detector * 1e12:g} and {SECOND_DETECTOR_F * 1e12:g} pF puts "
                            f"{around * 1e15:.1f} fF at IN, no more than Cf of {cf * 1e15:.1f} fF")
    f1, f2 = poles(a0 * cf / (detector + around), crossover_mhz * 1e6, values["phase_margin"])

    # Series noise. The fit is scaled to the ENC of the spectrum it was
    # fitted to, not to the enc row, because the bench's transient peak
    # reads about 1 % below the ideal one on the model and the netlist alike.
    frequencies, density = spectrum
    total = detector + around
    white, flicker, exponent = noise_fit(frequencies, density, total)
    try:
        fitted = enc_closed_form(white, flicker, exponent, total, conditions.peaking_s, conditions.shaper_order).total
    except EncError as error:
        raise VerilogAError(f"the noise fit gives no ENC ({error})") from None
    scale = (measured / fitted) ** 2

    # Reset. The zero of the loop with RST high gives R as a small signal
    # and the starting point, and the residues of the runs then set it.
    (loop_frequencies, low), (high_frequencies, high) = loop_low, loop_high
    if loop_frequencies.shape != high_frequencies.shape or np.any(loop_frequencies != high_frequencies):
        raise VerilogAError("the loop runs with RST low and high are not on the same frequencies")
    zero = reset_zero(loop_frequencies, low, high)
    zero_r_reset = 1 / (2 * math.pi * zero * cf)
    charge = conditions.range_fc * 1e-15
    grounded = detector + cin
    r_reset = reset_resistance(residues, charge, cf, grounded, a0, f1, f2, zero_r_reset)
    fitted_residues = {reset_us: model_residue(reset_us * 1e-6, charge, cf, grounded, a0, f1, f2, r_reset) * 1e3
                       for reset_us in sorted(residues)}

    idd = values["supply_current"] * 1e-6 - ibias
    if idd <= 0:
        raise VerilogAError(f"supply_current {values['supply_current']:g} uA is not above the "
                            f"{ibias * 1e6:g} uA of IBIAS")
    found = Parameters(
        cf=cf, a0=a0, f1=f1, f2=f2, swing_rise=swing_rise, sharp_rise=sharp_rise, swing_fall=swing_fall,
        sharp_fall=sharp_fall, out_offset=in_reset - nodes["vref"], cin=cin, white=white * scale,
        flicker=flicker * scale, flicker_exp=exponent, r_reset=r_reset,
        q_pedestal=pedestal_mv * 1e-3 * capacitance, idd=idd, ibias=ibias, vbias=nodes["ibias"])
    sources = Sources(values=values, crossover=crossover_mhz, range_rise=range_rise, range_fall=range_fall,
                      hole_deviation=hole_deviation, fitted_enc=fitted, spectrum_enc=measured,
                      zero_r_reset=zero_r_reset, pedestal_mv=pedestal_mv, second_enc=second_enc,
                      residues=dict(residues), fitted_residues=fitted_residues)
    return found, sources


def read_run(values_path, spectrum_path=None, netlist=None, folder=None, second_spectrum_path=None,
             residues_path=None):
    """Parameters from a sign-off run folder, found beside its values.csv.

    The spectra and the residues not given are run on the extracted
    netlist, by default the run's own netlists/csa.spice.
    """
    values_path = Path(values_path)
    values = read_values(values_path)
    spec = values_path.parent
    crossover = printed(spec / "loop" / CORNER / "command.log", ["crossover_mhz"], "loop bench log")["crossover_mhz"]
    peaks, hole_peaks = read_peaks(spec / "linearity" / CORNER / "run.log")
    loop_low = read_loop(spec / "loop" / CORNER / "loop_rst_low.txt")
    loop_high = read_loop(spec / "loop" / CORNER / "loop_rst_high.txt")
    charge = printed(spec / "charge" / CORNER / "run.log", ["pedestal_mv", "in_reset"], "charge bench log")
    nodes = node_voltages(spec / "noise" / CORNER / "run.log", ["vref", "ibias"])

    netlist = Path(netlist) if netlist else spec.parent / "netlists" / "csa.spice"
    folder = Path(folder or PROJECT_ROOT / "build" / "csa" / "veriloga")
    if spectrum_path is None:
        spectrum_path = simulate_spectrum(netlist, folder)
    if second_spectrum_path is None:
        second_spectrum_path = simulate_spectrum(netlist, folder / f"detector_{SECOND_DETECTOR_F * 1e12:g}pF",
                                                 SECOND_DETECTOR_F)
    if residues_path is None:
        residues_path = simulate_residues(netlist, folder)
    spectrum = read_spectrum(spectrum_path)
    second_spectrum = read_spectrum(second_spectrum_path)
    residues = read_residues(residues_path)
    return parameters(values, crossover, peaks, hole_peaks, loop_low, loop_high, spectrum, second_spectrum,
                      residues, charge["pedestal_mv"], charge["in_reset"], nodes)


def run_name(run, values_path):
    return signoff_run(run, values_path, VerilogAError)


# ----------------------------------------------------------------------------
# Model text
# ----------------------------------------------------------------------------

TEMPLATE = """\
// Generated by `umbis veriloga --run {run}` from the tt figures of the sign-off run of commit {run}; do not edit.
// ----------------------------------------------------------------------------
// csa.va : behavioural model of the charge-sensitive amplifier
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

// The model holds at tt only. Every parameter comes from the tt figures and
// tt runs of one sign-off, and nothing in it follows the process corner,
// the supply or the temperature.
//
// Charge into IN steps OUT by -Q/Cf, so electrons raise it. The loop is
// referred to the benches' 1 pF on IN, at which its DC gain, crossover and
// phase margin are those of the run. cin stands for the pair's gate and the
// wiring of IN, and the noise is a series source at the amplifier's input,
// so the ENC follows Cdet + Cf + cin.
module csa(IN, OUT, VREF, IBIAS, RST, VDD, VSS);
    inout IN, OUT, VREF, IBIAS, RST, VDD, VSS;
    electrical IN, OUT, VREF, IBIAS, RST, VDD, VSS;
    electrical first, second, core, noise;

    // ------------------------------------------------------------------------
    // Parameters from the sign-off run
    // ------------------------------------------------------------------------
{parameters}

    // ------------------------------------------------------------------------
    // Model constants
    // ------------------------------------------------------------------------
{constants}

    real unit, error, swing, lift, closed;

    analog begin
        // Internal nodes carry volts through 1 mS.
        unit = 1e-3;

        // Series noise
        I(noise, VSS) <+ unit * V(noise, VSS);
        I(noise, VSS) <+ white_noise(white * unit * unit, "white");
        I(noise, VSS) <+ flicker_noise(flicker * unit * unit, flicker_exp, "flicker");

        // Amplifier
        error = V(IN, VREF) - V(noise, VSS);
        I(first, VSS)  <+ unit * (V(first, VSS) + a0 * error);
        I(first, VSS)  <+ ddt(unit / (`M_TWO_PI * f1) * V(first, VSS));
        I(second, VSS) <+ unit * (V(second, VSS) - V(first, VSS));
        I(second, VSS) <+ ddt(unit / (`M_TWO_PI * f2) * V(second, VSS));
        V(core, VSS)   <+ V(VREF, VSS) + V(second, VSS);

        // Input capacitance
        I(IN, VSS) <+ ddt(cin * V(IN, VSS));

        // Feedback, reset and pedestal
        closed = 0.5 * (1 + tanh((V(RST, VSS) - rst_threshold) / rst_width));
        I(IN, core) <+ ddt(cf * V(IN, core));
        I(IN, core) <+ V(IN, core) * (1 / r_leak + closed / r_reset);
        I(IN, VSS)  <+ -q_pedestal * ddt(closed);

        // Output range
        swing = V(core, VREF);
        if (swing > 0)
            lift = swing / pow(1 + pow(swing / swing_rise, sharp_rise), 1 / sharp_rise);
        else
            lift = swing / pow(1 + pow(-swing / swing_fall, sharp_fall), 1 / sharp_fall);
        I(OUT, VSS) <+ (V(OUT, VREF) - out_offset - lift) / r_out;

        // Supply and bias
        I(IBIAS, VSS) <+ V(IBIAS, VSS) * ibias / vbias;
        I(VDD, VSS)   <+ idd * V(IBIAS, VSS) / vbias;
    end
endmodule
"""


def declarations(rows):
    width = max(len(name) for name, *_ in rows)
    value_width = max(len(value) for _, value, *_ in rows)
    lines = [f"    parameter real {name:<{width}} = {value:<{value_width}} {bounds}".rstrip() + ";"
             for name, value, bounds, _ in rows]
    note_column = max(len(line) for line in lines) + 2
    return "\n".join(f"{line:<{note_column}}// {note}" if note else line
                      for line, (*_, note) in zip(lines, rows))


def number(value):
    return f"{value:.6g}"


def model_text(found, sources, run):
    values = sources.values
    times = {time: time for time in sources.residues}

    # Two figures by RST high time, in time order
    def pair(figures):
        return " and ".join(f"{figures[time]:.4g}" for time in sorted(figures))

    rows = [
        ("cf",          number(found.cf),          "from (0:inf)",
         f"F, charge_gain {values['charge_gain']:.4g} mV/fC less the loop-gain error"),
        ("a0",          number(found.a0),          "from (1:inf)",  f"V/V, dc_gain {values['dc_gain']:.4g} dB"),
        ("f1",          number(found.f1),          "from (0:inf)",
         f"Hz, crossover {sources.crossover:.4g} MHz on 1 pF"),
        ("f2",          number(found.f2),          "from (0:inf)",
         f"Hz, phase_margin {values['phase_margin']:.4g} deg"),
        ("swing_rise",  number(found.swing_rise),  "from (0:inf)",
         f"V, input_range {values['input_range']:g} fC, 2 % crossed at {sources.range_rise:.3g} fC"),
        ("sharp_rise",  number(found.sharp_rise),  "from [1:inf)",
         f"nonlinearity {values['nonlinearity']:.3g} %"),
        ("swing_fall",  number(found.swing_fall),  "from (0:inf)",
         f"V, holes cross 2 % at {sources.range_fall:.3g} fC"),
        ("sharp_fall",  number(found.sharp_fall),  "from [1:inf)",
         f"holes deviate {sources.hole_deviation:.3g} % up to 30 fC"),
        ("out_offset",  number(found.out_offset),  "",              "V, OUT above VREF in reset"),
        ("cin",         number(found.cin),         "from [0:inf)",
         f"F, ENC {sources.second_enc:.4g} e- at {SECOND_DETECTOR_F * 1e12:g} pF against "
         f"{sources.spectrum_enc:.4g} e- at {csa_conditions().detector_f * 1e12:g} pF"),
        ("white",       number(found.white),       "from [0:inf)",
         f"V2/Hz, tt spectrum {sources.spectrum_enc:.4g} e-, enc {values['enc']:.4g} e-"),
        ("flicker",     number(found.flicker),     "from [0:inf)",
         f"V2/Hz at 1 Hz, fit {sources.fitted_enc:.4g} e- before scaling"),
        ("flicker_exp", number(found.flicker_exp), "from (0:2)",    ""),
        ("r_reset",     number(found.r_reset),     "from (0:inf)",
         f"ohm, residues {pair(sources.fitted_residues)} mV after {pair(times)} us "
         f"against {pair(sources.residues)} mV, {sources.zero_r_reset / 1e6:.4g} Mohm at the reset zero"),
        ("q_pedestal",  number(found.q_pedestal),  "",              f"C, pedestal {sources.pedestal_mv:.4g} mV"),
        ("idd",         number(found.idd),         "from [0:inf)",
         f"A, supply_current {values['supply_current']:.4g} uA less IBIAS"),
        ("ibias",       number(found.ibias),       "from (0:inf)",  "A, IBIAS of the benches"),
        ("vbias",       number(found.vbias),       "from (0:inf)",  "V, IBIAS pin at that current"),
    ]
    constants = [
        ("rst_threshold", number(RST_THRESHOLD_V), "from (0:inf)", "V"),
        ("rst_width",     number(RST_WIDTH_V),     "from (0:inf)", "V"),
        ("r_out",         number(OUTPUT_OHM),      "from (0:inf)", "ohm, outside the loop"),
        ("r_leak",        number(LEAK_OHM),        "from (0:inf)", "ohm, DC path across Cf"),
    ]
    return TEMPLATE.format(run=run, parameters=declarations(rows), constants=declarations(constants))


# ----------------------------------------------------------------------------
# Model file parameters, read back
# ----------------------------------------------------------------------------

PARAMETER = re.compile(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([^\s;]+)")


def model_parameters(path):
    """{name: value} of the parameter lines of a model file that this module wrote."""
    found = {}
    for line in read_text(path, "Verilog-A model").splitlines():
        match = PARAMETER.match(line)
        if match:
            found[match[1]] = float(match[2])
    if not found:
        raise VerilogAError(f"{path} declares no parameters")
    return found
