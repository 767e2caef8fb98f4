import math
import re
from pathlib import Path

import numpy
import pytest

from measure import dacmodel
from measure.errors import MeasurementError
from measure.raw import read_raw
from rawwriter import write_raw

ROOT = Path(__file__).resolve().parents[1]

UNIT = 1e-3 / 255
WEIGHTS = numpy.array(dacmodel.WEIGHTS)
LEAKAGE = [2e-9, -3e-9, 1e-9]
PAD_VOLTS = numpy.array([0.0, 0.5, 1.0])
RS = 150.0


def planted_groups():
    currents = WEIGHTS * UNIT * (1 + 0.01 * numpy.sin(numpy.arange(12)))
    conductances = WEIGHTS * 20e-12 * (1 + 0.1 * numpy.cos(numpy.arange(12)))
    return currents, conductances


def group_record(currents, conductances, pads=(0.0, 1.0)):
    group, ipad, vpad, vcore = [], [], [], []
    for k in range(12):
        for pad in pads:
            leakage = dacmodel.leakage_at(LEAKAGE, pad)
            core = (pad + (currents[k] - leakage) * RS) / (1 + conductances[k] * RS)
            group.append(k + 1)
            vpad.append(pad)
            vcore.append(core)
            ipad.append(currents[k] - conductances[k] * core - leakage)
    return [numpy.array(values, dtype=float) for values in (group, ipad, vpad, vcore)]


def test_leakage_known_answer():
    ipad = -dacmodel.leakage_at(LEAKAGE, PAD_VOLTS)
    numpy.testing.assert_allclose(dacmodel.fit_leakage(PAD_VOLTS, ipad), LEAKAGE, rtol=1e-6, atol=1e-18)


def test_leakage_needs_three_pad_voltages():
    with pytest.raises(MeasurementError, match="three pad voltages"):
        dacmodel.fit_leakage(PAD_VOLTS[:2], numpy.zeros(2))
    with pytest.raises(MeasurementError, match="three pad voltages"):
        dacmodel.fit_leakage(numpy.array([0.0, 0.0, 1.0]), numpy.zeros(3))


def test_groups_known_answer():
    currents, conductances = planted_groups()
    found_currents, found_conductances = dacmodel.fit_groups(*group_record(currents, conductances), LEAKAGE)
    numpy.testing.assert_allclose(found_currents, currents, rtol=1e-9)
    numpy.testing.assert_allclose(found_conductances, conductances, rtol=1e-6)
    # a current that falls as CORE rises is a positive conductance
    assert min(found_conductances) > 0


def test_groups_need_two_core_voltages():
    currents, conductances = planted_groups()
    with pytest.raises(MeasurementError, match="two CORE voltages"):
        dacmodel.fit_groups(*group_record(currents, conductances, pads=(0.5,)), LEAKAGE)


def test_groups_missing_one_fail():
    group, ipad, vpad, vcore = group_record(*planted_groups())
    keep = group != 8
    with pytest.raises(MeasurementError, match="group 7"):
        dacmodel.fit_groups(group[keep], ipad[keep], vpad[keep], vcore[keep], LEAKAGE)


def test_groups_out_of_order_fail():
    currents, conductances = planted_groups()
    currents[[0, 11]] = currents[[11, 0]]
    with pytest.raises(MeasurementError, match="not near"):
        dacmodel.fit_groups(*group_record(currents, conductances), LEAKAGE)


def test_capacitance_known_answer():
    frequency, cpad, ccore = 10e6, 2.5e-12, 0.7e-12
    omega = 2 * math.pi * frequency
    vpad = 800 - 300j
    vcore = vpad / (1 + RS * (1j * omega * ccore + 1e-9))
    ipad = -vpad * (1j * omega * cpad + 1e-8) - (vpad - vcore) / RS
    found = dacmodel.fit_capacitance(frequency, ipad, vpad, vcore, RS)
    assert found == pytest.approx((cpad, ccore), rel=1e-6)


def ramp():
    return numpy.arange(256) * UNIT


