#!/usr/bin/env python3
"""Sequencer benches in Icarus: builds and runs the reset test and the bench around the model."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD_SECONDS = 120
RUN_SECONDS = 300


class BenchError(Exception):
    pass


@dataclass
class Bench:
    name: str
    top: str
    sources: list
    figure: str
    end: str
    counts_misses: bool   # the figure must equal the number of FAIL lines


BENCHES = [
    Bench("reset", "tisra_seq_reset_tb", ["rtl/tb/tisra_seq_reset_tb.sv", "rtl/tisra_seq.sv"],
          "x_after_reset", "end of reset test", False),
    Bench("bench", "tisra_seq_tb", ["rtl/tb/tisra_seq_tb.sv", "rtl/tisra_seq.sv", "model/tisra_model.sv"],
          "failures", "end of sequencer bench", True),
]


def parse(text, bench):
    """The figure that a bench printed at its end, and its FAIL lines.

    The figure must be printed once, as a whole number, followed by the bench's end line and
    nothing else; a bench that stopped early or printed an error has no figure.
    """
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    errors = [line for line in lines if line.startswith(("ERROR", "FATAL"))]
    if errors:
        raise BenchError(f"{bench.name}: {errors[0]}")
    figure_lines = [index for index, line in enumerate(lines) if line.split("=")[0].strip() == bench.figure]
    if len(figure_lines) != 1:
        raise BenchError(f"{bench.name}: {len(figure_lines)} lines give {bench.figure}, expected one")
    index = figure_lines[0]
    match = re.fullmatch(rf"{bench.figure} = (\d+)", lines[index])
    if not match:
        raise BenchError(f"{bench.name}: unreadable figure line '{lines[index]}'")
    if lines[index + 1:] != [bench.end]:
        raise BenchError(f"{bench.name}: the bench did not reach its end line '{bench.end}' after its figure")
    value = int(match.group(1))
    misses = [line for line in lines if line.startswith("FAIL ")]
    if bench.counts_misses and len(misses) != value:
        raise BenchError(f"{bench.name}: {bench.figure} {value} against {len(misses)} FAIL lines")
    return value, misses


def run_bench(bench, out):
    for source in bench.sources:
        if not (ROOT / source).is_file():
            raise BenchError(f"{bench.name}: {source} is missing")
    vvp = out / f"{bench.name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", bench.top, "-o", str(vvp), *bench.sources],
                           cwd=ROOT, capture_output=True, text=True, timeout=BUILD_SECONDS)
    (out / f"{bench.name}.build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"{bench.name}: iverilog exited {build.returncode}: {build.stderr.strip()[:2000]}")
    try:
        run = subprocess.run(["vvp", "-n", str(vvp)], cwd=out, capture_output=True, text=True,
                             timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{bench.name}: vvp ran out of its {RUN_SECONDS} s") from None
    (out / f"{bench.name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{bench.name}: vvp exited {run.returncode}: {run.stdout.strip()[-2000:]}")
    return parse(run.stdout, bench)


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl" / "tb")
    out.mkdir(parents=True, exist_ok=True)
    status = 0
    for bench in BENCHES:
        try:
            value, misses = run_bench(bench, out)
        except (BenchError, OSError, subprocess.SubprocessError) as error:
            print(f"error: {error}", file=sys.stderr)
            status = 1
            continue
        for miss in misses:
            print(miss)
        print(f"{bench.figure} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
