"""Datasheet plots from a finished sign-off run: the model's spectrum and SNDR sweep, and the count windows.

    python3 -m docs.plots                                    # build/signoff/tisra_sigma/spec
    python3 -m docs.plots --model RUN_FOLDER --count FOLDER  # a model run and a folder of count runs

The model is run again in Icarus with the parameters that the model run wrote (the model and its seed
are deterministic), and its -6 dBFS SNDR and peak SNR must equal what that run printed.
"""

import argparse
import json
import math
import re
import sys
import tempfile
from pathlib import Path

import numpy

from meas import sndr, wrdata
from meas.count import WINDOW, first_counted, last_run, y_delays
from meas.wave import value_at
from model import run as model_run
from model import sim

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "build" / "signoff" / "tisra_sigma" / "spec"
OUT = ROOT / "docs"

SPECTRUM_DBFS = -6.0
SWEEP_DBFS = sorted(set(model_run.LEVELS_DBFS) | {-100, -90, -80, -70, -50, -30, -15, -1})
# the figures are printed to 0.01 dB
PRINTED_TOLERANCE_DB = 0.006

CORNERS = ("tt", "slow", "fast")
WINDOW_INPUTS = {0: 0.0, 1: 0.5, 2: -0.5, 3: 0.25}
WINDOW_LABELS = {0: "0", 1: "+1/2", 2: "-1/2", 3: "+1/4"}
COUNT_LIMITS = {"tt": 2, "slow": 3, "fast": 3}
SNDR_LIMIT_DB = 76.0
SNR_PEAK_LIMIT_DB = 80.0


class PlotError(RuntimeError):
    pass


# ---- model ----

def read_parameters(folder):
    """The parameters that a model run wrote, checked to be numbers."""
    path = Path(folder) / "model_parameters.json"
    if not path.is_file():
        raise PlotError(f"{path}: no such file (the model run did not finish)")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: {error}") from None
    if not isinstance(parameters, dict) or "VDD" not in parameters:
        raise PlotError(f"{path}: no table of parameters with VDD")
    for name, value in parameters.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PlotError(f"{path}: {name} is {value!r}, not a number")
    if not 2.5 <= parameters["VDD"] <= 4.0:
        raise PlotError(f"{path}: VDD = {parameters['VDD']} is outside any corner")
    return parameters


def read_printed(folder, name):
    """A 'name = value' figure that the model run printed to its command.log."""
    path = Path(folder) / "command.log"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", path.read_text(errors="replace"), re.MULTILINE)
    if len(values) != 1:
        raise PlotError(f"{path}: {len(values)} lines give {name}, expected one")
    try:
        return float(values[0])
    except ValueError:
        raise PlotError(f"{path}: {name} = {values[0]!r} is not a number") from None


def model_bits(vvp, folder, dbfs):
    """Decisions of the model bench with the sine at dbfs, as model.run takes them."""
    path = Path(folder) / "bits.txt"
    sim.run(vvp, [f"+clocks={model_run.CLOCKS}", f"+skip={model_run.SETTLING_CLOCKS}",
                  f"+cycles={model_run.CYCLES}", f"+dbfs={dbfs}", f"+out={path}"])
    bits = sndr.read_bits(path)
    if len(bits) != model_run.CLOCKS:
        raise PlotError(f"{path}: {len(bits)} decisions, expected {model_run.CLOCKS}")
    return bits


def band_figures(bits):
    band = sndr.bins_of(len(bits), model_run.CLOCK_HZ, model_run.BAND_HZ)
    return sndr.band_figures(sndr.levels(bits), model_run.CYCLES, band)


def spectrum_dbfs(samples, clock_hz=model_run.CLOCK_HZ):
    """Frequencies and power a bin in dBFS (Hann), where a full-scale coherent sine peaks at 0 dBFS."""
    samples = numpy.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < sndr.MIN_CLOCKS:
        raise wrdata.DataError(f"{samples.size} samples, need at least {sndr.MIN_CLOCKS}")
    power = sndr.power_spectrum(samples)
    full_scale = (numpy.sum(numpy.hanning(len(samples) + 1)[:-1]) / 2.0) ** 2
    frequency = numpy.arange(len(power)) * clock_hz / len(samples)
    level = 10.0 * numpy.log10(numpy.maximum(power / full_scale, 1e-30))
    return frequency[1:], level[1:]


