import math
import os
import sys
from pathlib import Path

from .. import dacmodel
from ..errors import MeasurementError
from ..raw import read_raw


def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise MeasurementError(f"environment variable {name} is not set")
    return value


def environment_number(name):
    text = environment(name)
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"{name} is '{text}', not a number") from None


def run_model_bench(root, folder, bench, title, includes, parameters=""):
    """Compile the Verilog-A model into folder and run benches/BENCH.sp on it at the corner's supplies.

    The deck and its log take the bench's name; parameters are more .param or
    .csparam lines for its body.
    """
    root, folder = Path(root), Path(folder)
    dacmodel.compile_model(root, folder)
    supplies = f".param vdd={environment('SIGNOFF_VDD')} dvdd={environment('SIGNOFF_DVDD')}\n"
    deck = folder / f"{bench}.sp"
    deck.write_text(dacmodel.deck_text(title, includes, supplies + parameters + (root / f"benches/{bench}.sp").read_text()))
    dacmodel.run_ngspice(deck, folder / f"{bench}.log")


def run_plot(filename):
    return read_raw(Path(environment("SIGNOFF_DIR")) / filename)


def number_list(text):
    try:
        return [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise MeasurementError(f"'{text}' is not a comma-separated list of numbers") from None


def report(program, measure):
    # a run folder that cannot be written is a failed run too
    try:
        figures, problems = measure()
    except (MeasurementError, OSError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1

    # a list of pairs may print a name more than once
    problems = list(problems)
    pairs = figures.items() if hasattr(figures, "items") else figures
    for name, value in pairs:
        if isinstance(value, int):
            print(f"{name} = {value}")
        elif math.isfinite(value):
            print(f"{name} = {value:.6g}")
        else:
            problems.append(f"{name} is {value}")
    for problem in problems:
        print(f"{program}: {problem}", file=sys.stderr)
    return 1 if problems else 0
