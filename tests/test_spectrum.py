import numpy
import pytest

from measure.errors import MeasurementError
from measure.spectrum import (coherent_tone, main, sel_lines, sel_sources, settled_samples, sfdr_dbc, spectrum,
                              tone_codes)

LENGTH = 1024
CYCLES = 103


def tone(amplitudes, length=LENGTH, cycles=CYCLES):
    index = numpy.arange(length)
    record = numpy.full(length, 0.5)
    for harmonic, (amplitude, phase) in amplitudes.items():
        record += amplitude * numpy.sin(2 * numpy.pi * harmonic * cycles * index / length + phase)
    return record


def dbc(level):
    return 10 ** (level / 20)


def test_tone_choice():
    chosen = coherent_tone(100e3, 1e6, 1024)
    assert (chosen.length, chosen.cycles) == (1024, 103)
    assert chosen.frequency == pytest.approx(100585.9375, abs=1e-6)
    assert coherent_tone(100e3, 1e6, 4096).cycles == 409
    assert coherent_tone(100e3, 1e6, 256).cycles == 23


@pytest.mark.parametrize("length", [1000, 128, 0])
def test_tone_choice_refuses_length(length):
    with pytest.raises(MeasurementError, match="power of two"):
        coherent_tone(100e3, 1e6, length)


def test_codes_of_the_tone():
    codes = tone_codes(coherent_tone(100e3, 1e6, 1024))
    assert codes.size == 1024
    assert (codes.min(), codes.max()) == (1, 254)
    assert codes[0] == 128
    assert abs(codes.mean() - 127.5) < 0.1


def test_third_harmonic():
    record = tone({1: (0.4, 0.3), 3: (0.4 * dbc(-62), 1.1)})
    result = spectrum(record, CYCLES)
    assert result.sfdr_dbc == pytest.approx(62.0, abs=0.05)
    assert result.spur_bin == 3 * CYCLES


def test_a_spur_twice_as_large_reads_6_db_less():
    single = sfdr_dbc(tone({1: (0.4, 0.0), 2: (0.4 * dbc(-62), 0.0)}), CYCLES)
    double = sfdr_dbc(tone({1: (0.4, 0.0), 2: (2 * 0.4 * dbc(-62), 0.0)}), CYCLES)
    assert single == pytest.approx(62.0, abs=0.05)
    assert double == pytest.approx(62.0 - 6.02, abs=0.05)


@pytest.mark.parametrize("levels", [(-55.0, -70.0), (-70.0, -55.0)])
def test_larger_of_two_spurs(levels):
    record = tone({1: (0.4, 0.0), 2: (0.4 * dbc(levels[0]), 0.2), 3: (0.4 * dbc(levels[1]), 0.4)})
    result = spectrum(record, CYCLES)
    assert result.sfdr_dbc == pytest.approx(55.0, abs=0.05)
    assert result.spur_bin == (2 if levels[0] > levels[1] else 3) * CYCLES


def test_folded_harmonic_and_nyquist():
    # the fifth harmonic of bin 103 folds to 1024 - 515 = 509
    record = tone({1: (0.4, 0.0), 5: (0.4 * dbc(-58), 0.0)})
    assert spectrum(record, CYCLES).spur_bin == 509

    # a spur at half the sample rate has no mirror image
    nyquist = tone({1: (0.4, 0.0)}) + 0.4 * dbc(-64) * (-1.0) ** numpy.arange(LENGTH)
    assert sfdr_dbc(nyquist, CYCLES) == pytest.approx(64.0, abs=0.05)


def test_dc_is_not_a_spur():
    record = tone({1: (0.4, 0.0), 2: (0.4 * dbc(-66), 0.0)}) + 3.0
    assert sfdr_dbc(record, CYCLES) == pytest.approx(66.0, abs=0.05)


def test_ideal_codes():
    chosen = coherent_tone(100e3, 1e6, 1024)
    result = spectrum(tone_codes(chosen), chosen.cycles, chosen.sample_rate)
    assert 60 < result.sfdr_dbc < 66
    assert result.frequency[chosen.cycles] == pytest.approx(chosen.frequency)


def test_record_that_is_not_coherent():
    index = numpy.arange(LENGTH)
    with pytest.raises(MeasurementError, match="not coherent"):
        sfdr_dbc(0.4 * numpy.sin(2 * numpy.pi * (CYCLES + 0.01) * index / LENGTH), CYCLES)

    # a sample dropped from the middle is a phase jump
    record = numpy.delete(0.4 * numpy.sin(2 * numpy.pi * CYCLES * numpy.arange(LENGTH + 1) / LENGTH), 500)
    with pytest.raises(MeasurementError, match="not coherent"):
        sfdr_dbc(record, CYCLES)


