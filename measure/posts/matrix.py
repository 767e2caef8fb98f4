import argparse
import sys

from ..discharge import matrix_figures
from ..errors import MeasurementError
from .common import environment_number, report, run_plot

GATES = tuple(f"sw{index}" for index in range(12))
NAMES = ("time", "avdd", "avss", "pad", "core", "avdd_core", "avss_core", "itester", "ishort")


def measure():
    kv = environment_number("SIGNOFF_HBM_KV")
    stress = environment_number("SIGNOFF_STRESS")
    if stress != int(stress):
        raise MeasurementError(f"SIGNOFF_STRESS is {stress:g}, not a whole number")
    plot = run_plot("matrix.raw")
    vectors = {name: plot[name] for name in NAMES}
    gates = [plot[name] for name in GATES]
    return matrix_figures(**vectors, gates=gates, kv=kv, stress=int(stress)), []


def main(argv=None):
    argparse.ArgumentParser(prog="matrix").parse_args(argv)
    return report("matrix", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
