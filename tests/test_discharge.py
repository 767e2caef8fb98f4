import math
import shutil
from pathlib import Path

import numpy
import pytest

from measure.discharge import clamp_release, late_peak, peak, worse
from measure.errors import MeasurementError
from measure.posts import hbm as post
from rawwriter import write_raw

CASES = Path(__file__).parent / "cases"
KV = 2.0
RISE_TAU, DECAY_TAU = 2e-9, 150e-9
RELAY = 5e-9
AMPS = KV * 1e3 / 1500


def zap_current(time):
    since = numpy.clip(time - RELAY, 0, None)
    return AMPS * (numpy.exp(-since / DECAY_TAU) - numpy.exp(-since / RISE_TAU))


PEAK_TIME = RELAY + RISE_TAU * DECAY_TAU / (DECAY_TAU - RISE_TAU) * math.log(DECAY_TAU / RISE_TAU)
PEAK = float(zap_current(numpy.array(PEAK_TIME)))


def solve(level, low, high):
    # bisection on the closed form, for known answers independent of the sampled trace
    rising = zap_current(numpy.array(high)) > zap_current(numpy.array(low))
    for _ in range(200):
        middle = (low + high) / 2
        if (zap_current(numpy.array(middle)) < level) == rising:
            low = middle
        else:
            high = middle
    return (low + high) / 2


START = solve(0.01 * PEAK, RELAY, PEAK_TIME)
RISE = solve(0.9 * PEAK, RELAY, PEAK_TIME) - solve(0.1 * PEAK, RELAY, PEAK_TIME)
DECAY = solve(0.368 * PEAK, PEAK_TIME, 2e-6) - PEAK_TIME
CATCH = RELAY + 0.3e-9 * math.log(5) - START


RELEASE, RELEASE_RAMP = 0.9e-6, 10e-9
RELEASE_AT = RELAY + RELEASE + RELEASE_RAMP * 0.75 / 0.95 - START


def early_avdd(time, top=3.9):
    since = numpy.clip(time - RELAY, 0, None)
    return top * (1 - numpy.exp(-since / 0.4e-9)) * numpy.exp(-since / 30e-9)


def bump(time, top, centre):
    return top * numpy.exp(-((time - RELAY - centre) / 50e-9) ** 2)


def zap(end=3.2e-6, scale=1.0, clamp_gain=1.25, early=3.9, late=4.4):
    time = numpy.concatenate((numpy.arange(0, 50e-9, 0.02e-9), numpy.arange(50e-9, end + 1e-12, 2e-9)))
    ishort = zap_current(time)
    since = numpy.clip(time - RELAY, 0, None)
    avdd = early_avdd(time, early) + bump(time, late, 1.1e-6)
    itester = 0.98 * ishort

    # the clamp's share falls from clamp_gain to 0.3 over the release ramp
    share = numpy.interp(since, [RELEASE, RELEASE + RELEASE_RAMP], [clamp_gain, 0.3])
    columns = {
        "time": time,
        "v(avdd)": avdd,
        "v(pad)": avdd + 1.2 * ishort / PEAK,
        "v(core)": avdd + 0.5,
        "i(itester)": itester,
        "i(irs)": 0.02 * ishort,
        "i(iclamp)": share * itester * (1 - numpy.exp(-since / 0.3e-9)),
        "i(ishort)": ishort,
    }
    return {name: values if name == "time" else scale * values for name, values in columns.items()}


def test_peak_known_answer():
    time = numpy.arange(0, 100e-9, 0.01e-9)
    value, moment = peak(time, zap_current(time))
    assert value == pytest.approx(PEAK, rel=1e-5)
    assert moment == pytest.approx(PEAK_TIME, abs=0.01e-9)


def test_peak_picks_the_larger_bump_in_either_order():
    time = numpy.linspace(0, 10, 1001)
    small = numpy.exp(-(time - 3) ** 2)
    large = 2 * numpy.exp(-(time - 7) ** 2)
    assert peak(time, small + large) == pytest.approx((2.0, 7.0), rel=1e-3)
    assert peak(time, small[::-1] + large[::-1]) == pytest.approx((2.0, 3.0), rel=1e-3)
    assert peak(time, -small - large, "abs") == pytest.approx((-2.0, 7.0), rel=1e-3)
    assert peak(time, -small - large, "min") == pytest.approx((-2.0, 7.0), rel=1e-3)
    with pytest.raises(MeasurementError, match="unknown sense"):
        peak(time, small, "largest")


def run_post(tmp_path, monkeypatch, mid, fast=None, kv="2"):
    write_raw(tmp_path / "hbm_mid.raw", mid)
    if fast is not None:
        write_raw(tmp_path / "hbm_fast.raw", fast)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HBM_KV", kv)
    return post.main([])


def printed_pairs(output):
    return [(name, float(value)) for name, value in (line.split(" = ") for line in output.splitlines())]


