import re
from pathlib import Path

from .discharge import peak
from .errors import MeasurementError
from .linearity import endpoint_linearity, order_by_code
from .raw import read_raw
from .settling import clock_edge, full_scale_settling
from .worst import worst

SAMPLE = re.compile(r"_sample_(\d+)$")


def run_folders(out, bench):
    base = Path(out) / "spec" / bench
    if not base.is_dir():
        raise MeasurementError(f"{base}: no runs of bench {bench}")
    folders = {folder.name: folder for folder in sorted(base.iterdir()) if folder.is_dir()}
    if not folders:
        raise MeasurementError(f"{base}: no run folders")
    return folders


def sample_of(name):
    found = SAMPLE.search(name)
    if not found:
        raise MeasurementError(f"run '{name}' is not a mismatch sample")
    return int(found[1])


def netlists(folder):
    path = Path(folder) / "cells.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None

    # signoff heads each cell with comment lines: "* NAME" or "* NAME, extracted by ..."
    kinds = {}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.lower().startswith(".subckt"):
            cell = line.split()[1]
            start = index
            while start > 0 and lines[start - 1].startswith("*"):
                start -= 1
            heads = lines[start:index]
            extracted = any(head.startswith(f"* {cell}, extracted") for head in heads)
            kinds[cell] = "extracted" if extracted else "schematic"
    if not kinds:
        raise MeasurementError(f"{path}: holds no cells")
    return kinds


def netlist_caption(folder):
    extracted = [cell.replace("_", " ") for cell, kind in netlists(folder).items() if kind == "extracted"]
    if not extracted:
        return "all blocks schematic"
    return f"extracted {', '.join(extracted)}, other blocks schematic"


def worst_linearity(folders):
    results = {}
    for name, folder in folders.items():
        plot = read_raw(Path(folder) / "linearity.raw")
        results[name] = endpoint_linearity(order_by_code(plot["code"], plot["ipad"]))
    _, name = worst([(name, result.worst_dnl()[0]) for name, result in results.items()], "abs")
    return name, results[name]


def settling_record(folder, edges):
    plot = read_raw(Path(folder) / "settling.raw")
    time, vpad, vclk = plot["time"], plot["vpad"], plot["vclk"]
    rise_edge = clock_edge(time, vclk, edges[0])
    fall_edge = clock_edge(time, vclk, edges[1])
    rise, fall, lsb = full_scale_settling(time, vpad, rise_edge, fall_edge)
    return {"time": time, "vpad": vpad, "edges": (rise_edge, fall_edge), "settle": (rise, fall), "lsb": lsb}


def worst_settling(folders, edges):
    records = {name: settling_record(folder, edges) for name, folder in folders.items()}
    _, name = worst([(name, max(record["settle"])) for name, record in records.items()], "max")
    return name, records[name]


def worst_tester(records):
    peaks = [(tester, peak(record["time"], record["avdd"])[0]) for tester, record in records.items()]
    _, tester = worst(peaks, "max")
    return tester
