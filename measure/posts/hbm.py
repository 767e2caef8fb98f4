import argparse
import sys

from ..discharge import clamp_catch, hbm_figures
from ..errors import MeasurementError
from .common import environment, report, run_plot


def measure():
    text = environment("SIGNOFF_HBM_KV")
    try:
        kv = float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_HBM_KV is '{text}', not a number of kV") from None

    plot = run_plot("hbm.raw")
    names = ("time", "avdd", "pad", "core", "itester", "irs", "iclamp", "ishort")
    vectors = {name: plot[name] for name in names}
    start, figures = hbm_figures(**vectors, kv=kv)

    # print the other figures before failing, so that the run log still shows the peak
    problems = []
    try:
        figures["clamp_catch_ns"] = clamp_catch(vectors["time"], vectors["iclamp"], vectors["itester"], start) * 1e9
    except MeasurementError as error:
        problems.append(str(error))
    return figures, problems


def main(argv=None):
    argparse.ArgumentParser(prog="hbm").parse_args(argv)
    return report("hbm", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