@pytest.mark.parametrize("first, second", [("planted", "ramp"), ("ramp", "planted")])
def test_linearity_errors_both_orders(first, second):
    planted = ramp() + 0.1 * UNIT * (numpy.arange(256) >= 128)
    curves = {"planted": planted, "ramp": ramp()}
    inl, dnl = dacmodel.linearity_errors(curves[first], curves[second])
    lsb = 255.1 / 255
    assert dnl == pytest.approx(1.1 / lsb - 1, rel=1e-9)
    assert inl == pytest.approx((128.1 - 128 * lsb) / lsb, rel=1e-9)


def test_linearity_errors_of_a_bow():
    codes = numpy.arange(256)
    bow = codes * (255 - codes) / (255 * 255 / 4)
    inl, dnl = dacmodel.linearity_errors(ramp(), ramp() + 0.04 * bow * UNIT)
    assert inl == pytest.approx(0.04, abs=1e-4)
    assert dnl < 0.001
    assert dacmodel.linearity_errors(ramp(), ramp() - 0.04 * bow * UNIT)[0] == pytest.approx(0.04, abs=1e-4)


def test_linearity_errors_need_every_code():
    with pytest.raises(MeasurementError):
        dacmodel.linearity_errors(ramp()[:255], ramp()[:255])


def planted_fit():
    currents, conductances = planted_groups()
    return dacmodel.Fit(currents.tolist(), conductances.tolist(), LEAKAGE, RS, 2.5e-12, 0.7e-12, 31.37e-6, 1.3)


def test_fit_round_trip_and_card():
    fit = planted_fit()
    assert dacmodel.Fit.from_json(fit.to_json()) == fit
    card = fit.card("jundac_mismatch", resistance=0, leakage=0)
    assert card.startswith(".model jundac_mismatch jundac\n")
    assert f"i11={fit.currents[11]:.12g}" in card
    assert "mismatch=1" in card and "resistance=0" in card and "leakage=0" in card and "capacitance=1" in card
    assert fit.unit == pytest.approx(sum(fit.currents) / 255)


@pytest.mark.parametrize("text", ['{"currents": [1e-4]}', "not json", '{"currents": "x"}'])
def test_garbled_fit_file_fails(text):
    with pytest.raises(MeasurementError):
        dacmodel.Fit.from_json(text)


def test_fit_rejects_negative_capacitance():
    fit = planted_fit()
    with pytest.raises(MeasurementError, match="negative capacitance"):
        dacmodel.Fit(fit.currents, fit.conductances, fit.leakage, RS, -1e-12, 0.7e-12, 31.37e-6, 1.3)


AVDD = 3.3


def gate_columns(lines_on):
    """Switch gates of points whose lines are on (True) or off: a line on has SW at AVSS and SWB at AVDD."""
    lines_on = numpy.asarray(lines_on, dtype=bool)
    columns = {"avdd": numpy.full(len(lines_on), AVDD)}
    for k in range(12):
        columns[f"sw{k}"] = numpy.where(lines_on[:, k], 2e-5, AVDD - 4e-5)
        columns[f"swb{k}"] = numpy.where(lines_on[:, k], AVDD - 4e-5, 2e-5)
    return columns


def group_lines(group):
    return [[k + 1 == round(value) for k in range(12)] for value in group]


def code_point(code, ipad):
    lines = [[k < code >> 5 for k in range(7)] + [bool(code >> b & 1) for b in range(5)]]
    return {"code": [code], "ipad": [ipad]} | gate_columns(lines)


