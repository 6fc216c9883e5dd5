import os
import re
import stat
import subprocess
from pathlib import Path

import pytest

from hirail import characterise, liberty, logic, verilog
from hirail.characterise import Arc, ArcTables, CharacterisationError
from hirail.library import CELLS, LOADS, REGISTERS, ROOT, SLEWS

CASES = Path(__file__).parent / "cases"
TT_LIB = ROOT / "lib" / "hirail__tt_025C_1v80.lib"


# side states

def test_xor_arcs_name_one_legal_side_state_each():
    found = characterise.arcs(CELLS["drxor2p_1"])
    assert len(found) == 8
    by_key = {(arc.pin, arc.output): arc for arc in found}
    assert by_key[("A", "Y")].when == "!A_N&B&!B_N"
    assert by_key[("B_N", "Y_N")].when == "A&!A_N&!B"
    assert all(arc.sense == "negative_unate" and arc.output_at_precharge == 1 for arc in found)


def test_n_polarity_arcs_start_from_inputs_at_one():
    found = characterise.arcs(CELLS["drxor2n_1"])
    by_key = {(arc.pin, arc.output): arc for arc in found}
    assert by_key[("A", "Y")].when == "A_N&B&!B_N"
    assert all(arc.output_at_precharge == 0 for arc in found)


def tables(arc, delays, slews):
    result = ArcTables.empty(arc, 1, len(delays))
    for edge in (0, 1):
        for column, (delay, slew) in enumerate(zip(delays, slews)):
            result.delay[edge][0][column] = delay
            result.slew[edge][0][column] = slew
            result.energy[edge][0][column] = 0.0
            result.charge[edge][0][column] = 0.0
    return result


def test_slowest_side_state_is_picked_in_either_order():
    first = Arc("A", "Y", (("B", 1),), "negative_unate", 1)
    second = Arc("A", "Y", (("B", 0),), "negative_unate", 1)
    fast = tables(first, [10e-12, 30e-12], [1e-12, 3e-12])
    slow = tables(second, [20e-12, 25e-12], [2e-12, 4e-12])
    for candidates in ([fast, slow], [slow, fast]):
        chosen = characterise.slowest(candidates)
        assert chosen.delay[0][0] == [20e-12, 30e-12]
        assert chosen.slew[0][0] == [2e-12, 3e-12]


def test_slowest_refuses_an_empty_choice():
    with pytest.raises(CharacterisationError):
        characterise.slowest([])


# ngspice output

EXPECTED = ["m0_0_0_0_d", "m0_0_0_0_s", "leak_0"]


