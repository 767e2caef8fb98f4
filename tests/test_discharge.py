import math

import numpy
import pytest

from measure.discharge import peak
from measure.errors import MeasurementError
from measure.posts import hbm as post
from rawwriter import write_raw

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


def early_avdd(time):
    since = numpy.clip(time - RELAY, 0, None)
    return 3.9 * (1 - numpy.exp(-since / 0.4e-9)) * numpy.exp(-since / 30e-9)


def zap(end=3.2e-6, scale=1.0, clamp_gain=1.25):
    time = numpy.concatenate((numpy.arange(0, 50e-9, 0.02e-9), numpy.arange(50e-9, end + 1e-12, 2e-9)))
    ishort = zap_current(time)
    since = numpy.clip(time - RELAY, 0, None)
    late_avdd = 4.4 * numpy.exp(-((time - RELAY - 1.1e-6) / 50e-9) ** 2)
    avdd = early_avdd(time) + late_avdd
    itester = 0.98 * ishort
    columns = {
        "time": time,
        "v(avdd)": avdd,
        "v(pad)": avdd + 1.2 * ishort / PEAK,
        "v(core)": avdd + 0.5,
        "i(itester)": itester,
        "i(irs)": 0.02 * ishort,
        "i(iclamp)": clamp_gain * itester * (1 - numpy.exp(-since / 0.3e-9)),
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


def run_post(tmp_path, monkeypatch, columns, kv="2"):
    write_raw(tmp_path / "hbm.raw", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HBM_KV", kv)
    return post.main([])


def printed(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def test_good_zap(tmp_path, monkeypatch, capsys):
    assert run_post(tmp_path, monkeypatch, zap()) == 0
    figures = printed(capsys.readouterr().out)

    assert figures["tester_a_per_kv"] == pytest.approx(PEAK / KV, rel=1e-3)
    assert figures["tester_rise_ns"] == pytest.approx(RISE * 1e9, rel=0.01)
    assert figures["tester_decay_ns"] == pytest.approx(DECAY * 1e9, rel=0.01)
    assert figures["charge_ratio"] == pytest.approx(0.98 * (DECAY_TAU - RISE_TAU) / DECAY_TAU, rel=0.01)
    assert figures["record_us"] == pytest.approx((3.2e-6 - START) * 1e6, rel=1e-3)
    assert figures["clamp_catch_ns"] == pytest.approx(CATCH * 1e9, rel=0.01)

    # the late peak near 1.1 us must win over the early one
    assert figures["avdd_peak_v"] == pytest.approx(4.4, rel=1e-3)
    assert figures["avdd_peak_ns"] == pytest.approx((RELAY + 1.1e-6 - START) * 1e9, abs=2)
    assert figures["avdd_0p5ns_v"] == pytest.approx(float(early_avdd(numpy.array(START + 0.5e-9))), rel=0.01)
    assert figures["avdd_1ns_v"] == pytest.approx(float(early_avdd(numpy.array(START + 1e-9))), rel=0.01)
    assert figures["pad_avdd_peak_v"] == pytest.approx(1.2, rel=1e-3)
    assert figures["irs_peak_ma"] == pytest.approx(20 * PEAK, rel=1e-3)
    assert figures["pad_peak_v"] > figures["avdd_peak_v"]


@pytest.mark.parametrize("columns, message", [
    (zap(scale=1e-3), "does not hold a 2 kV discharge"),
    (zap(scale=0.0), "relay never closed"),
    (zap(end=0.5e-6), "record ends at 0.5 us"),
])
def test_records_without_a_full_zap_fail(tmp_path, monkeypatch, capsys, columns, message):
    assert run_post(tmp_path, monkeypatch, columns) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_stated_voltage_must_match(tmp_path, monkeypatch, capsys):
    assert run_post(tmp_path, monkeypatch, zap(), kv="4.5") == 1
    assert "does not hold a 4.5 kV discharge" in capsys.readouterr().err


def test_missing_voltage_or_vector_fails(tmp_path, monkeypatch, capsys):
    assert run_post(tmp_path, monkeypatch, zap(), kv="") == 1
    assert "SIGNOFF_HBM_KV is not set" in capsys.readouterr().err
    columns = zap()
    del columns["i(ishort)"]
    assert run_post(tmp_path, monkeypatch, columns) == 1
    assert "no vector 'ishort'" in capsys.readouterr().err


def test_clamp_that_never_catches_fails_after_printing(tmp_path, monkeypatch, capsys):
    assert run_post(tmp_path, monkeypatch, zap(clamp_gain=0.5)) == 1
    captured = capsys.readouterr()
    assert "iclamp never reaches itester" in captured.err
    assert "avdd_peak_v" in printed(captured.out)
    assert "clamp_catch_ns" not in printed(captured.out)
