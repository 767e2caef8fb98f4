"""Writes doc/plots/powerdown.png from a run of the powerdown bench (make plots)."""
import argparse
import sys
from pathlib import Path

import numpy

from measure.errors import MeasurementError
from measure.figures import new_figure, save
from measure.raw import read_raw
from measure.runs import netlist_caption
from measure.waveform import check_time, window_mean

LSB = 1e-3 / 255
ERROR_LSB = 4
SPANS_US = {"entry": (-0.2, 1.0), "wake-up": (-0.2, 3.5)}


def record(folder):
    plot = read_raw(folder / "powerdown.raw")
    columns = {name: plot[name].real for name in ("time", "ipad", "ven")}
    columns["time"] = check_time(columns["time"])
    return columns


def draw(columns, fall, rise, title, caption, path):
    time, ipad = columns["time"], columns["ipad"]
    full = window_mean(time, ipad, fall - 0.5e-6, fall)
    awake = window_mean(time, ipad, time[-1] - 1e-6, time[-1])
    figure, axes = new_figure(2, 2)

    for column, (name, edge, final) in enumerate((("entry", fall, 0.0), ("wake-up", rise, awake))):
        start, stop = SPANS_US[name]
        shown = (time >= edge + start * 1e-6) & (time <= edge + stop * 1e-6)
        moments = (time[shown] - edge) * 1e6
        level, error = axes[0][column], axes[1][column]
        level.plot(moments, ipad[shown] * 1e3, color="tab:blue")
        level.axhline(full * 1e3, color="0.5", linewidth=0.6)
        level.set_title(f"{name}, EN {'falling' if name == 'entry' else 'rising'} at 0 us")
        error.plot(moments, numpy.clip((ipad[shown] - final) / LSB, -ERROR_LSB, ERROR_LSB), color="tab:blue")
        error.axhspan(-0.5, 0.5, color="tab:green", alpha=0.2, linewidth=0)
        error.set_ylim(-ERROR_LSB, ERROR_LSB)
        error.set_xlabel("time from the EN edge (us)")
        for panel in (level, error):
            panel.grid(True, linewidth=0.3)
            panel.set_xlim(start, stop)

    axes[0][0].set_ylabel("PAD current (mA)")
    axes[1][0].set_ylabel("PAD from final (LSB)")
    return save(figure, path, title, caption, "doc/plots/powerdown.py")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="powerdown")
    parser.add_argument("--run", required=True, help="run folder of the powerdown bench with dvdd_off = 0")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--fall-us", type=float, default=5.0)
    parser.add_argument("--rise-us", type=float, default=22.0)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    folder = Path(arguments.run)
    try:
        columns = record(folder)
        title = f"EN falling and rising at code 255, powerdown bench, {arguments.corner} corner"
        draw(columns, arguments.fall_us * 1e-6, arguments.rise_us * 1e-6, title,
             netlist_caption(folder) + ", no mismatch", arguments.out)
    except MeasurementError as error:
        print(f"powerdown: {error}", file=sys.stderr)
        return 1
    print(f"powerdown: {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