def printed(output):
    figures = {}
    for name, value in printed_pairs(output):
        assert name not in figures or name.startswith(("tester_", "charge_", "record_")), name
        figures[name] = value
    return figures


def test_good_zap(tmp_path, monkeypatch, capsys):
    assert run_post(tmp_path, monkeypatch, zap(), zap()) == 0
    figures = printed(capsys.readouterr().out)

    for tester in ("mid", "fast"):
        assert figures[f"{tester}_tester_a_per_kv"] == pytest.approx(PEAK / KV, rel=1e-3)
        assert figures[f"{tester}_tester_rise_ns"] == pytest.approx(RISE * 1e9, rel=0.01)
        assert figures[f"{tester}_tester_edge_step_ns"] == pytest.approx(0.02, rel=1e-6)
        assert figures[f"{tester}_tester_decay_ns"] == pytest.approx(DECAY * 1e9, rel=0.01)
        assert figures[f"{tester}_charge_ratio"] == pytest.approx(
            0.98 * (DECAY_TAU - RISE_TAU) / DECAY_TAU, rel=0.01)
        assert figures[f"{tester}_record_us"] == pytest.approx((3.2e-6 - START) * 1e6, rel=1e-3)
        assert figures[f"{tester}_clamp_catch_ns"] == pytest.approx(CATCH * 1e9, rel=0.01)
        assert figures[f"{tester}_clamp_release_us"] == pytest.approx(RELEASE_AT * 1e6, abs=1e-4)

        # the late peak near 1.1 us must win over the early one
        assert figures[f"{tester}_avdd_peak_v"] == pytest.approx(4.4, rel=1e-3)
        assert figures[f"{tester}_avdd_peak_ns"] == pytest.approx((RELAY + 1.1e-6 - START) * 1e9, abs=2)
        assert figures[f"{tester}_avdd_late_peak_v"] == pytest.approx(4.4, rel=1e-3)
        assert figures[f"{tester}_avdd_late_peak_us"] == pytest.approx((RELAY + 1.1e-6 - START) * 1e6, abs=2e-3)
        assert figures[f"{tester}_avdd_0p5ns_v"] == pytest.approx(
            float(early_avdd(numpy.array(START + 0.5e-9))), rel=0.01)
        assert figures[f"{tester}_avdd_1ns_v"] == pytest.approx(float(early_avdd(numpy.array(START + 1e-9))), rel=0.01)
        assert figures[f"{tester}_pad_avdd_peak_v"] == pytest.approx(1.2, rel=1e-3)
        assert figures[f"{tester}_irs_peak_ma"] == pytest.approx(20 * PEAK, rel=1e-3)
        assert figures[f"{tester}_pad_peak_v"] > figures[f"{tester}_avdd_peak_v"]

    assert figures["avdd_peak_v"] == pytest.approx(4.4, rel=1e-3)
    assert figures["clamp_release_us"] == pytest.approx(RELEASE_AT * 1e6, abs=1e-4)


def test_each_tester_prints_the_rows_figures(tmp_path, monkeypatch, capsys):
    assert run_post(tmp_path, monkeypatch, zap(), zap(scale=1.1)) == 0
    pairs = printed_pairs(capsys.readouterr().out)
    currents = [value for name, value in pairs if name == "tester_a_per_kv"]
    assert currents == pytest.approx([PEAK / KV, 1.1 * PEAK / KV], rel=1e-3)
    for name in ("tester_rise_ns", "tester_decay_ns", "charge_ratio", "record_us"):
        assert [found for found, _ in pairs].count(name) == 2


def test_late_peak_known_answer():
    time = numpy.linspace(0, 3e-6, 30001)
    early = bump(time, 3.0, 0.3e-6)
    late = bump(time, 2.2, 1.1e-6)
    value, moment = late_peak(time, early + late, RELAY)
    assert value == pytest.approx(2.2, rel=1e-3)
    assert moment == pytest.approx(1.1e-6, abs=1e-9)

    # a larger bump inside the window wins, one before it never does
    value, moment = late_peak(time, bump(time, 3.0, 0.6e-6) + late, RELAY)
    assert (value, moment) == pytest.approx((3.0, 0.6e-6), rel=1e-3)
    assert late_peak(time, early - late, RELAY)[0] < 1e-3
    with pytest.raises(MeasurementError, match="record ends before 0.5 us"):
        late_peak(time[time < 0.5e-6], early[time < 0.5e-6], RELAY)


def test_clamp_release_known_answer():
    columns = zap()
    time = columns["time"]
    start = START
    release = clamp_release(time, columns["i(iclamp)"], columns["i(itester)"], start)
    assert release == pytest.approx(RELEASE_AT, abs=1e-10)

    # a clamp that never lets go has no release, and a clamp current of the wrong sign never catches
    held = zap(clamp_gain=1.25)["i(itester)"] * 1.25
    with pytest.raises(MeasurementError, match="never falls below 0.5 of itester"):
        clamp_release(time, held, columns["i(itester)"], start)
    with pytest.raises(MeasurementError, match="iclamp never reaches itester"):
        clamp_release(time, -columns["i(iclamp)"], columns["i(itester)"], start)


