import argparse
import sys
from pathlib import Path

from .. import dacmodel
from ..raw import read_raw
from ..spectrum import coherent_tone, sel_sources, settled_samples, spectrum, tone_codes
from .common import environment, report, run_model_bench

ROOT = Path(__file__).resolve().parents[2]
SAMPLE_RATE = 1e6
TONE_HZ = 100e3
LENGTH = 1024

# codes change half a period after each sample, so every sample sits 0.5 us
# (about 40 load time constants) after its edge
EDGE_DELAY = 0.5 / SAMPLE_RATE


def model_record(folder, fit, tone):
    card = folder / "spectrum_card.spice"
    card.write_text(fit.card("jundac_fit"))
    sources = folder / "spectrum_sel.spice"
    codes = tone_codes(tone)
    sources.write_text("\n".join(sel_sources(codes, SAMPLE_RATE, delay=EDGE_DELAY, node="ST")) + "\n")

    record = (LENGTH + 1) / SAMPLE_RATE
    run_model_bench(ROOT, folder, "spectrum", "jundac model spectrum", [card, sources], f".csparam record={record:.9g}\n")

    plot = read_raw(folder / "spectrum.raw")
    return settled_samples(plot["time"], plot["vpad"], SAMPLE_RATE, LENGTH)


def measure():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    measured = dacmodel.characterise(folder, header, netlist, ROOT)
    tone = coherent_tone(TONE_HZ, SAMPLE_RATE, LENGTH)
    result = spectrum(model_record(folder, measured.fit, tone), tone.cycles, SAMPLE_RATE)
    figures = {
        "sfdr_dbc": result.sfdr_dbc,
        "spur_khz": result.frequency[result.spur_bin] / 1e3,
        "tone_khz": tone.frequency / 1e3,
        "tone_cycles": tone.cycles,
        "record_samples": tone.length,
    }
    return figures, []


def main(argv=None):
    argparse.ArgumentParser(prog="spectrum").parse_args(argv)
    return report("spectrum", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
