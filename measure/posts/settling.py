import argparse
import sys

from ..errors import MeasurementError
from ..settling import clock_edge, full_scale_settling
from .common import number_list, report, run_plot


def measure(edges_ns):
    edges = number_list(edges_ns)
    if len(edges) != 2:
        raise MeasurementError(f"--edges-ns needs two times (rising, falling), got '{edges_ns}'")

    plot = run_plot("settling.raw")
    time, vpad, vclk = plot["time"], plot["vpad"], plot["vclk"]
    rise_edge = clock_edge(time, vclk, edges[0] * 1e-9)
    fall_edge = clock_edge(time, vclk, edges[1] * 1e-9)
    rise, fall, _ = full_scale_settling(time, vpad, rise_edge, fall_edge)
    figures = {
        "settle_ns": max(rise, fall) * 1e9,
        "settle_rise_ns": rise * 1e9,
        "settle_fall_ns": fall * 1e9,
    }
    return figures, []


def main(argv=None):
    parser = argparse.ArgumentParser(prog="settling")
    parser.add_argument("--edges-ns", required=True, help="nominal clock edges of the rising and the falling step")
    arguments = parser.parse_args(argv)
    return report("settling", lambda: measure(arguments.edges_ns))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
