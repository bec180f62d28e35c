import cmath
import math

import pytest

from meas import pm, wrdata
from tests.cases import tones


def grid(start=10.0, stop=1e9, per_decade=40):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return [start * 10 ** (k / per_decade) for k in range(count)]


def two_pole(frequency, gain, pole1, pole2):
    return [gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2)) for f in frequency]


def exact_two_pole_margin(gain, pole1, pole2):
    low, high = pole1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole([middle], gain, pole1, pole2)[0]) > 1:
            low = middle
        else:
            high = middle
    crossing = math.sqrt(low * high)
    return 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2)), crossing


def test_two_pole_margin():
    frequency = grid()
    expected, crossing = exact_two_pole_margin(1e4, 100.0, 1.2e6)
    result, found, peak = pm.margin(frequency, two_pole(frequency, 1e4, 100.0, 1.2e6))
    assert 45 < expected < 60
    assert result == pytest.approx(expected, abs=0.3)
    assert found == pytest.approx(crossing, rel=0.02)
    assert peak == pytest.approx(abs(two_pole([10.0], 1e4, 100.0, 1.2e6)[0]), rel=1e-6)


def test_one_pole_is_ninety():
    frequency = grid()
    result, _, _ = pm.margin(frequency, [1e3 / (1 + 1j * f / 1e3) for f in frequency])
    assert result == pytest.approx(90.0, abs=0.1)


def test_positive_feedback_raises():
    frequency = grid()
    with pytest.raises(wrdata.DataError, match="not negative feedback"):
        pm.margin(frequency, [-value for value in two_pole(frequency, 1e4, 100.0, 1e6)])


def test_zero_at_dc_counts_lead_like_lag():
    def loop(f):
        return 1.21e-5 * (1j * f) ** 2 / (1 + 1j * f / 1e3) ** 2 / (1 + 1j * f / 1e5)

    frequency = grid()
    low, high = 10.0, 1e3
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) < 1 else (low, middle)
    lead = math.degrees(cmath.phase(loop(low)))
    result, crossing, _ = pm.margin(frequency, [loop(f) for f in frequency])
    assert 140 < lead < 150
    assert crossing == pytest.approx(low, rel=0.02)
    assert result == pytest.approx(180 - lead, abs=0.3)


def notch(first_phase, second_phase):
    frequency = grid(1e3, 1e8, 20)
    gain = []
    for k, f in enumerate(frequency):
        if k < 30:
            magnitude, phase = 100 * 10 ** (-k / 10), 0.0 if k < 15 else first_phase
        elif k < 60:
            magnitude, phase = 0.1 * 10 ** ((k - 30) / 15), first_phase
        else:
            magnitude, phase = 10 * 10 ** (-(k - 60) / 10), second_phase
        gain.append(cmath.rect(magnitude, math.radians(phase)))
    return frequency, gain


@pytest.mark.parametrize("first, second, worst", [(-120, -150, 30), (-150, -120, 30), (-100, -170, 10)])
def test_worst_crossing_in_either_order(first, second, worst):
    frequency, gain = notch(first, second)
    result, _, _ = pm.margin(frequency, gain)
    assert result == pytest.approx(worst, abs=1e-6)


def test_no_crossing_raises():
    frequency = grid(10, 1e5)
    with pytest.raises(wrdata.DataError, match="never falls"):
        pm.margin(frequency, two_pole(frequency, 1e4, 100.0, 1e6))


def test_no_gain_raises():
    frequency = grid()
    with pytest.raises(wrdata.DataError, match="no gain"):
        pm.margin(frequency, two_pole(frequency, 0.5, 100.0, 1e6))


def write(path, frequency, loops):
    names = " ".join(f"{name}_re {name}_im" for name in loops)
    rows = [f"frequency {names}"]
    for k, f in enumerate(frequency):
        rows.append(" ".join([f"{f:.10e}"] + [f"{part:.10e}" for gain in loops.values()
                                               for part in (gain[k].real, gain[k].imag)]))
    path.write_text("\n".join(rows) + "\n")


def test_report_prints_each_loop(tmp_path):
    frequency = grid()
    path = tmp_path / "loop.txt"
    write(path, frequency, {"t_phi1": two_pole(frequency, 1e4, 100.0, 1.2e6),
                            "t_phi2": two_pole(frequency, 1e4, 100.0, 1e8)})
    figures = [line for line in pm.report(path) if line.startswith("pm_deg = ")]
    values = [float(line.split("=")[1]) for line in figures]
    assert values[0] == pytest.approx(exact_two_pole_margin(1e4, 100.0, 1.2e6)[0], abs=0.3)
    assert values[1] == pytest.approx(exact_two_pole_margin(1e4, 100.0, 1e8)[0], abs=0.3)


