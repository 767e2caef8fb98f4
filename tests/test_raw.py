from pathlib import Path

import numpy
import pytest

from measure.raw import RawFileError, read_plots, read_raw
from rawwriter import write_raw

CASES = Path(__file__).parent / "cases"
BINARY = CASES / "settling.raw"
ASCII = CASES / "settling_ascii.raw"


def test_ngspice_binary_and_ascii_agree():
    binary, ascii = read_raw(BINARY), read_raw(ASCII)
    assert binary.names == ["time", "v(vpad)", "v(vclk)"]
    assert ascii.names == binary.names
    assert binary.data.shape == ascii.data.shape
    assert binary.data.shape[0] > 100
    numpy.testing.assert_allclose(ascii.data, binary.data, rtol=1e-12, atol=1e-25)


def test_ngspice_values():
    plot = read_raw(BINARY)
    time, vpad, vclk = plot["time"], plot["vpad"], plot["vclk"]
    assert time[0] == 0 and time[-1] == pytest.approx(450e-9)
    assert numpy.max(vclk) == pytest.approx(1.2)
    assert numpy.interp(200e-9, time, vpad) == pytest.approx(1.0, abs=1e-6)

    # a 1 ns input ramp from 55 ns into 1 kOhm and 10 pF
    assert numpy.interp(66e-9, time, vpad) == pytest.approx(1 - 1.0517 * numpy.exp(-1.1), abs=2e-3)


def test_missing_vector_names_the_file():
    with pytest.raises(RawFileError, match=r"settling\.raw.*no vector 'ipad'"):
        read_raw(BINARY)["ipad"]


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "linearity.raw")


@pytest.mark.parametrize("source", [BINARY, ASCII])
@pytest.mark.parametrize("keep", [0.5, 0.999])
def test_truncated_file_fails(tmp_path, source, keep):
    content = source.read_bytes()
    cut = tmp_path / source.name
    cut.write_bytes(content[:int(len(content) * keep)])
    with pytest.raises(RawFileError, match=rf"{cut.name}.*cut short"):
        read_raw(cut)


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(empty)


@pytest.mark.parametrize("old, new, message", [
    ("No. Points: ", "No. Points: x", "garbled 'no. points'"),
    ("No. Variables: 3", "No. Variables: 4", "lists 3 of 4 variables"),
    ("Title:", "Titel:", "first line is not Title"),
    ("Flags: real", "Flags: complex", "complex vectors are not supported"),
    ("\t1\tv(vpad)", "\t5\tv(vpad)", "garbled variable line"),
    ("Plotname:", "Plotname", "garbled header line"),
])
def test_garbled_header_fails(tmp_path, old, new, message):
    content = BINARY.read_bytes()
    header, body = content.split(b"Binary:\n", 1)
    header = header.decode().replace(old, new, 1)
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(header.encode() + b"Binary:\n" + body)
    with pytest.raises(RawFileError, match=message):
        read_raw(garbled)


def test_more_points_stated_than_held(tmp_path):
    content = BINARY.read_bytes().decode("latin-1")
    stated = int(content.split("No. Points: ")[1].split()[0])
    swollen = tmp_path / "swollen.raw"
    swollen.write_bytes(content.replace(f"No. Points: {stated}", f"No. Points: {stated + 1}").encode("latin-1"))
    with pytest.raises(RawFileError, match=f"holds {stated} of {stated + 1} points"):
        read_raw(swollen)


def test_trailing_garbage_fails(tmp_path):
    padded = tmp_path / "padded.raw"
    padded.write_bytes(BINARY.read_bytes() + b"\x00" * 24)
    with pytest.raises(RawFileError):
        read_raw(padded)


@pytest.mark.parametrize("ascii", [False, True])
def test_written_file_round_trip(tmp_path, ascii):
    columns = {"time": [0.0, 1e-9, 2e-9], "ipad": [1e-6, -2.5e-3, 3.0]}
    plot = read_raw(write_raw(tmp_path / "round.raw", columns, ascii=ascii))
    numpy.testing.assert_array_equal(plot["ipad"], columns["ipad"])
    numpy.testing.assert_array_equal(plot["time"], columns["time"])


def test_two_plots_are_refused_by_read_raw(tmp_path):
    one = write_raw(tmp_path / "one.raw", {"time": [0, 1], "vpad": [0, 1]})
    both = tmp_path / "both.raw"
    both.write_bytes(one.read_bytes() * 2)
    assert len(read_plots(both)) == 2
    with pytest.raises(RawFileError, match="holds 2 plots"):
        read_raw(both)


def test_non_finite_values_fail(tmp_path):
    path = write_raw(tmp_path / "nan.raw", {"time": [0, 1], "vpad": [0, float("nan")]})
    with pytest.raises(RawFileError, match="non-finite"):
        read_raw(path)["vpad"]
