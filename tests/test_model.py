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


def write_characterisation(folder):
    currents, conductances = planted_groups()
    codes = numpy.arange(256)
    bits = numpy.array([[code >> 5 > k for k in range(7)] + [(code >> b) & 1 for b in range(5)] for code in codes], dtype=float)
    sweep = bits @ currents
    write_raw(folder / "model_sweep.raw", {"code": codes[::-1], "ipad": sweep[::-1], "vpad": sweep[::-1] * 1e3,
                                           "vcore": sweep[::-1] * 1150, "vref": numpy.full(256, 1.3)}, plotname="DC")
    ipad = -dacmodel.leakage_at(LEAKAGE, PAD_VOLTS)
    write_raw(folder / "model_leakage.raw", {"group": numpy.zeros(3), "ipad": ipad, "vpad": PAD_VOLTS, "vcore": PAD_VOLTS})
    group, ipad, vpad, vcore = group_record(currents, conductances)
    write_raw(folder / "model_groups.raw", {"group": group, "ipad": ipad, "vpad": vpad, "vcore": vcore})
    omega, vpad = 2 * math.pi * 10e6, 500.0 + 0j
    vcore = vpad / (1 + RS * 1j * omega * 0.7e-12)
    ipad = -vpad * 1j * omega * 2.5e-12 - (vpad - vcore) / RS
    write_raw(folder / "model_ac.raw", {"frequency": [10e6], "ipad_re": [ipad.real], "ipad_im": [ipad.imag],
                                        "vpad_re": [vpad.real], "vpad_im": [vpad.imag],
                                        "vcore_re": [vcore.real], "vcore_im": [vcore.imag]})
    return sweep


def test_read_characterisation(tmp_path):
    sweep = write_characterisation(tmp_path)
    result = dacmodel.read_characterisation(tmp_path, 31.37e-6)
    numpy.testing.assert_allclose(result.currents, sweep)
    numpy.testing.assert_allclose(result.fit.currents, planted_groups()[0], rtol=1e-9)
    assert result.fit.rs == pytest.approx(RS, rel=1e-6)
    assert (result.fit.cpad, result.fit.ccore) == pytest.approx((2.5e-12, 0.7e-12), rel=1e-6)
    assert result.fit.vref == pytest.approx(1.3)


def test_missing_characterisation_fails(tmp_path):
    write_characterisation(tmp_path)
    (tmp_path / "model_groups.raw").unlink()
    with pytest.raises(MeasurementError, match="model_groups.raw"):
        dacmodel.read_characterisation(tmp_path, 31.37e-6)


def test_garbled_characterisation_fails(tmp_path):
    write_characterisation(tmp_path)
    path = tmp_path / "model_ac.raw"
    path.write_bytes(path.read_bytes()[:-20])
    with pytest.raises(MeasurementError, match="cut short"):
        dacmodel.read_characterisation(tmp_path, 31.37e-6)


def test_failed_ngspice_run_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nr1 a 0 1k\n.control\nop\nnot_a_command\n.endc\n.end\n")
    with pytest.raises(MeasurementError, match="ngspice failed"):
        dacmodel.run_ngspice(deck, tmp_path / "broken.log")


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


@pytest.mark.parametrize("bench", ["model_transistors.sp", "model_sweep.sp", "spectrum.sp"])
def test_benches_pass_every_port(bench):
    ports = module_ports()
    assert ports[-1] == "EN" and len(ports) == 19
    instances = [line.split() for line in (ROOT / "benches" / bench).read_text().splitlines()
                 if line[:1].lower() in ("x", "n") and line.split()[-1].startswith("jundac")]
    assert instances
    for words in instances:
        assert len(words) == len(ports) + 2
        assert words[3] == "DVDD" and words[7:-1] == ports[6:]
