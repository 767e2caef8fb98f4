import json
import math
import re
import subprocess
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy

from .errors import MeasurementError
from .linearity import CODES, endpoint_linearity, order_by_code
from .raw import read_raw

WEIGHTS = (32, 32, 32, 32, 32, 32, 32, 1, 2, 4, 8, 16)
UNITS = sum(WEIGHTS)
THERMOMETER = 7
TERMS = ("mismatch", "resistance", "leakage", "capacitance")
MODEL_NAME = "jundac_fit"

# nominal LSB, 1 mA full scale over 255 steps
NOMINAL_LSB = 1e-3 / 255

# codes of the two operating points into the load: full scale, and the AC point
FULLSCALE_CODE = 255
MID_CODE = 128

# a switch gate this far from its rail, as a share of AVDD, is no steady state
GATE_MARGIN = 0.1

# a group that strays this far from its weight is not the group the fit thinks it is
GROUP_TOLERANCE = 0.25

# ngspice reports a lost run in its log and still exits with 0. An operating
# point found by its transient fallback is lost too: the decks turn that
# fallback off, and a deck that forgot to is caught by its note.
NGSPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|unable to open|^\s*undefined parameter|is not a valid .* line|too (few|many) parameters|"
    r"transient op started",
    re.I | re.M)


@dataclass
class Fit:
    currents: list
    conductances: list
    leakage: list
    rs: float
    cpad: float
    ccore: float
    iref: float
    vref: float

    def __post_init__(self):
        for name, size in (("currents", len(WEIGHTS)), ("conductances", len(WEIGHTS)), ("leakage", 3)):
            values = getattr(self, name)
            if len(values) != size:
                raise MeasurementError(f"the fit holds {len(values)} {name}, expected {size}")
            setattr(self, name, [float(value) for value in values])
        numbers = [*self.currents, *self.conductances, *self.leakage, self.rs, self.cpad, self.ccore, self.iref, self.vref]
        if not all(math.isfinite(value) for value in numbers):
            raise MeasurementError("the fit holds a value that is not finite")
        if min(self.currents) <= 0 or self.rs <= 0 or self.iref <= 0 or self.vref <= 0:
            raise MeasurementError("the fit holds a group current, R_s or reference that is not above zero")
        if self.cpad < 0 or self.ccore < 0:
            raise MeasurementError(f"negative capacitance in the fit (C_PAD {self.cpad:.4g} F, C_CORE {self.ccore:.4g} F)")

    @property
    def unit(self):
        return sum(self.currents) / UNITS

    def to_json(self):
        return json.dumps(asdict(self), indent=2) + "\n"

    @classmethod
    def from_json(cls, text):
        try:
            table = json.loads(text)
            return cls(**table)
        except (ValueError, TypeError) as error:
            raise MeasurementError(f"garbled fit file: {error}") from None

    def card(self, name=MODEL_NAME, **terms):
        unknown = set(terms) - set(TERMS)
        if unknown:
            raise MeasurementError(f"the model has no term {', '.join(sorted(unknown))}")
        values = {f"i{k}": current for k, current in enumerate(self.currents)}
        values |= {f"g{k}": conductance for k, conductance in enumerate(self.conductances)}
        values |= {f"leak{k}": coefficient for k, coefficient in enumerate(self.leakage)}
        values |= {"rs": self.rs, "cpad": self.cpad, "ccore": self.ccore, "iref": self.iref, "vref": self.vref}
        words = [f"{key}={value:.12g}" for key, value in values.items()]
        words += [f"{term}={int(bool(terms.get(term, True)))}" for term in TERMS]
        rows = [" ".join(words[start:start + 6]) for start in range(0, len(words), 6)]
        return f".model {name} jundac\n" + "".join(f"+ {row}\n" for row in rows)


