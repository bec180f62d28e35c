#!/usr/bin/env python3
"""gm/ID tables of sg13_hv_nmos and sg13_hv_pmos from ngspice DC sweeps."""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

CORNERS = {"tt": ("mos_tt", 27.0), "ss": ("mos_ss", -40.0), "ff": ("mos_ff", 85.0)}
LENGTHS_UM = [0.5, 1.0, 2.0, 4.0]
WIDTH_UM = 10.0
VDS = 0.6
QUANTITIES = ["ids", "gm", "gds", "vth", "vdss", "cgg"]
COLUMNS = ["corner", "device", "l_um", "vgs", "id_a", "id_w_a_um", "gm_id", "gm_gds",
           "gm_s", "gds_s", "vth_v", "vdsat_v", "cgg_f"]


def deck(device, library, temperature, length_um):
    pdk = os.environ["PDK_ROOT"]
    models = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib"
    area = WIDTH_UM * 0.34
    perimeter = 2 * (WIDTH_UM + 0.34)
    # PMOS: source and bulk at 0, gate and drain negative; the sweep reads |vgs|
    sign = 1 if device == "nmos" else -1
    name = f"n.xm1.nsg13_hv_{device}"
    saves = " ".join(f"@{name}[{q}]" for q in QUANTITIES)
    return f"""gm/ID sweep {device} L={length_um}u
.lib {models} {library}
.temp {temperature}
vd d 0 {sign * VDS}
vg g 0 0
xm1 d g 0 0 sg13_hv_{device} w={WIDTH_UM}u l={length_um}u ng=1 as={area}p ad={area}p ps={perimeter}u pd={perimeter}u
.control
set num_threads=1
save {saves}
dc vg 0 {sign * 1.6} {sign * 0.01}
set wr_singlescale
set wr_vecnames
wrdata sweep.txt {saves}
.endc
.end
"""


def sweep(device, corner, length_um, workdir):
    library, temperature = CORNERS[corner]
    path = Path(workdir) / "sweep.sp"
    path.write_text(deck(device, library, temperature, length_um))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (Path(workdir) / ".spiceinit").write_text(init.read_text())
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=workdir, env=environment,
                            capture_output=True, text=True)
    output = Path(workdir) / "sweep.txt"
    if result.returncode != 0 or not output.is_file():
        sys.exit(f"ngspice failed for {device} {corner} L={length_um}u:\n{result.stdout[-2000:]}")
    lines = output.read_text().split("\n")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if not fields:
            continue
        values = [float(field) for field in fields]
        vgs, ids, gm, gds, vth, vdss, cgg = values[:7]
        ids, gm, gds, vth, vdss = abs(ids), abs(gm), abs(gds), abs(vth), abs(vdss)
        if ids < 1e-12:
            continue
        rows.append([corner, device, length_um, round(abs(vgs), 4), ids, ids / WIDTH_UM,
                     gm / ids, gm / gds, gm, gds, vth, vdss, abs(cgg)])
    if len(rows) < 50:
        sys.exit(f"too few points for {device} {corner} L={length_um}u")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/sizing", help="folder for the CSV tables")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for device in ("nmos", "pmos"):
        rows = []
        with tempfile.TemporaryDirectory() as workdir:
            for corner in CORNERS:
                for length_um in LENGTHS_UM:
                    rows.extend(sweep(device, corner, length_um, workdir))
        with open(out / f"gmid_{device}.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(COLUMNS)
            writer.writerows(rows)
        print(f"{out / f'gmid_{device}.csv'}: {len(rows)} points")


if __name__ == "__main__":
    main()
