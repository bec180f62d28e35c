#!/usr/bin/env python3
"""Run a block deck at one corner with plain ngspice, outside signoff."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# MOS, resistor and capacitor corners, VDD, vddd, temperature
CORNERS = {
    "tt": ("tt", "typ", "typ", 3.3, 1.2, 27),
    "slow": ("ss", "wcs", "wcs", 3.0, 1.08, -40),
    "fast": ("ff", "bcs", "bcs", 3.6, 1.32, 85),
    # crossings run once outside CI
    "sf_cold": ("sf", "typ", "typ", 3.6, 1.08, -40),
    "fs_cold": ("fs", "typ", "typ", 3.6, 1.08, -40),
    "ss_hot": ("ss", "wcs", "wcs", 3.0, 1.08, 85),
    "ff_hot_low": ("ff", "bcs", "bcs", 3.0, 1.32, 85),
    "ff_cold_high": ("ff", "bcs", "bcs", 3.6, 1.32, -40),
    "ss_bcs": ("ss", "bcs", "bcs", 3.0, 1.08, -40),
    "ff_wcs": ("ff", "wcs", "wcs", 3.6, 1.32, 85),
}


def header(corner):
    mos, res, cap, vdd, vddd, temp = CORNERS[corner]
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    return (
        f".lib {models}/cornerMOShv.lib mos_{mos}\n"
        f".lib {models}/cornerRES.lib res_{res}\n"
        f".lib {models}/cornerCAP.lib cap_{cap}\n"
        f".param vdd={vdd} vddd={vddd}\n"
        f".temp {temp}\n"
    )


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--out", default=None)
    args = parser.parse_args()

    deck = Path(args.deck).resolve()
    lines = deck.read_text().splitlines()
    cells, posts = [], []
    for line in lines:
        match = re.match(r"\*\s*cells:\s*(.*)", line)
        if match:
            cells = match.group(1).split()
        match = re.match(r"\*\s*post:\s*(.*)", line)
        if match:
            posts.append(match.group(1).split())
    includes = "".join(f".include {ROOT}/spice/{cell}.spice\n" for cell in cells)
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))

    run = Path(args.out or ROOT / "build/blocks" / f"{deck.stem}_{args.corner}")
    run.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(pdk, run / ".spiceinit")
    (run / "deck.sp").write_text(lines[0] + "\n" + header(args.corner) + includes + body + "\n")

    env = dict(os.environ, PDK="ihp-sg13g2", ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, env=env,
                            capture_output=True, text=True)
    (run / "run.log").write_text(result.stdout + result.stderr)
    figures = [line for line in result.stdout.splitlines()
               if re.match(r"^\w+ = \S+$", line.strip())]
    print("\n".join(figures))
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"error|failed|aborted", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        print(f"{run}/run.log: " + "; ".join(errors[:5]), file=sys.stderr)
        return 1
    # '* post: COMMAND' lines run in the run folder after the deck, with the project on the path
    for post in posts:
        done = subprocess.run(post, cwd=run, env=dict(env, PYTHONPATH=str(ROOT)),
                              capture_output=True, text=True)
        with (run / "post.log").open("a") as log:
            log.write(done.stdout + done.stderr)
        print(done.stdout, end="")
        if done.returncode != 0:
            print(f"{run}/post.log: {' '.join(post)} exited {done.returncode}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
