"""Writes doc/plots/hbm.png from a run of the hbm bench (make plots)."""
import argparse
import re
import sys
from pathlib import Path

from measure.discharge import peak
from measure.errors import MeasurementError
from measure.figures import new_figure, save
from measure.raw import read_raw
from measure.runs import netlist_caption, run_folders, worst_tester

TESTERS = {"mid": "mid-window tester", "fast": "fast-edge tester"}
TRACES = (("avdd", "AVDD", "tab:red"), ("pad", "PAD", "tab:blue"), ("core", "CORE", "tab:green"))
FIRST_NS = 50


def conditions(name):
    found = re.fullmatch(r"(\w+?)_hbm_kv_([\d.]+)_temp_(-?[\d.]+)", name)
    if not found:
        raise MeasurementError(f"run '{name}' does not name its corner, hbm_kv and temp")
    corner, kv, temp = found.groups()
    return f"{corner} corner, {float(kv):g} kV, {float(temp):g} C"


def read_testers(folder):
    records = {}
    for tester in TESTERS:
        plot = read_raw(Path(folder) / f"hbm_{tester}.raw")
        records[tester] = {name: plot[name] for name in ("time", "avdd", "pad", "core")}
    return records


def draw(record, title, caption, path):
    figure, (first, whole) = new_figure(1, 2)
    time = record["time"]
    early = time <= FIRST_NS * 1e-9

    for name, label, color in TRACES:
        first.plot(time[early] * 1e9, record[name][early], color=color, label=label)
        whole.plot(time * 1e6, record[name], color=color, label=label)

    top, moment = peak(time, record["avdd"])
    first.plot(moment * 1e9, top, "o", color="tab:red", markersize=3)
    first.annotate(f"AVDD {top:.2f} V at {moment * 1e9:.1f} ns", (moment * 1e9, top), xytext=(8, -12),
                   textcoords="offset points", fontsize=7)

    first.set_xlim(0, FIRST_NS)
    first.set_xlabel("time (ns)")
    whole.set_xlim(0, time[-1] * 1e6)
    whole.set_xlabel("time (us)")
    first.set_ylabel("voltage to AVSS (V)")
    for axes in (first, whole):
        axes.grid(True, linewidth=0.3)
        axes.legend(loc="upper right")
    return save(figure, path, title, caption, "doc/plots/hbm.py")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hbm")
    parser.add_argument("--runs", required=True, help="--out folder of signoff sim")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    try:
        folders = run_folders(arguments.runs, "hbm")
        if len(folders) != 1:
            raise MeasurementError(f"{len(folders)} hbm runs ({', '.join(folders)}), expected one")
        (name, folder), = folders.items()
        records = read_testers(folder)
        tester = worst_tester(records)
        title = f"HBM discharge, hbm bench, {conditions(name)}, {TESTERS[tester]}"
        draw(records[tester], title, netlist_caption(folder) + ", no mismatch", arguments.out)
    except MeasurementError as error:
        print(f"hbm: {error}", file=sys.stderr)
        return 1

    print(f"hbm: {name}, {tester} tester, AVDD peak {peak(records[tester]['time'], records[tester]['avdd'])[0]:.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
