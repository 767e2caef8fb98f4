import numpy
import pytest

from measure.errors import MeasurementError
from measure.linearity import endpoint_linearity, order_by_code
from measure.posts import linearity as post
from rawwriter import write_raw

LSB = 1e-3 / 255


def planted_ramp(sign):
    codes = numpy.arange(256)
    return codes * LSB + sign * LSB * (codes >= 128)


@pytest.mark.parametrize("sign, expected", [(1, 2 * 255 / 256 - 1), (-1, -1.0)])
def test_planted_step_shows_size_and_sign(sign, expected):
    result = endpoint_linearity(planted_ramp(sign))
    dnl, code = result.worst_dnl()
    assert code == 128
    assert dnl == pytest.approx(expected, abs=1e-9)
    assert result.lsb == pytest.approx(LSB * (255 + sign) / 255)
    assert numpy.max(numpy.abs(numpy.delete(result.dnl, 128))) < 0.01


def test_endpoint_inl_of_a_bow():
    codes = numpy.arange(256)
    bow = codes * (255 - codes) / (255 * 255 / 4)
    result = endpoint_linearity(5e-6 + (codes + 0.4 * bow) * LSB)
    inl, code = result.worst_inl()
    assert code in (127, 128)
    assert inl == pytest.approx(0.4, abs=1e-3)
    assert result.inl[0] == 0 and result.inl[255] == pytest.approx(0, abs=1e-9)
    assert result.lsb == pytest.approx(LSB)

    falling = endpoint_linearity(5e-6 + (codes - 0.4 * bow) * LSB)
    assert falling.worst_inl()[0] == pytest.approx(-0.4, abs=1e-3)


def test_order_by_code_sorts_currents():
    codes = numpy.arange(256)[::-1]
    numpy.testing.assert_array_equal(order_by_code(codes, codes * 2.0), numpy.arange(256) * 2.0)


@pytest.mark.parametrize("codes, message", [
    (numpy.delete(numpy.arange(256), 77), "missing from the sweep: 77"),
    (numpy.append(numpy.arange(256), 9), "more than once: 9"),
    (numpy.append(numpy.arange(256), 256), "outside 0 to 255: 256"),
    (numpy.arange(256) + 0.3, "not an integer"),
])
def test_bad_sweeps_fail(codes, message):
    with pytest.raises(MeasurementError, match=message):
        order_by_code(codes, numpy.zeros(codes.size))


def test_dead_dac_fails():
    with pytest.raises(MeasurementError, match="not above zero code"):
        endpoint_linearity(numpy.full(256, 1e-6))


def test_post_prints_figures(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "linearity.raw", {"v-sweep": numpy.arange(256), "v(code)": numpy.arange(256),
                                           "i(ipad)": planted_ramp(-1)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dnl_lsb"]) == pytest.approx(1.0, abs=1e-6)
    assert float(printed["dnl_signed_lsb"]) == pytest.approx(-1.0, abs=1e-6)
    assert printed["dnl_code"] == "128"
    assert float(printed["lsb_ua"]) == pytest.approx(3.9216 * 254 / 255, rel=1e-4)
    assert float(printed["inl_lsb"]) == pytest.approx(abs(float(printed["inl_signed_lsb"])))
    assert set(printed) == {"dnl_lsb", "inl_lsb", "dnl_signed_lsb", "dnl_code", "inl_signed_lsb", "inl_code", "lsb_ua"}


def test_post_fails_on_a_missing_code(tmp_path, monkeypatch, capsys):
    codes = numpy.delete(numpy.arange(256), 200)
    write_raw(tmp_path / "linearity.raw", {"code": codes, "ipad": codes * LSB})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "missing from the sweep: 200" in captured.err


def test_post_fails_without_its_file_or_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main([]) == 1
    assert "linearity.raw" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_DIR")
    assert post.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def walk_codes():
    for step in range(256):
        group, low = divmod(step, 32)
        walked = low if group % 2 == 0 else 31 - low
        yield 32 * group + (walked ^ (walked >> 1))


def test_post_reads_settled_samples_in_walk_order(tmp_path, monkeypatch, capsys):
    codes = numpy.array(list(walk_codes()), dtype=float)
    assert sorted(codes) == list(range(256))
    write_raw(tmp_path / "linearity.raw", {"v(code)": codes, "i(ipad)": planted_ramp(1)[codes.astype(int)]},
              plotname="unknown")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["dnl_code"] == "128"
    assert float(printed["dnl_signed_lsb"]) == pytest.approx(2 * 255 / 256 - 1, abs=1e-6)


def test_post_fails_on_a_transient_cut_short(tmp_path, monkeypatch, capsys):
    # an aborted transient leaves the samples after the abort at zero
    codes = numpy.array(list(walk_codes()), dtype=float)
    currents = planted_ramp(1)[codes.astype(int)]
    codes[100:], currents[100:] = 0, 0
    write_raw(tmp_path / "linearity.raw", {"v(code)": codes, "i(ipad)": currents}, plotname="unknown")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main([]) == 1
    assert "missing from the sweep" in capsys.readouterr().err
