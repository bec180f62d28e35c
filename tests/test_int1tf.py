import pytest

from meas import int1tf, wrdata
from meas.wrdata import DataError
from tests.cases import records

VDD = 3.0
PERIOD = 4e-6
STEP = 10e-9
GAIN = 0.199            # -0.5 % against b1 = 0.2
INTERCEPT = 40e-6       # V a clock at x1: +0.201 mV at the input
LEVELS = [0, 0.75, -0.75, 0.5, -0.5, 0.25, -0.25]
BOW = 1e-3              # V a clock at x1, times (u^2 - 1/4): zero mean and no slope over LEVELS
PRIME = 1


def clock(k):
    return 1e-6 + k * PERIOD


def bow(u, size=BOW):
    return size * (u * u - 0.25)


def record(path, levels=LEVELS, gain=GAIN, intercept=INTERCEPT, size=BOW, transfers=2,
           decisions=None, drift=0.0, kick=0.5, residue=0.4e-3, names=None):
    """A bench record: per level a reset phi2, a reset clock, a first transfer, then
    `transfers` more.

    ph1 is high from 20 ns after each clock's start to 10 ns before its middle; rst_r
    falls 0.5 ns after ph1 rises at a release and rises as the last reading's phi2 begins.
    x1 holds in phi1 and takes its next value in phi2, after a kick of `kick` V for 30 ns
    just after ph1 falls, which a reading at the wrong edge would see. At the release x1
    reads 0 while the integrator holds `residue` V, as the reset switch leaves it. The
    input moves by `drift` V at the third reading of each level. The first transfer's
    decision is +1 for u >= 0 and -1 below; `decisions` are those of the others."""
    block = PRIME + transfers + 2
    count = 2 + block * len(levels) + 2
    held = [0.0] * (count + 1)
    reset_ph1 = [True] * (count + 1)
    reset_ph2 = [True] * (count + 1)
    ydec = [1] * (count + 1)
    vid = [levels[0] * VDD] * (count + 1)
    for j, u in enumerate(levels):
        first = 2 + block * j + 2
        sign = 1 if u >= 0 else -1
        if decisions:
            pattern = [sign] + decisions[j]
        else:
            pattern = [sign] + [-sign if i % 2 == 0 else sign for i in range(transfers)]
        for k in range(first - 1, first + PRIME + transfers + 1):
            vid[k] = u * VDD
        vid[first + 2] += drift
        state = residue
        for i in range(PRIME + transfers + 1):
            k = first + i
            reset_ph1[k] = False
            held[k] = 0.0 if i == 0 else state
            if i < PRIME + transfers:
                reset_ph2[k] = False
                ydec[k] = pattern[i]
                state += gain * u * VDD + intercept + bow(u, size) - 0.2 * VDD * pattern[i]

    columns = {name: [] for name in ["time", "rst", "ph1", "x1", "vid", "vsup", "y"]}
    for row in range(int(clock(count) / STEP)):
        t = row * STEP
        if t < clock(0):
            k, phase = 0, -1.0
        else:
            k = int((t - clock(0)) // PERIOD)
            phase = t - clock(k)
        if phase < 0:
            x, rst = 0.0, True
        elif phase < 2e-6:
            x = held[k]
            rst = reset_ph1[k] if phase >= 20.5e-9 else (k == 0 or reset_ph2[k - 1])
        else:
            x = held[k] + kick if phase < 2e-6 + 30e-9 else held[k + 1]
            rst = reset_ph2[k]
        columns["time"].append(t)
        columns["rst"].append(VDD if rst else 0.0)
        columns["ph1"].append(VDD if 20e-9 <= phase < 2e-6 - 10e-9 else 0.0)
        columns["x1"].append(x)
        columns["vid"].append(vid[k])
        columns["vsup"].append(VDD)
        columns["y"].append(VDD if ydec[k] > 0 else 0.0)
    if names:
        columns = {names.get(name, name): values for name, values in columns.items()}
    records.write(path, columns)
    return path


def figures(path):
    return int1tf.figures(int1tf.levels(wrdata.read(path)))[0]


def test_known_answer(tmp_path):
    values = figures(record(tmp_path / "r.txt"))
    assert values["gain_err_pct"] == pytest.approx(-0.5, abs=1e-6)
    assert values["offset_mv"] == pytest.approx(1e3 * INTERCEPT / GAIN, rel=1e-6)
    assert values["bow_x1_mv"] == pytest.approx(1e3 * BOW * 0.3125, rel=1e-6)
    assert values["bow_mv"] == pytest.approx(1e3 * BOW * 0.3125 / GAIN, rel=1e-6)


def test_levels_found(tmp_path):
    found = int1tf.levels(wrdata.read(record(tmp_path / "r.txt")))
    assert [round(level.u, 6) for level in found] == LEVELS
    assert all(level.transfers == 2 for level in found)
    assert found[1].step == pytest.approx(GAIN * 0.75 * VDD + INTERCEPT + bow(0.75), rel=1e-9)


def test_release_reading_left_out(tmp_path):
    # the reading at the release is off by the reset residue; the figures do not see it
    clean = figures(record(tmp_path / "a.txt", residue=0.0))
    off = figures(record(tmp_path / "b.txt", residue=2e-3))
    assert clean == pytest.approx(off)


def test_four_transfers(tmp_path):
    values = figures(record(tmp_path / "r.txt", transfers=4))
    assert values["gain_err_pct"] == pytest.approx(-0.5, abs=1e-6)
    assert values["bow_x1_mv"] == pytest.approx(1e3 * BOW * 0.3125, rel=1e-6)


def test_ideal_gain(tmp_path):
    values = figures(record(tmp_path / "r.txt", gain=0.2, intercept=0.0, size=0.0))
    assert values["gain_err_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["offset_mv"] == pytest.approx(0.0, abs=1e-6)
    assert values["bow_mv"] == pytest.approx(0.0, abs=1e-6)


def test_bow_either_sign_and_order(tmp_path):
    worst = 1e3 * BOW * 0.3125
    forward = figures(record(tmp_path / "a.txt"))
    negative = figures(record(tmp_path / "b.txt", size=-BOW))
    backward = figures(record(tmp_path / "c.txt", levels=list(reversed(LEVELS))))
    for values in (forward, negative, backward):
        assert values["bow_x1_mv"] == pytest.approx(worst, rel=1e-6)
        assert values["gain_err_pct"] == pytest.approx(-0.5, abs=1e-6)


def test_bow_worst_level_either_end(tmp_path):
    # one level off the line, first in time or last: the same bow
    levels = [-0.75, -0.25, 0.25, 0.75]
    low = figures(record(tmp_path / "a.txt", levels=levels, size=0.0))
    assert low["bow_x1_mv"] == pytest.approx(0.0, abs=1e-6)
    # a negative input's step 0.3 mV high, then the same at the positive end
    one = int1tf.levels(wrdata.read(record(tmp_path / "b.txt", levels=levels, size=0.0)))
    two = int1tf.levels(wrdata.read(record(tmp_path / "c.txt", levels=levels, size=0.0)))
    one[0].step += 0.3e-3
    two[-1].step += 0.3e-3
    first = int1tf.figures(one)[0]["bow_x1_mv"]
    last = int1tf.figures(two)[0]["bow_x1_mv"]
    assert first == pytest.approx(last, rel=1e-9)
    # a lone 0.3 mV error at an end of four evenly spaced levels: the line leaves the
    # largest residual, 0.4 of it, on the end point's neighbour
    assert first == pytest.approx(0.12, rel=1e-6)


def test_reading_in_wrong_phase_would_show(tmp_path):
    # the kick after ph1 falls is 0.5 V; the result is unchanged by it
    quiet = figures(record(tmp_path / "a.txt", kick=0.0))
    kicked = figures(record(tmp_path / "b.txt", kick=0.5))
    assert quiet == pytest.approx(kicked)


def test_unbalanced_decisions_fail(tmp_path):
    decisions = [[1, -1]] * len(LEVELS)
    decisions[3] = [1, 1]
    with pytest.raises(DataError, match="cancel"):
        figures(record(tmp_path / "r.txt", decisions=decisions))


def test_odd_transfers_fail(tmp_path):
    with pytest.raises(DataError, match="transfers"):
        figures(record(tmp_path / "r.txt", transfers=3,
                       decisions=[[1, -1, 1]] * len(LEVELS)))


def test_first_transfer_alone_fails(tmp_path):
    with pytest.raises(DataError, match="transfers"):
        figures(record(tmp_path / "r.txt", transfers=0, decisions=[[]] * len(LEVELS)))


def test_moving_input_fails(tmp_path):
    with pytest.raises(DataError, match="input moves"):
        figures(record(tmp_path / "r.txt", drift=5e-3))


def test_too_few_levels_fail(tmp_path):
    with pytest.raises(DataError, match="levels"):
        figures(record(tmp_path / "r.txt", levels=[0.25, -0.25]))


def test_missing_column_fails(tmp_path):
    with pytest.raises(DataError, match="vid"):
        figures(record(tmp_path / "r.txt", names={"vid": "vin"}))


def test_no_release_fails(tmp_path):
    path = tmp_path / "r.txt"
    records.write(path, {"time": [0.0, 1e-6, 2e-6], "rst": [3.0] * 3, "ph1": [0.0, 3.0, 0.0],
                         "x1": [0.0] * 3, "vid": [0.0] * 3, "vsup": [3.0] * 3, "y": [0.0] * 3})
    with pytest.raises(DataError, match="released"):
        figures(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text("time rst ph1 x1 vid vsup y\n0 0 0 nan 0 3 0\n")
    with pytest.raises(DataError):
        figures(path)


def test_main_fails_without_data(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(DataError):
        int1tf.main([])
    with pytest.raises(DataError):
        int1tf.main(["--data", str(tmp_path / "none.txt")])


def test_main_prints_figures(tmp_path, capsys):
    assert int1tf.main(["--data", str(record(tmp_path / "r.txt"))]) == 0
    out = capsys.readouterr().out
    for name in ("gain_err_pct", "offset_mv", "bow_mv", "bow_x1_mv"):
        assert f"\n{name} = " in out
