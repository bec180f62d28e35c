"""One count window on the model: from reset, the given test mode or external input, 128 counted clocks.

    python3 -m model.window --tm 1                  # both inputs at vcm
    python3 -m model.window --tm 0 --u 0.25         # external input, u = (vinp - vinn)/VDD
    python3 -m model.window --tm 2 --parameters build/.../model_parameters.json

Prints 'ones = N', the count that the sequencer would report.
"""

import argparse
import json
import sys
import tempfile
from pathlib import Path

from model import sim

# count bench windows: test mode and external input
WINDOWS = {0: (1, 0.0), 1: (2, 0.0), 2: (3, 0.0), 3: (0, 0.25)}


def ones(tm, u, parameters, folder):
    if tm not in (0, 1, 2, 3):
        raise sim.ModelError(f"test mode {tm}")
    if not -1.0 <= u <= 1.0:
        raise sim.ModelError(f"input u = {u} outside full scale")
    vvp = sim.compile_bench("window", parameters, folder)
    text = sim.run(vvp, [f"+tm={tm}", f"+u={u!r}"])
    return int(sim.read_figure(text, "ones"))


def read_parameters(path):
    if path is None:
        return {}
    parameters = json.loads(Path(path).read_text())
    if not isinstance(parameters, dict):
        raise sim.ModelError(f"{path}: not a table of parameters")
    return parameters


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--tm", type=int, help="test mode 0 to 3")
    parser.add_argument("--window", type=int, choices=sorted(WINDOWS), help="count bench window instead of --tm/--u")
    parser.add_argument("--u", type=float, default=0.0)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--parameters", help="JSON written by the model bench (model_parameters.json)")
    arguments = parser.parse_args(argv)
    if arguments.window is not None:
        tm, u = WINDOWS[arguments.window]
    elif arguments.tm is not None:
        tm, u = arguments.tm, arguments.u
    else:
        parser.error("give --tm or --window")
    parameters = read_parameters(arguments.parameters)
    if arguments.vdd is not None:
        parameters["VDD"] = arguments.vdd
    with tempfile.TemporaryDirectory() as folder:
        print(f"ones = {ones(tm, u, parameters, folder)}")


if __name__ == "__main__":
    try:
        main()
    except (sim.ModelError, OSError, ValueError) as error:
        print(f"model window: {error}", file=sys.stderr)
        sys.exit(1)
