from dataclasses import dataclass

import numpy

from .errors import MeasurementError

CODES = 256


@dataclass
class Linearity:
    lsb: float
    dnl: numpy.ndarray
    inl: numpy.ndarray

    def worst_dnl(self):
        code = int(numpy.argmax(numpy.abs(self.dnl[1:]))) + 1
        return float(self.dnl[code]), code

    def worst_inl(self):
        code = int(numpy.argmax(numpy.abs(self.inl)))
        return float(self.inl[code]), code


def order_by_code(codes, currents):
    codes = numpy.asarray(codes, dtype=float)
    currents = numpy.asarray(currents, dtype=float)
    if codes.shape != currents.shape or codes.ndim != 1:
        raise MeasurementError("codes and currents differ in shape")

    rounded = numpy.rint(codes)
    if numpy.any(numpy.abs(codes - rounded) > 1e-6):
        raise MeasurementError("a code is not an integer")
    found, counts = numpy.unique(rounded.astype(int), return_counts=True)
    missing = sorted(set(range(CODES)) - set(found.tolist()))
    if missing:
        raise MeasurementError(f"codes missing from the sweep: {_summary(missing)}")
    extra = [int(code) for code in found if not 0 <= code < CODES]
    if extra:
        raise MeasurementError(f"codes outside 0 to {CODES - 1}: {_summary(extra)}")
    repeated = [int(code) for code, count in zip(found, counts) if count > 1]
    if repeated:
        raise MeasurementError(f"codes swept more than once: {_summary(repeated)}")

    return currents[numpy.argsort(rounded, kind="stable")]


def endpoint_linearity(currents):
    currents = numpy.asarray(currents, dtype=float)
    if currents.shape != (CODES,):
        raise MeasurementError(f"{currents.size} currents, expected {CODES}")

    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasurementError(f"full scale {currents[-1]:.4g} A is not above zero code {currents[0]:.4g} A")

    steps = numpy.arange(CODES)
    dnl = numpy.concatenate(([0.0], numpy.diff(currents) / lsb - 1))
    inl = (currents - currents[0] - steps * lsb) / lsb
    return Linearity(lsb, dnl, inl)


def _summary(codes):
    shown = ", ".join(str(code) for code in codes[:8])
    return shown + (f" and {len(codes) - 8} more" if len(codes) > 8 else "")
