"""Writes a spectrum plot from the settled samples of a spectrum bench run."""
import argparse
import sys

import numpy

from measure.errors import MeasurementError
from measure.figures import new_figure, save
from measure.raw import read_raw
from measure.spectrum import coherent_tone, settled_samples, spectrum

FLOOR_DBC = -120


def draw(samples, cycles, sample_rate, title, caption, path):
    result = spectrum(samples, cycles, sample_rate)
    frequency = result.frequency / 1e3
    magnitude = numpy.maximum(result.magnitude_dbc, FLOOR_DBC)

    figure, axes = new_figure()
    axes.vlines(frequency[1:], FLOOR_DBC, magnitude[1:], color="tab:blue", linewidth=0.6)
    axes.plot(frequency[cycles], 0.0, "o", color="tab:green", markersize=4,
              label=f"tone {result.frequency[cycles] / 1e3:.3f} kHz, {cycles} cycles in {samples.size}")
    spur = result.spur_bin
    axes.plot(frequency[spur], magnitude[spur], "o", color="tab:red", markersize=4,
              label=f"largest spur {frequency[spur]:.3f} kHz, SFDR {result.sfdr_dbc:.1f} dBc")
    axes.set_xlim(0, frequency[-1])
    axes.set_ylim(FLOOR_DBC, 10)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("magnitude (dBc)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper right")
    save(figure, path, title, caption, "doc/plots/spectrum.py")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spectrum")
    parser.add_argument("--raw", required=True, help="raw file that holds the settled samples")
    parser.add_argument("--vector", required=True, help="vector of the transient record")
    parser.add_argument("--length", type=int, default=1024, help="samples in the record")
    parser.add_argument("--sample-rate", type=float, default=1e6)
    parser.add_argument("--tone", type=float, default=100e3, help="target tone, as given to the bench")
    parser.add_argument("--title", required=True)
    parser.add_argument("--caption", required=True, help="the run that made the samples")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    try:
        plot = read_raw(arguments.raw)
        samples = settled_samples(plot["time"], plot[arguments.vector], arguments.sample_rate, arguments.length)
        tone = coherent_tone(arguments.tone, arguments.sample_rate, samples.size)
        result = draw(samples, tone.cycles, tone.sample_rate, arguments.title, arguments.caption, arguments.out)
    except MeasurementError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    print(f"spectrum: {tone.cycles} cycles in {tone.length}, SFDR {result.sfdr_dbc:.2f} dBc at bin {result.spur_bin}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