def write_characterisation(folder, staircase=True):
    currents, conductances = planted_groups()
    codes = numpy.arange(256)
    bits = numpy.array([[code >> 5 > k for k in range(7)] + [(code >> b) & 1 for b in range(5)] for code in codes], dtype=float)
    sweep = bits @ currents
    if staircase:
        write_raw(folder / "model_sweep.raw", {"code": codes[::-1], "ipad": sweep[::-1], "vpad": sweep[::-1] * 1e3,
                                               "vcore": sweep[::-1] * 1150, "vref": numpy.full(256, 1.3)}, plotname="DC")
    ipad = -dacmodel.leakage_at(LEAKAGE, PAD_VOLTS)
    write_raw(folder / "model_leakage.raw", {"group": numpy.zeros(3), "force": PAD_VOLTS, "ipad": ipad, "vpad": PAD_VOLTS,
                                             "vcore": PAD_VOLTS, "vref": numpy.full(3, 1.3)} | gate_columns(numpy.zeros((3, 12))))
    group, ipad, vpad, vcore = group_record(currents, conductances)
    write_raw(folder / "model_groups.raw", {"group": group, "force": vpad, "ipad": ipad, "vpad": vpad, "vcore": vcore,
                                            "vref": numpy.full(24, 1.3 + 2e-4)} | gate_columns(group_lines(group)))
    write_raw(folder / "model_fullscale.raw", code_point(255, sweep[-1]), plotname="Operating Point")
    mid = code_point(128, 0)
    del mid["ipad"]
    write_raw(folder / "model_mid.raw", mid, plotname="Operating Point")
    omega, vpad = 2 * math.pi * 10e6, 500.0 + 0j
    vcore = vpad / (1 + RS * 1j * omega * 0.7e-12)
    ipad = -vpad * 1j * omega * 2.5e-12 - (vpad - vcore) / RS
    write_raw(folder / "model_ac.raw", {"frequency": [10e6], "ipad_re": [ipad.real], "ipad_im": [ipad.imag],
                                        "vpad_re": [vpad.real], "vpad_im": [vpad.imag],
                                        "vcore_re": [vcore.real], "vcore_im": [vcore.imag]})
    return sweep


def test_read_characterisation(tmp_path):
    sweep = write_characterisation(tmp_path)
    result = dacmodel.read_characterisation(tmp_path, 31.37e-6, staircase=True)
    numpy.testing.assert_allclose(result.currents, sweep)
    numpy.testing.assert_allclose(result.fit.currents, planted_groups()[0], rtol=1e-9)
    assert result.fit.rs == pytest.approx(RS, rel=1e-6)
    assert (result.fit.cpad, result.fit.ccore) == pytest.approx((2.5e-12, 0.7e-12), rel=1e-6)
    # the reference is the median over the held points: 3 at 1.3 V and 24 at 1.3002 V
    assert result.fit.vref == pytest.approx(1.3002, abs=1e-9)
    assert result.fullscale == pytest.approx(sweep[-1], rel=1e-12)


def test_read_characterisation_without_staircase(tmp_path):
    sweep = write_characterisation(tmp_path, staircase=False)
    result = dacmodel.read_characterisation(tmp_path, 31.37e-6)
    assert result.currents is None
    numpy.testing.assert_allclose(result.fit.currents, planted_groups()[0], rtol=1e-9)
    assert result.fullscale == pytest.approx(sweep[-1], rel=1e-12)
    assert sorted(result.held) == ["force", "group", "ipad"] and result.held["group"].size == 24
    # a staircase asked for and not run is a failure
    with pytest.raises(MeasurementError, match="model_sweep.raw"):
        dacmodel.read_characterisation(tmp_path, 31.37e-6, staircase=True)


def test_missing_characterisation_fails(tmp_path):
    write_characterisation(tmp_path)
    (tmp_path / "model_groups.raw").unlink()
    with pytest.raises(MeasurementError, match="model_groups.raw"):
        dacmodel.read_characterisation(tmp_path, 31.37e-6)


@pytest.mark.parametrize("name", ["model_fullscale.raw", "model_mid.raw", "model_leakage.raw"])
def test_missing_operating_point_fails(tmp_path, name):
    write_characterisation(tmp_path, staircase=False)
    (tmp_path / name).unlink()
    with pytest.raises(MeasurementError, match=name):
        dacmodel.read_characterisation(tmp_path, 31.37e-6)


def test_garbled_characterisation_fails(tmp_path):
    write_characterisation(tmp_path)
    path = tmp_path / "model_ac.raw"
    path.write_bytes(path.read_bytes()[:-20])
    with pytest.raises(MeasurementError, match="cut short"):
        dacmodel.read_characterisation(tmp_path, 31.37e-6)