@pytest.mark.parametrize("record, cycles, message", [
    (numpy.zeros(1000), 97, "not a power of two"),
    (numpy.zeros(128), 13, "at least 256"),
    (numpy.zeros((2, 512)), 103, "one record"),
    (numpy.zeros(0), 103, "not a power of two"),
    (numpy.where(numpy.arange(LENGTH) == 7, numpy.nan, tone({1: (0.4, 0.0)})), CYCLES, "non-finite"),
    (tone({1: (0.4, 0.0)}), 104, "not a coherent tone"),
    (tone({1: (0.4, 0.0)}), 600, "not a coherent tone"),
    (tone({1: (0.4, 0.0)}), 103.0, "not an integer"),
    (numpy.full(LENGTH, 0.5), CYCLES, "holds no tone"),
    (tone({1: (0.4, 0.0)}, cycles=41) + tone({1: (0.01, 0.0)}), CYCLES, "not below the tone"),
])
def test_garbled_records_fail(record, cycles, message):
    with pytest.raises(MeasurementError, match=message):
        sfdr_dbc(record, cycles)


@pytest.mark.parametrize("code, lines", [
    (0, "000000000000"),
    (31, "000000011111"),
    (32, "100000000000"),
    (100, "111000000100"),
    (255, "111111111111"),
])
def test_decoder_reference(code, lines):
    assert sel_lines(code) == tuple(int(line) for line in lines)


def test_decoder_weights_add_up():
    weights = [32] * 7 + [1, 2, 4, 8, 16]
    for code in range(256):
        assert sum(weight * line for weight, line in zip(weights, sel_lines(code))) == code


@pytest.mark.parametrize("code", [-1, 256, 3.0, True, "7"])
def test_decoder_refuses(code):
    with pytest.raises(MeasurementError, match="not an integer"):
        sel_lines(code)


def test_sel_sources():
    sources = sel_sources([0, 32, 33, 31], 1e6, edge=2e-9, delay=10e-9)
    assert len(sources) == 12
    assert sources[0] == "vsel0 SEL0 0 pwl(0n {0*dvdd} 1010n {0*dvdd} 1012n {1*dvdd} 3010n {1*dvdd} 3012n {0*dvdd})"
    assert sources[7] == "vsel7 SEL7 0 pwl(0n {0*dvdd} 2010n {0*dvdd} 2012n {1*dvdd})"
    assert sources[11] == "vsel11 SEL11 0 pwl(0n {0*dvdd} 3010n {0*dvdd} 3012n {1*dvdd})"
    assert sources[6] == "vsel6 SEL6 0 pwl(0n {0*dvdd})"


@pytest.mark.parametrize("codes, edge, message", [
    ([], 2e-9, "no codes"),
    ([0, 300], 2e-9, "not an integer"),
    ([0, 255], 600e-9, "not shorter than half"),
    ([0, 255], 0.0, "not shorter than half"),
])
def test_sel_sources_refuse(codes, edge, message):
    with pytest.raises(MeasurementError, match=message):
        sel_sources(codes, 1e6, edge=edge)


def test_include_file(tmp_path, capsys):
    out = tmp_path / "sel.spice"
    assert main(["--length", "256", "--periods", "2", "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith("* generated by")
    assert "2 x 256 samples at 1e+06 S/s, 23 cycles a record" in text
    assert text.count("\nvsel") == 12
    assert "tone_hz = 89843.75" in capsys.readouterr().out

    assert main(["--length", "1000", "--out", str(tmp_path / "bad.spice")]) == 1
    assert not (tmp_path / "bad.spice").exists()


def test_settled_samples_take_each_clock_after_the_first():
    # a staircase that steps half a period after each clock, as the bench's codes do
    time = numpy.array([0.0, 1.5e-6, 1.5e-6, 2.5e-6, 2.5e-6, 3.5e-6])
    values = numpy.array([0.0, 0.0, 1.0, 1.0, -2.0, -2.0])
    samples = settled_samples(time, values, 1e6, 3)
    assert samples.tolist() == [0.0, 1.0, -2.0]


def test_settled_samples_refuse_a_short_or_garbled_record():
    with pytest.raises(MeasurementError, match="before the last sample"):
        settled_samples([0.0, 2.5e-6], [0.0, 1.0], 1e6, 3)
    with pytest.raises(MeasurementError, match="backwards"):
        settled_samples([0.0, 2e-6, 1e-6, 4e-6], [0.0, 1.0, 2.0, 3.0], 1e6, 3)
    with pytest.raises(MeasurementError, match="non-finite"):
        settled_samples([0.0, 4e-6], [0.0, numpy.nan], 1e6, 3)
    with pytest.raises(MeasurementError, match="shape"):
        settled_samples([0.0, 4e-6], [0.0], 1e6, 3)


def test_quantised_tone_of_the_bench():
    # the spectrum bench's own codes, taken as ideal levels, set the sfdr row's ceiling
    tone = coherent_tone(100e3, 1e6, 1024)
    result = spectrum(tone_codes(tone).astype(float), tone.cycles, 1e6)
    assert result.spur_bin == 41
    assert abs(result.sfdr_dbc - 62.91) < 0.01
