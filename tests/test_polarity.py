import pytest

from hirail import polarity
from hirail.library import ALL_CELLS, CELLS, REGISTERS, ROOT
from hirail.polarity import PolarityError

CASES = ROOT / "tests" / "cases" / "polarity"
CLEAN = (CASES / "clean.v").read_text()


def edited(*changes):
    text = CLEAN
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


def problems(tmp_path, text):
    path = tmp_path / "block.v"
    path.write_text(text)
    found, _ = polarity.check(polarity.read_netlist(path), polarity.read_table(polarity.TABLE))
    return found


def refused(tmp_path, text):
    with pytest.raises(PolarityError) as error:
        problems(tmp_path, text)
    return str(error.value)


# the table

def test_table_follows_the_library():
    table = polarity.read_table(polarity.TABLE)
    assert set(table) == set(ALL_CELLS)
    flushed = {0: "N", 1: "P"}
    for name, spec in ALL_CELLS.items():
        pins = table[name]["pins"]
        assert set(pins) == set(spec.ports)
        assert {pin for pin in pins if pins[pin]["direction"] == "input"} == set(spec.inputs)
        assert {pin for pin in pins if pins[pin]["direction"] == "output"} == set(spec.outputs)
        supplies = set(spec.ports) - set(spec.inputs) - set(spec.outputs)
        assert all(pins[pin]["polarity"] == "none" for pin in supplies)
    for name, spec in CELLS.items():
        assert table[name]["kind"] == flushed[1 - spec.precharge]
        assert all(table[name]["pins"][pin]["polarity"] == flushed[spec.precharge] for pin in spec.inputs)
        assert all(table[name]["pins"][pin]["polarity"] == flushed[1 - spec.precharge] for pin in spec.outputs)
    register = table["drsdfp_1"]
    assert register["kind"] == "pair"
    labels = {pin: register["pins"][pin]["polarity"] for pin in REGISTERS["drsdfp_1"].ports}
    assert labels["D"] == labels["D_N"] == flushed[REGISTERS["drsdfp_1"].precharge]
    assert labels["SI"] == labels["SI_N"] == labels["Q"] == labels["Q_N"] == "N"
    assert labels["CLK"] == labels["SE"] == "none"


def test_missing_or_garbled_table_fails(tmp_path, capsys):
    clean = str(CASES / "clean.v")
    assert polarity.main([clean, "--table", str(tmp_path / "none.toml")]) == 1
    (tmp_path / "bad.toml").write_text(polarity.TABLE.read_text().replace('kind = "N"', 'kind = "NP"', 1))
    assert polarity.main([clean, "--table", str(tmp_path / "bad.toml")]) == 1
    (tmp_path / "cut.toml").write_text(polarity.TABLE.read_text()[:300])
    assert polarity.main([clean, "--table", str(tmp_path / "cut.toml")]) == 1
    out = capsys.readouterr()
    assert "no such polarity table" in out.err and "kind 'NP'" in out.err and "cannot read" in out.err
    assert out.out.count("polarity: FAIL") == 3


# clean netlists

def test_clean_netlists_pass(capsys):
    assert polarity.main([str(CASES / "clean.v")]) == 0
    assert polarity.main([str(ROOT / "block" / "drfl_pipe4.v")]) == 0
    out = capsys.readouterr().out
    assert "pipe2: 12 instances (7 DRFL, 5 kit), 20 DR nets, 18 edges checked, 13 rail pairs checked" in out
    assert "24 instances (24 DRFL, 0 kit)" in out and out.count("polarity: PASS") == 2


@pytest.mark.parametrize("rails", [("x", "x_n"), ("x_n", "x")])
def test_rail_pair_passes_in_either_order(tmp_path, rails):
    assert problems(tmp_path, edited(("(.A(x),\n    .A_N(x_n)", f"(.A({rails[0]}),\n    .A_N({rails[1]})"))) == []


def test_escaped_bus_bit_is_the_bit(tmp_path):
    netlist = polarity.read_netlist(CASES / "clean.v")
    assert next(i for i in netlist.instances if i.name == "ra").connections["D"] == "d[0]"
    assert "d[2] is outside the range of d" in refused(tmp_path, edited((r"\d[0] ", r"\d[2] ")))
    assert problems(tmp_path, edited((r".D_N(d_n[0])", r".D_N(\d_n[1] )"), (".D_N(d_n[1])", ".D_N(d_n[0])"))) == [
        "split rail pair: ra (drsdfp_1) D/D_N from port d[0] and port d_n[1]",
        "split rail pair: rb (drsdfp_1) D/D_N from port d[1] and port d_n[0]"]


# violations

def test_p_to_p(tmp_path, capsys):
    path = tmp_path / "block.v"
    path.write_text(edited(("drxor2n_1 xn", "drxor2p_1 xn")))
    assert polarity.main([str(path)]) == 1
    out = capsys.readouterr().out
    assert "P to P: xp (drxor2p_1) Y -> xn (drxor2p_1) A on net x\n" in out
    assert "P to P: xn (drxor2p_1) Y -> bp (drbufp_1) A on net y\n" in out
    assert out.endswith("polarity: FAIL\n")


def test_n_to_n_and_pair_to_pair(tmp_path):
    found = problems(tmp_path, edited(("drbufp_1 bp", "drbufn_1 bp")))
    assert "N to N: xn (drxor2n_1) Y_N -> bp (drbufn_1) A_N on net y_n" in found
    assert "N to pair: bp (drbufn_1) Y -> ro (drsdfp_1) D on net z" in found
    found = problems(tmp_path, edited((".D(z),\n    .D_N(z_n)", ".D(qb),\n    .D_N(qb_n)")))
    assert found == ["pair to pair: rb (drsdfp_1) Q -> ro (drsdfp_1) D on net qb",
                     "pair to pair: rb (drsdfp_1) Q_N -> ro (drsdfp_1) D_N on net qb_n"]


