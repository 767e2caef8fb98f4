import argparse
import sys
from pathlib import Path

from .. import dacmodel
from ..raw import read_raw
from .common import environment, report

ROOT = Path(__file__).resolve().parents[2]


def model_points(folder, fit):
    """The compiled model with the fitted card at the transistors' held group points and at code 255."""
    dacmodel.compile_model(ROOT, folder)
    card = folder / "fit_card.spice"
    card.write_text(fit.card(dacmodel.MODEL_NAME))
    supplies = f".param vdd={environment('SIGNOFF_VDD')} dvdd={environment('SIGNOFF_DVDD')}\n"
    body = supplies + (ROOT / "benches/fit_model.sp").read_text()
    deck = folder / "fit_model.sp"
    deck.write_text(dacmodel.deck_text("jundac fitted model at the held points", [card, ROOT / "benches/model_lines.spice"], body))
    dacmodel.run_ngspice(deck, folder / "fit_model.log")

    groups = read_raw(folder / "fit_model_groups.raw")
    held = {name: groups[name] for name in ("group", "force", "ipad")}
    full = dacmodel.read_code_point(folder / "fit_model_fullscale.raw", dacmodel.FULLSCALE_CODE)
    return held, float(full["ipad"][0])


def measure():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    measured = dacmodel.characterise(folder, header, netlist, ROOT)
    held, fullscale = model_points(folder, measured.fit)
    error, group, volts = dacmodel.group_error(measured.held, held)
    figures = {
        "fullscale_ma": fullscale * 1e3,
        "group_error_lsb": error,
        "group_error_group": group,
        "group_error_pad_v": volts,
        "transistor_fullscale_ma": measured.fullscale * 1e3,
        "fullscale_error_lsb": abs(fullscale - measured.fullscale) / dacmodel.NOMINAL_LSB,
        "c_pad_pf": measured.fit.cpad * 1e12,
        "c_core_pf": measured.fit.ccore * 1e12,
        "rs_ohm": measured.fit.rs,
        "vref_v": measured.fit.vref,
    }
    return figures, []


def main(argv=None):
    argparse.ArgumentParser(prog="fit").parse_args(argv)
    return report("fit", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
