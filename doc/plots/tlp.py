"""Writes doc/plots/tlp.png from the TLP runs of the pad network and the clamp (make plots)."""
import argparse
import sys

from measure.datasheet import TLP_CORNERS, tlp_points
from measure.errors import MeasurementError
from measure.figures import new_figure, save

BLOCKS = [("pad_network", "tlp_pad", "pad network, PAD - AVDD"), ("esd_clamp", "tlp_clamp", "clamp, AVDD - AVSS")]
STYLES = {"tt": "-", "ss": "--", "ff": ":"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tlp")
    parser.add_argument("--runs", default="build/signoff", help="folder that holds the blocks' signoff runs")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        figure, axes = new_figure(1, 2, sharey=True)
        for panel, (block, bench, title) in zip(axes, BLOCKS):
            curves = tlp_points(f"{arguments.runs}/{block}/spec/{bench}")
            for corner in TLP_CORNERS:
                amps = [point[0] for point in curves[corner]]
                volts = [point[1] for point in curves[corner]]
                panel.plot(volts, amps, STYLES[corner], marker="o", markersize=3, label=corner)
            panel.axhline(1.33, color="0.6", linewidth=0.8)
            panel.axhline(2.67, color="0.6", linewidth=0.8)
            panel.set_title(title)
            panel.set_xlabel("voltage, mean over 70 to 90 ns (V)")
            panel.grid(True, color="0.9")
            panel.legend(loc="lower right")
        axes[0].set_ylabel("pulse current (A)")
        save(figure, arguments.out, "Transmission line pulses, 100 ns, 2 ns edges",
             "extracted blocks with merged fingers; grey lines at the 2 kV and 4 kV HBM peak currents",
             "doc/plots/tlp.py")
    except MeasurementError as error:
        print(f"tlp: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
