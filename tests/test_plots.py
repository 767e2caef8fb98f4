import importlib.util
import struct
from pathlib import Path

import numpy
import pytest

from measure.errors import MeasurementError
from measure.runs import netlist_caption, run_folders, sample_of, worst_linearity, worst_settling, worst_tester
from rawwriter import write_raw

PLOTS = Path(__file__).parent.parent / "doc" / "plots"
CELLS = """* The cells of bench linearity
* unit_array, extracted by Magic
.subckt unit_array S0 VBP AVDD
.ends
* bias_mirror
.subckt bias_mirror IREF VBP VBC AVDD AVSS
.ends
"""
LSB = 3.92e-6


def script(name):
    spec = importlib.util.spec_from_file_location(f"plot_{name}", PLOTS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_folder(out, bench, name, cells=CELLS):
    folder = out / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)
    return folder


def linearity_run(out, name, step_code, step_lsb):
    currents = numpy.arange(256) * LSB
    currents[step_code:] += step_lsb * LSB
    folder = run_folder(out, "linearity", name)
    # the sweep walks the codes out of order, as the bench's Gray walk does
    order = numpy.roll(numpy.arange(256), 40)
    write_raw(folder / "linearity.raw", {"code": order.astype(float), "ipad": currents[order]})
    return folder


def settling_run(out, name, tau):
    time = numpy.arange(0, 1300e-9, 0.5e-9)
    phase = numpy.mod(time, 100e-9)
    vclk = 1.2 * numpy.clip(numpy.minimum(phase / 0.2e-9, (50e-9 - phase) / 0.2e-9), 0, 1)
    rise = numpy.clip(time - 300e-9, 0, None)
    fall = numpy.clip(time - 800e-9, 0, None)
    vpad = 1 - numpy.exp(-rise / tau)
    vpad = numpy.where(time > 800e-9, vpad * numpy.exp(-fall / tau), vpad)
    folder = run_folder(out, "settling", name)
    write_raw(folder / "settling.raw", {"time": time, "vpad": vpad, "vclk": vclk})
    return folder


def hbm_record(peak_volts):
    time = numpy.linspace(0, 3.2e-6, 4000)
    shape = numpy.exp(-time / 150e-9) - numpy.exp(-time / 4e-9)
    shape /= shape.max()
    return {"time": time, "avdd": peak_volts * shape, "pad": 2 * peak_volts * shape, "core": 1.2 * peak_volts * shape}


def hbm_run(out, name, peaks):
    folder = run_folder(out, "hbm", name)
    for tester, volts in peaks.items():
        write_raw(folder / f"hbm_{tester}.raw", hbm_record(volts))
    return folder


def png_size(path):
    header = Path(path).read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


@pytest.mark.parametrize("steps", [(0.3, 0.1), (0.1, 0.3)])
def test_worst_linearity_both_orders(tmp_path, steps):
    linearity_run(tmp_path, "ss_sample_1", 64, -steps[0])
    linearity_run(tmp_path, "ss_sample_2", 96, -steps[1])
    name, result = worst_linearity(run_folders(tmp_path, "linearity"))
    assert name == ("ss_sample_1" if steps[0] > steps[1] else "ss_sample_2")
    dnl, code = result.worst_dnl()
    assert (code, dnl) == ((64, pytest.approx(-0.3, abs=0.01)) if steps[0] > steps[1] else (96, pytest.approx(-0.3, abs=0.01)))


@pytest.mark.parametrize("taus", [(10e-9, 14e-9), (14e-9, 10e-9)])
def test_worst_settling_both_orders(tmp_path, taus):
    settling_run(tmp_path, "ff", taus[0])
    settling_run(tmp_path, "ss", taus[1])
    corner, record = worst_settling(run_folders(tmp_path, "settling"), (300e-9, 800e-9))
    assert corner == ("ss" if taus[1] > taus[0] else "ff")
    assert max(record["settle"]) == pytest.approx(14e-9 * numpy.log(510), rel=0.01)


@pytest.mark.parametrize("peaks", [(4.6, 4.4), (4.4, 4.6)])
def test_worst_tester_both_orders(peaks):
    records = {"mid": hbm_record(peaks[0]), "fast": hbm_record(peaks[1])}
    assert worst_tester(records) == ("mid" if peaks[0] > peaks[1] else "fast")


