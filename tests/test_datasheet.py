import shutil

import pytest

from measure.datasheet import (discharge_table, main, matrix_table, read_values, render, render_worst_split, row_line,
                               tlp_points, tlp_table, worst, zero_code_table)
from measure.errors import MeasurementError

CASES = "tests/cases/datasheet"
DNL = {"name": "dnl", "figure": "linearity.dnl_lsb", "max": 0.5, "unit": "LSB"}
FULLSCALE = {"name": "function_typical", "figure": "function.fullscale_ma", "min": 0.98, "max": 1.02, "unit": "mA"}
TLP_RUNS = (f"{CASES}/pad_run", f"{CASES}/clamp_run")
SFDR = {"name": "sfdr", "figure": "spectrum.sfdr_dbc", "min": 50, "unit": "dBc", "stretch": True}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    assert worst([("tt", 0.1), ("ss", 0.3)][::order], DNL) == ("ss", 0.3)
    assert worst([("tt", 61.0), ("ff", 55.0)][::order], SFDR) == ("ff", 55.0)
    # 0.985 is 5 uA inside the lower bound, 1.011 is 9 uA inside the upper one
    assert worst([("tt", 1.011), ("ss", 0.985)][::order], FULLSCALE) == ("ss", 0.985)
    assert worst([("tt", 1.016), ("ss", 0.985)][::order], FULLSCALE) == ("tt", 1.016)


def test_row_line_takes_typical_from_tt_only():
    pairs = [("tt sample 1", 0.097), ("ss sample 2", 0.108), ("tt sample 2", 0.064)]
    assert row_line(DNL, pairs) == ["dnl", "at most 0.5 LSB", "0.097", "0.108", "ss sample 2", "extracted blocks"]
    line = row_line(SFDR, [("ss", 58.25), ("tt", 61.5)])
    assert line[:5] == ["sfdr (stretch)", "at least 50 dBc", "61.5", "58.25", "ss"]


def test_discharge_table_known_answer():
    lines = discharge_table(f"{CASES}/run/spec/hbm")
    rows = [line.split() for line in lines if line.startswith("2 ")]
    assert rows == [
        ["2", "tt", "-40", "mid", "2.5", "5.25", "4.125"],
        ["2", "tt", "-40", "fast", "2.75", "6.5", "4.5"],
        ["2", "ss", "85", "mid", "2.5", "5.25", "4.125"],
        ["2", "ss", "85", "fast", "2.9", "5.5", "4.5"],
    ]


def test_render_splits_locked_and_own_rows():
    text = render(f"{CASES}/run", f"{CASES}/config.toml", f"{CASES}/limits.toml", ".", f"{CASES}/pad_run",
                  f"{CASES}/clamp_run")
    locked, own = text.split("Project rows")
    assert "function_typical" in locked and "hbm_charge" not in locked
    assert "hbm_charge" in own and "0.912" in own


