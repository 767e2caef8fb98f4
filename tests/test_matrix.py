import numpy
import pytest

from measure.discharge import matrix_figures
from measure.errors import MeasurementError
from measure.posts import matrix as post
from rawwriter import write_raw
from test_discharge import DECAY, KV, PEAK, RELAY, RISE, START, bump, zap


def record(polarity=1, gate_drops=(1.0, 4.2)):
    """A zap of the given polarity with the core's rail, CORE and two switch gates."""
    base = zap(scale=polarity)
    time = base["time"]
    rail = polarity * (bump(time, 3.0, 20e-9) + bump(time, 1.5, 1.0e-6))
    avss_core = polarity * 0.2 * bump(time, 1.0, 20e-9)
    core = avss_core + polarity * bump(time, 2.5, 20e-9)
    gates = [core - polarity * bump(time, drop, 20e-9) for drop in gate_drops]
    columns = {
        "time": time,
        "avdd": avss_core + rail + 0.1,
        "avss": numpy.zeros_like(time),
        "pad": polarity * bump(time, 6.0, 10e-9),
        "core": core,
        "avdd_core": avss_core + rail,
        "avss_core": avss_core,
        "itester": base["i(itester)"],
        "ishort": base["i(ishort)"],
    }
    columns.update({f"sw{index}": gates[index % len(gates)] for index in range(12)})
    return columns


def figures_of(columns, stress):
    gates = [columns[f"sw{index}"] for index in range(12)]
    names = ("time", "avdd", "avss", "pad", "core", "avdd_core", "avss_core", "itester", "ishort")
    return matrix_figures(**{name: columns[name] for name in names}, gates=gates, kv=KV, stress=stress)


@pytest.mark.parametrize("polarity, stress", [(1, 1), (-1, 2)])
def test_either_polarity_gives_the_same_magnitudes(polarity, stress):
    figures = figures_of(record(polarity), stress)
    assert figures["tester_a_per_kv"] == pytest.approx(PEAK / KV, rel=1e-3)
    assert figures["tester_rise_ns"] == pytest.approx(RISE * 1e9, rel=0.01)
    assert figures["tester_decay_ns"] == pytest.approx(DECAY * 1e9, rel=0.01)
    assert figures["record_us"] == pytest.approx((3.2e-6 - START) * 1e6, rel=1e-3)
    assert figures["rail_peak_v"] == pytest.approx(3.0, rel=1e-3)
    assert figures["rail_late_peak_v"] == pytest.approx(1.5, rel=1e-3)
    assert figures["rail_late_peak_us"] == pytest.approx((RELAY + 1.0e-6 - START) * 1e6, abs=2e-3)
    assert figures["core_avss_peak_v"] == pytest.approx(2.5, rel=1e-3)
    assert figures["core_avdd_peak_v"] == pytest.approx(1.5, rel=1e-3)
    assert figures["core_gate_peak_v"] == pytest.approx(4.2, rel=1e-3)

    # PAD keeps its sign for the datasheet
    assert figures["pad_avss_peak_v"] == pytest.approx(polarity * 6.0, rel=1e-3)


def test_worst_gate_wins_in_either_order():
    assert figures_of(record(gate_drops=(1.0, 4.2)), 1)["core_gate_peak_v"] == pytest.approx(4.2, rel=1e-3)
    assert figures_of(record(gate_drops=(4.2, 1.0)), 1)["core_gate_peak_v"] == pytest.approx(4.2, rel=1e-3)


def test_a_stress_of_the_wrong_polarity_fails():
    with pytest.raises(MeasurementError, match="relay never closed"):
        figures_of(record(-1), 1)
    with pytest.raises(MeasurementError, match="stress 7"):
        figures_of(record(), 7)


def run_post(tmp_path, monkeypatch, columns, stress="2"):
    write_raw(tmp_path / "matrix.raw", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HBM_KV", str(KV))
    monkeypatch.setenv("SIGNOFF_STRESS", stress)
    return post.main([])


def test_post_prints_the_figures(tmp_path, monkeypatch, capsys):
    assert run_post(tmp_path, monkeypatch, record(-1)) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["rail_peak_v"]) == pytest.approx(3.0, rel=1e-3)
    assert float(printed["pad_avss_peak_v"]) == pytest.approx(-6.0, rel=1e-3)


def test_post_fails_on_missing_or_garbled_input(tmp_path, monkeypatch, capsys):
    columns = record(-1)
    del columns["sw5"]
    assert run_post(tmp_path, monkeypatch, columns) == 1
    assert run_post(tmp_path, monkeypatch, record(-1), stress="two") == 1
    assert run_post(tmp_path, monkeypatch, record(-1), stress="2.5") == 1
    raw = tmp_path / "matrix.raw"
    raw.write_bytes(raw.read_bytes()[:-4000])
    monkeypatch.setenv("SIGNOFF_STRESS", "2")
    assert post.main([]) == 1
    assert capsys.readouterr().out == ""
