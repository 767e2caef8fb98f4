import argparse
import sys
from pathlib import Path

import numpy

from .. import dacmodel
from ..linearity import endpoint_linearity, order_by_code
from ..raw import read_raw
from .common import environment, report, run_model_bench

ROOT = Path(__file__).resolve().parents[2]

# card name, terms switched on; the capacitance moves settling only, so no static split has it
VARIANTS = (
    ("jundac_fit", "full", dict(mismatch=1, resistance=1, leakage=1)),
    ("jundac_mismatch", "mismatch", dict(mismatch=1, resistance=0, leakage=0)),
    ("jundac_resistance", "resistance", dict(mismatch=0, resistance=1, leakage=0)),
    ("jundac_leakage", "leakage", dict(mismatch=0, resistance=0, leakage=1)),
    ("jundac_ideal", "ideal", dict(mismatch=0, resistance=0, leakage=0)),
)


def model_sweep(folder, fit):
    cards = folder / "model_cards.spice"
    cards.write_text("".join(fit.card(name, **terms) for name, _, terms in VARIANTS))
    run_model_bench(ROOT, folder, "model_sweep", "jundac model sweep", [cards, ROOT / "benches/model_lines.spice"])

    plot = read_raw(folder / "model_currents.raw")
    sweeps = {label: order_by_code(plot["code"], plot[label]) for _, label, _ in VARIANTS}
    return sweeps, dacmodel.read_powerdown(folder / "model_currents_powerdown.raw")


def split_table(transistor, model):
    rows = [("transistors", endpoint_linearity(transistor))]
    rows += [(label, endpoint_linearity(currents)) for label, currents in model.items()]
    lines = [f"{'sweep':<12} {'inl_lsb':>10} {'dnl_lsb':>10} {'fullscale_ma':>13}"]
    for label, result in rows:
        currents = transistor if label == "transistors" else model[label]
        lines.append(f"{label:<12} {numpy.max(numpy.abs(result.inl)):10.5f} {numpy.max(numpy.abs(result.dnl)):10.5f} "
                     f"{currents[-1] * 1e3:13.6f}")
    return "\n".join(lines) + "\n"


def measure():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    measured = dacmodel.characterise(folder, header, netlist, ROOT, staircase=True, powerdown=True)
    model, model_powerdown = model_sweep(folder, measured.fit)
    powerdown = dacmodel.read_powerdown(folder / "model_powerdown.raw")
    (folder / "model_split.txt").write_text(split_table(measured.currents, model))

    transistor = endpoint_linearity(measured.currents)
    full = endpoint_linearity(model["full"])
    inl_error, dnl_error = dacmodel.linearity_errors(measured.currents, model["full"])
    figures = {
        "inl_error_lsb": inl_error,
        "dnl_error_lsb": dnl_error,
        "inl_lsb": float(numpy.max(numpy.abs(full.inl))),
        "dnl_lsb": float(numpy.max(numpy.abs(full.dnl))),
        "fullscale_ma": float(model["full"][-1] * 1e3),
        "transistor_inl_lsb": float(numpy.max(numpy.abs(transistor.inl))),
        "transistor_dnl_lsb": float(numpy.max(numpy.abs(transistor.dnl))),
        "transistor_fullscale_ma": float(measured.currents[-1] * 1e3),
        "c_pad_pf": measured.fit.cpad * 1e12,
        "c_core_pf": measured.fit.ccore * 1e12,
        "rs_ohm": measured.fit.rs,
    }
    figures |= dacmodel.powerdown_figures(powerdown, model_powerdown)
    for label in ("mismatch", "resistance", "leakage"):
        alone = endpoint_linearity(model[label])
        figures[f"inl_lsb_{label}_only"] = float(numpy.max(numpy.abs(alone.inl)))
        figures[f"dnl_lsb_{label}_only"] = float(numpy.max(numpy.abs(alone.dnl)))
    return figures, []


def main(argv=None):
    argparse.ArgumentParser(prog="model").parse_args(argv)
    return report("model", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