@dataclass
class Characterisation:
    """The fit, and the transistors' points that a model is compared with.

    currents is the settled code sweep, or None when the run had no staircase.
    held maps group, forced pad voltage and pad current of the group points,
    and fullscale is the pad current at code 255 into the load.
    """
    currents: object
    fit: Fit
    held: dict
    fullscale: float


def fit_leakage(vpad, ipad):
    """I_leak(V_PAD) = leak0 + leak1 V + leak2 V^2 through the three code-0 points."""
    vpad, ipad = _pair(vpad, ipad, "leakage")
    if vpad.size != 3 or numpy.min(numpy.diff(numpy.sort(vpad))) < 0.1:
        raise MeasurementError(f"leakage needs code 0 at three pad voltages 0.1 V apart, got {numpy.round(vpad, 3).tolist()}")
    return numpy.polyfit(vpad, -ipad, 2)[::-1].tolist()


def leakage_at(coefficients, vpad):
    return numpy.polyval(coefficients[::-1], vpad)


def fit_groups(group, ipad, vpad, vcore, leakage):
    """I_k and G_k of I_k - G_k V_CORE from each group alone, with the pad leakage taken back out."""
    group = numpy.rint(numpy.asarray(group, dtype=float)).astype(int)
    vpad, ipad = _pair(vpad, ipad, "group")
    vcore = numpy.asarray(vcore, dtype=float)
    if group.shape != ipad.shape or vcore.shape != ipad.shape:
        raise MeasurementError("group, current and voltage records differ in length")

    currents, conductances = [], []
    for k in range(len(WEIGHTS)):
        alone = group == k + 1
        if alone.sum() < 2 or numpy.ptp(vcore[alone]) < 0.1:
            raise MeasurementError(f"group {k} needs two CORE voltages 0.1 V apart, has {alone.sum()} points")
        array = ipad[alone] + leakage_at(leakage, vpad[alone])
        slope, intercept = numpy.polyfit(vcore[alone], array, 1)
        currents.append(float(intercept))
        conductances.append(float(-slope))

    unit = sum(currents) / UNITS
    for k, (current, weight) in enumerate(zip(currents, WEIGHTS)):
        if not abs(current / (weight * unit) - 1) < GROUP_TOLERANCE:
            raise MeasurementError(f"group {k} carries {current * 1e6:.4g} uA, not near {weight} units of {unit * 1e6:.4g} uA")
    return currents, conductances


def fit_series_resistance(ipad, vpad, vcore):
    """R_s from the points that carry at least 50 uA, where the drop is well above the solver's noise."""
    vpad, ipad = _pair(vpad, ipad, "series resistance")
    loaded = ipad > 50e-6
    if not loaded.any():
        raise MeasurementError("no point carries enough current to give R_s")
    return float(numpy.median((numpy.asarray(vcore)[loaded] - vpad[loaded]) / ipad[loaded]))


def fit_capacitance(frequency, ipad, vpad, vcore, rs):
    """C_PAD and C_CORE from one AC point, with R_s between them.

    ipad is the AC current out of PAD, so the macro's admittance is -ipad/vpad. The
    voltage ratio across R_s gives C_CORE, and C_PAD is what remains of Im(Y).
    """
    if not frequency > 0:
        raise MeasurementError(f"AC frequency {frequency} Hz")
    omega = 2 * math.pi * frequency
    if vpad == 0 or vcore == 0:
        raise MeasurementError("the AC run left PAD or CORE at zero")
    admittance = -ipad / vpad
    ratio = vcore / vpad
    ccore = (1 / ratio).imag / (omega * rs)
    cpad = (admittance.imag + ratio.imag / rs) / omega
    return float(cpad), float(ccore)


def sweep_currents(plot):
    return order_by_code(plot["code"], plot["ipad"])


def lines_of_group(group):
    """Switch lines on at a held point: group k+1 turns on line k alone, group 0 none."""
    if not (abs(group - round(group)) < 1e-6 and 0 <= round(group) <= len(WEIGHTS)):
        raise MeasurementError(f"group {group} is no group of the lines (0 to {len(WEIGHTS)})")
    return [k + 1 == round(group) for k in range(len(WEIGHTS))]


