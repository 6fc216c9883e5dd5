import pytest

from hirail import polarity, spef
from hirail.library import ROOT
from hirail.spef import SpefError

CASES = ROOT / "tests" / "cases" / "spef"
NETLIST = CASES / "pair.v"
BLOCK = (CASES / "block.spef").read_text()
BLOCK_FF = (CASES / "block_ff.spef").read_text()


def edited(text, *changes):
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


def written(tmp_path, text, name="block.spef"):
    path = tmp_path / name
    path.write_text(text)
    return path


def refused(tmp_path, text):
    with pytest.raises(SpefError) as error:
        spef.read_spef(written(tmp_path, text))
    return str(error.value)


def pairs(caps, netlist=NETLIST):
    return spef.rail_pairs(polarity.read_netlist(netlist), polarity.read_table(polarity.TABLE), caps)


# capacitance per net

@pytest.mark.parametrize("name", ["block.spef", "block_ff.spef"])
def test_net_capacitance_worked_by_hand(name):
    caps = spef.read_spef(CASES / name)
    # net x (*5): ground 1.2 fF on xa Y, ground 1.0 fF on ba A, coupling 0.8 fF to x_n
    # 1 PF file: 0.0012 + 0.001 + 0.0008 = 0.003 pF = 3.0 fF
    # 1 FF file: 1.2 + 1 + 0.8 = 3.0 fF
    assert caps["x"] == pytest.approx(3.0)
    assert set(caps) == {"a[0]", "a_n[0]", "b", "b_n", "x", "x_n", "y", "y_n"}


def test_units_agree():
    in_pf = spef.read_spef(CASES / "block.spef")
    in_ff = spef.read_spef(CASES / "block_ff.spef")
    assert in_pf == pytest.approx(in_ff)


def test_unit_multiplier(tmp_path):
    caps = spef.read_spef(written(tmp_path, edited(BLOCK_FF, ("*C_UNIT 1 FF", "*C_UNIT 10 FF"))))
    assert caps["x"] == pytest.approx(30.0)


@pytest.mark.parametrize("total, passes", [("0.00300002", True), ("0.0030000270", True),
                                           ("0.0030000330", False), ("0.0029999670", False)])
def test_total_within_rounding(tmp_path, total, passes):
    # 1e-5 of 0.003 pF is 3e-8 pF
    text = edited(BLOCK, ("*D_NET *5 0.003\n", f"*D_NET *5 {total}\n"))
    if passes:
        assert spef.read_spef(written(tmp_path, text))["x"] == pytest.approx(3.0, rel=2e-5)
    else:
        assert "block.spef:84: D_NET x states" in refused(tmp_path, text)


@pytest.mark.parametrize("coupling, passes", [("9e-07", True), ("1.1e-06", False)])
def test_total_floor_on_a_tiny_net(tmp_path, coupling, passes):
    text = edited(BLOCK_FF, ("*D_NET *1 2\n", "*D_NET *1 0\n"),
                  ("1 a\\[0\\] 0.85\n2 *9:A 0.85\n3 *9:A *9:B 0.3\n",
                   f"1 a\\[0\\] 0\n2 *9:A 0\n3 *9:A *9:B {coupling}\n"))
    if passes:
        assert spef.read_spef(written(tmp_path, text))["a[0]"] == 0
    else:
        assert f"D_NET a[0] states 0 but its *CAP lines sum to {coupling}" in refused(tmp_path, text)


# rail pairs

@pytest.mark.parametrize("name, order", [
    ("block.spef", ["ba Y/Y_N", "xa Y/Y_N", "port b/b_n", "port a[0]/a_n[0]"]),
    ("swapped.spef", ["xa Y/Y_N", "ba Y/Y_N", "port a[0]/a_n[0]", "port b/b_n"]),
])
def test_worst_pair_first(name, order):
    assert [pair.name for pair in pairs(spef.read_spef(CASES / name))] == order


def test_mismatch_worked_by_hand():
    found = {pair.name: pair for pair in pairs(spef.read_spef(CASES / "block.spef"))}
    pair = found["xa Y/Y_N"]
    assert pair.nets == ("x", "x_n")
    assert pair.capacitances == pytest.approx((3.0, 2.5))
    # 100 x |3.0 - 2.5| / ((3.0 + 2.5) / 2) = 100 x 0.5 / 2.75 = 18.18 %
    assert pair.mismatch == pytest.approx(18.1818, abs=1e-4)
    assert found["port a[0]/a_n[0]"].mismatch == 0
    assert spef.mismatch(2.5, 3.0) == spef.mismatch(3.0, 2.5)
    assert spef.mismatch(0, 0) == 0


def test_missing_rail_fails(tmp_path, capsys):
    for net, pair in [("y_n", "ba Y/Y_N"), ("a_n[0]", "port a[0]/a_n[0]")]:
        caps = spef.read_spef(CASES / "block.spef")
        del caps[net]
        with pytest.raises(SpefError) as error:
            pairs(caps)
        assert str(error.value) == f"net {net} of {pair} is not in the SPEF"

    start = BLOCK.index("*D_NET *8")
    path = written(tmp_path, BLOCK[:start])
    assert spef.main([str(NETLIST), str(path)]) == 1
    out = capsys.readouterr()
    assert out.out == "" and "spef: net y_n of ba Y/Y_N is not in the SPEF" in out.err


