import argparse
import csv
import math
import re
import sys
from pathlib import Path

from .crossings import read_configuration, read_log, table
from .discharge import STRESSES
from .errors import MeasurementError

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
HBM_FOLDER = re.compile(r"^(?P<corner>[a-z]+)_hbm_kv_(?P<kv>\d+)_temp_(?P<temp>-?\d+)$")
MATRIX_FOLDER = re.compile(r"^(?P<corner>[a-z]+)_hbm_kv_(?P<kv>\d+)(\.0)?_stress_(?P<stress>\d+)(\.0)?_temp_(?P<temp>-?\d+)(\.0)?$")
LEAKAGE_FOLDER = re.compile(r"^(?P<corner>[a-z]+)_temp_(?P<temp>-?\d+(\.\d+)?)_vdd_(?P<vdd>\d+(\.\d+)?)$")

# pin-matrix figures in magnitude, then PAD with its sign and the gate oxide it
# stands across, drain to gate of a primary diode whose gate sits on that pin
MATRIX_MAGNITUDES = [("rail_peak_v", "AVDD - AVSS"), ("core_avss_peak_v", "CORE - AVSS"),
                     ("core_avdd_peak_v", "CORE - AVDD"), ("core_gate_peak_v", "CORE - SW")]
MATRIX_SIGNED = [("pad_avss_peak_v", "PAD - AVSS, primary NMOS gate oxide"),
                 ("pad_avdd_peak_v", "PAD - AVDD, primary PMOS gate oxide")]

# zero-code current at the load, then the pad network's terms from its own supply buses
ZERO_CODE_FIGURES = [("zero_code_ua", "Into the load (uA)"),
                     ("pad_source_ua", "Source, AVDD_PD into the pad network (uA)"),
                     ("pad_sink_ua", "Sink, pad network into AVSS_PD (uA)")]

# standby at 3.6 V, 85 C: both supplies, the terms the bench tells apart, PAD and the IREF pin
POWERDOWN_FOLDER = re.compile(r"^(?P<corner>[a-z]+)_dvdd_off_(?P<off>[01])(\.0)?_temp_85(\.0)?_vdd_3\.6$")
STANDBY_FIGURES = [("standby_ua", "AVDD + DVDD (uA)"), ("dvdd_ua", "DVDD (uA)"),
                   ("term_detector_ua", "Detector (uA)"), ("term_clamp_channel_ua", "Clamp channel (uA)"),
                   ("term_pad_network_ua", "Pad network (uA)"), ("term_shifters_ua", "Shifters (uA)"),
                   ("term_bias_ua", "Bias (uA)"), ("term_rest_ua", "Rest (uA)"), ("pad_ua", "PAD (uA)"),
                   ("iref_v", "IREF pin (V)")]
STANDBY_CASES = {"0": "EN low", "1": "DVDD at 0"}

# what each bench simulates, for the table's last column
SOURCES = {
    "linearity": "extracted blocks",
    "settling": "extracted blocks",
    "function": "extracted blocks",
    "leakage": "extracted blocks",
    "power": "extracted blocks",
    "hbm": "extracted blocks",
    "matrix": "extracted blocks",
    "bias_filter": "extracted bias and array",
    "sequencing": "extracted blocks",
    "powerdown": "extracted blocks",
    "model": "model and extracted blocks",
    "fit": "model and extracted blocks",
    "spectrum": "model",
    "clamp_idle": "extracted clamp",
    "clamp_powerup": "extracted clamp",
    "level_shifter": "extracted shifter",
    "logic": "RTL",
    "flow": "routed logic",
}


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: value is {value}")
    return value


def read_values(path):
    reader = csv.reader(read_log(path))
    header = next(reader, None)
    if header != VALUE_COLUMNS:
        raise MeasurementError(f"{path}: header {header} is not {VALUE_COLUMNS}")
    values = {}
    for line_number, fields in enumerate(reader, start=2):
        if len(fields) != len(VALUE_COLUMNS):
            raise MeasurementError(f"{path}:{line_number}: expected {len(VALUE_COLUMNS)} fields, got {len(fields)}")
        row, where, text, _unit, _netlist = fields
        values.setdefault(row, []).append((where, number(text, f"{path}:{line_number}")))
    if not values:
        raise MeasurementError(f"{path} holds no values")
    return values