def test_moving_reference_fails(tmp_path):
    write_characterisation(tmp_path, staircase=False)
    group, ipad, vpad, vcore = group_record(*planted_groups())
    write_raw(tmp_path / "model_groups.raw", {"group": group, "force": vpad, "ipad": ipad, "vpad": vpad, "vcore": vcore,
                                              "vref": 1.3 + 2e-3 * (group == 5)} | gate_columns(group_lines(group)))
    with pytest.raises(MeasurementError, match="reference moved by 2 mV"):
        dacmodel.read_characterisation(tmp_path, 31.37e-6)


def test_wrong_code_fails(tmp_path):
    write_characterisation(tmp_path, staircase=False)
    write_raw(tmp_path / "model_fullscale.raw", code_point(224, 8.8e-4))
    with pytest.raises(MeasurementError, match="code 224, not 255"):
        dacmodel.read_characterisation(tmp_path, 31.37e-6)


@pytest.mark.parametrize("name, message", [
    ("model_leakage.raw", "code 0 with the pad held, point 1: line 4 should be off"),
    ("model_groups.raw", "a group alone with the pad held, point 1: line 4 should be off"),
    ("model_fullscale.raw", "code 255 into the load, point 0: line 4 should be on"),
    ("model_mid.raw", "code 128, the AC point, point 0: line 4 should be off"),
])
def test_latch_off_its_rail_fails(tmp_path, name, message):
    write_characterisation(tmp_path, staircase=False)
    plot = read_raw(tmp_path / name)
    columns = {vector: plot[vector] for vector in plot.names}
    point = 1 if plot["avdd"].size > 1 else 0
    columns["sw4"][point] = columns["swb4"][point] = AVDD / 2
    write_raw(tmp_path / name, columns)
    with pytest.raises(MeasurementError, match=message):
        dacmodel.read_characterisation(tmp_path, 31.37e-6)


def test_lines_of_code_and_group():
    on = lambda lines: [k for k, value in enumerate(lines) if value]
    assert on(dacmodel.lines_of_code(0)) == []
    assert on(dacmodel.lines_of_code(1)) == [7]
    assert on(dacmodel.lines_of_code(32)) == [0]
    assert on(dacmodel.lines_of_code(128)) == [0, 1, 2, 3]
    assert on(dacmodel.lines_of_code(255)) == list(range(12))
    assert on(dacmodel.lines_of_code(176)) == [0, 1, 2, 3, 4, 11]
    assert on(dacmodel.lines_of_group(0)) == []
    assert on(dacmodel.lines_of_group(12.0000001)) == [11]
    for bad in (256, -1, 3.5):
        with pytest.raises(MeasurementError, match="no code"):
            dacmodel.lines_of_code(bad)
    for bad in (13, 2.5):
        with pytest.raises(MeasurementError, match="no group"):
            dacmodel.lines_of_group(bad)


def held_gates(group):
    return gate_columns(group_lines(group))


def test_lines_at_their_rails_pass():
    group = numpy.repeat(numpy.arange(1, 13), 2)
    dacmodel.check_lines(held_gates(group), group_lines(group), "held")


@pytest.mark.parametrize("point, line, sw, swb, message", [
    (6, 3, AVDD, 0.0, "line 3 should be on"),          # group 3's own line left off
    (6, 5, 0.0, AVDD, "line 5 should be off"),         # another line on beside it
    (6, 3, AVDD / 2, AVDD / 2, "line 3 should be on"),   # a latch at its metastable point
    (0, 11, AVDD / 2, AVDD / 2, "line 11 should be off"),
    (23, 11, 0.4, AVDD, "point 23: line 11 should be on"),
])
def test_lines_off_their_rails_fail(point, line, sw, swb, message):
    group = numpy.repeat(numpy.arange(1, 13), 2)
    gates = held_gates(group)
    gates[f"sw{line}"][point], gates[f"swb{line}"][point] = sw, swb
    with pytest.raises(MeasurementError, match=message):
        dacmodel.check_lines(gates, group_lines(group), "held")


