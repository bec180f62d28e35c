import math

import pytest

from meas import settle, wrdata
from meas.wrdata import DataError

VDD = 3.3
STEP = 1e-9
RELEASE = 9.0e-6
PHI2_A = (11.03e-6, 12.965e-6)
PHI2_B = (11.03e-6, 30.515e-6)
RESET_PHI2 = [(3.03e-6, 4.965e-6), (7.03e-6, 8.965e-6)]
TAU = 40e-9


def high(t, spans):
    return any(start <= t < stop for start, stop in spans)


def x1_trace(t, final, phi2, start=0.0045):
    """Held start, settling toward final in phi2, then a jump that a late sample would see."""
    if t < phi2[0]:
        return start
    if t < phi2[1]:
        return final + (start - final) * math.exp(-(t - phi2[0]) / TAU)
    return final + 1.0


def write_record(path, final_a=1.3193, final_b=1.3200, phi2_b=PHI2_B, release=RELEASE, rows=31000):
    times = [k * STEP for k in range(rows)]
    columns = {
        "time": times,
        "rst": [VDD if t < release else 0.0 for t in times],
        "ph2e_a": [VDD if high(t, RESET_PHI2 + [PHI2_A]) else 0.0 for t in times],
        "ph2e_b": [VDD if high(t, RESET_PHI2 + [phi2_b]) else 0.0 for t in times],
        "x1_a": [x1_trace(t, final_a, PHI2_A) for t in times],
        "x1_b": [x1_trace(t, final_b, phi2_b) for t in times],
    }
    names = list(columns)
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def error_of(path):
    return settle.settle_error(wrdata.read(path))[0]


def test_known_error(tmp_path):
    expected = 100 * 0.0007 / (1.3200 - 0.0045)
    assert error_of(write_record(tmp_path / "s.txt")) == pytest.approx(expected, rel=1e-4)


def test_either_order(tmp_path):
    low = error_of(write_record(tmp_path / "a.txt", final_a=1.3193, final_b=1.3200))
    high_a = error_of(write_record(tmp_path / "b.txt", final_a=1.3207, final_b=1.3200))
    assert low == pytest.approx(high_a, rel=1e-4)
    assert low > 0


def test_negative_step(tmp_path):
    expected = 100 * 0.0007 / (1.3200 + 0.0045)
    value = error_of(write_record(tmp_path / "n.txt", final_a=-1.3193, final_b=-1.3200))
    assert value == pytest.approx(expected, rel=1e-4)


def test_values_reported(tmp_path):
    _, start, end_a, end_b = settle.settle_error(wrdata.read(write_record(tmp_path / "v.txt")))
    assert start == pytest.approx(0.0045, abs=1e-9)
    assert end_a == pytest.approx(1.3193, abs=1e-7)
    assert end_b == pytest.approx(1.3200, abs=1e-7)


def test_copy_b_must_be_longer(tmp_path):
    with pytest.raises(DataError):
        error_of(write_record(tmp_path / "l.txt", phi2_b=PHI2_A))


def test_no_release(tmp_path):
    with pytest.raises(DataError):
        error_of(write_record(tmp_path / "r.txt", release=1.0))


def test_no_step(tmp_path):
    with pytest.raises(DataError):
        error_of(write_record(tmp_path / "z.txt", final_a=0.0045, final_b=0.0045))


def test_record_ends_in_phi2(tmp_path):
    with pytest.raises(DataError):
        error_of(write_record(tmp_path / "e.txt", rows=20000))


def test_missing_file(tmp_path):
    with pytest.raises(DataError):
        error_of(tmp_path / "absent.txt")


def test_missing_column(tmp_path):
    path = write_record(tmp_path / "c.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(DataError):
        error_of(path)


def test_garbled_field(tmp_path):
    path = write_record(tmp_path / "g.txt")
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace(lines[500].split()[-1], "nan")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError):
        error_of(path)


def test_main_needs_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(DataError):
        settle.main()
