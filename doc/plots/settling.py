"""Writes doc/plots/settling.png from a run of the settling bench (make plots)."""
import argparse
import sys

import numpy

from measure.errors import MeasurementError
from measure.figures import new_figure, save
from measure.posts.common import number_list
from measure.runs import netlist_caption, run_folders, worst_settling
from measure.settling import settled_level

WINDOW_NS = 250
ERROR_LSB = 4


def draw(record, title, caption, path):
    figure, axes = new_figure(2, 2, sharex=True)
    time, vpad, lsb = record["time"], record["vpad"], record["lsb"]
    edges = sorted(record["edges"])
    stops = [edges[1], time[-1]]

    for column, (step, edge, settle) in enumerate(zip(("rising", "falling"), record["edges"], record["settle"])):
        stop = stops[edges.index(edge)]
        final = settled_level(time, vpad, edge, stop)
        shown = (time >= edge - 20e-9) & (time <= min(stop, edge + WINDOW_NS * 1e-9))
        moments = (time[shown] - edge) * 1e9
        level, error = axes[0][column], axes[1][column]

        level.plot(moments, vpad[shown], color="tab:blue")
        level.set_title(f"{step} step, {settle * 1e9:.1f} ns to 0.5 LSB")
        error.plot(moments, numpy.clip((vpad[shown] - final) / lsb, -ERROR_LSB, ERROR_LSB), color="tab:blue")
        error.axhspan(-0.5, 0.5, color="tab:green", alpha=0.2, linewidth=0)
        error.set_ylim(-ERROR_LSB, ERROR_LSB)
        error.set_xlabel("time from the clock edge (ns)")
        for panel in (level, error):
            panel.axvline(settle * 1e9, color="tab:red", linewidth=0.8)
            panel.grid(True, linewidth=0.3)
        error.set_xlim(-20, WINDOW_NS)

    axes[0][0].set_ylabel("PAD (V)")
    axes[1][0].set_ylabel("PAD from final (LSB)")
    return save(figure, path, title, caption, "doc/plots/settling.py")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="settling")
    parser.add_argument("--runs", required=True, help="--out folder of signoff sim")
    parser.add_argument("--edges-ns", required=True, help="nominal clock edges of the rising and the falling step")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    try:
        edges = number_list(arguments.edges_ns)
        if len(edges) != 2:
            raise MeasurementError(f"--edges-ns needs two times (rising, falling), got '{arguments.edges_ns}'")
        folders = run_folders(arguments.runs, "settling")
        corner, record = worst_settling(folders, [edge * 1e-9 for edge in edges])
        choice = f", slowest of {', '.join(folders)}" if len(folders) > 1 else ""
        title = f"Full-scale step into 1 kohm and 10 pF, settling bench, {corner} corner{choice}"
        draw(record, title, netlist_caption(folders[corner]) + ", no mismatch", arguments.out)
    except MeasurementError as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1

    rise, fall = record["settle"]
    print(f"settling: {corner}, rising {rise * 1e9:.2f} ns, falling {fall * 1e9:.2f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
