"""Derive the first-cut device sizes of jundac from the gm/ID tables.

Prints one line a device with its size and the table figure behind it.  The
cells carry the same sizes, rounded to the layout grid.
"""
import argparse
import os
import sys

import numpy as np

UNIT_CURRENT = 1e-3 / 255
BIAS_UNITS = 2
MIN_UNIT_AREA_UM2 = 22.0
UNIT_GM_ID = 4.5
UNIT_LENGTH_UM = 4.7
CASCODE_GM_ID = 10.0
CASCODE_LENGTH_UM = 0.5
SOURCE_MARGIN_V = 0.1
SHIFTER_PULL_DOWN = (8.0, 0.45)
SHIFTER_PULL_UP = (0.5, 1.0)
DVDD_MIN = 1.08
AVDD_MAX = 3.6
IREF = 8 * UNIT_CURRENT
DETECTOR_PULL_UP = (0.3, 100.0)
GATE_NODE_SS = 1.79
SWITCH_DROP = 0.3


def load(folder, device, corner):
    path = os.path.join(folder, f"gmid_hv_{device}_{corner}.csv")
    if not os.path.exists(path):
        raise FileNotFoundError(f"{path}: run `make sizing` first")
    return np.genfromtxt(path, delimiter=",", names=True)


def curve(data, length_um, vds):
    lengths = np.unique(data["l_um"])
    nearest = lengths[np.argmin(abs(lengths - length_um))]
    rows = data[(data["l_um"] == nearest) & (data["vds"] == vds) & (data["vgs"] > 0.2)]
    if len(rows) < 10:
        raise ValueError(f"no table rows at L={length_um} um, VDS={vds} V")
    return nearest, rows


def at_gm_id(data, length_um, gm_id, vds=0.6):
    """Bias point of the strong-inversion side of the curve at the given gm/ID."""
    nearest, rows = curve(data, length_um, vds)
    rows = rows[rows["vgs"] > rows["vgs"][np.argmax(rows["gm_id"])]]
    k = np.argmin(abs(rows["gm_id"] - gm_id))
    return nearest, rows[k]


def at_vgs(data, length_um, vgs, vds=0.6):
    nearest, rows = curve(data, length_um, vds)
    k = np.argmin(abs(rows["vgs"] - vgs))
    return nearest, rows[k]


def size(folder):
    pmos_ss = load(folder, "pmos", "ss")
    pmos_tt = load(folder, "pmos", "tt")
    nmos_tt = load(folder, "nmos", "tt")
    lines = []

    # unit source: matching sets gm/ID and area at ss, -40 C
    length, point = at_gm_id(pmos_ss, UNIT_LENGTH_UM, UNIT_GM_ID)
    unit_w = max(UNIT_CURRENT / point["id_w"], MIN_UNIT_AREA_UM2 / length)
    lines.append(("unit source", unit_w, length,
                  f"gm/ID {UNIT_GM_ID} at ss -40 C gives {point['id_w'] * 1e6:.3f} uA/um, "
                  f"VSG {point['vgs']:.2f} V, W*L {unit_w * length:.1f} um2"))
    vdsat_ss = 2 / UNIT_GM_ID

    # cascode: moderate inversion, short, per unit
    cas_length, cas = at_gm_id(pmos_tt, CASCODE_LENGTH_UM, CASCODE_GM_ID)
    cas_w = UNIT_CURRENT / cas["id_w"]
    gain = cas["gm_id"] / (cas["gds"] / cas["id"])
    lines.append(("cascode per unit", cas_w, cas_length,
                  f"gm/ID {CASCODE_GM_ID} at tt, VSG {cas['vgs']:.2f} V, intrinsic gain {gain:.0f}"))

    # cascode bias diode: VSG = cascode VSG + source VDSsat + margin
    target = cas["vgs"] + vdsat_ss + SOURCE_MARGIN_V
    bias_current = BIAS_UNITS * UNIT_CURRENT
    diode_length, diode = at_vgs(pmos_tt, 4.0, target)
    diode_w = bias_current / diode["id_w"]
    lines.append(("VBC diode", diode_w, diode_length,
                  f"VSG {target:.2f} V at {bias_current * 1e6:.2f} uA, gm/ID {diode['gm_id']:.1f}"))

    # nmos return mirror
    ret_length, ret = at_gm_id(nmos_tt, 2.0, 10.0)
    lines.append(("NMOS return", bias_current / ret["id_w"], ret_length,
                  f"gm/ID 10 at tt, VGS {ret['vgs']:.2f} V"))

    # shifter pull-down against the latch pull-up at its hardest crossing
    nmos_ss = load(folder, "nmos", "ss")
    _, pull_down = at_vgs(nmos_ss, SHIFTER_PULL_DOWN[1], DVDD_MIN, vds=AVDD_MAX / 2)
    _, pull_up = at_vgs(pmos_ss, SHIFTER_PULL_UP[1], AVDD_MAX, vds=AVDD_MAX / 2)
    margin = (pull_down["id_w"] * SHIFTER_PULL_DOWN[0]) / (pull_up["id_w"] * SHIFTER_PULL_UP[0])
    lines.append(("shifter pull-down", SHIFTER_PULL_DOWN[0], SHIFTER_PULL_DOWN[1],
                  f"{margin:.1f}x the {SHIFTER_PULL_UP[0]}/{SHIFTER_PULL_UP[1]} um pull-up at ss -40 C, "
                  f"VGS {DVDD_MIN} V against VSG {AVDD_MAX} V"))

    # DVDD-absent detector: long-channel current scaled from the longest table
    pmos_ff = load(folder, "pmos", "ff")
    table_length, pull = at_vgs(pmos_ff, DETECTOR_PULL_UP[1], AVDD_MAX, vds=1.8)
    current = pull["id_w"] * DETECTOR_PULL_UP[0] * table_length / DETECTOR_PULL_UP[1]
    lines.append(("detector pull-up", DETECTOR_PULL_UP[0], DETECTOR_PULL_UP[1],
                  f"{current * 1e6:.2f} uA at VSG {AVDD_MAX} V, ff 85 C, scaled from L = {table_length:g} um"))

    # IREF switch, well on its source: the pin's current at a small drop
    switch_length, switch = at_vgs(pmos_ss, 0.45, GATE_NODE_SS, vds=SWITCH_DROP)
    lines.append(("IREF switch", IREF / switch["id_w"], switch_length,
                  f"{IREF * 1e6:.2f} uA at VSD {SWITCH_DROP} V, VSG {GATE_NODE_SS} V (the gate node at ss -40 C, "
                  f"3.0 V); drawn 4 um for a quarter of that drop"))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--tables", default="build/sizing")
    args = parser.parse_args(argv)
    for name, width, length, reason in size(args.tables):
        print(f"{name:18s} W = {width:7.2f} um  L = {length:5.2f} um  {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