def test_run_names_and_netlists(tmp_path):
    assert sample_of("ss_sample_16") == 16
    with pytest.raises(MeasurementError, match="not a mismatch sample"):
        sample_of("ss")

    folder = run_folder(tmp_path, "linearity", "tt")
    assert netlist_caption(folder) == "extracted unit array, other blocks schematic"
    (folder / "cells.spice").write_text(CELLS.replace(", extracted by Magic", ""))
    assert netlist_caption(folder) == "all blocks schematic"

    # a project extraction carries a second head line
    project = "* esd_clamp, extracted by the project\n* esd_clamp\n.subckt esd_clamp AVDD AVSS\n.ends esd_clamp\n"
    (folder / "cells.spice").write_text(CELLS + project)
    assert netlist_caption(folder) == "extracted unit array, esd clamp, other blocks schematic"
    (folder / "cells.spice").write_text("* nothing\n")
    with pytest.raises(MeasurementError, match="holds no cells"):
        netlist_caption(folder)
    (folder / "cells.spice").unlink()
    with pytest.raises(MeasurementError, match="cannot read"):
        netlist_caption(folder)


def test_missing_runs_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no runs of bench linearity"):
        run_folders(tmp_path, "linearity")
    (tmp_path / "spec" / "linearity").mkdir(parents=True)
    with pytest.raises(MeasurementError, match="no run folders"):
        run_folders(tmp_path, "linearity")


def test_linearity_plot(tmp_path, capsys):
    linearity_run(tmp_path, "ss_sample_1", 64, -0.1)
    linearity_run(tmp_path, "ss_sample_2", 96, -0.2)
    plot = script("linearity")
    out = tmp_path / "linearity.png"

    # the endpoint line shares out each planted step, so -0.1 LSB reads -0.0996
    assert plot.main(["--runs", str(tmp_path), "--corner", "ss", "--sample", "1", "--out", str(out)]) == 0
    assert "ss_sample_1, DNL -0.0996 LSB at code 64" in capsys.readouterr().out
    assert png_size(out) == (640, 400)
    assert out.stat().st_size < 100_000

    assert plot.main(["--runs", str(tmp_path), "--corner", "ss", "--out", str(out)]) == 0
    assert "ss_sample_2, DNL -0.1994 LSB at code 96" in capsys.readouterr().out