def test_missing_imaginary_part_raises(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("frequency t_phi1_re\n1 2\n10 1\n100 0.1\n")
    with pytest.raises(wrdata.DataError):
        pm.report(path)


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("frequency t_phi1_re t_phi1_im\n1 2 0\n10 nan 0\n100 0.1 x\n")
    with pytest.raises(wrdata.DataError):
        pm.report(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(wrdata.DataError):
        pm.report(tmp_path / "loop.txt")


# ---- transient records: tones at a held loop break ----

def test_fft_matches_the_sum():
    values = [math.sin(0.3 * n) + 0.5 * math.cos(1.1 * n) ** 2 for n in range(64)]
    direct = [sum(x * cmath.exp(-2j * math.pi * k * n / 64) for n, x in enumerate(values)) for k in range(64)]
    assert max(abs(a - b) for a, b in zip(pm.fft(values), direct)) < 1e-9


def test_tian_joins_the_two_injections():
    for f in (1e5, 3e6, 2e7):
        yd, yr, g = tones.admittances(f, 12e6)
        tv, ti = (yd + g) / yr, (g + yr) / yd
        assert pm.tian(tv, ti) == pytest.approx(tones.loop_gain(f, 12e6), rel=1e-12)


def test_tone_record_gives_each_loop_its_margin(tmp_path):
    path = tmp_path / "loop.txt"
    tones.record(path, {"t_phi1": (12e6, 2e-6), "t_phi2": (40e6, 9e-6)})
    lines = pm.report(path)
    values = [float(line.split("=")[1]) for line in lines if line.startswith("pm_deg = ")]
    slow_pole, _ = tones.exact_margin(12e6)
    fast_pole, _ = tones.exact_margin(40e6)
    assert 55 < slow_pole < 70 and fast_pole > slow_pole + 10
    assert values[0] == pytest.approx(slow_pole, abs=0.5)
    assert values[1] == pytest.approx(fast_pole, abs=0.5)


@pytest.mark.parametrize("first, second", [(12e6, 40e6), (40e6, 12e6)])
def test_tone_loops_keep_their_own_windows(tmp_path, first, second):
    path = tmp_path / "loop.txt"
    tones.record(path, {"t_phi1": (first, 2e-6), "t_phi2": (second, 9e-6)})
    data = wrdata.read(path)
    for name, pole2 in (("t_phi1", first), ("t_phi2", second)):
        frequency, gain, _ = pm.tone_loop(data, name)
        result, crossing, _ = pm.margin(frequency, gain, pm.TONE_PEAK_PHASE_DEG)
        expected, exact_crossing = tones.exact_margin(pole2)
        assert result == pytest.approx(expected, abs=0.5)
        assert crossing == pytest.approx(exact_crossing, rel=0.02)
        k = tones.BINS.index(10)
        assert abs(gain[k]) == pytest.approx(abs(tones.loop_gain(10 * tones.F0, pole2)), rel=0.01)


def test_tone_loop_of_the_wrong_sign_raises(tmp_path):
    path = tmp_path / "loop.txt"
    tones.record(path, {"t_phi1": (None, 2e-6)})
    with pytest.raises(wrdata.DataError, match="not negative feedback"):
        pm.report(path)


def test_swapped_sides_are_caught(tmp_path):
    path = tmp_path / "loop.txt"
    tones.record(path, {"t_phi1": (12e6, 2e-6)})
    text = path.read_text().splitlines()
    names = text[0].split()
    a, b = names.index("v_drive"), names.index("v_return")
    names[a], names[b] = names[b], names[a]
    path.write_text("\n".join([" ".join(names)] + text[1:]) + "\n")
    with pytest.raises(wrdata.DataError):
        pm.report(path)


def test_window_not_whole_periods_raises(tmp_path):
    path = tmp_path / "loop.txt"
    start = 2e-6
    spans = ((start, start + 0.97 * tones.WINDOW), (start + tones.WINDOW + 1e-6, start + 1.97 * tones.WINDOW + 1e-6))
    tones.record(path, {"t_phi1": (12e6, start)}, windows={"t_phi1": spans})
    with pytest.raises(wrdata.DataError):
        pm.report(path)


def test_unequal_windows_raise(tmp_path):
    path = tmp_path / "loop.txt"
    start = 2e-6
    spans = ((start, start + tones.WINDOW), (start + tones.WINDOW + 1e-6, start + 1.5 * tones.WINDOW + 1e-6))
    tones.record(path, {"t_phi1": (12e6, start)}, windows={"t_phi1": spans})
    with pytest.raises(wrdata.DataError, match="differ in length"):
        pm.report(path)


def test_missing_current_window_raises(tmp_path):
    path = tmp_path / "loop.txt"
    start = 2e-6
    spans = ((start, start + tones.WINDOW), (20e-6, 19e-6))
    tones.record(path, {"t_phi1": (12e6, start)}, windows={"t_phi1": spans})
    with pytest.raises(wrdata.DataError, match="no window 2"):
        pm.report(path)


@pytest.mark.parametrize("column", ["i_back", "out_cm_err", "t_phi1_win"])
def test_missing_tone_column_raises(tmp_path, column):
    path = tmp_path / "loop.txt"
    tones.record(path, {"t_phi1": (12e6, 2e-6)}, drop=column)
    with pytest.raises(wrdata.DataError):
        pm.report(path)


def test_output_common_mode_off_raises(tmp_path):
    path = tmp_path / "loop.txt"
    tones.record(path, {"t_phi1": (12e6, 2e-6)}, cm_error=0.3)
    with pytest.raises(wrdata.DataError, match="common mode"):
        pm.report(path)


def test_held_output_off_raises(tmp_path):
    path = tmp_path / "loop.txt"
    tones.record(path, {"t_phi1": (12e6, 2e-6)}, differential=0.6)
    with pytest.raises(wrdata.DataError, match="differential output"):
        pm.report(path)


def test_coarse_time_step_raises(tmp_path):
    path = tmp_path / "loop.txt"
    tones.record(path, {"t_phi1": (12e6, 2e-6)}, coarse=3.0)
    with pytest.raises(wrdata.DataError, match="too coarse"):
        pm.report(path)


def test_garbled_tone_record_raises(tmp_path):
    path = tmp_path / "loop.txt"
    tones.record(path, {"t_phi1": (12e6, 2e-6)})
    lines = path.read_text().splitlines()
    fields = lines[2000].split()
    fields[1] = "nan"
    lines[2000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(wrdata.DataError):
        pm.report(path)
