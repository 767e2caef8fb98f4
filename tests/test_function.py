import numpy
import pytest

from measure.errors import MeasurementError
from measure.function import code_error, settled_codes
from measure.posts import function as post
from rawwriter import write_raw

CODES = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 95, 96, 127, 128, 159, 160, 191, 192, 223, 224, 254, 255]
PERIOD, FIRST_EDGE = 100e-9, 50e-9
LSB = 1e-3 / 255
ZERO = 20e-9


def staircase(codes, error_code=None, error_lsb=0.0, end=None):
    end = FIRST_EDGE + len(codes) * PERIOD if end is None else end
    time = numpy.arange(0, end + 1e-12, 0.1e-9)
    current = numpy.full_like(time, ZERO)
    previous = ZERO
    for index, code in enumerate(codes):
        target = ZERO + (code + (error_lsb if code == error_code else 0)) * LSB
        start = FIRST_EDGE + index * PERIOD + 4e-9
        after = time >= start
        current[after] = target + (previous - target) * numpy.exp(-(time[after] - start) / 8e-9)
        previous = target
    return time, current


def test_planted_code_error_both_signs():
    for error in (0.7, -0.7):
        time, current = staircase(CODES, 159, error)
        levels = settled_codes(time, current, CODES, PERIOD, FIRST_EDGE)
        worst, zero, full, lsb = code_error(CODES, levels)
        assert worst == pytest.approx(0.7, rel=1e-3)
        assert zero == pytest.approx(ZERO, rel=1e-4)
        assert full == pytest.approx(ZERO + 255 * LSB, rel=1e-6)
        assert levels[CODES.index(159)] == pytest.approx(ZERO + (159 + error) * LSB, rel=1e-5)


def test_levels_follow_their_own_period():
    codes = [255, 0, 128]
    time, current = staircase(codes)
    levels = settled_codes(time, current, codes, PERIOD, FIRST_EDGE)
    numpy.testing.assert_allclose(levels, ZERO + numpy.array(codes) * LSB, rtol=0, atol=0.01 * LSB)


def test_endpoints_must_be_listed_once():
    levels = numpy.arange(3.0)
    with pytest.raises(MeasurementError, match="code 255 must appear exactly once"):
        code_error([0, 1, 2], levels)
    with pytest.raises(MeasurementError, match="code 0 must appear exactly once"):
        code_error([0, 0, 255], levels)


def test_record_must_cover_the_last_period():
    time, current = staircase(CODES, end=FIRST_EDGE + (len(CODES) - 0.5) * PERIOD)
    with pytest.raises(MeasurementError, match="before the last period ends"):
        settled_codes(time, current, CODES, PERIOD, FIRST_EDGE)


def test_post(tmp_path, monkeypatch, capsys):
    time, current = staircase(CODES, 95, 1.5)
    write_raw(tmp_path / "function.raw", {"time": time, "i(ipad)": current})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    arguments = ["--period-ns", "100", "--first-edge-ns", "50", "--codes", ",".join(map(str, CODES))]
    assert post.main(arguments) == 0
    printed = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["fullscale_ma"] == pytest.approx((ZERO + 255 * LSB) * 1e3, rel=1e-5)
    assert printed["code_error_lsb"] == pytest.approx(1.5, rel=1e-3)
    assert printed["zero_ua"] == pytest.approx(ZERO * 1e6, rel=1e-3)


def test_post_fails_on_a_garbled_code_list(tmp_path, monkeypatch, capsys):
    time, current = staircase(CODES)
    write_raw(tmp_path / "function.raw", {"time": time, "ipad": current})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["--period-ns", "100", "--first-edge-ns", "50", "--codes", "0,1,x,255"]) == 1
    assert "not a comma-separated list" in capsys.readouterr().err
    assert post.main(["--period-ns", "100", "--first-edge-ns", "50", "--codes", "0,1.5,255"]) == 1
    assert "not an integer" in capsys.readouterr().err
