import argparse
import sys

from ..errors import MeasurementError
from ..function import code_error, settled_codes
from .common import number_list, report, run_plot


def measure(period_ns, first_edge_ns, codes_text):
    codes = number_list(codes_text)
    if any(code != int(code) for code in codes):
        raise MeasurementError(f"--codes holds a code that is not an integer: '{codes_text}'")
    codes = [int(code) for code in codes]

    plot = run_plot("function.raw")
    levels = settled_codes(plot["time"], plot["ipad"], codes, period_ns * 1e-9, first_edge_ns * 1e-9)
    error, zero, full, _ = code_error(codes, levels)
    figures = {
        "fullscale_ma": full * 1e3,
        "code_error_lsb": error,
        "zero_ua": zero * 1e6,
    }
    return figures, []


def main(argv=None):
    parser = argparse.ArgumentParser(prog="function")
    parser.add_argument("--period-ns", type=float, required=True)
    parser.add_argument("--first-edge-ns", type=float, required=True)
    parser.add_argument("--codes", required=True, help="codes in the order they are clocked in")
    arguments = parser.parse_args(argv)
    return report("function", lambda: measure(arguments.period_ns, arguments.first_edge_ns, arguments.codes))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
