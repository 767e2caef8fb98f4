import json
import re
from pathlib import Path

from .errors import MeasurementError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror or error}") from None


def one_match(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{what}: expected one line, found {len(found)}")
    return found[0]


# slow with max RC, fast with min RC
RC_RULES = {"slow": "ihp-sg13g2.max.magic.rules", "fast": "ihp-sg13g2.min.magic.rules"}


def timing(text):
    """Setup and hold slack (ns), antenna violations and RC rules from one corner's OpenSTA log."""
    corner = one_match(r"^corner (\w+)$", text, "corner name")

    # the rules named in the log must be the ones OpenRCX read, and the corner's own
    rules = one_match(r"^rules (\S+)$", text, f"{corner} RC rules")
    read = one_match(r"^\[INFO RCX-0435\] Reading extraction model file (\S+) \.\.\.$", text, f"{corner} extraction")
    if read != rules:
        raise MeasurementError(f"{corner}: OpenRCX read {read}, the log names {rules}")
    if corner not in RC_RULES:
        raise MeasurementError(f"{corner}: no RC rules are known for this corner")
    if Path(rules).name != RC_RULES[corner]:
        raise MeasurementError(f"{corner}: extracted with {Path(rules).name}, not {RC_RULES[corner]}")
    for kind in ("unannotated", "partially unannotated"):
        drivers = int(one_match(rf"^Found (\d+) {kind} drivers\.$", text, f"{corner} {kind} drivers"))
        if drivers:
            raise MeasurementError(f"{corner}: {drivers} {kind} drivers after the extraction")

    # anything check_setup prints is an unconstrained or looped path
    section = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.DOTALL | re.MULTILINE)
    if section is None:
        raise MeasurementError(f"{corner}: no check_setup section")
    if section.group(1).strip():
        first = section.group(1).strip().splitlines()[0]
        raise MeasurementError(f"{corner}: check_setup reports '{first}'")

    setup = float(one_match(rf"^worst slack max ({NUMBER})$", text, f"{corner} setup slack"))
    hold = float(one_match(rf"^worst slack min ({NUMBER})$", text, f"{corner} hold slack"))
    nets = int(one_match(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text, f"{corner} antenna nets"))
    return {"corner": corner, "rules": rules, "setup_ns": setup, "hold_ns": hold, "antenna_nets": nets}


def worst_slack(corners):
    if not corners:
        raise MeasurementError("no corner was timed")
    return min(min(corner["setup_ns"], corner["hold_ns"]) for corner in corners)


def route_drc(metrics_text, report_text):
    """Detailed-routing violations, from the route step's metrics and its DRC report, which must agree."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise MeasurementError(f"route metrics are not JSON: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise MeasurementError("route metrics hold no detailedroute__route__drc_errors count")
    markers = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if markers != count:
        raise MeasurementError(f"the DRC report lists {markers} violations and the metrics {count}")
    return count


def power(text):
    """Total power (W) at each corner from the flow's final report_power section."""
    start = text.find("report_power")
    if start < 0:
        raise MeasurementError("no report_power section")
    totals = {}
    corner = None
    for line in text[start:].splitlines()[1:]:
        if line.startswith("====="):
            break
        named = re.match(r"^Corner: (\w+)$", line)
        if named:
            corner = named.group(1)
            continue
        if line.startswith("Total"):
            fields = line.split()
            if corner is None or corner in totals or len(fields) < 5:
                raise MeasurementError(f"unexpected line in report_power: '{line}'")
            try:
                totals[corner] = float(fields[4])
            except ValueError:
                raise MeasurementError(f"unparsed total power: '{line}'") from None
    if not totals:
        raise MeasurementError("report_power has no total")
    return totals


def design_size(metrics_text):
    """Standard-cell count and area (um2) from the final metrics."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise MeasurementError(f"final metrics are not JSON: {error}") from None
    try:
        count = metrics["finish__design__instance__count__stdcell"]
        area = metrics["finish__design__instance__area__stdcell"]
    except (KeyError, TypeError):
        raise MeasurementError("final metrics hold no standard-cell count and area") from None
    if not isinstance(count, int) or count <= 0 or not isinstance(area, (int, float)) or area <= 0:
        raise MeasurementError("final metrics hold no standard-cell count and area")
    return count, float(area)


def gate_failures(text):
    return int(one_match(r"^failures = (\d+)$", text, "gate-level failures"))
