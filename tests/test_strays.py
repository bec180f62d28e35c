import pytest

from meas import strays
from meas.wrdata import DataError

# n0p: 10 + 2 + 0.5 (a piece of an RC-split net) = 12.5 fF; n0n: 9 + 2 = 11 fF
# vgp: 3 fF; vgn: 3.25 fF; intp: 40 fF; intn: 40 fF; bip: 1.2 fF; bin: 0.2 fF
NETLIST = """* int1_cds, extracted by Magic
.subckt int1_cds vip vin o1p o1n vdd vss
X0 n0p ph1e vcm vss sg13_hv_nmos w=1u l=0.45u
X1 vgp n0p cap_cmim w=12.9u l=12.9u
Cw0 n0p vss 1e-14
Cw1 n0n n0p 2f
Cw2 n0p__1 vdd 0.0005p
Cw3 n0n
+ vss 9fF
Cw4 vgp o1n 3e-15
Cw5 vgn o1p 3.25e-15
Cw6 intp o1p 40f
Cw7 intn o1n 4e-14
Cw8 bip vip 1.2f
Cw9 bin vin 0.2f
Cw10 vgp vgp 5f
.ends int1_cds
"""


def swapped(text):
    for a, b in (("n0p", "N0X"), ("n0n", "n0p"), ("N0X", "n0n"), ("vgp", "VGX"), ("vgn", "vgp"), ("VGX", "vgn"),
                 ("bip", "BIX"), ("bin", "bip"), ("BIX", "bin")):
        text = text.replace(a, b)
    return text


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


def test_known_answer(tmp_path):
    path = tmp_path / "int1_cds.spice"
    path.write_text(NETLIST)
    found = figures(strays.report(path))
    assert found["dc_n0_ff"] == pytest.approx(1.5, abs=1e-6)
    assert found["dc_vg_ff"] == pytest.approx(-0.25, abs=1e-6)
    assert found["dc_int_ff"] == pytest.approx(0.0, abs=1e-6)
    assert found["dc_bi_ff"] == pytest.approx(1.0, abs=1e-6)
    totals = strays.differences(strays.totals(NETLIST))
    assert totals["n0"] == pytest.approx((12.5, 11.0))


def test_swapped_halves_flip_the_sign(tmp_path):
    plain, flipped = tmp_path / "a.spice", tmp_path / "b.spice"
    plain.write_text(NETLIST)
    flipped.write_text(swapped(NETLIST))
    a, b = figures(strays.report(plain)), figures(strays.report(flipped))
    for name in ("dc_n0_ff", "dc_vg_ff", "dc_bi_ff"):
        assert b[name] == pytest.approx(-a[name], abs=1e-9)
        assert a[name] != 0


def test_units():
    assert strays.value("2f") == pytest.approx(2e-15)
    assert strays.value("3fF") == pytest.approx(3e-15)
    assert strays.value("1.5e-15") == pytest.approx(1.5e-15)
    assert strays.value("0.5p") == pytest.approx(5e-13)


def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(DataError):
        strays.report(tmp_path / "none.spice")
    assert strays.main([str(tmp_path / "none.spice")]) == 1


@pytest.mark.parametrize("text", [
    "",                                                            # empty
    NETLIST.replace("int1_cds", "other"),                          # not the cell
    NETLIST.replace("2f", "two"),                                  # a garbled value
    NETLIST.replace("Cw9 bin vin 0.2f", "Cw9 bin"),                # a capacitor without a value
    "\n".join(line for line in NETLIST.splitlines() if not line.startswith("C")),   # a netlist without strays
    "\n".join(line for line in NETLIST.splitlines() if "bin" not in line),          # a net missing
    "+ vss 9f\n" + NETLIST,                                        # a continuation before any line
])
def test_garbled_netlist_fails(tmp_path, text):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(DataError):
        strays.report(path)
    assert strays.main([str(path)]) == 1


def test_signoff_run_reads_its_cells(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert strays.default_path() == tmp_path / "cells.spice"
    # no cells.spice in the run folder: the measurement must fail, not pass silently
    assert strays.main([]) == 1
