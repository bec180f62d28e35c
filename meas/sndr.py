"""Spectrum, SNDR and SNR of a modulator's output over the signal band."""

import math
import sys
from pathlib import Path

import numpy

from meas.wrdata import DataError

SIGNAL_SIDE_BINS = 2      # Hann: a coherent tone fills its bin and one either side; one more guard
DC_BINS = 3
HARMONICS = range(2, 10)
MIN_CLOCKS = 1024


def read_bits(path):
    """One decision a line, 0 or 1."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such bit file")
    bits = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        field = line.strip()
        if field not in ("0", "1"):
            raise DataError(f"{path}:{number}: not a decision: {field!r}")
        bits.append(int(field))
    return bits


def levels(bits):
    """Decisions 0/1 as -1/+1."""
    values = numpy.asarray(bits, dtype=float)
    if values.ndim != 1 or len(values) < MIN_CLOCKS:
        raise DataError(f"{len(values)} decisions, need at least {MIN_CLOCKS}")
    if not numpy.all((values == 0) | (values == 1)):
        raise DataError("decisions must be 0 or 1")
    return 2.0 * values - 1.0


def power_spectrum(samples):
    """Hann-windowed one-sided power spectrum, bin k at k fs / N."""
    samples = numpy.asarray(samples, dtype=float)
    if not numpy.all(numpy.isfinite(samples)):
        raise DataError("samples are not all finite")
    window = numpy.hanning(len(samples) + 1)[:-1]   # periodic Hann: exactly three bins a coherent tone
    spectrum = numpy.fft.rfft(samples * window)
    return numpy.abs(spectrum) ** 2


def band_figures(samples, signal_bin, band_bins):
    """SNDR and SNR in dB over bins 1..band_bins, the tone at signal_bin.

    Noise bins lost under the tone, the harmonics and DC are made up for at the band's mean
    density, so that the figures stand for the whole band.
    """
    samples = numpy.asarray(samples, dtype=float)
    count = len(samples)
    if count < MIN_CLOCKS:
        raise DataError(f"{count} samples, need at least {MIN_CLOCKS}")
    if not (DC_BINS + SIGNAL_SIDE_BINS <= signal_bin <= band_bins - SIGNAL_SIDE_BINS):
        raise DataError(f"signal bin {signal_bin} is not inside the band of {band_bins} bins")
    if band_bins >= count // 2:
        raise DataError(f"band of {band_bins} bins is wider than half of {count} samples")
    power = power_spectrum(samples)

    signal_bins = set(range(signal_bin - SIGNAL_SIDE_BINS, signal_bin + SIGNAL_SIDE_BINS + 1))
    harmonic_bins = set()
    for order in HARMONICS:
        centre = order * signal_bin
        if centre + SIGNAL_SIDE_BINS <= band_bins:
            harmonic_bins |= set(range(centre - SIGNAL_SIDE_BINS, centre + SIGNAL_SIDE_BINS + 1))
    band = range(DC_BINS, band_bins + 1)

    signal = sum(power[k] for k in signal_bins)
    distortion_and_noise_bins = [k for k in band if k not in signal_bins]
    noise_bins = [k for k in distortion_and_noise_bins if k not in harmonic_bins]
    if not noise_bins:
        raise DataError("no noise bins left in the band")
    whole = band_bins   # bins 1..band_bins
    distortion_and_noise = sum(power[k] for k in distortion_and_noise_bins) * whole / len(distortion_and_noise_bins)
    noise = sum(power[k] for k in noise_bins) * whole / len(noise_bins)
    if signal <= 0.0 or noise <= 0.0:
        raise DataError("no signal or no noise in the band")
    return {
        "sndr_db": 10.0 * math.log10(signal / distortion_and_noise),
        "snr_db": 10.0 * math.log10(signal / noise),
        "signal_dbfs": 10.0 * math.log10(signal / full_scale_power(count)),
    }


def full_scale_power(count):
    """Windowed power of a sine of amplitude 1 on a coherent bin."""
    window = numpy.hanning(count + 1)[:-1]
    return (numpy.sum(window) / 2.0) ** 2 * 1.5


def bins_of(count, clock_hz, band_hz):
    return int(math.floor(band_hz / clock_hz * count))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        raise DataError("usage: python3 -m meas.sndr BITS CYCLES CLOCK_HZ BAND_HZ")
    bits = read_bits(argv[0])
    figures = band_figures(levels(bits), int(argv[1]), bins_of(len(bits), float(argv[2]), float(argv[3])))
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except DataError as error:
        print(f"sndr: {error}", file=sys.stderr)
        sys.exit(1)