def test_garbled_or_missing_inputs_fail(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,where,value\ndnl,tt,0.1\n")
    with pytest.raises(MeasurementError, match="header"):
        read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\ndnl,tt,0.1x,LSB,layout\n")
    with pytest.raises(MeasurementError, match="not a number"):
        read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(MeasurementError, match="no values"):
        read_values(tmp_path / "values.csv")


def test_run_without_a_row_or_a_figure_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(f"{CASES}/run", run)
    (run / "spec/values.csv").write_text("row,where,value,unit,netlist\ndnl,tt,0.1,LSB,layout\n")
    assert main(["--run", str(run), "--config", f"{CASES}/config.toml", "--limits", f"{CASES}/limits.toml",
                 "--pad-run", f"{CASES}/pad_run", "--clamp-run", f"{CASES}/clamp_run",
                 "--out", str(tmp_path / "out.rst")]) == 1
    assert not (tmp_path / "out.rst").exists()

    shutil.copytree(f"{CASES}/run", tmp_path / "second")
    log = tmp_path / "second/spec/hbm/ss_hbm_kv_2_temp_85/post.log"
    log.write_text(log.read_text().replace("mid_core_peak_v", "mid_core_peek_v"))
    with pytest.raises(MeasurementError, match="prints no mid_core_peak_v"):
        discharge_table(tmp_path / "second/spec/hbm")


@pytest.mark.parametrize("order", [1, -1])
def test_row_without_bound_shows_its_largest_value(order):
    spec = {"name": "logic_power", "figure": "flow.logic_power_uw", "unit": "uW", "stretch": True}
    line = row_line(spec, [("tt", 51.0), ("tt", 77.9)][::order])
    assert line[1:4] == ["recorded only", "77.9", "77.9"]


def other_figures(text):
    # columns of a simple table start where the rule's runs of = start
    lines = [line for line in text.split("Other figures")[1].splitlines()[2:] if line.strip()]
    starts = [index for index, char in enumerate(lines[0]) if char == "=" and (index == 0 or lines[0][index - 1] == " ")]
    figures = {}
    for line in lines[3:-1]:
        cells = [line[start:end].strip() for start, end in zip(starts, starts[1:] + [None])]
        figures[cells[0]] = cells[1]
    return figures


def test_render_known_figures():
    text = render(f"{CASES}/run", f"{CASES}/config.toml", f"{CASES}/limits.toml", ".", f"{CASES}/pad_run",
                  f"{CASES}/clamp_run")
    split = [line.split() for line in text.split("INL and DNL split at tt")[1].splitlines() if line.startswith("tt sample")]
    assert split[0][:5] == ["tt", "sample", "1", "0.0314", "/"]
    assert split[1][3] == "0.0593"
    figures = other_figures(text)
    assert figures["C_PAD at code 128, tt, sample 1"] == "2.5"
    # 3.5 mW of the DAC and 78 uW of logic
    assert figures["total with the logic"] == "3.578"
    assert figures["hold slack, fast corner"] == "0.125"


def test_worst_split_picks_each_row_worst_sample():
    text = render_worst_split(f"{CASES}/run", f"{CASES}/config.toml", ".", f"{CASES}/split")
    assert "ss sample 2 (worst dnl)" in text
    assert "ff sample 1 (worst inl)" in text


def test_garbled_split_or_missing_log_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(f"{CASES}/run", run)
    split = run / "spec/model/tt_sample_2/model_split.txt"
    split.write_text(split.read_text().replace("leakage ", "leak "))
    with pytest.raises(MeasurementError, match="no sweep leakage"):
        render(run, f"{CASES}/config.toml", f"{CASES}/limits.toml", ".", *TLP_RUNS)
    split.write_text(split.read_text().replace("0.03151", "0.03151 0.1"))
    with pytest.raises(MeasurementError, match="garbled line"):
        render(run, f"{CASES}/config.toml", f"{CASES}/limits.toml", ".", *TLP_RUNS)

    shutil.copytree(f"{CASES}/run", tmp_path / "second")
    (tmp_path / "second/spec/flow/tt/command.log").unlink()
    with pytest.raises(MeasurementError, match="cannot read"):
        render(tmp_path / "second", f"{CASES}/config.toml", f"{CASES}/limits.toml", ".", *TLP_RUNS)


def test_matrix_table_takes_the_worst_of_each_stress():
    lines = matrix_table(f"{CASES}/run/spec/matrix")
    rows = [line.split() for line in lines if line.startswith("2 ")]
    assert rows == [
        ["2", "PAD+", "to", "AVSS", "2.875", "3.625", "0.75", "1.125", "5.5", "2.5"],
        ["2", "PAD-", "to", "AVDD", "2.75", "1.5", "4.5", "4", "-4.5", "-7"],
    ]


def test_matrix_table_names_the_oxide_of_each_pad_column():
    rows = {row["Stress"]: row for row in table_rows(matrix_table(f"{CASES}/run/spec/matrix"))}
    assert rows["PAD- to AVDD"]["PAD - AVDD, primary PMOS gate oxide (V)"] == "-7"
    assert rows["PAD- to AVDD"]["PAD - AVSS, primary NMOS gate oxide (V)"] == "-4.5"
    assert rows["PAD+ to AVSS"]["PAD - AVSS, primary NMOS gate oxide (V)"] == "5.5"


def test_matrix_table_fails_without_a_figure_or_a_run(tmp_path):
    shutil.copytree(f"{CASES}/run/spec/matrix", tmp_path / "matrix")
    log = tmp_path / "matrix/tt_hbm_kv_2_stress_4_temp_85/post.log"
    log.write_text(log.read_text().replace("core_gate_peak_v", "core_gate_peek_v"))
    with pytest.raises(MeasurementError, match="prints no core_gate_peak_v"):
        matrix_table(tmp_path / "matrix")
    with pytest.raises(MeasurementError, match="no pin-matrix runs"):
        matrix_table(tmp_path / "empty")


def test_tlp_table_known_answer():
    lines = tlp_table(f"{CASES}/pad_run/spec/tlp_pad", f"{CASES}/clamp_run/spec/tlp_clamp")
    rows = [line.split() for line in lines if line[:1].isdigit()]
    assert rows[1] == ["1.33", "2.5", "2.52", "2.48", "2.56", "2.57", "2.55"]
    assert [row[0] for row in rows] == ["0.1", "1.33", "2.67"]


def test_tlp_points_refuse_garbled_runs(tmp_path):
    shutil.copytree(f"{CASES}/pad_run/spec/tlp_pad", tmp_path / "tlp")
    assert tlp_points(tmp_path / "tlp")["ss"][2] == (2.67, 4.02)
    log = tmp_path / "tlp/ss/run.log"
    log.write_text(log.read_text().replace("iv_i_1 = 1.33", "iv_i_1 = 0.05"))
    with pytest.raises(MeasurementError, match="do not rise"):
        tlp_points(tmp_path / "tlp")
    log.write_text(log.read_text().replace("iv_v_2", "iv_x_2"))
    with pytest.raises(MeasurementError, match="prints no iv_v_2"):
        tlp_points(tmp_path / "tlp")
    shutil.copy(f"{CASES}/pad_run/spec/tlp_pad/ss/run.log", log)
    shutil.rmtree(tmp_path / "tlp/ff")
    with pytest.raises(MeasurementError, match="cannot read"):
        tlp_points(tmp_path / "tlp")


def table_rows(lines):
    # columns of a simple table start where the rule's runs of = start
    starts = [index for index, char in enumerate(lines[0]) if char == "=" and (index == 0 or lines[0][index - 1] == " ")]

    def cells(line):
        return [line[start:end].strip() for start, end in zip(starts, starts[1:] + [None])]

    header = cells(lines[1])
    return [dict(zip(header, cells(line))) for line in lines[3:-1]]


def test_zero_code_table_known_answer():
    rows = table_rows(zero_code_table(f"{CASES}/run/spec/leakage"))
    assert [row["Corner"] for row in rows] == ["tt", "ss", "ff"]
    ff = rows[2]
    assert (ff["Temperature (C)"], ff["AVDD (V)"]) == ("85", "3.6")
    assert ff["Into the load (uA)"] == "0.030129"
    assert ff["Source, AVDD_PD into the pad network (uA)"] == "0.024571"
    assert ff["Sink, pad network into AVSS_PD (uA)"] == "2.8268e-06"
    assert rows[0]["Sink, pad network into AVSS_PD (uA)"] == "2.5e-07"


def test_render_has_the_zero_code_split():
    text = render(f"{CASES}/run", f"{CASES}/config.toml", f"{CASES}/limits.toml", ".", *TLP_RUNS)
    split = text.split("Zero-code current")[1].split("Discharge peaks")[0]
    assert "0.0061" in split and "1.25e-07" in split


def test_zero_code_table_refuses_missing_or_garbled_runs(tmp_path):
    shutil.copytree(f"{CASES}/run/spec/leakage", tmp_path / "leakage")
    log = tmp_path / "leakage/ss_temp_85_vdd_3.6/run.log"
    log.write_text(log.read_text().replace("pad_sink_ua", "pad_sunk_ua"))
    with pytest.raises(MeasurementError, match="prints no pad_sink_ua"):
        zero_code_table(tmp_path / "leakage")
    log.write_text(log.read_text().replace("pad_sunk_ua = 1.25E-07", "pad_sink_ua = 1.25E-0x"))
    with pytest.raises(MeasurementError, match="not a number"):
        zero_code_table(tmp_path / "leakage")
    log.unlink()
    with pytest.raises(MeasurementError, match="cannot read"):
        zero_code_table(tmp_path / "leakage")

    (tmp_path / "stray/ff_temp_hot").mkdir(parents=True)
    with pytest.raises(MeasurementError, match="not a leakage run"):
        zero_code_table(tmp_path / "stray")
    with pytest.raises(MeasurementError, match="no leakage runs"):
        zero_code_table(tmp_path / "empty")