def lines_of_code(code):
    """Switch lines on at a code: thermometer lines 0 to 6, then the binary lines 7 to 11 from bit 0."""
    if not (abs(code - round(code)) < 1e-6 and 0 <= round(code) <= 255):
        raise MeasurementError(f"code {code} is no code of the DAC")
    code = round(code)
    return [k < code >> 5 for k in range(THERMOMETER)] + [bool(code >> bit & 1) for bit in range(len(WEIGHTS) - THERMOMETER)]


def check_lines(plot, expected, what):
    """Each point's switch gates at the rails its lines ask for, so that no latch sits between its states.

    A line on pulls SW to AVSS and lifts SWB to AVDD; a line off does the reverse.
    expected holds one row of twelve booleans a point.
    """
    expected = numpy.asarray(expected, dtype=bool)
    avdd = numpy.asarray(plot["avdd"], dtype=float)
    if expected.shape != (avdd.size, len(WEIGHTS)):
        raise MeasurementError(f"{what}: {avdd.size} points against {expected.shape[0]} expected line states")
    if not numpy.all(avdd > 0):
        raise MeasurementError(f"{what}: AVDD is not above zero")
    for k in range(len(WEIGHTS)):
        sw, swb = (numpy.asarray(plot[f"{name}{k}"], dtype=float) for name in ("sw", "swb"))
        if sw.shape != avdd.shape or swb.shape != avdd.shape:
            raise MeasurementError(f"{what}: the gates of line {k} hold {sw.size} and {swb.size} points, not {avdd.size}")
        on = expected[:, k]
        low = numpy.where(on, sw, swb) / avdd
        high = numpy.where(on, swb, sw) / avdd
        wrong = numpy.flatnonzero(~(low < GATE_MARGIN) | ~(high > 1 - GATE_MARGIN))
        if wrong.size:
            point = wrong[0]
            raise MeasurementError(f"{what}, point {point}: line {k} should be {'on' if on[point] else 'off'}, "
                                   f"but SW{k} is at {sw[point]:.4g} V and SWB{k} at {swb[point]:.4g} V "
                                   f"with AVDD at {avdd[point]:.4g} V")


def read_code_point(path, code):
    """One operating point at a code: the plot, after checking that its lines spell that code."""
    plot = read_raw(path)
    found = plot["code"]
    if found.size != 1:
        raise MeasurementError(f"{path}: holds {found.size} points, expected one")
    if abs(found[0] - code) > 1e-3:
        raise MeasurementError(f"{path}: the lines spell code {found[0]:.4g}, not {code}")
    return plot


