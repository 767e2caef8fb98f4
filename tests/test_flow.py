import importlib.util
import shutil
from pathlib import Path

import pytest

from measure import flow
from measure.errors import MeasurementError
from measure.posts import flow as post

CASES = Path(__file__).parent / "cases" / "flow"
ROOT = Path(__file__).parent.parent


def case(name):
    return (CASES / name).read_text()


RULES = "/opt/pdk/ihp-sg13g2/libs.tech/librelane/openrcx/"


def test_corner_slacks_and_antennas():
    slow = flow.timing(case("sta_slow.log"))
    fast = flow.timing(case("sta_fast.log"))
    assert slow == {"corner": "slow", "rules": RULES + "ihp-sg13g2.max.magic.rules",
                    "setup_ns": 4.6599, "hold_ns": 0.5047, "antenna_nets": 0}
    assert fast == {"corner": "fast", "rules": RULES + "ihp-sg13g2.min.magic.rules",
                    "setup_ns": 5.3571, "hold_ns": 0.1777, "antenna_nets": 2}


def test_worst_slack_in_either_order():
    early = {"setup_ns": 9.0, "hold_ns": -0.2}
    late = {"setup_ns": -0.5, "hold_ns": 0.3}
    assert flow.worst_slack([early, late]) == -0.5
    assert flow.worst_slack([late, early]) == -0.5
    assert flow.worst_slack([{"setup_ns": 2.0, "hold_ns": 0.1}, {"setup_ns": 1.0, "hold_ns": 0.4}]) == 0.1
    with pytest.raises(MeasurementError):
        flow.worst_slack([])


@pytest.mark.parametrize("name, message", [
    ("sta_unconstrained.log", "check_setup reports"),
    ("sta_cut.log", "hold slack"),
])
def test_timing_log_that_must_fail(name, message):
    with pytest.raises(MeasurementError, match=message):
        flow.timing(case(name))


def without(text, start):
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith(start))


# each corner must be timed on an extraction with its own rules
@pytest.mark.parametrize("name, edit, message", [
    ("sta_slow.log", lambda text: without(text, "rules "), "RC rules"),
    ("sta_fast.log", lambda text: without(text, "[INFO RCX-0435]"), "extraction"),
    ("sta_slow.log", lambda text: without(without(text, "[INFO RCX-"), "rules "), "RC rules"),
    ("sta_slow.log", lambda text: text.replace("max.magic", "min.magic"), "not ihp-sg13g2.max"),
    ("sta_fast.log", lambda text: text.replace("min.magic", "max.magic"), "not ihp-sg13g2.min"),
    ("sta_fast.log", lambda text: text.replace("min.magic", "nom.magic"), "not ihp-sg13g2.min"),
    ("sta_slow.log", lambda text: text.replace("rules " + RULES + "ihp-sg13g2.max", "rules " + RULES + "ihp-sg13g2.min"),
     "OpenRCX read"),
    ("sta_fast.log", lambda text: text.replace("corner fast", "corner typical"), "no RC rules"),
])
def test_corner_without_its_rules_fails(name, edit, message):
    with pytest.raises(MeasurementError, match=message):
        flow.timing(edit(case(name)))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("Found 0 unannotated", "Found 3 unannotated"), "3 unannotated drivers"),
    (lambda text: text.replace("Found 0 partially", "Found 1 partially"), "1 partially unannotated drivers"),
    (lambda text: without(text, "Found 0 partially"), "partially unannotated drivers: expected one line"),
])
def test_unannotated_drivers_fail(edit, message):
    with pytest.raises(MeasurementError, match=message):
        flow.timing(edit(case("sta_fast.log")))


def test_timing_log_without_antenna_check():
    text = case("sta_slow.log").replace("[INFO ANT-0002] Found 0 net violations.\n", "")
    with pytest.raises(MeasurementError):
        flow.timing(text)


def test_route_violations():
    assert flow.route_drc(case("route.json"), case("route_drc.rpt")) == 2
    assert flow.route_drc('{"detailedroute__route__drc_errors": 0}', "") == 0


@pytest.mark.parametrize("metrics, report", [
    ('{"detailedroute__route__drc_errors": 0}', "violation type: Short\n"),
    ('{"detailedroute__route__drc_errors": "none"}', ""),
    ('{"detailedroute__antenna__violating__nets": 0}', ""),
    ('{"detailedroute__route__drc_errors": 2', ""),
])
def test_route_report_that_must_fail(metrics, report):
    with pytest.raises(MeasurementError):
        flow.route_drc(metrics, report)


def test_power_at_each_corner():
    totals = flow.power(case("finish.rpt"))
    assert totals == {"slow": pytest.approx(5.08e-5), "fast": pytest.approx(7.73e-5)}


