import math
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from measure.errors import MeasurementError
from measure.posts import settling as post
from measure.settling import clock_edge, full_scale_settling, settling_time
from rawwriter import write_raw

CASES = Path(__file__).parent / "cases"
TAU = 12e-9
RISE_DELAY, FALL_DELAY = 5e-9, 9e-9
RISE_EDGE, FALL_EDGE = 100e-9, 600e-9
LOW, HIGH = 0.02, 1.02


def clock(time):
    # 50 ns period, high for 15 ns, so a falling edge lies 15 ns after each rising one
    phase = numpy.mod(time, 50e-9)
    return 1.2 * numpy.clip(numpy.minimum((phase + 0.1e-9) / 0.2e-9, (15.1e-9 - phase) / 0.2e-9), 0, 1)


def steps(time, ripple=0.0):
    rise = numpy.clip(time - RISE_EDGE - RISE_DELAY, 0, None)
    fall = numpy.clip(time - FALL_EDGE - FALL_DELAY, 0, None)
    level = LOW + (HIGH - LOW) * (1 - numpy.exp(-rise / TAU))
    level -= numpy.where(time > FALL_EDGE, (level - LOW) * (1 - numpy.exp(-fall / TAU)), 0)
    return level + ripple * numpy.sin(time / 3e-9)


def record(end=1100e-9, ripple=0.0):
    time = numpy.arange(0, end + 1e-12, 0.05e-9)
    return time, steps(time, ripple), clock(time)


def expected(delay):
    return delay + TAU * math.log(510)


def test_exponential_steps():
    time, vpad, vclk = record()
    rise, fall, lsb = full_scale_settling(time, vpad, RISE_EDGE, FALL_EDGE)
    assert rise == pytest.approx(expected(RISE_DELAY), rel=2e-3)
    assert fall == pytest.approx(expected(FALL_DELAY), rel=2e-3)
    assert lsb == pytest.approx((HIGH - LOW) / 255, rel=1e-6)


def test_clock_edge_is_the_nearest_rising_crossing():
    time, _, vclk = record()
    assert clock_edge(time, vclk, 107e-9) == pytest.approx(100e-9, abs=1e-12)
    assert clock_edge(time, vclk, 116e-9) == pytest.approx(100e-9, abs=1e-12)
    assert clock_edge(time, vclk, 128e-9) == pytest.approx(150e-9, abs=1e-12)
    with pytest.raises(MeasurementError, match="never switches"):
        clock_edge(time, numpy.zeros_like(time), 100e-9)


def test_settling_time_alone():
    time = numpy.linspace(0, 200e-9, 4001)
    trace = 1 - numpy.exp(-time / 10e-9)
    assert settling_time(time, trace, 0.0, 200e-9, 1.0, 0.01) == pytest.approx(10e-9 * math.log(100), rel=1e-3)
    assert settling_time(time, -trace, 0.0, 200e-9, -1.0, 0.01) == pytest.approx(10e-9 * math.log(100), rel=1e-3)


def test_ringing_trace_never_enters_its_band():
    time, vpad, _ = record(ripple=2 * (HIGH - LOW) / 255)
    with pytest.raises(MeasurementError, match="rising step: .*never enters its band"):
        full_scale_settling(time, vpad, RISE_EDGE, FALL_EDGE)


def test_step_before_its_edge_fails():
    time, vpad, _ = record()
    with pytest.raises(MeasurementError, match="already within its band"):
        full_scale_settling(time, vpad, 300e-9, FALL_EDGE)


def test_missing_windows_fail():
    time, vpad, _ = record(end=FALL_EDGE)
    with pytest.raises(MeasurementError, match="record ends at the second"):
        full_scale_settling(time, vpad, RISE_EDGE, FALL_EDGE)
    with pytest.raises(MeasurementError, match="share one clock edge"):
        full_scale_settling(time, vpad, RISE_EDGE, RISE_EDGE)


def test_swapped_edges_fail():
    time, vpad, _ = record()
    with pytest.raises(MeasurementError, match="not above the falling step"):
        full_scale_settling(time, vpad, FALL_EDGE, RISE_EDGE)


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def test_post_on_synthetic_record(tmp_path, monkeypatch, capsys):
    time, vpad, vclk = record()
    write_raw(tmp_path / "settling.raw", {"time": time, "v(vpad)": vpad, "v(vclk)": vclk})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["--edges-ns", "103,597"]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["settle_rise_ns"] == pytest.approx(expected(RISE_DELAY) * 1e9, rel=2e-3)
    assert printed["settle_fall_ns"] == pytest.approx(expected(FALL_DELAY) * 1e9, rel=2e-3)
    assert printed["settle_ns"] == printed["settle_fall_ns"]


# an rc of 1 kOhm and 10 pF driven by a 1 ns ramp that starts 4.5 ns (rise) and 14.5 ns (fall) after the clock
NGSPICE_RISE_NS = 4.5 + 10 * math.log(510 * 10 * (math.exp(0.1) - 1))
NGSPICE_FALL_NS = NGSPICE_RISE_NS + 10


def test_post_on_committed_ngspice_record(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "settling.raw", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["--edges-ns", "50,250"]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["settle_rise_ns"] == pytest.approx(NGSPICE_RISE_NS, rel=0.01)
    assert printed["settle_fall_ns"] == pytest.approx(NGSPICE_FALL_NS, rel=0.01)


def test_post_on_fresh_ngspice_run(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "rc_step.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["--edges-ns", "50,250"]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["settle_ns"] == pytest.approx(NGSPICE_FALL_NS, rel=0.01)


def test_post_fails_on_bad_arguments(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "settling.raw", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["--edges-ns", "50"]) == 1
    assert "two times" in capsys.readouterr().err
    with pytest.raises(SystemExit) as stop:
        post.main([])
    assert stop.value.code != 0


def test_post_fails_on_a_cut_record(tmp_path, monkeypatch, capsys):
    content = (CASES / "settling.raw").read_bytes()
    (tmp_path / "settling.raw").write_bytes(content[:len(content) - 100])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["--edges-ns", "50,250"]) == 1
    assert "cut short" in capsys.readouterr().err
