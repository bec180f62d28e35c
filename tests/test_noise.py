import math

import pytest

from meas import noise, wrdata


def linear(stop, points):
    return [stop * k / (points - 1) for k in range(points)]


def test_white_noise_keeps_unit_weight():
    stop = 10 / noise.CDS_DELAY_S
    frequency = linear(stop, 20001)
    assert noise.weighted_variance(frequency, [1e-16] * len(frequency)) == pytest.approx(1e-16 * stop, rel=1e-3)


def test_flicker_noise_is_removed():
    frequency = linear(1e3, 2001)[1:]
    density = [1e-12 / f for f in frequency]
    low, high = frequency[0], frequency[-1]
    # 2 sin^2(x) ~ 2 x^2 for x << 1
    expected = 1e-12 * (math.pi * noise.CDS_DELAY_S) ** 2 * (high ** 2 - low ** 2)
    assert noise.weighted_variance(frequency, density) == pytest.approx(expected, rel=0.01)


def test_referral_factors():
    variances = noise.input_variances(1e-9, 1e-9, 26.85)
    assert variances["phi1_ccds"] == pytest.approx(4e-9)
    assert variances["phi2_cint"] == pytest.approx(25e-9)
    assert variances["cin_sampling"] == pytest.approx(2 * 1.380649e-23 * 300 / 1e-12)
    assert variances["cfb_reset"] == pytest.approx(variances["cin_sampling"])


def test_density_over_half_the_clock():
    assert noise.density_uv_rthz({"a": 1.25e-7, "b": 0.0}) == pytest.approx(1.0)


def resistor_data(rhigh_ratio, rppd_ratio, kelvin=300.0):
    four_kt = 4 * 1.380649e-23 * kelvin
    return {"frequency": [1e4], "noise5.s_rhigh": [rhigh_ratio * four_kt * 15e3], "noise5.r_rhigh": [15e3],
            "s_rppd": [rppd_ratio * four_kt * 50e3], "r_rppd": [50e3]}


def test_resistors_with_thermal_noise_pass():
    ratios = noise.check_resistors(resistor_data(1.0, 1.02), 26.85)
    assert ratios["rhigh"] == pytest.approx(1.0) and ratios["rppd"] == pytest.approx(1.02)


@pytest.mark.parametrize("rhigh, rppd", [(0.0, 1.0), (1.0, 0.0), (0.5, 1.0), (1.0, 2.0)])
def test_silent_resistor_raises(rhigh, rppd):
    with pytest.raises(wrdata.DataError):
        noise.check_resistors(resistor_data(rhigh, rppd), 26.85)


def test_negative_density_raises():
    with pytest.raises(wrdata.DataError):
        noise.weighted_variance([1.0, 2.0, 3.0], [1e-16, -1e-16, 1e-16])


def test_falling_frequency_raises():
    with pytest.raises(wrdata.DataError):
        noise.weighted_variance([1.0, 3.0, 2.0], [1e-16] * 3)


def test_missing_temperature_raises(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(wrdata.DataError):
        noise.temperature()


def test_missing_spectrum_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(wrdata.DataError):
        noise.main()