@pytest.mark.parametrize("arguments, message", [
    (["--corner", "ss", "--sample", "3"], "no run of sample 3"),
    (["--corner", "tt"], "no mismatch samples at corner tt"),
])
def test_linearity_plot_refuses(tmp_path, capsys, arguments, message):
    linearity_run(tmp_path, "ss_sample_1", 64, -0.1)
    out = tmp_path / "linearity.png"
    assert script("linearity").main(["--runs", str(tmp_path), *arguments, "--out", str(out)]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_linearity_plot_garbled_raw(tmp_path, capsys):
    folder = linearity_run(tmp_path, "ss_sample_2", 64, -0.1)
    (folder / "linearity.raw").write_bytes((folder / "linearity.raw").read_bytes()[:-100])
    out = tmp_path / "linearity.png"
    assert script("linearity").main(["--runs", str(tmp_path), "--corner", "ss", "--out", str(out)]) == 1
    assert "cut short" in capsys.readouterr().err
    assert not out.exists()


def test_settling_plot(tmp_path, capsys):
    settling_run(tmp_path, "tt", 12e-9)
    out = tmp_path / "settling.png"
    plot = script("settling")
    assert plot.main(["--runs", str(tmp_path), "--edges-ns", "300,800", "--out", str(out)]) == 0
    assert png_size(out) == (640, 400)

    assert plot.main(["--runs", str(tmp_path / "none"), "--edges-ns", "300,800", "--out", str(out)]) == 1
    assert "no runs of bench settling" in capsys.readouterr().err


def test_hbm_plot(tmp_path, capsys):
    hbm_run(tmp_path, "ss_hbm_kv_4.0_temp_85.0", {"mid": 4.6, "fast": 4.4})
    out = tmp_path / "hbm.png"
    plot = script("hbm")
    assert plot.main(["--runs", str(tmp_path), "--out", str(out)]) == 0
    assert "mid tester, AVDD peak 4.600 V" in capsys.readouterr().out
    assert png_size(out) == (640, 400)
    assert plot.conditions("ss_hbm_kv_4.0_temp_85.0") == "ss corner, 4 kV, 85 C"
    assert plot.conditions("ff_hbm_kv_2.0_temp_-40.0") == "ff corner, 2 kV, -40 C"


def test_hbm_plot_refuses(tmp_path, capsys):
    out = tmp_path / "hbm.png"
    plot = script("hbm")
    hbm_run(tmp_path, "ss_hbm_kv_4.0_temp_85.0", {"mid": 4.6})
    assert plot.main(["--runs", str(tmp_path), "--out", str(out)]) == 1
    assert "hbm_fast.raw: cannot read" in capsys.readouterr().err

    hbm_run(tmp_path, "ss_hbm_kv_2.0_temp_85.0", {"mid": 4.6, "fast": 4.4})
    assert plot.main(["--runs", str(tmp_path), "--out", str(out)]) == 1
    assert "2 hbm runs" in capsys.readouterr().err
    assert not out.exists()


def test_spectrum_plot(tmp_path, capsys):
    index = numpy.arange(1024)
    samples = 0.5 + 0.4 * numpy.sin(2 * numpy.pi * 103 * index / 1024)
    samples += 0.4 * 10 ** (-62 / 20) * numpy.sin(2 * numpy.pi * 309 * index / 1024)
    # one point a clock, sample k held at k us as the bench's transient holds it
    time = numpy.arange(1025) * 1e-6
    record = numpy.concatenate([samples[:1], samples])
    raw = write_raw(tmp_path / "spectrum.raw", {"time": time, "sample": record})
    out = tmp_path / "spectrum.png"
    plot = script("spectrum")
    common = ["--vector", "sample", "--title", "spectrum", "--caption", "synthetic", "--out", str(out)]

    assert plot.main(["--raw", str(raw), *common]) == 0
    assert "103 cycles in 1024, SFDR 62.00 dBc at bin 309" in capsys.readouterr().out
    assert png_size(out) == (640, 400)
    out.unlink()

    assert plot.main(["--raw", str(tmp_path / "none.raw"), *common]) == 1
    short = write_raw(tmp_path / "short.raw", {"time": time[:1000], "sample": record[:1000]})
    assert plot.main(["--raw", str(short), *common]) == 1
    assert "before the last sample" in capsys.readouterr().err
    assert plot.main(["--raw", str(raw), *common, "--length", "1000"]) == 1
    assert "not a power of two" in capsys.readouterr().err
    assert not out.exists()


def powerdown_run(out, name, tau):
    time = numpy.arange(0, 26e-6, 10e-9)
    fall = numpy.clip(time - 5e-6, 0, None)
    rise = numpy.clip(time - 22e-6, 0, None)
    ipad = numpy.where(time < 5e-6, 1e-3, 1e-3 * numpy.exp(-fall / 10e-9))
    ipad = numpy.where(time > 22e-6, 1e-3 * (1 - numpy.exp(-rise / tau)), ipad)
    ven = numpy.where((time > 5e-6) & (time < 22e-6), 0.0, 1.2)
    folder = run_folder(out, "powerdown", name)
    write_raw(folder / "powerdown.raw", {"time": time, "ipad": ipad, "ven": ven})
    return folder


def test_powerdown_plot_is_written(tmp_path):
    folder = powerdown_run(tmp_path, "tt_dvdd_off_0.0", 0.3e-6)
    out = tmp_path / "powerdown.png"
    assert script("powerdown").main(["--run", str(folder), "--corner", "tt", "--out", str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_powerdown_plot_refuses_a_record_without_its_vectors(tmp_path):
    folder = run_folder(tmp_path, "powerdown", "tt_dvdd_off_0.0")
    write_raw(folder / "powerdown.raw", {"time": numpy.arange(0, 26e-6, 1e-7), "ipad": numpy.zeros(260)})
    assert script("powerdown").main(["--run", str(folder), "--corner", "tt", "--out", str(tmp_path / "p.png")]) == 1
    (folder / "powerdown.raw").unlink()
    assert script("powerdown").main(["--run", str(folder), "--corner", "tt", "--out", str(tmp_path / "p.png")]) == 1
