import numpy

from .errors import MeasurementError
from .waveform import check_time, first_crossing, value_at

TESTER_FARADS = 100e-12
TESTER_OHMS = 1500.0
SENSES = ("max", "min", "abs")
LATE_AFTER = 0.5e-6
RELEASE_SHARE = 0.5

# the worse of several testers, per figure
WORSE = {
    "avdd_peak_v": max,
    "pad_peak_v": max,
    "core_peak_v": max,
    "avdd_late_peak_v": max,
    "clamp_release_us": min,
}


def peak(time, values, sense="max"):
    time = check_time(time)
    values = numpy.asarray(values, dtype=float)
    if values.shape != time.shape:
        raise MeasurementError("time and values differ in length")
    if sense == "max":
        index = numpy.argmax(values)
    elif sense == "min":
        index = numpy.argmin(values)
    elif sense == "abs":
        index = numpy.argmax(numpy.abs(values))
    else:
        raise MeasurementError(f"unknown sense '{sense}', expected one of {', '.join(SENSES)}")
    return float(values[index]), float(time[index])


def integral(time, values):
    return float(numpy.sum(numpy.diff(time) * (values[1:] + values[:-1]) / 2))


def tester(time, ishort, itester, kv):
    time = check_time(time)
    if not kv > 0:
        raise MeasurementError(f"stated voltage {kv} kV is not positive")
    volts = kv * 1e3

    # refuse a record that cannot hold a zap of the stated voltage before measuring it
    top, top_time = peak(time, ishort)
    expected = volts / TESTER_OHMS
    if not top > 0:
        raise MeasurementError("ishort holds no discharge, the relay never closed")
    if not expected / 2 <= top <= 2 * expected:
        raise MeasurementError(
            f"ishort peaks at {top:.4g} A, not within a factor of 2 of {expected:.4g} A "
            f"(V/1.5 kOhm), so the record does not hold a {kv:g} kV discharge")
    if abs(ishort[-1]) > 0.01 * top:
        raise MeasurementError(
            f"the record ends at {time[-1] * 1e6:.4g} us with ishort still at "
            f"{100 * ishort[-1] / top:.3g} % of its peak")
    charge_ratio = integral(time, itester) / (TESTER_FARADS * volts)
    if charge_ratio < 0.5:
        raise MeasurementError(f"itester delivers {100 * charge_ratio:.3g} % of 100 pF x {kv:g} kV into PAD")

    try:
        start = first_crossing(time, ishort, 0.01 * top, time[0])
    except MeasurementError:
        raise MeasurementError("ishort is above 1 % of its peak when the record starts") from None
    low = first_crossing(time, ishort, 0.1 * top, start)
    high = first_crossing(time, ishort, 0.9 * top, start)
    decay = first_crossing(time, ishort, 0.368 * top, top_time, rising=False) - top_time
    steps = numpy.diff(time)
    edge_steps = steps[(time[1:] > low) & (time[:-1] < high)]

    return start, {
        "tester_a_per_kv": top / kv,
        "tester_rise_ns": (high - low) * 1e9,
        "tester_edge_step_ns": float(edge_steps.max()) * 1e9,
        "tester_decay_ns": decay * 1e9,
        "charge_ratio": charge_ratio,
        "record_us": (time[-1] - start) * 1e6,
    }


def clamp_catch(time, iclamp, itester, start):
    time = check_time(time)
    shortfall = numpy.asarray(iclamp) - numpy.asarray(itester)
    if value_at(time, shortfall, start) >= 0:
        return 0.0
    try:
        return first_crossing(time, shortfall, 0.0, start) - start
    except MeasurementError:
        raise MeasurementError("iclamp never reaches itester") from None


def late_peak(time, avdd, start, after=LATE_AFTER):
    time = check_time(time)
    avdd = numpy.asarray(avdd, dtype=float)
    if not time[-1] > start + after:
        raise MeasurementError(f"the record ends before {after * 1e6:g} us into the discharge")
    late = time >= start + after
    value, moment = peak(time[late], avdd[late])
    return value, moment - start


