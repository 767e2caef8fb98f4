import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from .errors import MeasurementError

CODES = 256
UNARY_LINES = 7
UNARY_WEIGHT = 32
BINARY_LINES = 5
SEL_LINES = UNARY_LINES + BINARY_LINES
MIN_LENGTH = 256

# The amplitude stays one LSB inside full scale, so the rounded peaks land on
# codes 1 and 254 and never clip.
MARGIN_LSB = 1.0

# A coherent tone leaves its neighbouring bins empty. A tone that misses its
# bin by d (in bins) puts about d/(1-d) of its amplitude into one neighbour,
# so -60 dBc there means a miss of 0.001 bin or a phase jump in the record.
LEAKAGE_DBC = -60.0


@dataclass(frozen=True)
class Tone:
    length: int
    cycles: int
    sample_rate: float

    @property
    def frequency(self):
        return self.cycles * self.sample_rate / self.length


@dataclass
class Spectrum:
    cycles: int
    sample_rate: float
    magnitude_dbc: numpy.ndarray
    spur_bin: int
    sfdr_dbc: float

    @property
    def frequency(self):
        length = 2 * (self.magnitude_dbc.size - 1)
        return numpy.arange(self.magnitude_dbc.size) * self.sample_rate / length


def is_prime(number):
    if number < 2:
        return False
    return all(number % divisor for divisor in range(2, math.isqrt(number) + 1))


def is_power_of_two(number):
    return number >= 1 and number & (number - 1) == 0


def coherent_tone(target, sample_rate, length):
    if not is_power_of_two(length) or length < MIN_LENGTH:
        raise MeasurementError(f"record length {length} is not a power of two of at least {MIN_LENGTH}")
    if not 0 < target < sample_rate / 2:
        raise MeasurementError(f"tone {target:.6g} Hz is not between 0 and half of {sample_rate:.6g} Hz")

    # nearest prime, the lower one on a tie; an odd prime shares no factor with the length
    ideal = target * length / sample_rate
    candidates = [number for number in range(3, length // 2) if is_prime(number)]
    cycles = min(candidates, key=lambda number: (abs(number - ideal), number))
    return Tone(length, cycles, sample_rate)


def tone_codes(tone, margin=MARGIN_LSB):
    middle = (CODES - 1) / 2
    amplitude = middle - margin
    if not 0 < amplitude <= middle:
        raise MeasurementError(f"margin {margin} LSB leaves no amplitude")
    phase = 2 * numpy.pi * tone.cycles * numpy.arange(tone.length) / tone.length
    # half up, so a level exactly between two codes always takes the upper one
    return numpy.floor(middle + amplitude * numpy.sin(phase) + 0.5).astype(int)


def sel_lines(code):
    if isinstance(code, bool) or not isinstance(code, (int, numpy.integer)) or not 0 <= code < CODES:
        raise MeasurementError(f"code {code!r} is not an integer from 0 to {CODES - 1}")

    # heaviest lines first, as the decoder's reference function
    remaining = int(code)
    lines = [0] * SEL_LINES
    for line in range(UNARY_LINES):
        if remaining >= UNARY_WEIGHT:
            lines[line] = 1
            remaining -= UNARY_WEIGHT
    for bit in reversed(range(BINARY_LINES)):
        if remaining >= 1 << bit:
            lines[UNARY_LINES + bit] = 1
            remaining -= 1 << bit
    return tuple(lines)


def sel_sources(codes, sample_rate, edge=2e-9, delay=0.0, node="SEL", level="dvdd"):
    codes = [int(code) for code in numpy.asarray(codes).ravel()]
    if not codes:
        raise MeasurementError("no codes to write")
    period = 1 / sample_rate
    if not 0 < edge < period / 2:
        raise MeasurementError(f"edge {edge:.4g} s is not shorter than half the period {period:.4g} s")
    if delay < 0:
        raise MeasurementError(f"delay {delay:.4g} s is negative")
    states = [sel_lines(code) for code in codes]

    sources = []
    for line in range(SEL_LINES):
        held = states[0][line]
        points = [(0.0, held)]
        for index, state in enumerate(states[1:], start=1):
            if state[line] != held:
                start = delay + index * period
                points += [(start, held), (start + edge, state[line])]
                held = state[line]
        words = [f"{moment * 1e9:.6g}n {{{value}*{level}}}" for moment, value in points]
        rows = [" ".join(words[k:k + 6]) for k in range(0, len(words), 6)]
        sources.append(f"v{node.lower()}{line} {node}{line} 0 pwl(" + "\n+ ".join(rows) + ")")
    return sources


def settled_samples(time, values, sample_rate, length):
    """The record at each clock k/f_s for k = 1 to length, half a period after the codes change."""
    time, values = numpy.asarray(time, dtype=float), numpy.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasurementError("time and record differ in shape or hold fewer than two points")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(values))):
        raise MeasurementError("the transient record holds non-finite points")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasurementError("the transient's time runs backwards")
    moments = numpy.arange(1, length + 1) / sample_rate
    if time[0] > 0 or time[-1] < moments[-1]:
        raise MeasurementError(f"the transient ends at {time[-1]:.6g} s, before the last sample at {moments[-1]:.6g} s")
    return numpy.interp(moments, time, values)


