# gm/ID tables of the 5 V devices

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}
LENGTHS_UM = (0.5, 0.6, 1.0)
CORNERS = (("tt", 27), ("ss", -40), ("ss", 105))
WIDTH_UM = 10.0
VGS_STEP = 0.025
VGS_MAX = 5.0


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("gmid: PDK_ROOT is not set")
    path = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise SystemExit(f"gmid: no model library at {path}")
    return path


def deck(device, length, process, temp, vds, out):
    model = DEVICES[device]
    sign = 1 if device == "nfet" else -1
    probe = f"@m.xdut.m{model}"
    return f"""* gm/ID sweep {device} L={length} {process} {temp}C
.lib {library()} {process}
.temp {temp}
vgs g 0 0
vds d 0 {sign * vds}
xdut d g 0 0 {model} w={WIDTH_UM} l={length} nf=1 ad={WIDTH_UM * 0.29} as={WIDTH_UM * 0.29} pd={2 * WIDTH_UM + 0.58} ps={2 * WIDTH_UM + 0.58}
.control
save {probe}[id] {probe}[gm] {probe}[gds] {probe}[cgg]
dc vgs 0 {sign * VGS_MAX} {sign * VGS_STEP}
set wr_singlescale
set wr_vecnames
wrdata {out} {probe}[id] {probe}[gm] {probe}[gds] {probe}[cgg]
.endc
.end
"""


def sweep(device, length, process, temp, vds, folder):
    stem = f"{device}_L{length:g}_{process}_{temp:+d}C".replace("+", "p").replace("-", "m")
    raw = folder / f"{stem}.dat"
    text = deck(device, length, process, temp, vds, raw.name)
    (folder / f"{stem}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or not raw.is_file():
        sys.stderr.write(done.stdout[-2000:] + done.stderr[-2000:])
        raise SystemExit(f"gmid: ngspice failed on {stem}")
    rows = np.loadtxt(raw, skiprows=1)
    vgs = np.abs(rows[:, 0])
    current, gm, gds, cgg = (np.abs(rows[:, column]) for column in (1, 2, 3, 4))
    if rows.shape[0] < 10 or not np.all(np.isfinite(rows)):
        raise SystemExit(f"gmid: {stem} gave an unusable sweep")

    # Skip the sub-nA points where gm/ID is only noise
    live = current > 1e-10
    table = np.column_stack([
        vgs[live],
        current[live] / WIDTH_UM,
        gm[live] / current[live],
        gds[live] / current[live],
        gm[live] / (2 * np.pi * cgg[live]),
    ])
    target = folder / f"{stem}.csv"
    np.savetxt(target, table, delimiter=",", fmt="%.6g",
               header=f"{DEVICES[device]} W={WIDTH_UM}um L={length}um {process} {temp}C |VDS|={vds}V\n"
                      "vgs_v,id_per_w_a_per_um,gm_id_per_v,gds_id_per_v,ft_hz")
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of the 5 V devices")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--vds", type=float, default=1.35, help="|VDS|, the core trip point at 2.7 V")
    args = parser.parse_args(argv)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)

    # Write the start-up file, because the kit needs HSPICE compatibility
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    for device in DEVICES:
        for length in LENGTHS_UM:
            for process, temp in CORNERS:
                target = sweep(device, length, process, temp, args.vds, folder)
                print(f"gmid: wrote {target}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