def read_figures(path):
    # ngspice's own chatter shares the log, so only 'name = number' lines count
    figures = {}
    for line in read_log(path):
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(number(match.group(2), f"{path}: {match.group(1)}"))
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise MeasurementError(f"{path} prints no {name}")
    return figures[name][0]


def margin(value, spec):
    # distance inside the nearer bound; the worst value has the smallest
    margins = []
    if "max" in spec:
        margins.append(spec["max"] - value)
    if "min" in spec:
        margins.append(value - spec["min"])
    return min(margins)


def worst(pairs, spec):
    if not pairs:
        raise MeasurementError(f"row {spec['name']} has no value")
    # a row with no bound only records its figure, and its largest value is shown
    if "min" not in spec and "max" not in spec:
        return max(pairs, key=lambda pair: pair[1])
    return min(pairs, key=lambda pair: margin(pair[1], spec))


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "max" in spec:
        return f"at most {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    return "recorded only"


def value_text(value):
    return f"{value:.5g}"


def row_line(spec, pairs):
    typical = [pair for pair in pairs if pair[0].split()[0] == "tt"]
    typical_text = value_text(worst(typical, spec)[1]) if typical else "none"
    where, value = worst(pairs, spec)
    bench = spec["figure"].split(".")[0]
    name = f"{spec['name']} (stretch)" if spec.get("stretch") else spec["name"]
    return [name, limit_text(spec), typical_text, value_text(value), where, SOURCES.get(bench, "schematic")]


def rows_table(specs, values):
    lines = []
    for spec in specs:
        if spec["name"] not in values:
            raise MeasurementError(f"the run has no value for row {spec['name']}")
        lines.append(row_line(spec, values[spec["name"]]))
    header = ["Row", "Limit", "tt (worst sample)", "Worst", "At", "Simulated"]
    return table(header, lines)


def discharge_table(folder):
    runs = []
    for run in sorted(Path(folder).glob("*")):
        match = HBM_FOLDER.match(run.name)
        if not match:
            continue
        figures = read_figures(run / "post.log")
        for tester in ("mid", "fast"):
            peaks = [figure(figures, f"{tester}_{node}_peak_v", run / "post.log") for node in ("avdd", "pad", "core")]
            runs.append(((match["corner"], int(match["kv"]), int(match["temp"]), tester),
                         [value_text(peak) for peak in peaks]))
    if not runs:
        raise MeasurementError(f"{folder} holds no hbm runs")
    order = {"tt": 0, "ss": 1, "ff": 2}
    testers = {"mid": 0, "fast": 1}
    runs.sort(key=lambda run: (run[0][1], order.get(run[0][0], 3), run[0][2], testers[run[0][3]]))
    header = ["kV", "Corner", "Temperature (C)", "Tester", "AVDD (V)", "PAD (V)", "CORE (V)"]
    return table(header, [[kv, corner, temp, tester, *peaks] for (corner, kv, temp, tester), peaks in runs])


def matrix_table(folder):
    """Worst of every corner and temperature for each stress: core figures in magnitude, PAD signed."""
    stresses = {}
    for run in sorted(Path(folder).glob("*")):
        match = MATRIX_FOLDER.match(run.name)
        if not match:
            continue
        key = (int(match["kv"]), int(match["stress"]))
        if key[1] not in STRESSES:
            raise MeasurementError(f"{run.name}: stress {key[1]} is not one of the pin matrix")
        figures = read_figures(run / "post.log")
        found = stresses.setdefault(key, {})
        for name, _ in MATRIX_MAGNITUDES:
            value = abs(figure(figures, name, run / "post.log"))
            found[name] = max(found.get(name, 0.0), value)
        for name, _ in MATRIX_SIGNED:
            value = figure(figures, name, run / "post.log")
            if abs(value) > abs(found.get(name, 0.0)):
                found[name] = value
    if not stresses:
        raise MeasurementError(f"{folder} holds no pin-matrix runs")
    lines = []
    for (kv, stress), found in sorted(stresses.items()):
        pin, back, polarity = STRESSES[stress]
        label = f"{pin}{'+' if polarity > 0 else '-'} to {back}"
        lines.append([kv, label, *(value_text(found[name]) for name, _ in MATRIX_MAGNITUDES + MATRIX_SIGNED)])
    header = ["kV", "Stress", *(f"{title} (V)" for _, title in MATRIX_MAGNITUDES + MATRIX_SIGNED)]
    return table(header, lines)