def test_lines_missing_or_short_fail(tmp_path):
    group = numpy.repeat(numpy.arange(1, 13), 2)
    gates = held_gates(group)
    del gates["swb4"]
    plot = read_raw(write_raw(tmp_path / "gates.raw", gates))
    with pytest.raises(MeasurementError, match="no vector 'swb4'"):
        dacmodel.check_lines(plot, group_lines(group), "held")
    gates = held_gates(group)
    gates["sw4"] = gates["sw4"][:-1]
    with pytest.raises(MeasurementError, match="line 4 hold 23 and 24 points"):
        dacmodel.check_lines(gates, group_lines(group), "held")
    with pytest.raises(MeasurementError, match="24 points against 23"):
        dacmodel.check_lines(held_gates(group), group_lines(group)[:-1], "held")


def test_lines_read_from_a_run():
    plot = read_raw(ROOT / "tests/cases/fit_groups.raw")
    dacmodel.check_lines(plot, [dacmodel.lines_of_group(value) for value in plot["group"]], "run")
    # each point checked against the next group's line
    with pytest.raises(MeasurementError, match="point 0: line 0 should be off"):
        dacmodel.check_lines(plot, [dacmodel.lines_of_group(value % 12 + 1) for value in plot["group"]], "run")


def held_record():
    """Group points at 0 and 1 V as the fit bench writes them, with pad currents of the planted groups."""
    group, ipad, vpad, _ = group_record(*planted_groups())
    return {"group": group, "force": vpad, "ipad": ipad}


NOMINAL = 1e-3 / 255


def test_group_error_known_answer():
    measured = held_record()
    model = {name: values.copy() for name, values in measured.items()}
    # group 5 at 1 V is 0.003 LSB high, group 2 at 0 V 0.001 LSB low
    model["ipad"][2 * 5 + 1] += 0.003 * NOMINAL
    model["ipad"][2 * 2] -= 0.001 * NOMINAL
    error, group, volts = dacmodel.group_error(measured, model)
    assert error == pytest.approx(0.003, rel=1e-6)
    assert (group, volts) == (5, 1.0)
    assert dacmodel.group_error(measured, measured)[0] == 0
    # in the full-scale LSB of a 1.02 mA DAC the same difference reads smaller
    assert dacmodel.group_error(measured, model, lsb=1.02e-3 / 255)[0] == pytest.approx(0.003 / 1.02, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0, 11), (11, 0), (4, 9), (9, 4)])
@pytest.mark.parametrize("swap", [False, True])
def test_group_error_both_orders(first, second, swap):
    measured = held_record()
    model = {name: values.copy() for name, values in measured.items()}
    model["ipad"][2 * first] += 0.002 * NOMINAL
    model["ipad"][2 * second + 1] -= 0.004 * NOMINAL
    pair = (model, measured) if swap else (measured, model)
    error, group, volts = dacmodel.group_error(*pair)
    assert error == pytest.approx(0.004, rel=1e-6)
    assert (group, volts) == (second, 1.0)


def test_group_error_of_a_fit_without_mismatch():
    # the planted groups differ from their weights by up to 1 %, as the mean-unit fit loses
    measured = held_record()
    currents, _ = planted_groups()
    unit = currents.sum() / 255
    model = {name: values.copy() for name, values in measured.items()}
    model["ipad"] += numpy.repeat(WEIGHTS * unit - currents, 2)
    expected = numpy.max(numpy.abs(WEIGHTS * unit - currents)) / NOMINAL
    assert dacmodel.group_error(measured, model)[0] == pytest.approx(expected, rel=1e-9)
    assert expected > 0.1


@pytest.mark.parametrize("change, message", [
    (lambda record: record.pop("force"), "no group points"),
    (lambda record: record["ipad"].__setitem__(3, numpy.nan), "not finite"),
    (lambda record: record.__setitem__("ipad", record["ipad"][:-1]), "differ in shape"),
    (lambda record: record["group"].__setitem__(3, 13), "no group"),
    (lambda record: record["group"].__setitem__(3, 2.5), "no group"),
    (lambda record: record["group"].__setitem__(3, 1), "group 0 at 1000 mV appears twice"),
    (lambda record: record["force"].__setitem__(slice(None), 0.0), "appears twice"),
])
@pytest.mark.parametrize("side", ["transistors", "model"])
def test_garbled_group_points_fail(change, message, side):
    measured, model = held_record(), held_record()
    change(measured if side == "transistors" else model)
    with pytest.raises(MeasurementError, match=message):
        dacmodel.group_error(measured, model)


