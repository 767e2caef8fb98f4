import argparse
import sys
from pathlib import Path

from .. import flow
from .common import report

CORNERS = ("slow", "fast")


def measure(arguments):
    results = Path(arguments.results)
    reports = Path(arguments.reports)
    logs = Path(arguments.logs)
    timed = Path(arguments.timed)

    corners = []
    for name in CORNERS:
        corner = flow.timing(flow.read_text(timed / f"sta_{name}.log"))
        if corner["corner"] != name:
            raise flow.MeasurementError(f"sta_{name}.log was timed at {corner['corner']}")
        corners.append(corner)

    drc = flow.route_drc(flow.read_text(logs / "5_2_route.json"), flow.read_text(reports / "5_route_drc.rpt"))
    antenna = max(corner["antenna_nets"] for corner in corners)

    power_report = flow.read_text(reports / "6_finish.rpt")
    totals = flow.power(power_report)
    leakage = flow.power(power_report, "leakage")
    missing = [name for name in CORNERS if name not in totals or name not in leakage]
    if missing:
        raise flow.MeasurementError(f"report_power has no corner {', '.join(missing)}")

    count, area = flow.design_size(flow.read_text(logs / "6_report.json"))
    failures = flow.gate_failures(flow.read_text(timed / "gate.log"))
    if not (results / "6_final.odb").is_file():
        raise flow.MeasurementError(f"{results}/6_final.odb is missing")

    figures = {"slack_ns": flow.worst_slack(corners)}
    for corner in corners:
        figures[f"setup_slack_{corner['corner']}_ns"] = corner["setup_ns"]
        figures[f"hold_slack_{corner['corner']}_ns"] = corner["hold_ns"]
    figures.update({
        "violations": drc + antenna,
        "drc_violations": drc,
        "antenna_violations": antenna,
        "gate_failures": failures,
        "logic_power_uw": max(totals[name] for name in CORNERS) * 1e6,
        "logic_leakage_uw": max(leakage[name] for name in CORNERS) * 1e6,
        "cell_count": count,
        "cell_area_um2": area,
    })
    return figures, []


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flow")
    parser.add_argument("--results", required=True)
    parser.add_argument("--reports", required=True)
    parser.add_argument("--logs", required=True)
    parser.add_argument("--timed", required=True, help="folder with sta_slow.log, sta_fast.log and gate.log")
    arguments = parser.parse_args(argv)
    return report("flow", lambda: measure(arguments))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