def zero_code_table(folder):
    """Pad current at code 0 beside the pad network's source and sink terms, one line a leakage run."""
    runs = []
    for run in sorted(path for path in Path(folder).glob("*") if path.is_dir()):
        match = LEAKAGE_FOLDER.match(run.name)
        if not match:
            raise MeasurementError(f"{run}: not a leakage run at a corner, temperature and AVDD")
        path = run / "run.log"
        figures = read_figures(path)
        values = [figure(figures, name, path) for name, _ in ZERO_CODE_FIGURES]
        runs.append(((match["corner"], float(match["temp"]), float(match["vdd"])), values))
    if not runs:
        raise MeasurementError(f"{folder} holds no leakage runs")
    order = {"tt": 0, "ss": 1, "ff": 2}
    runs.sort(key=lambda run: (order.get(run[0][0], 3), run[0][1], run[0][2]))
    header = ["Corner", "Temperature (C)", "AVDD (V)", *(title for _, title in ZERO_CODE_FIGURES)]
    lines = [[corner, f"{temp:g}", f"{vdd:g}", *(value_text(value) for value in values)]
             for (corner, temp, vdd), values in runs]
    return table(header, lines)


def standby_table(folder):
    """Standby current and its terms at 3.6 V, 85 C, one line a corner and case."""
    runs = []
    for run in sorted(path for path in Path(folder).glob("*") if path.is_dir()):
        match = POWERDOWN_FOLDER.match(run.name)
        if not match:
            continue
        path = run / "run.log"
        figures = read_figures(path)
        runs.append(((match["corner"], match["off"]), [figure(figures, name, path) for name, _ in STANDBY_FIGURES]))
    if not runs:
        raise MeasurementError(f"{folder} holds no power-down runs at 3.6 V and 85 C")
    order = {"tt": 0, "ss": 1, "ff": 2}
    runs.sort(key=lambda run: (run[0][1], order.get(run[0][0], 3)))
    header = ["Case", "Corner", *(title for _, title in STANDBY_FIGURES)]
    lines = [[STANDBY_CASES[off], corner, *(value_text(value) for value in values)] for (corner, off), values in runs]
    return table(header, lines)


TLP_CORNERS = ("tt", "ss", "ff")


def tlp_points(folder):
    """I-V points of a TLP bench at each corner: {corner: [(amps, volts), ...]} in order of current."""
    curves = {}
    for corner in TLP_CORNERS:
        path = Path(folder) / corner / "run.log"
        figures = read_figures(path)
        points = []
        index = 0
        while f"iv_i_{index}" in figures:
            points.append((figure(figures, f"iv_i_{index}", path), figure(figures, f"iv_v_{index}", path)))
            index += 1
        if len(points) < 2:
            raise MeasurementError(f"{path} prints fewer than two I-V points")
        if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
            raise MeasurementError(f"{path}: the I-V currents do not rise")
        curves[corner] = points
    return curves


def tlp_table(pad_folder, clamp_folder):
    """Voltage of each block at each TLP current and corner."""
    blocks = [tlp_points(pad_folder), tlp_points(clamp_folder)]
    currents = [amps for amps, _ in blocks[0]["tt"]]
    lines = []
    for index, amps in enumerate(currents):
        values = []
        for curves in blocks:
            for corner in TLP_CORNERS:
                points = curves[corner]
                if index >= len(points) or abs(points[index][0] - amps) > 1e-9:
                    raise MeasurementError(f"the TLP runs do not share the current {amps:g} A")
                values.append(value_text(points[index][1]))
        lines.append([value_text(amps), *values])
    header = ["Current (A)", *(f"PAD - AVDD, {corner} (V)" for corner in TLP_CORNERS),
              *(f"AVDD - AVSS, {corner} (V)" for corner in TLP_CORNERS)]
    return table(header, lines)


