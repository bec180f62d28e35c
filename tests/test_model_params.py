import math

import pytest

from meas import model_params
from meas.wrdata import DataError
from tests.cases.records import write

VDD = 3.0


def test_leak_known_answer():
    assert model_params.leak(60.0, 8.0, 20.0) == pytest.approx(0.4e-3)
    # 6 dB less gain doubles the leak
    assert model_params.leak(53.9794, 8.0, 20.0) == pytest.approx(0.8e-3, rel=1e-4)


def test_leak_rejects_nonsense():
    for gain in (float("nan"), -3.0, 5.0):
        with pytest.raises(DataError):
            model_params.leak(gain, 8.0, 20.0)
    with pytest.raises(DataError):
        model_params.leak(60.0, 0.0, 20.0)


def comparator_record(path, up_trip, down_trip, strobes=40, low=-0.41e-3, high=0.39e-3, points=20):
    """Triangle input ramping 'step' a microsecond, a strobe each microsecond from 1 us; y follows a
    comparator that trips at up_trip when the input rises and at down_trip when it falls."""
    columns = {"time": [], "phc": [], "y": [], "vdiff": []}
    y = 0.0
    step = (high - low) / strobes
    inputs = [low + step * k for k in range(strobes + 1)] + [high - step * k for k in range(1, strobes + 1)]
    for index, value in enumerate(inputs):
        start = 1e-6 * (index + 1)
        rising = index <= strobes
        if rising and value > up_trip:
            y = VDD
        if not rising and value < down_trip:
            y = 0.0
        for n in range(points):
            t = start + n * 1e-6 / points
            columns["time"].append(t)
            columns["phc"].append(VDD if n < points / 2 else 0.0)
            direction = 1.0 if index < strobes else -1.0
            if index == len(inputs) - 1:
                direction = 0.0
            columns["vdiff"].append(value + direction * step * n / points)
            columns["y"].append(y if n >= 2 else columns["y"][-1] if columns["y"] else 0.0)
    write(path, columns)


def test_comparator_offset_and_hysteresis(tmp_path):
    path = tmp_path / "cmp.txt"
    comparator_record(path, up_trip=60e-6, down_trip=-20e-6)
    offset, hysteresis = model_params.comparator_offset_hysteresis(model_params.wrdata.read(path))
    assert offset == pytest.approx(20e-6, abs=10e-6)
    assert hysteresis == pytest.approx(80e-6, abs=20e-6)


def test_comparator_trips_kept_apart(tmp_path):
    # the larger trip going down must come out as negative hysteresis, not swapped
    path = tmp_path / "cmp.txt"
    comparator_record(path, up_trip=-100e-6, down_trip=100e-6)
    up, down = model_params.comparator_trips(model_params.wrdata.read(path))
    assert up == pytest.approx(-100e-6, abs=10e-6)
    assert down == pytest.approx(100e-6, abs=10e-6)


def test_comparator_that_never_trips_fails(tmp_path):
    path = tmp_path / "cmp.txt"
    comparator_record(path, up_trip=1.0, down_trip=-1.0)
    with pytest.raises(DataError):
        model_params.comparator_trips(model_params.wrdata.read(path))


def settle_record(path, error1, error2, step1=1.2, step2=0.75):
    """rst released at 9 us, first phi2 at 11 to 13 us in copy a, 11 to 31 us in copy b."""
    columns = {name: [] for name in ("time", "rst", "ph2e_a", "ph2e_b", "x1_a", "x1_b", "x2_a", "x2_b")}
    for n in range(3500):
        t = n * 10e-9
        columns["time"].append(t)
        columns["rst"].append(VDD if t < 9e-6 else 0.0)
        columns["ph2e_a"].append(VDD if 11e-6 <= t < 13e-6 else 0.0)
        columns["ph2e_b"].append(VDD if 11e-6 <= t < 31e-6 else 0.0)
        moving_a = min(max((t - 11e-6) / 1e-6, 0.0), 1.0)
        moving_b = min(max((t - 11e-6) / 1e-6, 0.0), 1.0)
        columns["x1_a"].append(step1 * moving_a * (1 - error1))
        columns["x1_b"].append(step1 * moving_b)
        columns["x2_a"].append(step2 * moving_a * (1 - error2))
        columns["x2_b"].append(step2 * moving_b)
    write(path, columns)


def test_settle_errors_of_both_integrators(tmp_path):
    path = tmp_path / "settle.txt"
    settle_record(path, 2e-4, 5e-4)
    first, second = model_params.settle_errors(model_params.wrdata.read(path))
    assert first == pytest.approx(2e-4, rel=0.01)
    assert second == pytest.approx(5e-4, rel=0.01)


def test_settle_without_int2_fails(tmp_path):
    path = tmp_path / "settle.txt"
    write(path, {"time": [0.0, 1e-9], "rst": [0.0, 0.0], "ph2e_a": [0.0, 0.0], "ph2e_b": [0.0, 0.0],
                 "x1_a": [0.0, 0.0], "x1_b": [0.0, 0.0]})
    with pytest.raises(DataError):
        model_params.settle_errors(model_params.wrdata.read(path))


def test_noise_sigma_from_white_spectra():
    frequency = [1e3 * k for k in range(1, 20001)]
    phi1 = {"frequency": frequency, "s_phi1": [0.0] * len(frequency)}
    phi2 = {"frequency": frequency, "s_phi2": [0.0] * len(frequency)}
    sigma, density = model_params.noise_sigma(phi1, phi2, 26.85)
    # kT/C of Cin1 and of Cfb1, differential: 2 x 2kT/1pF
    expected = math.sqrt(4 * 1.380649e-23 * 300.0 / 1e-12)
    assert sigma == pytest.approx(expected, rel=1e-6)
    assert density == pytest.approx(expected / math.sqrt(125e3) * 1e6, rel=1e-6)
