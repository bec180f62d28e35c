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
    assert count.main(["--data", str(path)]) == 1
    assert "differs" in capsys.readouterr().out


def test_main_prints_figures(tmp_path, capsys):
    path = tmp_path / "one.txt"
    records.count_record(path, [window(1, 10, range(13, 13 + 95))], supply_ua=42.0)
    assert count.main(["--data", str(path)]) == 0
    out = capsys.readouterr().out
    assert "err_counts = -1\n" in out and "idd_ua = 42.000" in out


def test_normal_mode_input_sets_the_ideal(tmp_path, capsys):
    # u = +1/4 wants 80 ones; 82 is +2, and the same record read as u = -1/4 is +34
    path = tmp_path / "three.txt"
    records.count_record(path, [window(3, 10, range(13, 13 + 82))])
    assert count.main(["--data", str(path), "--input", "3=0.25"]) == 0
    assert "err_counts = 2\n" in capsys.readouterr().out
    assert count.main(["--data", str(path), "--input", "3=-0.25"]) == 0
    assert "err_counts = 34\n" in capsys.readouterr().out


def test_window_without_input_fails(tmp_path):
    path = tmp_path / "three.txt"
    records.count_record(path, [window(3, 10, range(13, 13 + 82))])
    with pytest.raises(wrdata.DataError):
        count.main(["--data", str(path)])


def test_other_window_than_asked_fails(tmp_path, capsys):
    path = tmp_path / "count.txt"
    records.count_record(path, [window(2, 10, range(13, 141, 2))], asked=1)
    assert count.main(["--data", str(path)]) == 1
    assert "asked for window 1" in capsys.readouterr().out


def test_two_windows_in_one_run_fail(tmp_path, capsys):
    path = tmp_path / "count.txt"
    records.count_record(path, [window(1, 10, range(13, 141, 2)), window(2, 160, range(163, 163 + 30))])
    assert count.main(["--data", str(path)]) == 1


def test_missing_window_fails(tmp_path):
    # the asked window never reports: valid never rises
    path = tmp_path / "count.txt"
    records.count_record(path, [window(0, 10, range(13, 141, 2))])
    text = path.read_text().splitlines()
    column = text[0].split().index("v(valid)")
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[column] = "0"
    path.write_text("\n".join([text[0]] + [" ".join(row) for row in rows]))
    with pytest.raises(wrdata.DataError):
        count.main(["--data", str(path)])


def test_garbled_window_selection_fails(tmp_path):
    path = tmp_path / "count.txt"
    records.count_record(path, [window(0, 10, range(13, 141, 2))], asked=0.5)
    with pytest.raises(wrdata.DataError):
        count.main(["--data", str(path)])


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


def y_record(tmp_path, y_late, name="y.txt", ones=range(13, 141, 3), reset=None):
    path = tmp_path / name
    records.count_record(path, [window(0, 10, ones)], y_late=y_late, reset=reset)
    return wrdata.read(path)


def test_y_delay_known_answer(tmp_path):
    # y's edge starts 14 ns after the clk edge crosses vddd/2 and crosses it EDGE/2 later
    run, reset = count.y_delays(y_record(tmp_path, lambda k: 14e-9))
    assert len(run) == 2 * len(range(13, 141, 3)) and reset == []
    assert min(run) == pytest.approx(14e-9 + records.EDGE / 2, abs=1e-12)
    assert max(run) == pytest.approx(14e-9 + records.EDGE / 2, abs=1e-12)


def test_y_delay_from_rising_clk_not_falling(tmp_path):
    # 2.1 us after clk rises is 0.1 us after it falls: still counted from the rising edge
    run, _ = count.y_delays(y_record(tmp_path, lambda k: 2.1e-6))
    assert min(run) == pytest.approx(2.1e-6 + records.EDGE / 2, abs=1e-12)


@pytest.mark.parametrize("early_first", [True, False])
def test_y_delay_spread_in_both_orders(tmp_path, early_first):
    def late(k):
        return 10e-9 if (k % 2 == 0) == early_first else 30e-9
    run, _ = count.y_delays(y_record(tmp_path, late, f"y{early_first}.txt"))
    assert min(run) == pytest.approx(10e-9 + records.EDGE / 2, abs=1e-12)
    assert max(run) == pytest.approx(30e-9 + records.EDGE / 2, abs=1e-12)


def test_y_cleared_by_reset_is_timed_from_clk_falling(tmp_path):
    # mod_rst set again 0.3 us after posedge 142 and taken at that period's clk fall; y rises 0.5 us
    # after posedge 142 (after mod_rst rose, before the fall: still a decision) and is cleared 7 ns
    # after the fall
    data = y_record(tmp_path, lambda k: 0.5e-6 if k == 142 else 14e-9, ones=[*range(13, 141, 3), 143, 144],
                    reset=(142, 7e-9))
    run, reset = count.y_delays(data)
    assert reset == [pytest.approx(7e-9 + records.EDGE / 2, abs=1e-12)]
    assert max(run) == pytest.approx(0.5e-6 + records.EDGE / 2, abs=1e-12)
    assert min(run) == pytest.approx(14e-9 + records.EDGE / 2, abs=1e-12)
    assert len(run) == 2 * len(range(13, 141, 3)) + 1


def test_y_delay_needs_a_release_and_a_change(tmp_path):
    path = tmp_path / "still.txt"
    records.count_record(path, [window(0, 10, [])])
    with pytest.raises(wrdata.DataError, match="does not change"):
        count.y_delays(wrdata.read(path))
    data = y_record(tmp_path, lambda k: 14e-9)
    data["v(mod_rst)"] = [0.0] * len(data["v(mod_rst)"])
    with pytest.raises(wrdata.DataError, match="never released"):
        count.y_delays(data)
    del data["v(yd)"]
    with pytest.raises(wrdata.DataError):
        count.y_delays(data)