@pytest.mark.parametrize("side", ["transistors", "model"])
def test_missing_group_point_fails(side):
    measured, model = held_record(), held_record()
    record = measured if side == "transistors" else model
    keep = numpy.arange(24) != 22
    for name in record:
        record[name] = record[name][keep]
    with pytest.raises(MeasurementError, match=f"{side}: no point for group 11 at 0 mV"):
        dacmodel.group_error(measured, model)


def test_group_points_at_other_voltages_fail():
    measured, model = held_record(), held_record()
    model["force"] = model["force"] * 0.5
    with pytest.raises(MeasurementError, match="different pad voltages"):
        dacmodel.group_error(measured, model)
    with pytest.raises(MeasurementError, match="LSB"):
        dacmodel.group_error(measured, measured, lsb=0)


def test_one_pad_voltage_fails():
    measured = held_record()
    for name in measured:
        measured[name] = measured[name][::2]
    with pytest.raises(MeasurementError, match="1 pad voltage"):
        dacmodel.group_error(measured, measured)


def model_at_held_points(tmp_path, monkeypatch, fit):
    from measure.posts import fit as post
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    return post.model_points(tmp_path, fit)


def test_model_meets_the_held_points(tmp_path, monkeypatch):
    fit = planted_fit()
    held, fullscale = model_at_held_points(tmp_path, monkeypatch, fit)
    assert dacmodel.group_error(held_record(), held)[0] < 1e-4

    # code 255 into 1 kohm: I = sum(I_k) - sum(G_k) V_CORE - leakage(V_PAD), V_PAD = 1 kohm I
    current = sum(fit.currents)
    for _ in range(50):
        pad = 1e3 * current
        current = sum(fit.currents) - sum(fit.conductances) * (pad + RS * current) - dacmodel.leakage_at(LEAKAGE, pad)
    assert fullscale == pytest.approx(current, rel=1e-6)


def test_model_without_mismatch_misses_the_held_points(tmp_path, monkeypatch):
    fit = planted_fit()
    currents = numpy.array(fit.currents)
    fit.currents = (WEIGHTS * fit.unit).tolist()
    held, _ = model_at_held_points(tmp_path, monkeypatch, fit)
    expected = numpy.max(numpy.abs(WEIGHTS * fit.unit - currents)) / NOMINAL
    assert dacmodel.group_error(held_record(), held)[0] == pytest.approx(expected, rel=1e-3)


def test_failed_ngspice_run_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nr1 a 0 1k\n.control\nop\nnot_a_command\n.endc\n.end\n")
    with pytest.raises(MeasurementError, match="ngspice failed"):
        dacmodel.run_ngspice(deck, tmp_path / "broken.log")


@pytest.mark.parametrize("steps, message", [("0 0 0 100n 10u 0", "Transient op started"),
                                            ("0 0 0 0 10u 0", "Error")])
def test_operating_point_from_a_transient_fails(tmp_path, steps, message):
    # with Newton and both steppings off, the point comes from ngspice's transient
    # fallback, or with that off too, from nowhere
    deck = tmp_path / "fallback.sp"
    deck.write_text(f"fallback deck\nv1 in 0 5\nr1 in a 1k\nd1 a 0 dmod\n.model dmod d is=1e-14\n"
                    f".control\noptran {steps}\nop\nprint v(a)\n.endc\n.end\n")
    with pytest.raises(MeasurementError, match=message):
        dacmodel.run_ngspice(deck, tmp_path / "fallback.log")


POWERDOWN = {"powerdown": -2e-9, "dvdd_off": 5e-9}