SPLIT_COLUMNS = ["sweep", "inl_lsb", "dnl_lsb", "fullscale_ma"]
SPLIT_SWEEPS = [("transistors", "transistors"), ("full", "model"), ("mismatch", "unit mismatch alone"),
                ("resistance", "output resistance alone"), ("leakage", "pad leakage alone")]


def read_split(path):
    lines = [line.split() for line in read_log(path) if line.strip()]
    if not lines or lines[0] != SPLIT_COLUMNS:
        raise MeasurementError(f"{path}: header is not {' '.join(SPLIT_COLUMNS)}")
    split = {}
    for fields in lines[1:]:
        if len(fields) != len(SPLIT_COLUMNS):
            raise MeasurementError(f"{path}: garbled line '{' '.join(fields)}'")
        split[fields[0]] = [number(text, f"{path}: {fields[0]}") for text in fields[1:3]]
    missing = [sweep for sweep, _ in SPLIT_SWEEPS if sweep not in split]
    if missing:
        raise MeasurementError(f"{path} has no sweep {', '.join(missing)}")
    return split


def split_table(folders):
    """INL and DNL of the transistors, the model, and the model with one term on, one line a run."""
    lines = []
    for label, folder in folders:
        split = read_split(Path(folder) / "model_split.txt")
        lines.append([label, *(f"{split[sweep][0]:.4f} / {split[sweep][1]:.4f}" for sweep, _ in SPLIT_SWEEPS)])
    return table(["Run", *(title for _, title in SPLIT_SWEEPS)], lines)


def folder_name(where):
    return where.replace(" ", "_")


def bench_figures(run, bench, folder, log):
    path = Path(run) / "spec" / bench / folder / log
    return path, read_figures(path)


def model_samples(run):
    samples = sorted(Path(run, "spec", "model").glob("tt_sample_*"), key=lambda path: int(path.name.split("_")[-1]))
    if not samples:
        raise MeasurementError(f"{run} holds no model runs")
    return samples


def render_worst_split(run, configuration, root, split_run):
    """The split at the corner and sample of the worst dnl and of the worst inl of a whole run."""
    specs = {spec["name"]: spec for spec in read_configuration(configuration, root)["spec"]}
    values = read_values(Path(run) / "spec" / "values.csv")
    folders = []
    for row in ("dnl", "inl"):
        if row not in values:
            raise MeasurementError(f"the run has no value for row {row}")
        where, _ = worst(values[row], specs[row])
        folders.append((f"{where} (worst {row})", Path(split_run) / "spec" / "model" / folder_name(where)))
    lines = [f".. generated by measure/datasheet.py from {run} and {split_run}; do not edit", ""]
    return "\n".join(lines + split_table(folders)) + "\n"