@pytest.mark.parametrize("change, message", [
    ((".Y_N(y_n)", ".Y_N()"), "ba Y_N is not connected"),
    (("drbufn_1 ba", "nokit__buf_1 ba"), "unknown cell nokit__buf_1 (ba)"),
])
def test_netlist_without_full_pairs_fails(tmp_path, change, message):
    netlist = written(tmp_path, edited(NETLIST.read_text(), change), "pair.v")
    with pytest.raises(SpefError) as error:
        pairs(spef.read_spef(CASES / "block.spef"), netlist)
    assert message in str(error.value)


def test_no_pairs_fails(tmp_path):
    text = "module lone (b, y);\n input b;\n output y;\n\n sky130_fd_sc_hd__buf_1 keep (.A(b),\n    .X(y));\nendmodule\n"
    with pytest.raises(SpefError, match="no rail pairs in lone"):
        pairs({"b": 1.0, "y": 1.0}, written(tmp_path, text, "lone.v"))


# the report

def test_report(capsys):
    assert spef.main([str(NETLIST), str(CASES / "block.spef")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["ba", "Y/Y_N", "y", "y_n", "4.00", "fF", "5.00", "fF", "22.2%"]
    assert lines[1].split() == ["xa", "Y/Y_N", "x", "x_n", "3.00", "fF", "2.50", "fF", "18.2%"]
    assert lines[-1] == "4 rail pairs, worst ba Y/Y_N at 22.2%"
    assert len(lines) == 5


# SPEF files that can't be read

@pytest.mark.parametrize("change, message", [
    (("2 *10:A 0.001\n", "2 *10:A\n"), ":90: unparsed line in D_NET x: '2 *10:A'"),
    (("2 *10:A 0.001\n", "2 *10:A 0.001 0.0002\n"), ":90: unparsed line in D_NET x"),
    (("1 *9:Y *10:A 12.5 \n", "1 *9:Y 12.5\n"), ":93: unparsed line in D_NET x"),
    (("*D_NET *5 0.003\n", "*D_NET *5 0.0031\n"), ":84: D_NET x states 0.0031 but its *CAP lines sum to 0.003"),
    (("*D_NET *5 0.003\n", "*D_NET *15 0.003\n"), ":84: *D_NET *15 is not in the *NAME_MAP"),
    (("*D_NET *5 0.003\n", "*D_NET *5 3pF\n"), ":84: unparsed total capacitance '3pF' of D_NET x"),
    (("7.9 \n*END\n", "7.9 \n"), ":96: D_NET x_n does not end before the next *D_NET on line 109"),
    (("28.3 \n*END\n", "28.3 \n"), ":122: D_NET y_n does not end before the end of the file"),
    (("*D_NET *6 0.0025\n", "*D_NET *5 0.0025\n"), ":96: net x already listed on line 84"),
    (("*C_UNIT 1 PF\n", ""), ":35: no *C_UNIT before the first *D_NET"),
    (("*C_UNIT 1 PF\n", "*C_UNIT 1 NF\n"), ":12: unknown capacitance unit 'NF'"),
    (("*C_UNIT 1 PF\n", "*C_UNIT 0 PF\n"), ":12: *C_UNIT multiplier 0 is not positive"),
    (("*PORTS\nb I\n", "*PORTS\nb\n"), ":29: unparsed line: 'b'"),
    (("*10 ba\n", "*10 ba\n*10 bb\n"), ":27: *10 mapped twice"),
    (("*PORTS\nb I\n", "*PORTS\nb I\n*11 bb\n"), ":30: name map entry outside *NAME_MAP"),
    (("*END\n\n*D_NET *2", "*END\nstray\n*D_NET *2"), ":47: unparsed line between nets: 'stray'"),
    (("*D_NET *8 0.005\n", "*R_NET *8 0.005\n"), ":122: *R_NET found"),
])
def test_garbled_spef_fails(tmp_path, change, message):
    assert message in refused(tmp_path, edited(BLOCK, change))


def test_header_alone_fails(tmp_path):
    header = BLOCK[:BLOCK.index("*D_NET")]
    assert "block.spef:35: no *D_NET" in refused(tmp_path, header)
    assert "block.spef:34: no *C_UNIT" in refused(tmp_path, edited(header, ("*C_UNIT 1 PF\n", "")))


@pytest.mark.parametrize("text, message", [("", "block.spef: empty SPEF file"),
                                           ("\n  \n", "block.spef: empty SPEF file"),
                                           (None, "missing.spef: no such SPEF file")])
def test_empty_or_missing_spef_fails(tmp_path, capsys, text, message):
    path = tmp_path / "missing.spef" if text is None else written(tmp_path, text)
    assert spef.main([str(NETLIST), str(path)]) == 1
    out = capsys.readouterr()
    assert message in out.err and out.out == ""


def test_missing_netlist_fails(capsys):
    assert spef.main([str(CASES / "missing.v"), str(CASES / "block.spef")]) == 1
    assert "missing.v: no such netlist" in capsys.readouterr().err