def read_characterisation(folder, iref, staircase=False):
    """Fit the model to the transistors' held points, AC point and reference.

    With staircase the folder also holds the settled code sweep, returned as currents.
    Every held and operating point must have its switch lines at the rails.
    """
    folder = Path(folder)
    currents = None
    if staircase:
        sweep = read_raw(folder / "model_sweep.raw")
        currents = sweep_currents(sweep)
        if numpy.ptp(sweep["vref"]) > 1e-3:
            raise MeasurementError(f"the reference moved by {numpy.ptp(sweep['vref']) * 1e3:.3g} mV over the sweep")

    leak = read_raw(folder / "model_leakage.raw")
    if numpy.any(numpy.abs(leak["group"]) > 1e-6):
        raise MeasurementError("the leakage points are not all at code 0")
    check_lines(leak, [lines_of_group(group) for group in leak["group"]], "code 0 with the pad held")
    leakage = fit_leakage(leak["vpad"], leak["ipad"])

    groups = read_raw(folder / "model_groups.raw")
    check_lines(groups, [lines_of_group(group) for group in groups["group"]], "a group alone with the pad held")
    group_currents, conductances = fit_groups(groups["group"], groups["ipad"], groups["vpad"], groups["vcore"], leakage)
    rs = fit_series_resistance(groups["ipad"], groups["vpad"], groups["vcore"])
    held = {name: groups[name] for name in ("group", "force", "ipad")}

    full = read_code_point(folder / "model_fullscale.raw", FULLSCALE_CODE)
    check_lines(full, [lines_of_code(FULLSCALE_CODE)], f"code {FULLSCALE_CODE} into the load")
    mid = read_code_point(folder / "model_mid.raw", MID_CODE)
    check_lines(mid, [lines_of_code(MID_CODE)], f"code {MID_CODE}, the AC point")

    ac = read_raw(folder / "model_ac.raw")
    phasor = {name: complex(ac[f"{name}_re"][0], ac[f"{name}_im"][0]) for name in ("ipad", "vpad", "vcore")}
    cpad, ccore = fit_capacitance(float(ac["frequency"][0]), phasor["ipad"], phasor["vpad"], phasor["vcore"], rs)

    # AVDD - V(IREF), the same at every held point
    vref = numpy.concatenate([leak["vref"], groups["vref"]])
    if numpy.ptp(vref) > 1e-3:
        raise MeasurementError(f"the reference moved by {numpy.ptp(vref) * 1e3:.3g} mV over the held points")
    fit = Fit(group_currents, conductances, leakage, rs, cpad, ccore, iref, float(numpy.median(vref)))
    return Characterisation(currents, fit, held, float(full["ipad"][0]))


def held_currents(record, what):
    """{(group, forced pad voltage in mV): pad current} of one record of group-alone points.

    Every group from 1 to 12 must be there once at each forced pad voltage, and at least two voltages.
    """
    try:
        group, force, ipad = (numpy.asarray(record[name], dtype=float) for name in ("group", "force", "ipad"))
    except (KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"{what}: no group points ({error})") from None
    if not (group.ndim == 1 and group.shape == force.shape == ipad.shape and group.size):
        raise MeasurementError(f"{what}: group, pad voltage and current records differ in shape or are empty")
    if not all(numpy.all(numpy.isfinite(values)) for values in (group, force, ipad)):
        raise MeasurementError(f"{what}: a group point is not finite")

    points = {}
    for value, volts, current in zip(group, force, ipad):
        if not (abs(value - round(value)) < 1e-6 and 1 <= round(value) <= len(WEIGHTS)):
            raise MeasurementError(f"{what}: {value:.6g} is no group (1 to {len(WEIGHTS)})")
        key = (round(value), round(volts * 1e3))
        if key in points:
            raise MeasurementError(f"{what}: group {key[0] - 1} at {key[1]} mV appears twice")
        points[key] = float(current)
    voltages = sorted({millivolts for _, millivolts in points})
    if len(voltages) < 2:
        raise MeasurementError(f"{what}: the groups are held at {len(voltages)} pad voltage, expected two or more")
    missing = [f"group {k - 1} at {mv} mV" for k in range(1, len(WEIGHTS) + 1) for mv in voltages if (k, mv) not in points]
    if missing:
        raise MeasurementError(f"{what}: no point for {', '.join(missing)}")
    return points


def group_error(transistor, model, lsb=NOMINAL_LSB):
    """Largest |model - transistor| pad current over the group-alone points, in LSB.

    Returns the error, and the group (0 to 11) and forced pad voltage (V) where it is.
    """
    if not lsb > 0:
        raise MeasurementError(f"LSB of {lsb} A")
    measured, fitted = held_currents(transistor, "transistors"), held_currents(model, "model")
    if set(measured) != set(fitted):
        raise MeasurementError("the model and the transistors are held at different pad voltages")
    worst = max(sorted(measured), key=lambda key: abs(fitted[key] - measured[key]))
    return abs(fitted[worst] - measured[worst]) / lsb, worst[0] - 1, worst[1] / 1e3


