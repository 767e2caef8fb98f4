import argparse
import sys

from ..discharge import clamp_catch, clamp_release, hbm_figures, worse
from ..errors import MeasurementError
from .common import environment_number, report, run_plot

TESTERS = ("mid", "fast")
TESTER_FIGURES = ("tester_a_per_kv", "tester_rise_ns", "tester_decay_ns", "charge_ratio", "record_us")
NAMES = ("time", "avdd", "pad", "core", "itester", "irs", "iclamp", "ishort")


def measure_tester(tester, kv):
    plot = run_plot(f"hbm_{tester}.raw")
    vectors = {name: plot[name] for name in NAMES}
    start, figures = hbm_figures(**vectors, kv=kv)

    # print the other figures before failing, so that the run log still shows the peak
    problems = []
    time, iclamp, itester = vectors["time"], vectors["iclamp"], vectors["itester"]
    try:
        figures["clamp_catch_ns"] = clamp_catch(time, iclamp, itester, start) * 1e9
        figures["clamp_release_us"] = clamp_release(time, iclamp, itester, start) * 1e6
    except MeasurementError as error:
        problems.append(f"{tester} tester: {error}")
    return figures, problems


def measure():
    kv = environment_number("SIGNOFF_HBM_KV")

    records = {}
    problems = []
    for tester in TESTERS:
        records[tester], found = measure_tester(tester, kv)
        problems += found

    # the tester rows judge every value printed under their names, so each tester prints its own
    pairs = []
    if not problems:
        pairs += worse(records).items()
    for tester, record in records.items():
        pairs += [(name, record[name]) for name in TESTER_FIGURES]
        pairs += [(f"{tester}_{name}", value) for name, value in record.items()]
    return pairs, problems


def main(argv=None):
    argparse.ArgumentParser(prog="hbm").parse_args(argv)
    return report("hbm", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
