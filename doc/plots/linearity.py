"""Writes doc/plots/linearity.png from a run of the linearity bench (make plots)."""
import argparse
import sys

import numpy

from measure.errors import MeasurementError
from measure.figures import new_figure, save
from measure.runs import netlist_caption, run_folders, sample_of, worst_linearity


def pick(folders, corner, sample):
    folders = {name: folder for name, folder in folders.items() if name.startswith(f"{corner}_sample_")}
    if not folders:
        raise MeasurementError(f"no mismatch samples at corner {corner}")
    if sample is not None:
        folders = {name: folder for name, folder in folders.items() if sample_of(name) == sample}
        if not folders:
            raise MeasurementError(f"no run of sample {sample} at corner {corner}")
    return folders


def draw(result, title, caption, path):
    figure, (dnl_axes, inl_axes) = new_figure(2, 1, sharex=True)
    codes = numpy.arange(result.dnl.size)

    dnl_axes.plot(codes, result.dnl, color="tab:blue")
    dnl_code = result.worst_dnl()[1]
    dnl_axes.plot(codes[dnl_code], result.dnl[dnl_code], "o", color="tab:red", markersize=3,
                  label=f"{result.dnl[dnl_code]:+.3f} LSB at code {dnl_code}")
    dnl_axes.set_ylabel("DNL (LSB)")

    inl_axes.plot(codes, result.inl, color="tab:green")
    inl_code = result.worst_inl()[1]
    inl_axes.plot(codes[inl_code], result.inl[inl_code], "o", color="tab:red", markersize=3,
                  label=f"{result.inl[inl_code]:+.3f} LSB at code {inl_code}")
    inl_axes.set_ylabel("endpoint INL (LSB)")
    inl_axes.set_xlabel("code")
    inl_axes.set_xlim(0, 255)
    inl_axes.set_xticks([*range(0, 256, 32), 255])

    for axes in (dnl_axes, inl_axes):
        axes.axhline(0, color="0.6", linewidth=0.5)
        axes.grid(True, linewidth=0.3)
        axes.legend(loc="upper right")
    return save(figure, path, title, caption, "doc/plots/linearity.py")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="linearity")
    parser.add_argument("--runs", required=True, help="--out folder of signoff sim")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--sample", type=int, help="mismatch sample; the worst |DNL| of the run without it")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    try:
        folders = pick(run_folders(arguments.runs, "linearity"), arguments.corner, arguments.sample)
        name, result = worst_linearity(folders)
        choice = "" if arguments.sample is not None else f", worst |DNL| of {len(folders)} samples"
        title = f"INL and DNL, linearity bench, {arguments.corner} corner, mismatch sample {sample_of(name)}{choice}"
        draw(result, title, netlist_caption(folders[name]), arguments.out)
    except MeasurementError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    dnl, dnl_code = result.worst_dnl()
    inl, inl_code = result.worst_inl()
    print(f"linearity: {name}, DNL {dnl:+.4f} LSB at code {dnl_code}, INL {inl:+.4f} LSB at code {inl_code}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
