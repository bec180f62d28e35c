"""Run tisra_seq through the stock ORFS flow (ihp-sg13g2) and print its slack and violations."""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from meas import flow as flow_reports

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "tisra_seq"

# the whole flow took about two minutes of one core here; a run past this has hung
TIMEOUT_S = 30 * 60


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        print("flow.run: FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder", file=sys.stderr)
        return 1

    # every run starts clean, so no stage is taken from an older run
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # A make above us (make flow) must not hand its flags and variables to the flow's own make.
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "NUM_CORES=1"]
    log = WORK / "flow.log"
    start = time.monotonic()

    # through routing and the final reports, then the kit's KLayout DRC deck on the GDS
    with open(log, "w") as out:
        for target in ("finish", "drc"):
            try:
                status = subprocess.run(make + [target], stdout=out, stderr=subprocess.STDOUT,
                                        env=env, timeout=TIMEOUT_S).returncode
            except subprocess.TimeoutExpired:
                print(f"flow.run: make {target} ran past {TIMEOUT_S} s (log {log})", file=sys.stderr)
                return 1
            if status != 0:
                break
    print(f"flow run time: {time.monotonic() - start:.0f} s (log {log.relative_to(ROOT)})")
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        print(f"flow.run: make {target} failed with exit status {status}", file=sys.stderr)
        return 1

    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    try:
        result = flow_reports.figures(reports, logs)
    except flow_reports.ReportError as error:
        print(f"flow.run: {error}", file=sys.stderr)
        return 1
    print(flow_reports.report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