def render(run, configuration, limits, root, pad_run, clamp_run):
    specs = read_configuration(configuration, root)["spec"]
    locked_names = {spec["name"] for spec in read_configuration(limits, root)["spec"]}
    values = read_values(Path(run) / "spec" / "values.csv")
    locked = [spec for spec in specs if spec["name"] in locked_names]
    own = [spec for spec in specs if spec["name"] not in locked_names]

    lines = [f".. generated by measure/datasheet.py from {run}, {pad_run} and {clamp_run}; do not edit", ""]
    lines += ["Specification rows", "^^^^^^^^^^^^^^^^^^", ""] + rows_table(locked, values) + [""]
    lines += ["Project rows", "^^^^^^^^^^^^", ""] + rows_table(own, values) + [""]
    lines += ["Zero-code current", "^^^^^^^^^^^^^^^^^", ""] + zero_code_table(Path(run) / "spec" / "leakage") + [""]
    lines += ["Standby at 3.6 V and 85 C", "^^^^^^^^^^^^^^^^^^^^^^^^^", ""] + standby_table(Path(run) / "spec" / "powerdown") + [""]
    lines += ["Discharge peaks", "^^^^^^^^^^^^^^^", ""] + discharge_table(Path(run) / "spec" / "hbm") + [""]
    lines += ["Pin matrix", "^^^^^^^^^^", ""] + matrix_table(Path(run) / "spec" / "matrix") + [""]
    lines += ["Transmission line pulses", "^^^^^^^^^^^^^^^^^^^^^^^^", ""]
    lines += tlp_table(Path(pad_run) / "spec" / "tlp_pad", Path(clamp_run) / "spec" / "tlp_clamp") + [""]

    samples = model_samples(run)
    lines += ["INL and DNL split at tt", "^^^^^^^^^^^^^^^^^^^^^^^", ""] + split_table([(path.name.replace("_", " "), path) for path in samples]) + [""]

    path, model = bench_figures(run, "model", samples[0].name, "command.log")
    power_path, power = bench_figures(run, "power", "tt", "run.log")
    flow_folders = list(Path(run, "spec", "flow").glob("*"))
    if len(flow_folders) != 1:
        raise MeasurementError(f"{run} holds {len(flow_folders)} flow runs, expected one")
    logic_path, logic = bench_figures(run, "flow", flow_folders[0].name, "command.log")
    logic_mw = figure(logic, "logic_power_uw", logic_path) / 1e3
    others = [
        ["C_PAD at code 128, tt, sample 1", value_text(figure(model, "c_pad_pf", path)), "pF", "model"],
        ["C_CORE at code 128, tt, sample 1", value_text(figure(model, "c_core_pf", path)), "pF", "model"],
        ["R_s, tt, sample 1", value_text(figure(model, "rs_ohm", path)), "ohm", "model"],
        ["AVDD power, full scale, tt", value_text(figure(power, "avdd_mw", power_path)), "mW", "power"],
        ["DVDD power of the level shifters, full scale, tt", value_text(figure(power, "dvdd_mw", power_path)), "mW", "power"],
        ["logic power, 50 MHz", value_text(logic_mw), "mW", "flow"],
        ["logic leakage, larger of the slow and fast corners", value_text(figure(logic, "logic_leakage_uw", logic_path)),
         "uW", "flow"],
        ["total with the logic", value_text(figure(power, "total_mw", power_path) + logic_mw), "mW", "power and flow"],
    ]
    for name, text in (("setup_slack_slow_ns", "setup slack, slow corner"), ("hold_slack_slow_ns", "hold slack, slow corner"),
                       ("setup_slack_fast_ns", "setup slack, fast corner"), ("hold_slack_fast_ns", "hold slack, fast corner")):
        others.append([text, value_text(figure(logic, name, logic_path)), "ns", "flow"])
    others.append(["logic cells", value_text(figure(logic, "cell_count", logic_path)), "cells", "flow"])
    others.append(["logic cell area", value_text(figure(logic, "cell_area_um2", logic_path)), "um2", "flow"])
    lines += ["Other figures", "^^^^^^^^^^^^^", ""] + table(["Figure", "Value", "Unit", "Bench"], others)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet")
    parser.add_argument("--run", required=True, help="folder of a whole signoff run")
    parser.add_argument("--config", default="signoff/jundac.toml")
    parser.add_argument("--limits", default="signoff/jundac.limits.toml")
    parser.add_argument("--root", default=".")
    parser.add_argument("--pad-run", default="build/signoff/pad_network", help="whole signoff run of the pad network")
    parser.add_argument("--clamp-run", default="build/signoff/esd_clamp", help="whole signoff run of the clamp")
    parser.add_argument("--split-run", help="signoff sim of the model bench that holds the worst dnl and inl samples; "
                        "with it, only the split at those samples is written")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        if arguments.split_run:
            text = render_worst_split(arguments.run, arguments.config, arguments.root, arguments.split_run)
        else:
            text = render(arguments.run, arguments.config, arguments.limits, arguments.root, arguments.pad_run,
                          arguments.clamp_run)
    except MeasurementError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
