"""Compile and run the real-number model in Icarus."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "tisra_model.sv"
BENCHES = {"sine": ROOT / "model" / "tb_sine.sv", "window": ROOT / "model" / "tb_window.sv"}


class ModelError(RuntimeError):
    pass


def parameter_text(parameters):
    """Verilog parameter overrides, such as .VDD(3.0), .LEAK1(1.2e-4)."""
    items = []
    for name, value in parameters.items():
        if isinstance(value, int):
            items.append(f".{name}({value})")
        else:
            items.append(f".{name}({float(value):.10e})")
    return ", ".join(items) if items else ".VDD(3.3)"


def compile_bench(bench, parameters, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{bench}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(target), f"-DMODEL_PARAMS={parameter_text(parameters)}",
               str(BENCHES[bench]), str(MODEL)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return target


def run(vvp, arguments, timeout=600):
    result = subprocess.run(["vvp", "-n", str(vvp)] + list(arguments), capture_output=True, text=True,
                            timeout=timeout)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise ModelError(f"vvp failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def read_figure(text, name):
    for line in text.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            return fields[1].strip()
    raise ModelError(f"no '{name} = ' line in:\n{text}")