def test_good_output_is_read():
    values = characterise.parse((CASES / "ngspice" / "good.out").read_text(), EXPECTED, "good")
    assert values["m0_0_0_0_d"] == pytest.approx(4.271e-11, rel=1e-9, abs=0)
    assert values["leak_0"] == pytest.approx(-3.891e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("case, message", [
    ("error.out", "ngspice reported"),
    ("failed_measure.out", "ngspice reported"),
    ("unparsable.out", "unreadable value"),
    ("garbled_value.out", "unreadable value"),
    ("missing.out", "measurements missing"),
    ("empty.out", "measurements missing"),
])
def test_bad_output_fails(case, message):
    with pytest.raises(CharacterisationError, match=message):
        characterise.parse((CASES / "ngspice" / case).read_text(), EXPECTED, case)


def test_other_rail_measures_are_read_and_garbled_ones_fail():
    text = "m0_0_0_1_b1 = 1.79e+00\nm0_0_0_1_w1 = 1.76e+00\n"
    values = characterise.parse(text, ["m0_0_0_1_b1", "m0_0_0_1_w1"], "rails")
    assert values["m0_0_0_1_w1"] == pytest.approx(1.76, rel=1e-9, abs=0)
    with pytest.raises(CharacterisationError, match="unreadable value"):
        characterise.parse("m0_0_0_1_w1 = 1.7.6\n", ["m0_0_0_1_w1"], "rails")
    with pytest.raises(CharacterisationError, match="measurements missing"):
        characterise.parse(text, ["m0_0_0_1_b1", "m0_0_0_1_w1", "m0_0_0_0_w1"], "rails")


# internal energy from the measures, against hand figures

def filled(other_end: float) -> ArcTables:
    """drxor2p_1's A to Y at tt, every point alike: the supply gives 20 fC, and on the flush edge Y rises
    from 0 to VDD while Y_N starts at VDD and ends at other_end (V)."""
    spec, corner = CELLS["drxor2p_1"], characterise.CORNERS["tt"]
    arc = next(arc for arc in characterise.arcs(spec) if (arc.pin, arc.output) == ("A", "Y"))
    job = characterise.Job(spec, corner, "A", [arc], Path("unused.spice"), Path("unused"))
    values = {}
    for row in range(7):
        for column in range(7):
            for edge in (0, 1):
                prefix = f"m0_{row}_{column}_{edge}"
                values.update({f"{prefix}_d": 30e-12, f"{prefix}_s": 20e-12, f"{prefix}_e": -20e-15,
                               f"{prefix}_q": 1e-15, f"{prefix}_a": 1.8 * (1 - edge), f"{prefix}_v": 1.8 * edge,
                               f"{prefix}_b1": 1.8, f"{prefix}_w1": other_end if edge else 1.8})
    found = {}
    characterise.fill(found, job, values, {(arc, 0): 0.0, (arc, 1): 0.0})
    return found[arc]


def test_flush_energy_adds_the_other_rails_recharge_still_owed():
    load = CELLS["drxor2p_1"].loads("tt")[6] * 1e-12
    settled, short = filled(1.8), filled(1.8 - 0.036)
    # 20 fC at 1.8 V is 36 fJ; Y's rise put load x 1.8 V x 1.8 V on the load
    assert settled.energy[1][0][6] * 1e15 == pytest.approx((36e-15 - load * 3.24) * 1e15, abs=0, rel=1e-9)
    # Y_N 2% short of VDD: the supply still owes it load x 0.036 V, at 1.8 V
    assert (short.energy[1][0][6] - settled.energy[1][0][6]) * 1e15 == \
        pytest.approx(load * 0.036 * 1.8 * 1e15, abs=0, rel=1e-9)
    # the evaluation edge, where Y_N stays at VDD, does not move
    assert short.energy[0][0][6] == settled.energy[0][0][6]


def test_flush_energy_owes_nothing_to_a_rail_that_ends_above_its_start():
    assert filled(1.8 + 0.036).energy[1][0][6] == filled(1.8).energy[1][0][6]


def test_each_arc_measures_the_other_outputs_at_the_windows_ends():
    spec, corner = CELLS["drxor2p_1"], characterise.CORNERS["tt"]
    arc = next(arc for arc in characterise.arcs(spec) if (arc.pin, arc.output) == ("A", "Y"))
    control, expected = characterise.arc_commands(spec, corner, "A", [arc], (0.01,), (0.0769143,))
    assert {"m0_0_0_1_b1", "m0_0_0_1_w1"} <= set(expected)
    ends = [line for line in control if line.startswith("meas tran m0_0_0_1_") and "v(o_Y_N)" in line]
    ramp, begin, finish, _ = characterise.window(corner, 0.01, 0.0769143)
    assert [line.split("at=")[1] for line in ends] == [f"{begin - 0.05:.6g}n", f"{finish:.6g}n"]
    # the flush edge's transient is the last one, and its measures come before its vectors are destroyed
    tran = max(index for index, line in enumerate(control) if line.startswith("tran "))
    destroy = control.index("destroy all", tran)
    assert all(tran < control.index(line) < destroy for line in ends)


def fake_ngspice(folder: Path, script: str) -> str:
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


def job(tmp_path):
    spec = CELLS["drbufp_1"]
    netlist = tmp_path / "drbufp_1.spice"
    netlist.write_text("* stand-in\n")
    return characterise.Job(spec, characterise.CORNERS["tt"], "A_N", characterise.arcs(spec)[1:], netlist,
                            tmp_path / "run")


@pytest.mark.parametrize("script, message", [
    ("echo 'Error: no such model' ; exit 1\n", "exited with 1"),
    ("exit 0\n", "printed nothing"),
    ("echo 'm0_0_0_0_d = nonsense'\n", "unreadable value"),
])
def test_ngspice_run_that_goes_wrong_fails(tmp_path, script, message):
    with pytest.raises(CharacterisationError, match=message):
        characterise.run(job(tmp_path), ngspice=fake_ngspice(tmp_path, script))


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="not found"):
        characterise.run(job(tmp_path), ngspice=str(tmp_path / "no-such-ngspice"))


# Liberty figures of our own

def test_max_capacitance_interpolates_to_the_transition_limit():
    arc = Arc("A", "Y", (), "negative_unate", 1)
    found = tables(arc, [0.1e-9, 0.2e-9, 0.3e-9], [0.5e-9, 1.0e-9, 2.0e-9])
    assert liberty.max_capacitance([found], (0.01, 0.02, 0.04)) == pytest.approx(0.03)


def test_max_capacitance_is_the_top_load_when_never_reached():
    arc = Arc("A", "Y", (), "negative_unate", 1)
    found = tables(arc, [0.1e-9, 0.2e-9], [0.5e-9, 1.0e-9])
    assert liberty.max_capacitance([found], (0.01, 0.02)) == 0.02


