import numpy

from .errors import MeasurementError


def check_time(time):
    time = numpy.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasurementError("a waveform needs at least two time points")
    if not numpy.all(numpy.diff(time) > 0):
        raise MeasurementError("time does not increase monotonically")
    return time


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasurementError(f"{moment:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(numpy.interp(moment, time, values))


def window_mean(time, values, start, stop):
    if not stop > start:
        raise MeasurementError(f"empty window from {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    moments = numpy.concatenate(([start], time[inside], [stop]))
    levels = numpy.concatenate(([value_at(time, values, start)], values[inside], [value_at(time, values, stop)]))
    area = numpy.sum(numpy.diff(moments) * (levels[1:] + levels[:-1]) / 2)
    return float(area / (stop - start))


def crossings(time, values, level, rising=True):
    below = values < level
    if rising:
        starts = numpy.flatnonzero(below[:-1] & ~below[1:])
    else:
        starts = numpy.flatnonzero(~below[:-1] & below[1:])
    fractions = (level - values[starts]) / (values[starts + 1] - values[starts])
    return time[starts] + fractions * (time[starts + 1] - time[starts])


def first_crossing(time, values, level, after, rising=True):
    moments = crossings(time, values, level, rising)
    moments = moments[moments >= after]
    if moments.size == 0:
        direction = "rises to" if rising else "falls to"
        raise MeasurementError(f"the trace never {direction} {level:.4g} after {after:.4g} s")
    return float(moments[0])
