import math

import pytest

from model import run, sim, window

IDEAL_WINDOWS = [(1, 0.0, 64), (2, 0.0, 96), (3, 0.0, 32), (0, 0.25, 80), (0, -0.25, 48)]


@pytest.mark.parametrize("tm, u, ideal", IDEAL_WINDOWS)
def test_ideal_window_counts(tmp_path, tm, u, ideal):
    assert 0 <= window.ones(tm, u, {}, tmp_path) - ideal <= 1


def test_reset_latency(tmp_path):
    vvp = sim.compile_bench("window", {}, tmp_path)
    text = sim.run(vvp, ["+tm=2"])
    assert sim.read_figure(text, "early_ones") == "0"
    # the first transfer uses y = 0, which drives x2 up, so the first decision is 1
    assert sim.read_figure(text, "first_decision") == "1"


def test_offset_moves_count(tmp_path):
    # an eighth of full scale at the input is 8 counts
    shifted = window.ones(1, 0.0, {"VDD": 3.2, "OFFSET_V": 0.4}, tmp_path)
    assert 72 <= shifted <= 73
    shifted = window.ones(1, 0.0, {"VDD": 3.2, "OFFSET_V": -0.4}, tmp_path)
    assert 56 <= shifted <= 57


def test_bad_window_fails(tmp_path):
    with pytest.raises(sim.ModelError):
        window.ones(4, 0.0, {}, tmp_path)
    with pytest.raises(sim.ModelError):
        window.ones(0, 1.5, {}, tmp_path)


def test_ideal_sndr_and_noise(tmp_path):
    ideal = run.sine_figures(sim.compile_bench("sine", {"VDD": 3.0}, tmp_path / "a"), tmp_path, -6)
    assert 83.0 <= ideal["sndr_db"] <= 86.0
    assert ideal["signal_dbfs"] == pytest.approx(-6.0, abs=0.05)

    # 1 mV rms a sample over fs/2 leaves 1 mV * sqrt(2 BW/fs) in band (81.5 dB below a 1.5 V tone),
    # added to the quantization noise of the ideal loop
    noisy = run.sine_figures(sim.compile_bench("sine", {"VDD": 3.0, "NOISE_V": 1e-3}, tmp_path / "b"), tmp_path, -6)
    signal = 1.5 ** 2 / 2
    thermal = 1e-3 ** 2 * 2 * 1e3 / 250e3
    quantization = signal / 10 ** (ideal["snr_db"] / 10)
    expected = 10 * math.log10(signal / (thermal + quantization))
    assert noisy["snr_db"] == pytest.approx(expected, abs=1.0)

    # a leak of 2 % a clock in both integrators lifts the noise floor in band
    leaky = run.sine_figures(sim.compile_bench("sine", {"VDD": 3.0, "LEAK1": 0.02, "LEAK2": 0.02}, tmp_path / "c"),
                             tmp_path, -6)
    assert leaky["sndr_db"] < ideal["sndr_db"] - 3.0


def test_deck_failures_accepts_the_transient_op_fallback_only():
    from model.run import deck_failures
    ramp = ("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
            "Note: Transient op started\nNote: Transient op finished successfully\n")
    assert deck_failures(ramp) == []
    no_op = "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
    assert len(deck_failures(no_op)) == 2
    stop = ramp + "doAnalyses: TRAN:  Timestep too small; time = 1e-06\n"
    assert deck_failures(stop) == ["doAnalyses: TRAN:  Timestep too small; time = 1e-06"]
    assert deck_failures(ramp + "Error: no such vector x\n") == ["Error: no such vector x"]