def test_indices_are_the_kits():
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    for corner, name in (("tt", "tt_025C_1v80"), ("ss", "ss_100C_1v60")):
        text = (kit / f"sky130_fd_sc_hd__{name}.lib").read_text()
        for cell, loads in LOADS.items():
            block = text[text.index(f'cell ("{cell}")'):]
            block = block[block.index("cell_rise"):]
            index_1 = [float(v) for v in re.search(r'index_1\("([^"]+)"', block).group(1).split(",")]
            index_2 = [float(v) for v in re.search(r'index_2\("([^"]+)"', block).group(1).split(",")]
            assert index_1 == pytest.approx(SLEWS[corner], rel=1e-5)
            assert index_2 == pytest.approx(loads[corner], rel=1e-5)


# Verilog delays

def specify(path: Path) -> dict:
    found = {}
    for match in re.finditer(r"\((\w+) [-+]?=> (\w+)\) = \(([\d.]+), ([\d.]+)\);", path.read_text()):
        found[(match.group(1), match.group(2))] = (float(match.group(3)), float(match.group(4)))
    return found


@pytest.mark.parametrize("name", sorted(CELLS))
def test_verilog_delay_is_the_tt_table_at_the_stated_point(name):
    library = liberty.parse(TT_LIB.read_text())
    written = specify(ROOT / "verilog" / f"{name}.v")
    cell = library.one("cell", name)
    checked = 0
    for output in CELLS[name].outputs:
        for timing in cell.one("pin", output).find("timing"):
            pin = timing.attributes["related_pin"]
            rise = timing.one("cell_rise").table()[verilog.POINT[0]][verilog.POINT[1]]
            fall = timing.one("cell_fall").table()[verilog.POINT[0]][verilog.POINT[1]]
            assert written[(pin, output)] == pytest.approx((rise, fall), abs=5e-5)
            assert abs(rise - fall) > 1e-4, "rise and fall too close to tell a swap"
            checked += 1
    assert checked == len(characterise.arcs(CELLS[name]))


def test_liberty_reader_refuses_garbage():
    with pytest.raises(liberty.LibertyError):
        liberty.parse('library ("x") { cell ("y") { area : 1 ; } ')
    with pytest.raises(liberty.LibertyError):
        liberty.parse("no library here ;")


# one point against a deck written apart from the characteriser

def test_buffer_delays_match_a_second_deck(tmp_path):
    netlist = ROOT / "build" / "extracted" / "drbufp_1.spice"
    assert netlist.is_file(), "run make first"
    deck = (CASES / "arc_drbufp_1_tt.sp").read_text().format(models=characterise.models(), netlist=netlist)
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    printed = dict(re.findall(r"^(evaluate|precharge) = (\S+)", done.stdout, re.M))
    assert set(printed) == {"evaluate", "precharge"}, done.stdout[-2000:]

    timing = liberty.parse(TT_LIB.read_text()).one("cell", "drbufp_1").one("pin", "Y").one("timing")
    assert timing.attributes["related_pin"] == "A_N"
    table_fall = timing.one("cell_fall").table()[2][2] * 1e-9
    table_rise = timing.one("cell_rise").table()[2][2] * 1e-9
    assert float(printed["evaluate"]) == pytest.approx(table_fall, rel=0.03)
    assert float(printed["precharge"]) == pytest.approx(table_rise, rel=0.03)
    assert abs(table_rise - table_fall) / table_fall > 0.1, "edges too alike to catch a swap"


# internal energy against decks written apart from the characteriser, each window run until every node
# has settled, with the supply current at its end standing for leakage

SS_LIB = ROOT / "lib" / "hirail__ss_100C_1v60.lib"
ENERGY_POINTS = {
    # (cell, corner): (output, related pin, row, column, ns after the ramp ends), at the slowest clock
    # slew and the largest load for the register, and at the fastest slew and the largest load for the XOR
    ("drsdfp_1", "tt"): ("Q", "CLK", 6, 6, 20.0),
    ("drsdfp_1", "ss"): ("Q", "CLK", 6, 6, 40.0),
    ("drxor2p_1", "tt"): ("Y", "A", 0, 6, 30.0),
    ("drxor2p_1", "ss"): ("Y", "A", 0, 6, 40.0),
}