@pytest.mark.parametrize("text", [
    "finish report_power\nCorner: slow\nTotal  4.20e-05  8.81e-06  4.79e-08  nan-ish 100.0%\n",
    "finish report_power\nCorner: slow\nTotal  4.20e-05\n",
    "finish report_power\nCorner: slow\nGroup  Internal\n",
    "finish report_design_area\n",
])
def test_power_report_that_must_fail(text):
    with pytest.raises(MeasurementError):
        flow.power(text)


def test_size_and_gate_failures():
    assert flow.design_size(case("finish_report.json")) == (44, 838.253)
    assert flow.gate_failures(case("gate.log")) == 0
    assert flow.gate_failures("failures = 259\n") == 259
    with pytest.raises(MeasurementError):
        flow.gate_failures("gate.vvp: Unable to open input file.\n")
    with pytest.raises(MeasurementError):
        flow.design_size('{"finish__design__instance__count__stdcell": 44}')


def flow_folder(tmp_path):
    results, reports, logs, timed = (tmp_path / name for name in ("results", "reports", "logs", "timed"))
    for folder in (results, reports, logs, timed):
        folder.mkdir()
    (results / "6_final.odb").write_bytes(b"odb")
    shutil.copy(CASES / "route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "finish_report.json", logs / "6_report.json")
    shutil.copy(CASES / "route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "finish.rpt", reports / "6_finish.rpt")
    shutil.copy(CASES / "sta_slow.log", timed / "sta_slow.log")
    shutil.copy(CASES / "sta_fast.log", timed / "sta_fast.log")
    shutil.copy(CASES / "gate.log", timed / "gate.log")
    arguments = []
    for name, folder in (("results", results), ("reports", reports), ("logs", logs), ("timed", timed)):
        arguments += [f"--{name}", str(folder)]
    return arguments, timed


def test_post_prints_every_figure(tmp_path, capsys):
    arguments, _ = flow_folder(tmp_path)
    assert post.main(arguments) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["slack_ns"]) == pytest.approx(0.1777)
    assert float(printed["setup_slack_slow_ns"]) == pytest.approx(4.6599)
    assert float(printed["hold_slack_slow_ns"]) == pytest.approx(0.5047)
    assert float(printed["setup_slack_fast_ns"]) == pytest.approx(5.3571)
    assert int(printed["violations"]) == 4
    assert int(printed["drc_violations"]) == 2
    assert int(printed["antenna_violations"]) == 2
    assert int(printed["gate_failures"]) == 0
    assert float(printed["logic_power_uw"]) == pytest.approx(77.3)
    assert int(printed["cell_count"]) == 44


def test_post_takes_the_worse_corner_either_way(tmp_path, capsys):
    arguments, timed = flow_folder(tmp_path)
    reports = tmp_path / "reports"
    slow, fast = (timed / f"sta_{name}.log" for name in ("slow", "fast"))
    slow.write_text(slow.read_text().replace("Found 0 net violations", "Found 2 net violations"))
    fast.write_text(fast.read_text().replace("Found 2 net violations", "Found 0 net violations"))
    power = (reports / "6_finish.rpt").read_text()
    (reports / "6_finish.rpt").write_text(
        power.replace("Corner: slow", "Corner: other").replace("Corner: fast", "Corner: slow").replace("Corner: other", "Corner: fast"))
    assert post.main(arguments) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["antenna_violations"]) == 2
    assert float(printed["logic_power_uw"]) == pytest.approx(77.3)


def test_post_fails_on_a_missing_corner(tmp_path, capsys):
    arguments, timed = flow_folder(tmp_path)
    (timed / "sta_fast.log").unlink()
    assert post.main(arguments) == 1
    assert "slack_ns" not in capsys.readouterr().out


def test_post_fails_on_a_swapped_corner(tmp_path):
    arguments, timed = flow_folder(tmp_path)
    shutil.copy(CASES / "sta_slow.log", timed / "sta_fast.log")
    assert post.main(arguments) == 1


def test_post_fails_on_swapped_rules(tmp_path, capsys):
    arguments, timed = flow_folder(tmp_path)
    for name, old, new in (("slow", "max.magic", "min.magic"), ("fast", "min.magic", "max.magic")):
        path = timed / f"sta_{name}.log"
        path.write_text(path.read_text().replace(old, new))
    assert post.main(arguments) == 1
    assert "slack_ns" not in capsys.readouterr().out


def test_cell_models_lose_specify_and_keep_inputs():
    spec = importlib.util.spec_from_file_location("cell_models", ROOT / "flow" / "cell_models.py")
    cell_models = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(cell_models)
    text = cell_models.functional(case("cells.v"))
    assert "specify" not in text and "$setuphold" not in text
    assert "assign delayed_D = D;" in text
    assert "assign delayed_CLK = CLK;" in text
    assert "ihp_dff (Q, notifier, delayed_CLK, delayed_D);" in text