def spectrum(samples, cycles, sample_rate=1.0):
    values = numpy.asarray(samples, dtype=float)
    if values.ndim != 1:
        raise MeasurementError(f"samples have shape {values.shape}, expected one record")
    length = values.size
    if not is_power_of_two(length) or length < MIN_LENGTH:
        raise MeasurementError(f"record of {length} samples is not a power of two of at least {MIN_LENGTH}")
    if not numpy.all(numpy.isfinite(values)):
        raise MeasurementError("the record holds non-finite samples")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, numpy.integer)):
        raise MeasurementError(f"cycle count {cycles!r} is not an integer")
    if not 1 <= cycles < length // 2 or math.gcd(int(cycles), length) != 1:
        raise MeasurementError(f"{cycles} cycles in {length} samples is not a coherent tone")
    if not sample_rate > 0:
        raise MeasurementError(f"sample rate {sample_rate} is not positive")

    # single-sided amplitude, no window: the record holds whole cycles
    amplitude = numpy.abs(numpy.fft.rfft(values)) / length
    amplitude[1:-1] *= 2
    fundamental = amplitude[cycles]
    if not fundamental > 0:
        raise MeasurementError(f"bin {cycles} holds no tone")
    with numpy.errstate(divide="ignore"):
        magnitude = 20 * numpy.log10(amplitude / fundamental)

    others = magnitude.copy()
    others[[0, cycles]] = -numpy.inf
    spur = int(numpy.argmax(others))
    if others[spur] >= 0:
        raise MeasurementError(f"bin {spur} is not below the tone in bin {cycles}")
    leakage = max(magnitude[cycles - 1] if cycles > 1 else -numpy.inf, magnitude[cycles + 1])
    if leakage > LEAKAGE_DBC:
        raise MeasurementError(
            f"a bin next to the tone holds {leakage:.1f} dBc, so the record is not coherent with {cycles} cycles")
    return Spectrum(int(cycles), float(sample_rate), magnitude, spur, float(-others[spur]))


def sfdr_dbc(samples, cycles):
    return spectrum(samples, cycles).sfdr_dbc


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spectrum", description="write the SEL sources of a coherent tone")
    parser.add_argument("--sample-rate", type=float, default=1e6)
    parser.add_argument("--tone", type=float, default=100e3, help="target tone frequency in Hz")
    parser.add_argument("--length", type=int, default=1024, help="samples in the record, a power of two")
    parser.add_argument("--periods", type=int, default=1, help="records in a row, the first ones to settle")
    parser.add_argument("--edge-ns", type=float, default=2.0)
    parser.add_argument("--delay-ns", type=float, default=0.0, help="clock edge of the first sample")
    parser.add_argument("--out", required=True, help="include file for the bench")
    arguments = parser.parse_args(argv)

    try:
        tone = coherent_tone(arguments.tone, arguments.sample_rate, arguments.length)
        if arguments.periods < 1:
            raise MeasurementError(f"--periods {arguments.periods} is below 1")
        codes = numpy.tile(tone_codes(tone), arguments.periods)
        sources = sel_sources(codes, arguments.sample_rate, arguments.edge_ns * 1e-9, arguments.delay_ns * 1e-9)
    except MeasurementError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    lines = [
        "* generated by python -m measure.spectrum, do not edit",
        f"* {arguments.periods} x {tone.length} samples at {tone.sample_rate:.6g} S/s, "
        f"{tone.cycles} cycles a record, tone {tone.frequency:.9g} Hz",
        *sources,
    ]
    Path(arguments.out).write_text("\n".join(lines) + "\n")
    print(f"cycles = {tone.cycles}")
    print(f"tone_hz = {tone.frequency:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