def sweep(vvp, folder, levels):
    """SNDR and SNR at each input level, {dbfs: figures}."""
    return {level: band_figures(model_bits(vvp, folder, level)) for level in levels}


def check_against_run(figures, printed_sndr, printed_snr_peak):
    """The rerun must give the run's own -6 dBFS SNDR and, over its levels, its peak SNR."""
    sndr_db = figures[-6]["sndr_db"]
    snr_peak = max(figures[level]["snr_db"] for level in model_run.LEVELS_DBFS)
    if abs(sndr_db - printed_sndr) > PRINTED_TOLERANCE_DB:
        raise PlotError(f"the model gives SNDR {sndr_db:.3f} dB at -6 dBFS, the run printed {printed_sndr}")
    if abs(snr_peak - printed_snr_peak) > PRINTED_TOLERANCE_DB:
        raise PlotError(f"the model gives peak SNR {snr_peak:.3f} dB, the run printed {printed_snr_peak}")


# ---- count windows ----

def window_folder_name(folder):
    """(corner, window) from a count run's folder, such as tt_window_1.0."""
    match = re.fullmatch(r"([a-z]+)_window_(\d+)(?:\.0+)?", Path(folder).name)
    if not match or match.group(1) not in CORNERS or int(match.group(2)) not in WINDOW_INPUTS:
        raise PlotError(f"{folder}: not a count run's folder (CORNER_window_N)")
    return match.group(1), int(match.group(2))


def read_window(folder):
    """What a count run's post script printed: counts, ideal, error and supply current."""
    corner, number = window_folder_name(folder)
    path = Path(folder) / "post.log"
    if not path.is_file():
        raise PlotError(f"{path}: no such file (the window did not run to its end)")
    text = path.read_text(errors="replace")
    if re.search(r"^error", text, re.MULTILINE):
        raise PlotError(f"{path}: the run reported an error")
    match = re.search(r"^window (\d+): sequencer count (\d+), counted in ngspice (\d+), ideal (\S+)$",
                      text, re.MULTILINE)
    error = re.findall(r"^err_counts = (\S+)$", text, re.MULTILINE)
    current = re.findall(r"^idd_ua = (\S+)$", text, re.MULTILINE)
    if not match or len(error) != 1 or len(current) != 1:
        raise PlotError(f"{path}: no window line, err_counts and idd_ua")
    try:
        result = {
            "corner": corner, "window": int(match.group(1)), "count": int(match.group(2)),
            "counted": int(match.group(3)), "ideal": float(match.group(4)),
            "error": float(error[0]), "idd_ua": float(current[0]),
        }
    except ValueError:
        raise PlotError(f"{path}: unreadable figures") from None
    if result["window"] != number:
        raise PlotError(f"{path}: window {result['window']} in the folder of window {number}")
    if result["ideal"] != 64 * (1 + WINDOW_INPUTS[number]) or result["error"] != result["count"] - result["ideal"]:
        raise PlotError(f"{path}: count {result['count']}, ideal {result['ideal']:g} and error "
                        f"{result['error']:g} disagree for window {number}")
    return result


def running_error(data, u):
    """Ones counted after each of the window's 128 decisions, less the ideal k (1 + u) / 2.

    The count bench holds one window a run, so its window is counted from the last release of
    mod_rst, as meas.count does.
    """
    time, threshold, clock, release = last_run(data)
    first = first_counted(clock, release)
    if first + WINDOW > len(clock):
        raise wrdata.DataError(f"the record ends {first + WINDOW - len(clock)} clocks before the window does")
    y = wrdata.column(data, "v(yd)")
    errors, ones = [], 0
    for decision in range(1, WINDOW + 1):
        ones += value_at(time, y, clock[first + decision - 1]) > threshold
        errors.append(ones - decision * (1 + u) / 2)
    return errors


