import pytest

from meas import offset, wrdata
from meas.wrdata import DataError

VDD = 3.3
PERIOD = 4e-6
PHI1 = (25e-9, 1975e-9)
RELEASE_CYCLE = 8
STEP = 0.2 * VDD
PATTERN = [0.0, STEP, 0.0, -STEP]      # x1 after 0, 1, 2, 3 transfers with y = 0110


def x1_samples(drift, cycles):
    return [PATTERN[k % 4] + drift * k for k in range(cycles)]


def write_record(path, drift, cycles=26, release=True, points=40):
    """x1 held at its sample in each phi1, garbage in phi2 and during reset."""
    samples = x1_samples(drift, cycles)
    total = RELEASE_CYCLE + cycles
    times, rst, ph1, x1 = [], [], [], []
    for cycle in range(total):
        for n in range(points):
            t = cycle * PERIOD + n * PERIOD / points
            in_phi1 = PHI1[0] <= t - cycle * PERIOD < PHI1[1]
            k = cycle - RELEASE_CYCLE
            times.append(t)
            rst.append(VDD if (k < 0 or not release) else 0.0)
            ph1.append(VDD if in_phi1 else 0.0)
            if k < 0:
                x1.append(2.0)
            elif in_phi1:
                x1.append(samples[k])
            else:
                x1.append(-5.0)
    with open(path, "w") as out:
        out.write("time rst ph1 x1\n")
        for row in zip(times, rst, ph1, x1):
            out.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def vos_of(path):
    return offset.offset_mv(offset.samples(wrdata.read(path)))


@pytest.mark.parametrize("drift", [20e-6, -20e-6, 50e-6])
def test_known_offset(tmp_path, drift):
    expected = drift * 5 * 1e3
    assert vos_of(write_record(tmp_path / "o.txt", drift)) == pytest.approx(expected, rel=1e-3, abs=1e-6)


def test_zero_offset(tmp_path):
    assert vos_of(write_record(tmp_path / "z.txt", 0.0)) == pytest.approx(0.0, abs=1e-6)


def test_samples_start_at_release(tmp_path):
    x = offset.samples(wrdata.read(write_record(tmp_path / "s.txt", 0.0)))
    assert x[:4] == pytest.approx(PATTERN, abs=1e-9)


def test_pattern_mean_needs_samples():
    with pytest.raises(DataError):
        offset.pattern_mean([0.0] * 10, 8)


def test_too_few_cycles(tmp_path):
    with pytest.raises(DataError):
        vos_of(write_record(tmp_path / "f.txt", 0.0, cycles=15))


def test_just_enough_cycles(tmp_path):
    assert vos_of(write_record(tmp_path / "e.txt", 20e-6, cycles=16)) == pytest.approx(0.1, rel=1e-3)


def test_no_release(tmp_path):
    with pytest.raises(DataError):
        vos_of(write_record(tmp_path / "r.txt", 0.0, release=False))


def test_missing_file(tmp_path):
    with pytest.raises(DataError):
        vos_of(tmp_path / "absent.txt")


def test_missing_column(tmp_path):
    path = write_record(tmp_path / "c.txt", 0.0)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:3]) for line in lines) + "\n")
    with pytest.raises(DataError):
        vos_of(path)


def test_garbled_field(tmp_path):
    path = write_record(tmp_path / "g.txt", 0.0)
    lines = path.read_text().splitlines()
    lines[700] = lines[700].rsplit(" ", 1)[0] + " 1.2.3"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError):
        vos_of(path)


def test_main_needs_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(DataError):
        offset.main()
