import math

import numpy
import pytest

from meas import sndr
from meas.wrdata import DataError

COUNT = 16384
BIN = 23
BAND = 128


def tone(amplitude, cycles=BIN, count=COUNT, phase=0.3):
    n = numpy.arange(count)
    return amplitude * numpy.sin(2 * math.pi * cycles * n / count + phase)


def white(sigma, count=COUNT, seed=7):
    return numpy.random.default_rng(seed).normal(0.0, sigma, count)


def expected_db(amplitude, sigma, band=BAND, count=COUNT):
    # white noise spreads sigma^2 evenly over count/2 bins
    return 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * band / (count / 2)))


def test_sine_and_white_noise():
    figures = sndr.band_figures(tone(0.5) + white(1e-3), BIN, BAND)
    assert figures["sndr_db"] == pytest.approx(expected_db(0.5, 1e-3), abs=0.5)
    assert figures["snr_db"] == pytest.approx(expected_db(0.5, 1e-3), abs=0.5)
    assert figures["signal_dbfs"] == pytest.approx(-6.02, abs=0.01)


def test_factor_two_in_noise_is_seen():
    quiet = sndr.band_figures(tone(0.5) + white(1e-3), BIN, BAND)["sndr_db"]
    loud = sndr.band_figures(tone(0.5) + white(2e-3), BIN, BAND)["sndr_db"]
    assert quiet - loud == pytest.approx(6.02, abs=0.5)


def test_factor_two_in_signal_is_seen():
    figures = sndr.band_figures(tone(0.25) + white(1e-3), BIN, BAND)
    assert figures["signal_dbfs"] == pytest.approx(-12.04, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(expected_db(0.25, 1e-3), abs=0.5)


def test_harmonic_counts_in_sndr_only():
    third = tone(0.5) + white(1e-3) + tone(0.01, cycles=3 * BIN, phase=1.0)
    figures = sndr.band_figures(third, BIN, BAND)
    distortion = 10 * math.log10((0.5 ** 2 / 2) / (0.01 ** 2 / 2 + 1e-6 * BAND / (COUNT / 2)))
    assert figures["snr_db"] == pytest.approx(expected_db(0.5, 1e-3), abs=0.5)
    assert figures["sndr_db"] == pytest.approx(distortion, abs=0.5)


def test_tone_outside_band_fails():
    with pytest.raises(DataError):
        sndr.band_figures(tone(0.5, cycles=500), 500, BAND)


def test_short_or_garbled_record_fails(tmp_path):
    with pytest.raises(DataError):
        sndr.band_figures(tone(0.5, count=512), BIN, BAND)
    with pytest.raises(DataError):
        sndr.band_figures(numpy.append(tone(0.5)[:-1], numpy.nan), BIN, BAND)
    garbled = tmp_path / "bits.txt"
    garbled.write_text("0\n1\nx\n")
    with pytest.raises(DataError):
        sndr.read_bits(garbled)
    with pytest.raises(DataError):
        sndr.read_bits(tmp_path / "missing.txt")
    with pytest.raises(DataError):
        sndr.levels([0, 1, 2] * 1000)


def test_bits_read_as_levels(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1\n0\n" * 600)
    values = sndr.levels(sndr.read_bits(path))
    assert list(values[:2]) == [1.0, -1.0]
    assert len(values) == 1200


def test_main_prints_figures(tmp_path, capsys):
    n = numpy.arange(COUNT)
    # first-order modulation of a slow tone: a valid bit stream
    u = 0.5 * numpy.sin(2 * math.pi * BIN * n / COUNT)
    state, bits = 0.0, []
    for value in u:
        bit = 1 if state >= 0 else 0
        state += value - (2 * bit - 1)
        bits.append(bit)
    path = tmp_path / "bits.txt"
    path.write_text("".join(f"{bit}\n" for bit in bits))
    sndr.main([str(path), str(BIN), "250e3", str(BAND / COUNT * 250e3 + 1)])
    out = capsys.readouterr().out
    assert "sndr_db = " in out and "snr_db = " in out
