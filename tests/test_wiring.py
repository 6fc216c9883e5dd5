import shutil

import pytest

from hirail import polarity, wiring
from hirail.library import ROOT
from hirail.wiring import WiringError

CASES = ROOT / "tests" / "cases" / "wiring"
BUF = CASES / "drbufp_1.spice"
TABLE = polarity.read_table(polarity.TABLE)
BASE = [("drsdfp_1", "m1_a/m1_b"), ("drbufp_1", "Y/Y_N"), ("drbufp_1", "A/A_N"), ("drsdfp_1", "D/D_N"),
        ("drsdfp_1", "Q/Q_N"), ("drsdfp_1", "SI/SI_N"), ("drsdfp_1", "m2_a/m2_b")]


def edited(tmp_path, cell, *changes):
    for name in ("drbufp_1", "drsdfp_1"):
        shutil.copy(CASES / f"{name}.spice", tmp_path)
    path = tmp_path / f"{cell}.spice"
    text = path.read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path.write_text(text)
    return path


def order(folder):
    return [(pair.cell, pair.name) for pair in wiring.report(folder, ["drbufp_1", "drsdfp_1"])]


# capacitance per net

def test_net_sum_worked_by_hand():
    caps = wiring.read_netlist(BUF)
    # A: Cw0 0.2f + Cw1 1e-15 + Cw2 (A second, on a + line) 3e-16 = 0.2 + 1.0 + 0.3 = 1.5 fF
    assert caps["A"] == pytest.approx(1.5)
    assert caps["VPB"] == 0 and caps["Y"] == pytest.approx(0.3)


def test_mismatch_worked_by_hand():
    found = {pair.name: pair for pair in wiring.report(CASES, ["drbufp_1"])}
    # A_N: 0.2 + 1.2 = 1.4 fF, so 100 x |1.5 - 1.4| / 1.45 = 6.897 %
    assert found["A/A_N"].capacitances == pytest.approx((1.5, 1.4))
    assert found["A/A_N"].mismatch == pytest.approx(6.8966, abs=1e-4)


def test_pairs_in_both_orders():
    assert wiring.report(CASES, ["drbufp_1"]) == wiring.report(CASES / "swapped", ["drbufp_1"])


# worst first

@pytest.mark.parametrize("cell, old, new, expected", [
    (None, None, None, BASE),
    ("drbufp_1", "Y_N VGND 1.5e-16", "Y_N VGND 2e-16", [BASE[0], BASE[2], BASE[1]] + BASE[3:]),
    ("drsdfp_1", "m1_b VGND 0.5f", "m1_b VGND 0.45f", [BASE[1], BASE[0]] + BASE[2:]),
])
def test_worst_first(tmp_path, cell, old, new, expected):
    folder = edited(tmp_path, cell, (old, new)).parent if cell else CASES
    assert order(folder) == expected


# pairs that can't be made

def test_inner_pairs():
    nets = dict.fromkeys(["A", "A_N", "B", "B_N", "Y", "Y_N", "nb", "nbn", "pb", "pbn", "x1"], 0.0)
    assert wiring.pairs("drxor2p_1", nets, TABLE)[3:] == [("nb", "nbn"), ("pb", "pbn")]
    del nets["nb"]
    with pytest.raises(WiringError, match="drxor2p_1: inner net nbn has no partner nb"):
        wiring.pairs("drxor2p_1", nets, TABLE)


def test_inner_net_without_partner_fails(tmp_path):
    edited(tmp_path, "drsdfp_1", ("X1 m2_b m1_b", "X1 m2_b m1_c"), ("Cw3 m1_b", "Cw3 m1_c"))
    with pytest.raises(WiringError, match="drsdfp_1: inner net m1_a has no partner m1_b"):
        wiring.report(tmp_path, ["drsdfp_1"])


def test_missing_pin_fails():
    nets = wiring.read_netlist(BUF)
    del nets["A_N"]
    with pytest.raises(WiringError, match="drbufp_1: pin A_N is not in the netlist"):
        wiring.pairs("drbufp_1", nets, TABLE)


# netlists that can't be read

@pytest.mark.parametrize("old, new, message", [
    ("Cw4 Y VGND 2e-16", "Cw4 Y VGND 2e-16x", ":11: unparsed value '2e-16x' of Cw4"),
    ("Cw4 Y VGND 2e-16", "Cw4 Y VGND", ":11: unparsed capacitor"),
    ("Cw4 Y VGND 2e-16", "Cw4 Y VGND 2e-16 m=2", ":11: unparsed capacitor"),
    ("Cw4 Y VGND 2e-16", "Cw4 Y VGND -1e-21", ":11: Cw4 is -1e-21, a finite value of at least 0 expected"),
    ("Cw4 Y VGND 2e-16", "Cw4 Y VGND 1e999", ":11: Cw4 is 1e999"),
    ("Cw4 Y VGND 2e-16", "R4 Y VGND 20", ":11: R4 is neither a transistor (X) nor a capacitor (C)"),
    (".ends drbufp_1\n", ".ends drbufp_1\n.subckt drbufp_2 A\n.ends\n", ":16: second .subckt"),
    (".ends drbufp_1\n", "", ":2: .subckt drbufp_1 does not end"),
    ("* drbufp_1, a small", "+ drbufp_1, a small", ":1: continuation line with nothing to continue"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    with pytest.raises(WiringError) as error:
        wiring.read_netlist(edited(tmp_path, "drbufp_1", (old, new)))
    assert message in str(error.value)


def test_zero_capacitor_passes(tmp_path):
    path = edited(tmp_path, "drbufp_1", ("Cw4 Y VGND 2e-16", "Cw4 Y VGND 0"))
    assert wiring.read_netlist(path)["Y"] == pytest.approx(0.1)


@pytest.mark.parametrize("text, message", [(None, "drbufp_1.spice: no such netlist"),
                                           ("", "drbufp_1.spice: empty netlist"),
                                           ("* drbufp_1\n", "drbufp_1.spice: no .subckt")])
def test_empty_or_missing_netlist_fails(tmp_path, capsys, text, message):
    if text is not None:
        (tmp_path / "drbufp_1.spice").write_text(text)
    assert wiring.main(["--folder", str(tmp_path), "drbufp_1"]) == 1
    out = capsys.readouterr()
    assert message in out.err and out.out == ""


# the report

def test_report(capsys):
    assert wiring.main(["--folder", str(CASES), "drbufp_1", "drsdfp_1"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["drsdfp_1", "m1_a", "m1_b", "0.400", "fF", "0.500", "fF", "22.2%"]
    assert lines[2].split() == ["drbufp_1", "A", "A_N", "1.500", "fF", "1.400", "fF", "6.9%"]
    assert lines[-2:] == ["drbufp_1: 2 rail pairs, worst Y/Y_N at 18.2%",
                          "drsdfp_1: 5 rail pairs, worst m1_a/m1_b at 22.2%"]
    assert len(lines) == 9
