import numpy

from .errors import MeasurementError
from .waveform import check_time, window_mean

FULL_SCALE = 255


def settled_codes(time, current, codes, period, first_edge, fraction=0.1):
    time = check_time(time)
    if not period > 0:
        raise MeasurementError(f"clock period {period:.4g} s is not positive")
    codes = list(codes)
    if not codes:
        raise MeasurementError("the code list is empty")
    bad = [code for code in codes if not 0 <= code <= FULL_SCALE]
    if bad:
        raise MeasurementError(f"codes outside 0 to {FULL_SCALE}: {bad}")

    # ngspice may stop a hair before tstop, so allow a part in 10^4 of a period
    end = first_edge + len(codes) * period
    if time[-1] < end - 1e-4 * period:
        raise MeasurementError(f"the record ends at {time[-1]:.4g} s, before the last period ends at {end:.4g} s")
    if first_edge < time[0]:
        raise MeasurementError(f"the first edge at {first_edge:.4g} s lies before the record")

    levels = []
    for index in range(len(codes)):
        start = first_edge + index * period
        stop = min(start + period, float(time[-1]))
        levels.append(window_mean(time, current, stop - fraction * period, stop))
    return numpy.array(levels)


def code_error(codes, levels):
    codes = list(codes)
    for endpoint in (0, FULL_SCALE):
        if codes.count(endpoint) != 1:
            raise MeasurementError(f"code {endpoint} must appear exactly once in the list, found {codes.count(endpoint)}")

    zero = levels[codes.index(0)]
    full = levels[codes.index(FULL_SCALE)]
    lsb = (full - zero) / FULL_SCALE
    if not lsb > 0:
        raise MeasurementError(f"full scale {full:.4g} is not above zero code {zero:.4g}")

    line = zero + numpy.asarray(codes) * lsb
    errors = numpy.abs(numpy.asarray(levels) - line) / lsb
    return float(numpy.max(errors)), zero, full, lsb
