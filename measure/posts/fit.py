import argparse
import sys
from pathlib import Path

from .. import dacmodel
from ..raw import read_raw
from .common import environment, report, run_model_bench

ROOT = Path(__file__).resolve().parents[2]


def model_points(folder, fit):
    """The compiled model with the fitted card at the transistors' held group points and at code 255."""
    card = folder / "fit_card.spice"
    card.write_text(fit.card(dacmodel.MODEL_NAME))
    run_model_bench(ROOT, folder, "fit_model", "jundac fitted model at the held points",
                    [card, ROOT / "benches/model_lines.spice"])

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
