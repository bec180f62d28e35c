import pytest

from meas import count, wrdata
from tests.cases import records


def window(number, release, ones, reported=None):
    first = release + count.FIRST_COUNTED
    return {"number": number, "release": release, "ones": set(ones),
            "count": len([k for k in ones if first <= k < first + 128]) if reported is None else reported,
            "valid": first + 128}


def run(tmp_path, windows, **kwargs):
    path = tmp_path / "count.txt"
    records.count_record(path, windows, **kwargs)
    return count.windows(wrdata.read(path), {0: 0.0, 1: 0.5, 2: -0.5, 3: 0.25})


def test_half_ones_at_zero_input(tmp_path):
    result, = run(tmp_path, [window(0, 10, range(13, 141, 2))])
    assert result["counted"] == 64 and result["count"] == 64 and result["error"] == 0
    assert result["idd_ua"] == pytest.approx(50.0, rel=1e-6)


def test_error_sign_and_input(tmp_path):
    high, low = run(tmp_path, [window(1, 10, range(13, 13 + 98)), window(2, 160, range(163, 163 + 30))])
    assert (high["window"], high["error"]) == (1, 2)
    assert (low["window"], low["error"]) == (2, -2)


def test_window_starts_three_posedges_after_release(tmp_path):
    # ones just outside the window on both sides must not count
    ones = [12, *range(13, 141, 2), 141, 142]
    result, = run(tmp_path, [window(0, 10, ones)])
    assert result["counted"] == 64


def test_mismatch_fails_the_run(tmp_path, capsys):
    path = tmp_path / "count.txt"
    records.count_record(path, [window(0, 10, range(13, 141, 2), reported=65)])
    assert count.main(["--data", str(path), "--windows", "1"]) == 1
    assert "differs" in capsys.readouterr().out


def test_main_prints_figures(tmp_path, capsys):
    path2 = tmp_path / "two.txt"
    records.count_record(path2, [window(0, 10, range(13, 141, 2)), window(1, 160, range(163, 163 + 95))],
                         supply_ua=42.0)
    assert count.main(["--data", str(path2), "--windows", "2"]) == 0
    out = capsys.readouterr().out
    assert "err_counts = 0\n" in out and "err_counts = -1\n" in out and "idd_ua = 42.000" in out


def test_missing_window_fails(tmp_path):
    path = tmp_path / "count.txt"
    records.count_record(path, [window(0, 10, range(13, 141, 2))])
    assert count.main(["--data", str(path), "--windows", "4"]) == 1


def test_missing_column(tmp_path):
    path = tmp_path / "count.txt"
    records.count_record(path, [window(0, 10, range(13, 141, 2))])
    text = path.read_text().replace("v(valid)", "v(other)")
    path.write_text(text)
    with pytest.raises(wrdata.DataError):
        count.windows(wrdata.read(path), {0: 0.0})


def test_garbled_and_missing_file(tmp_path):
    path = tmp_path / "count.txt"
    records.count_record(path, [window(0, 10, range(13, 141, 2))])
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(wrdata.DataError):
        wrdata.read(path)
    with pytest.raises(wrdata.DataError):
        wrdata.read(tmp_path / "absent.txt")


def test_no_valid_fails(tmp_path):
    path = tmp_path / "count.txt"
    records.count_record(path, [window(0, 10, range(13, 141, 2))])
    text = path.read_text().splitlines()
    names = text[0].split()
    column = names.index("v(valid)")
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[column] = "0"
    path.write_text("\n".join([text[0]] + [" ".join(row) for row in rows]))
    with pytest.raises(wrdata.DataError):
        count.windows(wrdata.read(path), {0: 0.0})