def clamp_release(time, iclamp, itester, start, share=RELEASE_SHARE):
    # Up to a quarter of the tester current flows elsewhere on AVDD late in
    # the tail, so the clamp counts as released only below a share of it.
    catch = clamp_catch(time, iclamp, itester, start)
    margin = numpy.asarray(iclamp) - share * numpy.asarray(itester)
    try:
        return first_crossing(time, margin, 0.0, start + catch, rising=False) - start
    except MeasurementError:
        raise MeasurementError(f"iclamp never falls below {share:g} of itester after catching it") from None


def worse(records):
    if len(records) < 2:
        raise MeasurementError("the worse figure needs at least two testers")
    figures = {}
    for name, pick in WORSE.items():
        missing = [tester for tester, record in records.items() if name not in record]
        if missing:
            raise MeasurementError(f"{name} is missing for tester {', '.join(missing)}")
        figures[name] = pick(record[name] for record in records.values())
    return figures


def hbm_figures(time, avdd, pad, core, itester, irs, iclamp, ishort, kv):
    time = check_time(time)
    start, figures = tester(time, ishort, itester, kv)

    avdd_top, avdd_top_time = peak(time, avdd)
    late_top, late_top_time = late_peak(time, avdd, start)
    figures = {
        "avdd_peak_v": avdd_top,
        "avdd_peak_ns": (avdd_top_time - start) * 1e9,
        "avdd_0p5ns_v": value_at(time, avdd, start + 0.5e-9),
        "avdd_1ns_v": value_at(time, avdd, start + 1e-9),
        "avdd_late_peak_v": late_top,
        "avdd_late_peak_us": late_top_time * 1e6,
        "pad_peak_v": peak(time, pad)[0],
        "core_peak_v": peak(time, core)[0],
        "pad_avdd_peak_v": peak(time, numpy.asarray(pad) - numpy.asarray(avdd))[0],
        "irs_peak_ma": abs(peak(time, irs, "abs")[0]) * 1e3,
        **figures,
    }
    return start, figures


# stress number of the pin matrix: (stressed pin, return pin, polarity)
STRESSES = {
    1: ("PAD", "AVSS", 1),
    2: ("PAD", "AVSS", -1),
    3: ("PAD", "AVDD", 1),
    4: ("PAD", "AVDD", -1),
    5: ("AVDD", "AVSS", 1),
    6: ("AVDD", "AVSS", -1),
}


def extreme(time, values):
    """The value of largest magnitude, with its sign."""
    return peak(time, values, "abs")[0]


def matrix_figures(time, avdd, avss, pad, core, avdd_core, avss_core, gates, itester, ishort, kv, stress):
    """Figures of one pin-matrix stress: core stresses in magnitude, PAD with its sign."""
    if stress not in STRESSES:
        raise MeasurementError(f"stress {stress} is not one of {', '.join(map(str, STRESSES))}")
    if not gates:
        raise MeasurementError("no switch gate in the record")
    polarity = STRESSES[stress][2]
    time = check_time(time)
    waves = [numpy.asarray(values, dtype=float) for values in (avdd, avss, pad, core, avdd_core, avss_core)]
    avdd, avss, pad, core, avdd_core, avss_core = waves
    start, figures = tester(time, polarity * numpy.asarray(ishort), polarity * numpy.asarray(itester), kv)

    rail = avdd_core - avss_core
    late, late_time = late_peak(time, numpy.abs(rail), start)
    gate_peaks = [abs(extreme(time, core - numpy.asarray(gate, dtype=float))) for gate in gates]
    return {
        "rail_peak_v": abs(extreme(time, rail)),
        "rail_late_peak_v": late,
        "rail_late_peak_us": late_time * 1e6,
        "core_avss_peak_v": abs(extreme(time, core - avss_core)),
        "core_avdd_peak_v": abs(extreme(time, core - avdd_core)),
        "core_gate_peak_v": max(gate_peaks),
        "pin_rail_peak_v": extreme(time, avdd - avss),
        "pad_avss_peak_v": extreme(time, pad - avss),
        "pad_avdd_peak_v": extreme(time, pad - avdd),
        **figures,
    }
