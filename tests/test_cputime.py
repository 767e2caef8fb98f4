import os

import pytest

from measure import cputime
from measure.errors import MeasurementError

START = 1_800_000_000


def make_run(folder, first, last, command="run.log.cmd"):
    folder.mkdir(parents=True)
    for name, moment in ((command, first), ("run.sp", first), ("run.log", last)):
        path = folder / name
        path.write_text("x")
        os.utime(path, (START + moment, START + moment))


def test_bench_times_known_answer(tmp_path):
    make_run(tmp_path / "spec/linearity/ss_sample_1", 0, 10)
    make_run(tmp_path / "spec/linearity/ss_sample_2", 5, 35)
    rows = cputime.bench_table(tmp_path)
    assert rows == [("linearity", 2, pytest.approx(40))]


@pytest.mark.parametrize("short, long", [("alpha", "beta"), ("beta", "alpha")])
def test_longest_bench_first_in_both_orders(tmp_path, short, long):
    make_run(tmp_path / f"spec/{short}/tt", 0, 3)
    make_run(tmp_path / f"spec/{long}/tt", 0, 7)
    assert [row[0] for row in cputime.bench_table(tmp_path)] == [long, short]


def test_command_bench_runs_count(tmp_path):
    make_run(tmp_path / "spec/fit/tt_sample_1", 0, 30, command="command.log.cmd")
    make_run(tmp_path / "spec/fit/tt_sample_2", 0, 33, command="command.log.cmd")
    assert cputime.bench_table(tmp_path) == [("fit", 2, pytest.approx(63))]


def test_fault_wall_time_spans_its_patch_and_runs(tmp_path):
    make_run(tmp_path / "spec/fit/tt", 0, 1)
    make_run(tmp_path / "faults/model_fit", 0, 40)
    make_run(tmp_path / "faults/model_fit/run/spec/fit/tt_sample_1", 3, 10, command="command.log.cmd")
    make_run(tmp_path / "faults/model_fit/run/spec/fit/tt_sample_2", 5, 25, command="command.log.cmd")
    assert cputime.fault_table(tmp_path) == [("model_fit", 2, pytest.approx(40))]


def test_layout_fault_has_no_bench_runs(tmp_path):
    make_run(tmp_path / "spec/array_weights/tt", 0, 1)
    make_run(tmp_path / "faults/array_strap", 0, 6)
    assert cputime.fault_table(tmp_path) == [("array_strap", 0, pytest.approx(6))]


def test_fault_with_an_empty_bench_folder_fails(tmp_path):
    make_run(tmp_path / "spec/fit/tt", 0, 1)
    make_run(tmp_path / "faults/model_fit", 0, 40)
    (tmp_path / "faults/model_fit/run/spec/fit").mkdir(parents=True)
    with pytest.raises(MeasurementError):
        cputime.fault_table(tmp_path)


def test_fault_without_its_signoff_run_fails(tmp_path):
    make_run(tmp_path / "spec/fit/tt", 0, 1)
    make_run(tmp_path / "faults/model_fit/run/spec/fit/tt_sample_1", 0, 10)
    with pytest.raises(MeasurementError):
        cputime.fault_table(tmp_path)


def test_report_prints_each_bench(tmp_path):
    make_run(tmp_path / "spec/power/tt", 0, 45)
    text = cputime.report(tmp_path)
    assert "power" in text and " 45" in text


def test_missing_spec_phase_fails(tmp_path):
    with pytest.raises(MeasurementError):
        cputime.bench_table(tmp_path)


def test_bench_without_runs_fails(tmp_path):
    (tmp_path / "spec/linearity/tt").mkdir(parents=True)
    (tmp_path / "spec/linearity/tt/run.sp").write_text("x")
    with pytest.raises(MeasurementError):
        cputime.bench_table(tmp_path)


def test_command_line_fails_on_a_missing_run(tmp_path, capsys):
    assert cputime.main([str(tmp_path / "nothing")]) == 1
    assert "cputime:" in capsys.readouterr().err