@pytest.mark.parametrize("first, second", [("mid", "fast"), ("fast", "mid")])
def test_worse_of_two_testers(first, second):
    gentle = {"avdd_peak_v": 3.1, "pad_peak_v": 5.0, "core_peak_v": 3.5, "avdd_late_peak_v": 2.0,
              "clamp_release_us": 0.9}
    harsh = {"avdd_peak_v": 3.8, "pad_peak_v": 5.6, "core_peak_v": 3.9, "avdd_late_peak_v": 2.4,
             "clamp_release_us": 0.8}
    assert worse({first: gentle, second: harsh}) == harsh
    assert worse({first: harsh, second: gentle}) == harsh

    mixed = dict(gentle, avdd_peak_v=4.0)
    assert worse({first: mixed, second: harsh}) == dict(harsh, avdd_peak_v=4.0)
    assert worse({first: harsh, second: mixed}) == dict(harsh, avdd_peak_v=4.0)


def test_worse_needs_every_figure_of_two_testers():
    record = {"avdd_peak_v": 3.1, "pad_peak_v": 5.0, "core_peak_v": 3.5, "avdd_late_peak_v": 2.0,
              "clamp_release_us": 0.9}
    with pytest.raises(MeasurementError, match="at least two testers"):
        worse({"mid": record})
    partial = dict(record)
    del partial["clamp_release_us"]
    with pytest.raises(MeasurementError, match="clamp_release_us is missing for tester fast"):
        worse({"mid": record, "fast": partial})


@pytest.mark.parametrize("harsh", ["mid", "fast"])
def test_post_prints_the_worse_tester(tmp_path, monkeypatch, capsys, harsh):
    gentle_zap, harsh_zap = zap(early=3.9, late=2.0), zap(early=4.6, late=2.5)
    mid, fast = (harsh_zap, gentle_zap) if harsh == "mid" else (gentle_zap, harsh_zap)
    assert run_post(tmp_path, monkeypatch, mid, fast) == 0
    figures = printed(capsys.readouterr().out)
    gentle = "fast" if harsh == "mid" else "mid"
    assert figures[f"{harsh}_avdd_peak_v"] > figures[f"{gentle}_avdd_peak_v"] + 0.5
    assert figures["avdd_peak_v"] == figures[f"{harsh}_avdd_peak_v"]
    assert figures["pad_peak_v"] == figures[f"{harsh}_pad_peak_v"]
    assert figures["core_peak_v"] == figures[f"{harsh}_core_peak_v"]
    assert figures["avdd_late_peak_v"] == pytest.approx(2.5, rel=1e-3)


@pytest.mark.parametrize("columns, message", [
    (zap(scale=1e-3), "does not hold a 2 kV discharge"),
    (zap(scale=0.0), "relay never closed"),
    (zap(end=0.5e-6), "record ends at 0.5 us"),
])
@pytest.mark.parametrize("broken", ["mid", "fast"])
def test_records_without_a_full_zap_fail(tmp_path, monkeypatch, capsys, columns, message, broken):
    mid, fast = (columns, zap()) if broken == "mid" else (zap(), columns)
    assert run_post(tmp_path, monkeypatch, mid, fast) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_stated_voltage_must_match(tmp_path, monkeypatch, capsys):
    assert run_post(tmp_path, monkeypatch, zap(), zap(), kv="4.5") == 1
    assert "does not hold a 4.5 kV discharge" in capsys.readouterr().err


def test_missing_voltage_or_vector_fails(tmp_path, monkeypatch, capsys):
    assert run_post(tmp_path, monkeypatch, zap(), zap(), kv="") == 1
    assert "SIGNOFF_HBM_KV is not set" in capsys.readouterr().err
    columns = zap()
    del columns["i(ishort)"]
    assert run_post(tmp_path, monkeypatch, zap(), columns) == 1
    assert "no vector 'ishort'" in capsys.readouterr().err


def test_missing_or_garbled_fast_record_fails(tmp_path, monkeypatch, capsys):
    assert run_post(tmp_path, monkeypatch, zap()) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "hbm_fast.raw: cannot read" in captured.err

    shutil.copy(CASES / "hbm_garbled.raw", tmp_path / "hbm_fast.raw")
    assert run_post(tmp_path, monkeypatch, zap()) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "hbm_fast.raw: cut short, holds 2 of 3 points" in captured.err


def test_clamp_that_never_catches_fails_after_printing(tmp_path, monkeypatch, capsys):
    assert run_post(tmp_path, monkeypatch, zap(), zap(clamp_gain=0.5)) == 1
    captured = capsys.readouterr()
    assert "fast tester: iclamp never reaches itester" in captured.err
    figures = printed(captured.out)
    assert "fast_avdd_peak_v" in figures
    assert "fast_clamp_catch_ns" not in figures
    assert "avdd_peak_v" not in figures
