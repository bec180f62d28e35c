"""Model bench: block decks at the corner give the parameters, the model in Icarus gives SNDR and SNR.

Run by signoff as a command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and
SIGNOFF_TEMP set); every failure exits non-zero. --ideal runs the ideal loop alone, with no decks.
int1's gain error and bow stay at zero: their bench (benches/int1tf.sp) takes about 25 minutes.
"""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from meas import model_params, sndr, wrdata
from meas.wrdata import DataError
from model import sim

ROOT = sim.ROOT
CLOCK_HZ = 250e3
BAND_HZ = 1e3
CLOCKS = 65536
CYCLES = 67                 # 255.6 Hz, harmonics 2 to 3 in band
SETTLING_CLOCKS = 512       # decisions dropped after the release
LEVELS_DBFS = [-60, -40, -20, -12, -9, -6, -4.5, -3, -2]
DECK_TIMEOUT_S = 600

DECKS = {
    "ota": ROOT / "benches/model/ota.sp",
    "cmp": ROOT / "benches/model/cmp.sp",
    "settle": ROOT / "benches/model/settle.sp",
    "noise": ROOT / "benches/noise.sp",
    "offset": ROOT / "benches/offset.sp",
}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise DataError(f"{name} is not set")
    return value


def wrap_deck(source, header, netlist):
    """The deck with the corner's header and the cells in place of its own includes."""
    lines = Path(source).read_text().splitlines()
    body = []
    for line in lines[1:]:
        line = line.replace("$ROOT", str(ROOT))
        line = re.sub(r"^\.include\s+spice/", f".include {ROOT}/spice/", line)
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def deck_failures(text):
    """The lines of an ngspice log that say a deck failed.

    The decks start from a zero supply, where ngspice's gmin and source stepping find no operating
    point and it falls back to a transient one; those warnings count only if that fallback failed too.
    """
    op_fallback = "Transient op finished successfully" in text
    failed = []
    for line in text.splitlines():
        if not re.search(r"\berror\b|timestep too small|no such vector|failed", line, re.IGNORECASE):
            continue
        if op_fallback and re.search(r"(gmin|source) stepping failed", line, re.IGNORECASE):
            continue
        failed.append(line)
    return failed


def run_deck(name, header, netlist, folder):
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(wrap_deck(DECKS[name], header, netlist))
    start = time.monotonic()
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                timeout=DECK_TIMEOUT_S)
    text = (folder / "run.log").read_text(errors="replace")
    seconds = time.monotonic() - start
    failed = deck_failures(text)
    if result.returncode != 0 or failed:
        raise DataError(f"deck {name} failed (exit {result.returncode}): {failed[:5]}; see {folder / 'run.log'}")
    print(f"model deck {name}: {seconds:.1f} s")
    return folder, text


def printed(text, name):
    values = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(values) != 1:
        raise DataError(f"expected one '{name} = ' line, found {len(values)}")
    return float(values[0])


def extract(folders, texts, vdd, temperature):
    """Model parameters and the lines that say where each came from."""
    gain1 = printed(texts["ota"], "a0_int1_db")
    gain2 = printed(texts["ota"], "a0_int2_db")
    settle1, settle2 = model_params.settle_errors(wrdata.read(folders["settle"] / "settle.txt"))
    cmp_offset, cmp_hysteresis = model_params.comparator_offset_hysteresis(wrdata.read(folders["cmp"] / "cmp.txt"))
    sigma, density = model_params.noise_sigma(wrdata.read(folders["noise"] / "noise_phi1.txt"),
                                              wrdata.read(folders["noise"] / "noise_phi2.txt"), temperature)
    input_offset = model_params.input_offset(wrdata.read(folders["offset"] / "offset.txt"))
    parameters = {
        "VDD": vdd,
        "LEAK1": model_params.leak(gain1, model_params.INT1_SWITCHED, model_params.INT1_INTEGRATING),
        "LEAK2": model_params.leak(gain2, model_params.INT2_SWITCHED, model_params.INT2_INTEGRATING),
        "SETTLE1": settle1,
        "SETTLE2": settle2,
        "OFFSET_V": input_offset,
        "CMP_OFFSET_V": cmp_offset,
        "CMP_HYST_V": max(cmp_hysteresis, 0.0),
        "NOISE_V": sigma,
        "SEED": 1,
    }
    sources = {
        "VDD": "the corner's supply",
        "LEAK1": f"(Cin1 + Cfb1)/Cint1 over A0 = {gain1:.2f} dB of int1's OTA (benches/model/ota.sp)",
        "LEAK2": f"(Cin2 + Cfb2)/Cint2 over A0 = {gain2:.2f} dB of int2's OTA (benches/model/ota.sp)",
        "SETTLE1": "int1's first transfer after reset, u = +1, y = 0 (benches/model/settle.sp)",
        "SETTLE2": "int2's first transfer after reset, its DAC step alone (benches/model/settle.sp)",
        "OFFSET_V": "int1 drift with both inputs at vcm, nominal devices, no mismatch (benches/offset.sp)",
        "CMP_OFFSET_V": "mid-point of cmp_sa's trips on a 20 uV-a-strobe triangle (benches/model/cmp.sp)",
        "CMP_HYST_V": f"cmp_sa's trip up less trip down, {cmp_hysteresis * 1e6:.1f} uV (benches/model/cmp.sp)",
        "NOISE_V": f"input-referred, an estimate from .noise, {density:.3f} uV/rtHz over fs/2 (benches/noise.sp)",
        "SEED": "fixed",
    }
    return parameters, sources


