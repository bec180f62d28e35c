import math

import pytest

from meas import cmrec, wrdata
from tests.cases import records


def record(path, vdd=3.6, clocks=40, decay=5.0, start=1.0):
    """vg common mode relaxing from start volts above VDD/2 with a time constant of `decay` clocks."""
    period = records.PERIOD
    times, columns = [], {name: [] for name in ["v(ph2)", "v(vdd)", "v(xhigh.vgp)", "v(xhigh.vgn)",
                                               "v(xlow.vgp)", "v(xlow.vgn)"]}
    for k in range(clocks):
        # phi2 high in the second half of each period, ending at (k+1) T + 5 ns
        for offset, level in ((0.0, 1.0), (10e-9, 0.0), (period / 2, 0.0), (period / 2 + 10e-9, 1.0)):
            when = k * period + offset
            error = start * math.exp(-when / (decay * period))
            times.append(when)
            columns["v(ph2)"].append(level * vdd)
            columns["v(vdd)"].append(vdd)
            columns["v(xhigh.vgp)"].append(vdd / 2 + error + 0.2)
            columns["v(xhigh.vgn)"].append(vdd / 2 + error - 0.2)
            columns["v(xlow.vgp)"].append(vdd / 2 - error)
            columns["v(xlow.vgn)"].append(vdd / 2 - error)
    records.write(path, {"time": times, **columns})


def test_known_decay(tmp_path):
    path = tmp_path / "cmrec.txt"
    record(path)
    data = wrdata.read(path)
    high = cmrec.errors(data, "v(xhigh.vgp)", "v(xhigh.vgn)")
    low = cmrec.errors(data, "v(xlow.vgp)", "v(xlow.vgn)")
    assert high[0] > 0 > low[0]
    # phi2 ends at k T + 5 ns; the first sample in the record is 45 ns before T
    expected = math.exp(-(4e-6 - 45e-9) / (5 * 4e-6))
    assert high[0] == pytest.approx(expected, rel=1e-3)
    # exp(-t/5T) < 0.05 from t = 14.98 T: sample 14, at 15 T - 45 ns, is the first within
    assert cmrec.recovery(high) == 14 and cmrec.recovery(low) == 14


def test_never_recovers(tmp_path):
    path = tmp_path / "cmrec.txt"
    record(path, decay=1e6)
    error = cmrec.errors(wrdata.read(path), "v(xhigh.vgp)", "v(xhigh.vgn)")
    assert cmrec.recovery(error) is None
    assert cmrec.main(["--data", str(path)]) == 1


def test_recovery_picks_last_excursion():
    assert cmrec.recovery([0.0, 0.1, 0.0, 0.0]) == 2
    assert cmrec.recovery([0.1, 0.0, 0.0, 0.0]) == 1
    assert cmrec.recovery([0.0, 0.0]) == 0


def test_missing_column(tmp_path):
    path = tmp_path / "cmrec.txt"
    record(path)
    path.write_text(path.read_text().replace("v(xlow.vgn)", "v(other)"))
    with pytest.raises(wrdata.DataError):
        cmrec.main(["--data", str(path)])