@pytest.mark.parametrize("rails, sources", [
    (("w", "x_n"), "bq (drbufp_1) Y and xp (drxor2p_1) Y_N"),
    (("x", "w_n"), "xp (drxor2p_1) Y and bq (drbufp_1) Y_N"),
    (("x", "x"), "xp (drxor2p_1) Y and xp (drxor2p_1) Y"),
])
def test_split_rail_pair(tmp_path, rails, sources):
    text = edited(("(.A(x),\n    .A_N(x_n)", f"(.A({rails[0]}),\n    .A_N({rails[1]})"))
    assert problems(tmp_path, text) == [f"split rail pair: xn (drxor2n_1) A/A_N from {sources}"]


def test_split_output_ports(tmp_path):
    text = edited((".Q(q),", ".Q(q_int),"), (" wire net1;", " wire net1;\n wire q_int;"))
    assert problems(tmp_path, text) == [
        "split rail pair: ports q/q_n from net q, without a single driver and ro (drsdfp_1) Q_N"]


def test_kit_cells_on_rails(tmp_path):
    buffered = edited((" wire net1;", " wire net1;\n wire xb;"), (".A(x),", ".A(xb),"),
                      (" drbufp_1 bp", " sky130_fd_sc_hd__buf_1 rebuffer (.A(x),\n    .X(xb));\n drbufp_1 bp"))
    found = problems(tmp_path, buffered)
    assert "kit cell on a rail: rebuffer (sky130_fd_sc_hd__buf_1) A on net x" in found
    assert "kit cell on a rail: rebuffer (sky130_fd_sc_hd__buf_1) X on net xb" in found
    assert "split rail pair: xn (drxor2n_1) A/A_N from net xb, on a kit cell and xp (drxor2p_1) Y_N" in found
    loaded = edited((" wire net1;", " wire net1;\n wire spare;"),
                    (" drbufp_1 bp", " sky130_fd_sc_hd__clkbuf_1 probe (.A(y),\n    .X(spare));\n drbufp_1 bp"))
    assert problems(tmp_path, loaded) == ["kit cell on a rail: probe (sky130_fd_sc_hd__clkbuf_1) A on net y"]


@pytest.mark.parametrize("pin", [".B_N()", ""])
def test_unconnected_rail(tmp_path, pin):
    text = edited((",\n    .B_N(w_n),\n    .Y(y)", f",\n    {pin},\n    .Y(y)" if pin else ",\n    .Y(y)"))
    assert problems(tmp_path, text) == ["unconnected: xn (drxor2n_1) B_N"]


def test_drivers(tmp_path):
    found = problems(tmp_path, edited((".Y(w),", ".Y(x),")))
    assert "2 drivers on net x: bq (drbufp_1) Y, xp (drxor2p_1) Y" in found
    assert "no driver on net w" in found
    found = problems(tmp_path, edited((".SE(net1),\n    .SI(qa)", ".SE(x),\n    .SI(qa)")))
    assert found == ["pin without polarity on a rail: rb (drsdfp_1) SE on net x"]


# netlists that can't be checked

@pytest.mark.parametrize("cell", ["nokit__inv_1", "drxor3p_1"])
def test_unknown_cell(tmp_path, cell):
    assert f":72: unknown cell {cell} (xn)" in refused(tmp_path, edited(("drxor2n_1 xn", f"{cell} xn")))


def test_pin_missing_from_the_table(tmp_path):
    assert "pin C of drxor2n_1 (xn) is not in the polarity table" in refused(tmp_path, edited((".B_N(w_n)", ".C(w_n)")))


@pytest.mark.parametrize("change, message", [
    ((" drbufp_1 bp", " assign y = x;\n drbufp_1 bp"), ":40: assign is outside the structural subset"),
    ((".A(qb_n),\n    .A_N(qb)", "qb_n,\n    qb"), ":44: unnamed connection on instance bq"),
    ((".A(qb_n),", ".A({qb_n}),"), ":44: concatenation on bq A"),
    ((".A(qb_n),", ".A(1'b0),"), ":44: constant 1'b0 on bq A"),
    ((".A(qb_n),", ".A(qc_n),"), ":44: undeclared net qc_n on bq A"),
    ((".A(qb_n),", ".A(d),"), ":44: whole bus d on bq A"),
    (("endmodule", "endmodule\nmodule spare ();\nendmodule"), ":85: second module"),
    (("endmodule", ""), ":83: endmodule missing"),
    ((" input se;", " input se;\n input spare;"), ":15: input spare is not in the module header"),
])
def test_outside_the_subset(tmp_path, change, message):
    assert message in refused(tmp_path, edited(change))


def test_netlist_cut_inside_an_instance_fails(tmp_path, capsys):
    cut = tmp_path / "garbled.v"
    cut.write_text("".join((CASES / "clean.v").read_text().splitlines(keepends=True)[:48]))
    assert polarity.main([str(cut)]) == 1
    out = capsys.readouterr()
    assert "garbled.v:48: netlist ends inside instance ra" in out.err and out.out == "polarity: FAIL\n"


@pytest.mark.parametrize("name, message", [("empty.v", "empty.v: empty netlist"),
                                           ("missing.v", "missing.v: no such netlist")])
def test_unreadable_netlist_fails(capsys, name, message):
    assert polarity.main([str(CASES / name)]) == 1
    out = capsys.readouterr()
    assert message in out.err and out.out == "polarity: FAIL\n"
