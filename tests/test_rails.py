import struct

import pytest

from meas import rails
from meas.wrdata import DataError


def write_raw(path, names, rows, binary=True):
    """A one-plot ngspice rawfile with the given variables (time first) and rows."""
    header = [
        "Title: test",
        "Date: today",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows)}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if index == 0 else "voltage"
        header.append(f"\t{index}\t{name}\t{kind}")
    if binary:
        blob = ("\n".join(header) + "\nBinary:\n").encode()
        for row in rows:
            blob += struct.pack(f"<{len(row)}d", *row)
        path.write_bytes(blob)
    else:
        lines = header + ["Values:"]
        for number, row in enumerate(rows):
            lines.append(f" {number}\t{row[0]!r}")
            lines += [f"\t{value!r}" for value in row[1:]]
        path.write_text("\n".join(lines) + "\n")
    return path


NAMES = ["time", "v(vdd)", "v(a)", "v(b)", "v(x.m#bi)"]
# a goes 0.3 V above VDD at t = 2, b 0.1 V below ground at t = 3; the internal node is ignored
ROWS = [
    [0.0, 3.3, 0.0, 3.3, 9.0],
    [1.0, 3.3, 3.3, 0.0, -9.0],
    [2.0, 3.3, 3.6, 0.0, 0.0],
    [3.0, 3.3, 3.3, -0.1, 0.0],
    [4.0, 3.3, 0.0, 3.3, 0.0],
]


@pytest.mark.parametrize("binary", [True, False])
def test_known_excursions(tmp_path, binary):
    names, data = rails.read_raw(write_raw(tmp_path / "r.raw", NAMES, ROWS, binary))
    above, above_node, below, below_node = rails.excursions(names, data)
    assert above == pytest.approx(0.3) and above_node == "v(a)"
    assert below == pytest.approx(0.1) and below_node == "v(b)"


def test_worst_in_both_orders(tmp_path):
    # the same nodes in the other column order give the same worst nodes
    order = [0, 1, 3, 2, 4]
    names = [NAMES[i] for i in order]
    rows = [[row[i] for i in order] for row in ROWS]
    found = rails.excursions(*rails.read_raw(write_raw(tmp_path / "r.raw", names, rows)))
    assert found[1] == "v(a)" and found[3] == "v(b)"
    assert found[0] == pytest.approx(0.3) and found[2] == pytest.approx(0.1)


def test_against_the_supply_as_it_ramps(tmp_path):
    # a node that follows a ramping supply is not above it; one 0.2 V over it is
    rows = [[0.0, 0.0, 0.0, 0.2, 0.0], [1.0, 1.0, 1.0, 1.2, 0.0], [2.0, 2.0, 2.0, 2.2, 0.0]]
    above, node, below, _ = rails.excursions(*rails.read_raw(write_raw(tmp_path / "r.raw", NAMES, rows)))
    assert above == pytest.approx(0.2) and node == "v(b)"
    assert below == pytest.approx(0.0)


def test_window_leaves_out_earlier_points(tmp_path):
    names, data = rails.read_raw(write_raw(tmp_path / "r.raw", NAMES, ROWS))
    above, _, below, below_node = rails.excursions(names, data, start=2.5)
    assert above == pytest.approx(0.0)
    assert below == pytest.approx(0.1) and below_node == "v(b)"


def test_main_prints_figures(tmp_path, capsys):
    path = write_raw(tmp_path / "r.raw", NAMES, ROWS)
    assert rails.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "rail_above_v = 0.3000" in out and "rail_below_v = 0.1000" in out


def test_missing_file_fails(tmp_path, capsys):
    assert rails.main([str(tmp_path / "none.raw")]) == 1
    assert "no such rawfile" in capsys.readouterr().out


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "r.raw"
    path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ttime\n")
    with pytest.raises(DataError, match="garbled|cut short"):
        rails.read_raw(path)


def test_cut_short_data_fails(tmp_path):
    path = write_raw(tmp_path / "r.raw", NAMES, ROWS)
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(DataError, match="cut short"):
        rails.read_raw(path)


def test_missing_supply_fails(tmp_path):
    names = ["time", "v(a)"]
    rows = [[0.0, 1.0], [1.0, 2.0]]
    with pytest.raises(DataError, match="no v\\(vdd\\)"):
        rails.excursions(*rails.read_raw(write_raw(tmp_path / "r.raw", names, rows)))


def test_nan_fails(tmp_path):
    rows = [row[:] for row in ROWS]
    rows[2][2] = float("nan")
    with pytest.raises(DataError, match="nan"):
        rails.read_raw(write_raw(tmp_path / "r.raw", NAMES, rows))
