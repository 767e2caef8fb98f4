"""Sweep sg13_hv_nmos and sg13_hv_pmos in ngspice and write gm/ID tables.

Each table row holds one bias point of a 10 um wide device: gate length, VGS,
VDS, drain current, gm, gds, gm/ID and ID/W.  The tables are build products,
made by `make sizing`.
"""
import argparse
import csv
import os
import subprocess
import sys
import tempfile

import numpy as np

MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
WIDTH_UM = 10.0
LENGTHS_UM = {"nmos": [0.45, 0.5, 1.0, 2.0, 4.0, 8.0], "pmos": [0.4, 0.5, 1.0, 2.0, 4.0, 4.7, 6.0, 8.0]}
CORNERS = {"tt": ("mos_tt", 27.0), "ss": ("mos_ss", -40.0), "ff": ("mos_ff", 85.0)}
VDS = (0.3, 0.6, 1.2, 1.8)
STEP = 0.01
DELTA_VDS = 0.05


def deck(device, corner, length_um, vds, data_file):
    lib, temp = CORNERS[corner]
    sign = 1 if device == "nmos" else -1
    return f"""gm/ID sweep
.lib {MODELS}/models/cornerMOShv.lib {lib}
.temp {temp}
vd d 0 {sign * vds}
vdd2 d2 0 {sign * (vds + DELTA_VDS)}
vg g 0 0
x1 d g 0 0 sg13_hv_{device} w={WIDTH_UM}u l={length_um}u
x2 d2 g 0 0 sg13_hv_{device} w={WIDTH_UM}u l={length_um}u
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vg 0 {sign * 3.6} {sign * STEP}
let vgs = abs(v(g))
let id1 = abs(i(vd))
let id2 = abs(i(vdd2))
wrdata {data_file} vgs id1 id2
.endc
.end
"""


def run_sweep(device, corner, length_um, vds, workdir):
    data_file = os.path.join(workdir, "sweep.dat")
    deck_file = os.path.join(workdir, "sweep.sp")
    with open(deck_file, "w") as handle:
        handle.write(deck(device, corner, length_um, vds, data_file))
    env = dict(os.environ, PDK="ihp-sg13g2")
    subprocess.run(["ngspice", "-b", deck_file], cwd=workdir, env=env, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    data = np.loadtxt(data_file, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 100:
        raise RuntimeError(f"sweep of {device} L={length_um} at {corner} gave no data")
    return data[:, 1], data[:, 2], data[:, 3]


def table(device, corner, workdir):
    rows = []
    for length_um in LENGTHS_UM[device]:
        for vds in VDS:
            vgs, current, current_up = run_sweep(device, corner, length_um, vds, workdir)
            gm = np.gradient(current, vgs)
            gds = (current_up - current) / DELTA_VDS
            for k in range(len(vgs)):
                if current[k] < 1e-12:
                    continue
                rows.append((length_um, vgs[k], vds, current[k], gm[k], gds[k],
                             gm[k] / current[k], current[k] / WIDTH_UM))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/sizing")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)

    # the kit's .spiceinit loads the PSP models
    with tempfile.TemporaryDirectory() as workdir:
        with open(os.path.join(MODELS, ".spiceinit")) as source, \
                open(os.path.join(workdir, ".spiceinit"), "w") as target:
            target.write(source.read())
        for device in ("nmos", "pmos"):
            for corner in CORNERS:
                path = os.path.join(args.out, f"gmid_hv_{device}_{corner}.csv")
                with open(path, "w", newline="") as handle:
                    writer = csv.writer(handle)
                    writer.writerow(["l_um", "vgs", "vds", "id", "gm", "gds", "gm_id", "id_w"])
                    writer.writerows(table(device, corner, workdir))
                print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