def linearity_errors(reference, model):
    """Largest difference of endpoint INL and of DNL between two code sweeps, in LSB."""
    reference, model = endpoint_linearity(reference), endpoint_linearity(model)
    inl = float(numpy.max(numpy.abs(model.inl - reference.inl)))
    dnl = float(numpy.max(numpy.abs(model.dnl[1:] - reference.dnl[1:])))
    return inl, dnl


POWERDOWN_CASES = ("powerdown", "dvdd_off")


def read_powerdown(path):
    """PAD current of each powered-down case, one operating point each."""
    plot = read_raw(path)
    currents = {}
    for case in POWERDOWN_CASES:
        values = plot[case]
        if values.size != 1:
            raise MeasurementError(f"{path}: {case} holds {values.size} points, expected one")
        currents[case] = float(values[0])
    return currents


def powerdown_figures(transistor, model):
    """PAD currents of the transistors and of the model in each powered-down case, and their distance, in uA."""
    figures = {}
    for case in POWERDOWN_CASES:
        if case not in transistor or case not in model:
            raise MeasurementError(f"no {case} current from the {'model' if case in transistor else 'transistors'}")
        pad, fitted = transistor[case] * 1e6, model[case] * 1e6
        figures |= {f"{case}_pad_ua": pad, f"{case}_model_ua": fitted, f"{case}_error_ua": abs(fitted - pad)}
    return figures


def run_ngspice(deck, log):
    deck, log = Path(deck), Path(log)
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = NGSPICE_ERROR.search(text)
    if done.returncode != 0 or found:
        cause = found[0].strip() if found else f"exit code {done.returncode}"
        raise MeasurementError(f"ngspice failed on {deck.name} ({cause}), see {log}")
    return text


def deck_text(title, includes, body):
    lines = [title, *(f'.include "{Path(path).resolve()}"' for path in includes), body.rstrip(), ".end"]
    return "\n".join(lines) + "\n"


def characterise(folder, header, netlist, root, iref=31.37e-6, staircase=False, powerdown=False):
    """Characterise one DAC instance in one ngspice run, fit it, and write the fit into folder.

    With staircase the run first walks all 256 codes as a settled transient (the
    model bench's INL and DNL), and with powerdown it ends with the powered-down
    cases, read by read_powerdown. The fit itself needs neither.
    """
    folder, root = Path(folder), Path(root)
    deck = folder / "model_transistors.sp"
    includes = [header, netlist, root / "cells/jundac.spice", root / "benches/model_lines.spice"]
    body = (f".csparam staircase={int(staircase)}\n.csparam powerdown_cases={int(powerdown)}\n"
            + (root / "benches/model_transistors.sp").read_text())
    deck.write_text(deck_text("jundac model characterisation", includes, body))
    run_ngspice(deck, folder / "model_transistors.log")

    result = read_characterisation(folder, iref, staircase)
    (folder / f"{MODEL_NAME}.json").write_text(result.fit.to_json())
    (folder / f"{MODEL_NAME}.spice").write_text("* written by measure.dacmodel from this folder's characterisation\n" + result.fit.card())
    return result


def compile_model(root, folder):
    target = Path(folder) / "jundac.osdi"
    done = subprocess.run(["openvaf", str(Path(root) / "model/jundac.va"), "-o", str(target)],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0 or not target.is_file():
        raise MeasurementError(f"openvaf failed: {done.stdout.strip()[-300:]}")
    return target


def _pair(vpad, ipad, what):
    vpad, ipad = numpy.asarray(vpad, dtype=float), numpy.asarray(ipad, dtype=float)
    if vpad.shape != ipad.shape or vpad.ndim != 1 or vpad.size == 0:
        raise MeasurementError(f"{what}: voltage and current records differ in shape")
    if not (numpy.all(numpy.isfinite(vpad)) and numpy.all(numpy.isfinite(ipad))):
        raise MeasurementError(f"{what}: a value is not finite")
    return vpad, ipad