def count_windows(folder):
    """Every count run under folder, with its running error and y's delays after clk where its
    record is there."""
    folders = sorted(path for path in Path(folder).glob("*_window_*") if path.is_dir())
    if not folders:
        raise PlotError(f"{folder}: no count runs (CORNER_window_N folders)")
    windows = []
    for path in folders:
        result = read_window(path)
        record = path / "count.txt"
        result["running"] = result["y_delays"] = None
        if record.is_file():
            data = wrdata.read(record)
            result["running"] = running_error(data, WINDOW_INPUTS[result["window"]])
            result["y_delays"] = y_delays(data)
            if abs(result["running"][-1] - result["error"]) > 1e-9:
                raise PlotError(f"{record}: {result['running'][-1]:g} counts off at the end, post.log says "
                                f"{result['error']:g}")
        windows.append(result)
    return windows


def y_delay_by_corner(windows):
    """{corner: {"run": (earliest, latest, changes, records), "reset": (...)}} of y's delays over the
    windows with records: after clk rises while the modulator runs, and after clk falls where the
    modulator clears y as it takes its reset (None where no record at the corner holds such a change)."""
    corners = {}
    for window in windows:
        if window["y_delays"] is None:
            continue
        corner = corners.setdefault(window["corner"], {"run": None, "reset": None})
        for arc, delays in zip(("run", "reset"), window["y_delays"]):
            if not delays:
                continue
            low, high, changes, records = corner[arc] or (math.inf, -math.inf, 0, 0)
            corner[arc] = (min(low, *delays), max(high, *delays), changes + len(delays), records + 1)
    return corners


# ---- drawing ----

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    matplotlib.pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.linewidth": 0.4,
                                       "lines.linewidth": 0.8, "savefig.dpi": 100})
    return matplotlib.pyplot


