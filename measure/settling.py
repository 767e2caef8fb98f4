import numpy

from .errors import MeasurementError
from .waveform import check_time, crossings, value_at, window_mean

FULL_SCALE_CODES = 255


def clock_edge(time, clock, nominal):
    time = check_time(time)
    low, high = float(numpy.min(clock)), float(numpy.max(clock))
    if not high > low:
        raise MeasurementError("the clock never switches")
    edges = crossings(time, clock, (low + high) / 2, rising=True)
    if edges.size == 0:
        raise MeasurementError("the clock has no rising edge")
    return float(edges[numpy.argmin(numpy.abs(edges - nominal))])


def settled_level(time, values, start, stop, fraction=0.1):
    return window_mean(time, values, stop - fraction * (stop - start), stop)


def settling_time(time, values, edge, stop, final, band):
    time = check_time(time)
    if not band > 0:
        raise MeasurementError(f"settling band {band:.4g} is not positive")
    if not time[0] <= edge < stop <= time[-1]:
        raise MeasurementError(f"window {edge:.4g} to {stop:.4g} s is not inside the record")

    inside = (time > edge) & (time <= stop)
    moments = numpy.concatenate(([edge], time[inside]))
    levels = numpy.concatenate(([value_at(time, values, edge)], values[inside]))
    outside = numpy.abs(levels - final) > band

    if not outside[0]:
        raise MeasurementError(f"the trace is already within its band at the clock edge ({edge:.4g} s)")
    if outside[-1]:
        raise MeasurementError(f"the trace never enters its band before {stop:.4g} s")

    last = int(numpy.flatnonzero(outside)[-1])
    boundary = final + band * numpy.sign(levels[last] - final)
    fraction = (boundary - levels[last]) / (levels[last + 1] - levels[last])
    moment = moments[last] + fraction * (moments[last + 1] - moments[last])
    return float(moment - edge)


def full_scale_settling(time, values, rise_edge, fall_edge, band_lsb=0.5):
    time = check_time(time)
    if rise_edge == fall_edge:
        raise MeasurementError("the rising and the falling step share one clock edge")

    edges = sorted([rise_edge, fall_edge])
    stops = [edges[1], float(time[-1])]
    if not stops[1] > edges[1]:
        raise MeasurementError("the record ends at the second step's clock edge")
    levels = {edge: settled_level(time, values, edge, stop) for edge, stop in zip(edges, stops)}

    high, low = levels[rise_edge], levels[fall_edge]
    if not high > low:
        raise MeasurementError(f"the rising step settles at {high:.4g}, not above the falling step's {low:.4g}")
    lsb = (high - low) / FULL_SCALE_CODES

    times = {}
    for edge, stop in zip(edges, stops):
        step = "rising" if edge == rise_edge else "falling"
        try:
            times[edge] = settling_time(time, values, edge, stop, levels[edge], band_lsb * lsb)
        except MeasurementError as error:
            raise MeasurementError(f"{step} step: {error}") from None
    return times[rise_edge], times[fall_edge], lsb