def deck_energy(tmp_path, name: str, corner: str, slew: float, load: float, span: float) -> tuple:
    """Internal energy (J) of each edge the deck measures, by the output's edge, and what it printed.
    The register's deck measures Q rising and then falling, the XOR's Y rising on the flush."""
    netlist = ROOT / "build" / "extracted" / f"{name}.spice"
    assert netlist.is_file(), "run make first"
    setting = characterise.CORNERS[corner]
    vdd, ramp = setting.vdd, slew * characterise.RAMP_PER_SLEW
    if name == "drsdfp_1":
        t1 = 12.0 + ramp + span
        t2 = t1 + 12.0
        times = dict(edge_end=12.0 + ramp, t1=t1, t1_end=t1 + 0.03, dn=t1 + 4.0, dn_end=t1 + 4.03, t2=t2,
                     t2_end=t2 + ramp, t2_begin=t2 - 0.05, stop=t2 + ramp + span)
        windows = {"rise": ("", 11.95, t1), "fall": ("fall_", t2 - 0.05, times["stop"])}
        outputs = ("q", "qn")
    else:
        times = dict(rise_end=1.0 + ramp, fall_end=10.0 + ramp, stop=10.0 + ramp + span)
        windows = {"rise": ("", 9.95, times["stop"])}
        outputs = ("y", "yn")
    text = (CASES / f"energy_{name}.sp").read_text().format(
        models=characterise.models(), netlist=netlist, corner=corner, temp=setting.temp, vdd=vdd,
        ramp=f"{ramp:.6g}", load=f"{load:.6g}", **{key: f"{value:.6g}" for key, value in times.items()})
    (tmp_path / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    printed = {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    energies = {}
    for edge, (prefix, begin, end) in windows.items():
        wanted = {f"{prefix}charge", f"{prefix}quiet"} | {f"{prefix}{output}_{side}" for output in outputs
                                                          for side in ("start", "end")}
        assert wanted <= set(printed), done.stdout[-2000:]
        supplied = -(printed[f"{prefix}charge"] - printed[f"{prefix}quiet"] * (end - begin) * 1e-9) * vdd
        # what an output's capacitor holds more at the end came from the supply and is not internal;
        # what a falling output lost went to ground
        stored = sum(load * 1e-12 * max(0.0, printed[f"{prefix}{output}_end"] - printed[f"{prefix}{output}_start"])
                     * vdd for output in outputs)
        energies[edge] = supplied - stored
    return energies, printed


@pytest.mark.parametrize("name, corner", sorted(ENERGY_POINTS))
def test_internal_energy_matches_a_second_deck(tmp_path, name, corner):
    output, related, row, column, span = ENERGY_POINTS[(name, corner)]
    library = liberty.parse((TT_LIB if corner == "tt" else SS_LIB).read_text())
    power = [group for group in library.one("cell", name).one("pin", output).find("internal_power")
             if group.attributes.get("related_pin") == related]
    assert len(power) == 1
    rise = power[0].one("rise_power")
    slew, load = rise.floats("index_1")[row], rise.floats("index_2")[column]
    assert slew == pytest.approx(SLEWS[corner][row]) and load == pytest.approx({**CELLS, **REGISTERS}[name].loads(corner)[column])
    energies, printed = deck_energy(tmp_path, name, corner, slew, load, span)
    # every output ends each window at a rail, so the deck's windows hold whole events
    vdd = characterise.CORNERS[corner].vdd
    ends = [printed[key] / vdd for key in printed if key.endswith("_end")]
    assert all(abs(level - round(level)) < 0.005 for level in ends), printed
    for edge, energy in energies.items():
        table = power[0].one(f"{edge}_power").table()[row][column] * 1e-12
        assert energy > 0
        # in fJ, with no absolute margin: pytest.approx's default of 1e-12 would pass any energy in J
        assert table * 1e15 == pytest.approx(energy * 1e15, rel=0.10, abs=0), \
            f"{edge}: table {table * 1e15:.2f} fJ, deck {energy * 1e15:.2f} fJ"


@pytest.mark.parametrize("path", [TT_LIB, SS_LIB], ids=["tt", "ss"])
def test_no_rising_output_returns_energy(path):
    """An output that rises charges its load from VPWR, so its internal energy cannot be negative."""
    library = liberty.parse(path.read_text())
    checked = set()
    for name, spec in {**CELLS, **REGISTERS}.items():
        for output in spec.outputs:
            for power in library.one("cell", name).one("pin", output).find("internal_power"):
                values = power.one("rise_power").floats("values")
                assert min(values) > 0, f"{name} {output} from {power.attributes.get('related_pin')}: {min(values)} pJ"
                checked.add((name, output))
    assert checked == {(name, output) for name, spec in {**CELLS, **REGISTERS}.items() for output in spec.outputs}


def test_logic_expressions_read_liberty_functions():
    function = logic.Expression(CELLS["drxor2p_1"].functions["Y"])
    assert function({"A": 1, "A_N": 0, "B": 1, "B_N": 0}) == 0
    assert function({"A": 1, "A_N": 0, "B": 0, "B_N": 1}) == 1
    with pytest.raises(logic.ExpressionError):
        logic.Expression("A & (B")