def draw_spectrum(frequency, level, figures, title, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.0, 3.2))
    axes.semilogx(frequency, level, color="tab:blue")
    axes.axvline(model_run.BAND_HZ, color="k", linestyle="--", linewidth=0.6)
    axes.text(model_run.BAND_HZ * 1.1, -15, "1 kHz band", fontsize=7)
    axes.set(xlim=(frequency[0], frequency[-1]), ylim=(-180, 5), xlabel="frequency (Hz)",
             ylabel="power a bin (dBFS)", title=title)
    axes.text(frequency[0] * 1.5, -170,
              f"SNDR {figures['sndr_db']:.2f} dB, SNR {figures['snr_db']:.2f} dB in band; "
              f"{len(frequency) * 2} clocks, Hann", fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def draw_sweep(modelled, ideal, title, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.0, 3.2))
    levels = sorted(modelled)
    axes.plot(levels, [modelled[level]["sndr_db"] for level in levels], "o-", markersize=2.5,
              color="tab:blue", label="SNDR, model")
    axes.plot(levels, [modelled[level]["snr_db"] for level in levels], "s--", markersize=2,
              color="tab:green", label="SNR, model")
    axes.plot(levels, [ideal[level]["sndr_db"] for level in levels], ":", color="gray",
              label="SNDR, ideal loop")
    axes.plot([-6], [SNDR_LIMIT_DB], "v", color="tab:red", markersize=5, label="76 dB at -6 dBFS (limit)")
    axes.axhline(SNR_PEAK_LIMIT_DB, color="tab:red", linestyle=":", linewidth=0.6,
                 label="80 dB peak SNR (stretch)")
    axes.set(xlim=(levels[0] - 2, 0), ylim=(-10, 100), xlabel="input (dBFS)", ylabel="dB in 1 kHz",
             title=title)
    axes.legend(loc="upper left", fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def draw_counts(windows, title, path):
    plt = pyplot()
    numbers = sorted({window["window"] for window in windows})
    figure, panels = plt.subplots(1, len(numbers), figsize=(max(4.8, 1.4 + 1.9 * len(numbers)), 2.9),
                                  squeeze=False, sharey=True)
    colours = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
    for axes, number in zip(panels[0], numbers):
        for window in (w for w in windows if w["window"] == number):
            colour = colours[window["corner"]]
            label = f"{window['corner']}: {window['count']} ({window['error']:+g})"
            if window["running"] is not None:
                axes.plot(range(1, WINDOW + 1), window["running"], color=colour, label=label)
                label = None
            axes.plot([WINDOW], [window["error"]], "o", color=colour, markersize=3, label=label)
        limits = [(2, "--", "limit at tt")] + ([(3, ":", "limit, every corner")] if number != 3 else [])
        for limit, style, label in limits:
            axes.axhline(limit, color="k", linestyle=style, linewidth=0.5, label=f"\u00b1{limit}, {label}")
            axes.axhline(-limit, color="k", linestyle=style, linewidth=0.5)
        u = WINDOW_INPUTS[number]
        axes.set(xlim=(0, WINDOW + 4), ylim=(-4, 4), xlabel="decision",
                 title=f"window {number}: u = {WINDOW_LABELS[number]}, ideal {64 * (1 + u):g}")
        axes.legend(loc="lower left", fontsize=6)
    panels[0][0].set_ylabel("ones less ideal (counts)")
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--spec", type=Path, default=SPEC, help="a sign-off run's spec folder")
    parser.add_argument("--model", type=Path, help="the model run (default: SPEC/model/slow)")
    parser.add_argument("--count", type=Path, help="the count runs (default: SPEC/count)")
    parser.add_argument("--out", type=Path, default=OUT)
    arguments = parser.parse_args(argv)
    model_folder = arguments.model or arguments.spec / "model" / "slow"
    count_folder = arguments.count or arguments.spec / "count"

    # every input is read before anything is drawn
    parameters = read_parameters(model_folder)
    printed_sndr = read_printed(model_folder, "sndr_db")
    printed_snr_peak = read_printed(model_folder, "snr_peak_db")
    windows = count_windows(count_folder)

    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        vvp = sim.compile_bench("sine", parameters, folder / "model")
        modelled = sweep(vvp, folder, SWEEP_DBFS)
        check_against_run(modelled, printed_sndr, printed_snr_peak)
        frequency, level = spectrum_dbfs(sndr.levels(model_bits(vvp, folder, SPECTRUM_DBFS)))
        ideal_vvp = sim.compile_bench("sine", {"VDD": parameters["VDD"]}, folder / "ideal")
        ideal = sweep(ideal_vvp, folder, SWEEP_DBFS)

    corner = f"{model_folder.name} parameters, VDD {parameters['VDD']:g} V"
    arguments.out.mkdir(parents=True, exist_ok=True)
    draw_spectrum(frequency, level, modelled[SPECTRUM_DBFS],
                  f"Model output at -6 dBFS, 255.6 Hz ({corner})", arguments.out / "model_spectrum.png")
    draw_sweep(modelled, ideal, f"Model SNDR and SNR against input ({corner})", arguments.out / "model_sndr.png")
    draw_counts(windows, "Whole modulator: ones counted less the ideal, by decision",
                arguments.out / "count_windows.png")
    print(f"model: SNDR {modelled[-6]['sndr_db']:.2f} dB at -6 dBFS, as the run printed ({printed_sndr})")
    for window in windows:
        print(f"count {window['corner']} window {window['window']}: {window['count']} against "
              f"{window['ideal']:g}" + ("" if window["running"] is not None else " (no record, end point only)"))
    for corner, arcs in y_delay_by_corner(windows).items():
        for arc, edge in (("run", "rises"), ("reset", "falls, clearing y as the modulator takes its reset,")):
            if arcs[arc] is None:
                print(f"y after clk {edge} at {corner}: no such change in the records")
                continue
            low, high, changes, records = arcs[arc]
            print(f"y after clk {edge} at {corner}: {low * 1e9:.1f} to {high * 1e9:.1f} ns "
                  f"({changes} changes of y in {records} window records)")
    for name in ("model_spectrum.png", "model_sndr.png", "count_windows.png"):
        print(f"wrote {arguments.out / name}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, wrdata.DataError, sim.ModelError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
