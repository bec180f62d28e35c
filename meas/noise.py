"""Input-referred noise estimate of the first integrator from the noise bench's .noise spectra.

Each phase leaves one sample on a capacitor: phi1 on Ccds (what the CDS subtracts), phi2 on
Cint1 (what the transfer keeps). The spectra of those capacitor voltages are integrated with
the CDS weight 2 sin^2(pi f T/2), which passes white noise at unit average and removes the OTA's
1/f noise, then referred to the modulator input. Cin1's input sampling and Cfb1's reset to vcm
in phi1 are not in the loop and add kT/C. Sampled noise is white over fs/2.
"""

import math
import os
from pathlib import Path

from meas import wrdata

BOLTZMANN = 1.380649e-23
CIN = 1e-12
CFB = 1e-12
CINT = 5e-12
CLOCK_HZ = 250e3
CDS_DELAY_S = 0.5 / CLOCK_HZ
RESISTOR_NOISE_TOLERANCE = 0.1


def cds_weight(frequency):
    return 2.0 * math.sin(math.pi * frequency * CDS_DELAY_S) ** 2


def weighted_variance(frequency, density):
    """Trapezoidal integral of density times the CDS weight, in V^2."""
    if len(frequency) != len(density) or len(frequency) < 2:
        raise wrdata.DataError("noise spectrum needs at least two points")
    total = 0.0
    for k in range(len(frequency) - 1):
        if frequency[k + 1] <= frequency[k]:
            raise wrdata.DataError("frequencies must rise")
        if density[k] < 0.0:
            raise wrdata.DataError(f"negative noise density at {frequency[k]:g} Hz")
        lower = density[k] * cds_weight(frequency[k])
        upper = density[k + 1] * cds_weight(frequency[k + 1])
        total += 0.5 * (lower + upper) * (frequency[k + 1] - frequency[k])
    return total


def input_variances(phi1_variance, phi2_variance, temperature_c):
    """Input-referred differential variances (V^2) by source."""
    kelvin = temperature_c + 273.15
    if kelvin <= 0.0:
        raise wrdata.DataError(f"temperature {temperature_c} C")
    kt = BOLTZMANN * kelvin
    return {
        # a vg error sampled on Ccds moves the n0 island, whose Cin1 + Cfb1 carry it to Cint1
        "phi1_ccds": phi1_variance * ((CIN + CFB) / CIN) ** 2,
        "phi2_cint": phi2_variance * (CINT / CIN) ** 2,
        "cin_sampling": 2.0 * kt / CIN,
        "cfb_reset": 2.0 * kt / CFB * (CFB / CIN) ** 2,
    }


def density_uv_rthz(variances):
    return math.sqrt(sum(variances.values()) / (CLOCK_HZ / 2.0)) * 1e6


def check_resistors(data, temperature_c):
    """rhigh and rppd must show 4kTR in .noise; returns the two ratios."""
    kelvin = temperature_c + 273.15
    ratios = {}
    for name, density, resistance in (("rhigh", "noise5.s_rhigh", "noise5.r_rhigh"),
                                      ("rppd", "s_rppd", "r_rppd")):
        measured = wrdata.column(data, density)[0]
        expected = 4.0 * BOLTZMANN * kelvin * wrdata.column(data, resistance)[0]
        ratio = measured / expected
        if abs(ratio - 1.0) > RESISTOR_NOISE_TOLERANCE:
            raise wrdata.DataError(f"{name} noise is {ratio:.3g} x 4kTR in .noise")
        ratios[name] = ratio
    return ratios


def temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise wrdata.DataError("SIGNOFF_TEMP is not set")
    return float(value)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    celsius = temperature()
    ratios = check_resistors(wrdata.read(folder / "resistors.txt"), celsius)
    phases = {}
    for phase in ("phi1", "phi2"):
        data = wrdata.read(folder / f"noise_{phase}.txt")
        phases[phase] = weighted_variance(wrdata.column(data, "frequency"), wrdata.column(data, f"s_{phase}"))
    variances = input_variances(phases["phi1"], phases["phi2"], celsius)
    print(f"rhigh and rppd noise in .noise: {ratios['rhigh']:.3f} and {ratios['rppd']:.3f} x 4kTR")
    for name, variance in variances.items():
        print(f"{name}: {math.sqrt(variance) * 1e6:.1f} uV rms at the input")
    print(f"vn_uv_rthz = {density_uv_rthz(variances):.4f}")


if __name__ == "__main__":
    main()