def test_powerdown_known_answer():
    figures = dacmodel.powerdown_figures(POWERDOWN, {"powerdown": 38e-9, "dvdd_off": 4.5e-9})
    assert figures["powerdown_pad_ua"] == pytest.approx(-0.002, rel=1e-9)
    assert figures["powerdown_model_ua"] == pytest.approx(0.038, rel=1e-9)
    assert figures["powerdown_error_ua"] == pytest.approx(0.040, rel=1e-9)
    assert figures["dvdd_off_pad_ua"] == pytest.approx(0.005, rel=1e-9)
    assert figures["dvdd_off_model_ua"] == pytest.approx(0.0045, rel=1e-9)
    assert figures["dvdd_off_error_ua"] == pytest.approx(0.0005, rel=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_powerdown_error_both_orders(swap):
    model = {"powerdown": 98e-9, "dvdd_off": -15e-9}
    transistor, model = (model, POWERDOWN) if swap else (POWERDOWN, model)
    figures = dacmodel.powerdown_figures(transistor, model)
    assert figures["powerdown_error_ua"] == pytest.approx(0.1, rel=1e-9)
    assert figures["dvdd_off_error_ua"] == pytest.approx(0.02, rel=1e-9)


@pytest.mark.parametrize("missing", ["transistors", "model"])
def test_powerdown_case_missing_fails(missing):
    short = {"powerdown": -2e-9}
    pair = (short, POWERDOWN) if missing == "transistors" else (POWERDOWN, short)
    with pytest.raises(MeasurementError, match=f"no dvdd_off current from the {missing}"):
        dacmodel.powerdown_figures(*pair)


def test_read_powerdown(tmp_path):
    path = write_raw(tmp_path / "model_powerdown.raw", {"powerdown": [-2e-9], "dvdd_off": [5e-9]}, plotname="op")
    assert dacmodel.read_powerdown(path) == pytest.approx(POWERDOWN, rel=1e-12)


@pytest.mark.parametrize("columns, message", [
    ({"powerdown": [-2e-9]}, "no vector 'dvdd_off'"),
    ({"powerdown": [-2e-9, -3e-9], "dvdd_off": [5e-9, 6e-9]}, "holds 2 points"),
    ({"powerdown": [-2e-9], "dvdd_off": [numpy.nan]}, "non-finite"),
])
def test_garbled_powerdown_fails(tmp_path, columns, message):
    path = write_raw(tmp_path / "model_powerdown.raw", columns)
    with pytest.raises(MeasurementError, match=message):
        dacmodel.read_powerdown(path)


def test_missing_powerdown_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        dacmodel.read_powerdown(tmp_path / "model_powerdown.raw")


def test_model_powers_down(tmp_path):
    fit = planted_fit()
    (tmp_path / "card.spice").write_text(fit.card())
    dacmodel.compile_model(ROOT, tmp_path)
    deck = tmp_path / "model_powerdown.sp"
    deck.write_text(dacmodel.deck_text("model power-down", [tmp_path / "card.spice"],
                                       (ROOT / "tests/cases/model_powerdown.sp").read_text()))
    dacmodel.run_ngspice(deck, tmp_path / "model_powerdown.log")

    plot = read_raw(tmp_path / "model_powerdown.raw")
    assert plot["running"][0] == pytest.approx(sum(fit.currents), rel=1e-4)
    leakage = -dacmodel.leakage_at(LEAKAGE, 0.0)
    currents = dacmodel.read_powerdown(tmp_path / "model_powerdown.raw")
    assert currents == pytest.approx(dict.fromkeys(dacmodel.POWERDOWN_CASES, leakage), abs=1e-11)
    assert plot["dvdd_low"][0] == pytest.approx(leakage, abs=1e-11)
    assert plot["iref_running"][0] == pytest.approx(3.3 - fit.vref, abs=1e-6)
    assert plot["iref_powerdown"][0] == pytest.approx(-31.37e-6 * 730, rel=1e-4)


def module_ports():
    text = (ROOT / "model/jundac.va").read_text()
    found = re.search(r"module\s+jundac\s*\(([^)]*)\)", text)
    return [port.strip() for port in found[1].split(",")]


@pytest.mark.parametrize("bench", ["model_transistors.sp", "model_sweep.sp", "fit_model.sp", "spectrum.sp"])
def test_benches_pass_every_port(bench):
    ports = module_ports()
    assert ports[-1] == "EN" and len(ports) == 19
    instances = [line.split() for line in (ROOT / "benches" / bench).read_text().splitlines()
                 if line[:1].lower() in ("x", "n") and line.split()[-1].startswith("jundac")]
    assert instances
    for words in instances:
        assert len(words) == len(ports) + 2
        assert words[3] == "DVDD" and words[7:-1] == ports[6:]