def sine_figures(vvp, folder, dbfs, cycles=CYCLES):
    bits_file = Path(folder) / f"bits_{dbfs:+.1f}dBFS.txt"
    sim.run(vvp, [f"+clocks={CLOCKS}", f"+skip={SETTLING_CLOCKS}", f"+cycles={cycles}", f"+dbfs={dbfs}",
                  f"+out={bits_file}"])
    bits = sndr.read_bits(bits_file)
    if len(bits) != CLOCKS:
        raise DataError(f"{bits_file}: {len(bits)} decisions, expected {CLOCKS}")
    figures = sndr.band_figures(sndr.levels(bits), cycles, sndr.bins_of(CLOCKS, CLOCK_HZ, BAND_HZ))
    bits_file.unlink()
    return figures


def model_figures(parameters, folder):
    """SNDR at -6 dBFS and the peak SNR over LEVELS_DBFS, from the model in Icarus."""
    vvp = sim.compile_bench("sine", parameters, folder)
    sweep = {}
    for level in LEVELS_DBFS:
        sweep[level] = sine_figures(vvp, folder, level)
        figures = sweep[level]
        print(f"model sweep {level:+.1f} dBFS: signal {figures['signal_dbfs']:.2f} dBFS, "
              f"SNR {figures['snr_db']:.2f} dB, SNDR {figures['sndr_db']:.2f} dB")
    peak_level = max(sweep, key=lambda level: sweep[level]["snr_db"])
    return sweep[-6]["sndr_db"], sweep[peak_level]["snr_db"], peak_level


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ideal", action="store_true", help="no decks: the ideal loop at --vdd")
    parser.add_argument("--vdd", type=float, default=3.3)
    arguments = parser.parse_args(argv)

    if arguments.ideal:
        folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model" / "ideal"))
        parameters = {"VDD": arguments.vdd}
        sources = {"VDD": "given"}
        where = "the ideal loop"
    else:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))
        temperature = float(environment("SIGNOFF_TEMP"))
        folders, texts = {}, {}
        for name in DECKS:
            folders[name], texts[name] = run_deck(name, header, netlist, folder)
        parameters, sources = extract(folders, texts, vdd, temperature)
        where = f"parameters from ngspice block decks at corner {os.environ.get('SIGNOFF_CORNER', '?')}"

    folder.mkdir(parents=True, exist_ok=True)
    for name, value in parameters.items():
        print(f"model parameter {name}: {value:.6g} ({sources[name]})")
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    sndr_db, snr_peak_db, peak_level = model_figures(parameters, folder / "icarus")
    print(f"figures from the real-number model (model/tisra_model.sv in Icarus), {where}; "
          f"{CLOCKS} clocks, Hann window, tone at bin {CYCLES} ({CYCLES / CLOCKS * CLOCK_HZ:.1f} Hz), "
          f"band {BAND_HZ:.0f} Hz; peak SNR at {peak_level:+.1f} dBFS")
    print(f"sndr_db = {sndr_db:.2f}")
    print(f"snr_peak_db = {snr_peak_db:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (DataError, sim.ModelError, subprocess.TimeoutExpired, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
