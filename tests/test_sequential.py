from pathlib import Path

import pytest

from hirail import liberty, sequential, verilog
from hirail.characterise import CORNERS, CharacterisationError
from hirail.library import CONSTRAINT_SLEWS, REGISTERS, SLEWS
from hirail.sequential import Search, SearchError, run_search
from test_characterise import fake_ngspice

SPEC = REGISTERS["drsdfp_1"]


# searches

def flips_at(threshold):
    return lambda offsets: [offset >= threshold for offset in offsets]


@pytest.mark.parametrize("copies", [1, 6])
@pytest.mark.parametrize("threshold", [0.1234, -0.0871, 0.45, -0.6])
def test_search_returns_the_flip_within_its_stop_step(copies, threshold):
    # the bracket holds the first two; the others need widening down or up
    found = run_search(Search("test", -0.1, 0.3, copies=copies), flips_at(threshold))
    assert threshold <= found <= threshold + sequential.STOP_NS + 1e-9


def test_search_just_past_its_stop_step_takes_another_round():
    search = Search("test", 0.0, 1.0, stop=0.002)
    search.update([0.1, 0.1021], [False, True])
    assert not search.done
    search.update([0.1019], [False])
    assert search.done and search.value == 0.1021


@pytest.mark.parametrize("outcome", [True, False])
def test_search_that_never_flips_fails(outcome):
    with pytest.raises(SearchError, match="never flipped|no flip"):
        run_search(Search("test", -0.1, 0.3), lambda offsets: [outcome] * len(offsets))


def test_search_out_of_rounds_fails_rather_than_returning_an_edge():
    with pytest.raises(SearchError, match="wide after 3"):
        run_search(Search("test", -0.1, 0.3, rounds=3), flips_at(0.1234))


def test_search_ignores_a_pass_below_a_fail():
    search = Search("test", 0.0, 1.0)
    search.update([0.2, 0.3, 0.5], [True, False, True])
    assert search.edges() == (0.3, 0.5)


def test_search_refuses_mismatched_outcomes_and_empty_brackets():
    with pytest.raises(SearchError):
        Search("test", 0.3, 0.3)
    with pytest.raises(SearchError):
        Search("test", 0.0, 1.0).update([0.1, 0.2], [True])


def test_pushout_limit_in_both_orders():
    reference = [("Q", 100e-12), ("Q_N", 120e-12)]
    assert sequential.captured_in_time([("Q", 109.9e-12), ("Q_N", 131.9e-12)], reference)
    assert not sequential.captured_in_time([("Q", 110.1e-12), ("Q_N", 120e-12)], reference)
    assert not sequential.captured_in_time([("Q", 100e-12), ("Q_N", 132.1e-12)], reference)
    assert not sequential.captured_in_time([("Q", None), ("Q_N", 120e-12)], reference)


# the register's function

def test_flush_capture_clears_both_outputs_and_evaluation_gives_q_equal_d():
    pins = {"CLK": 0, "D": 1, "D_N": 1, "SE": 0, "SI": 0, "SI_N": 0}
    assert sequential.outputs_of(SPEC, sequential.states_after(SPEC, pins)) == {"Q": 0, "Q_N": 0}
    pins.update(D_N=0)
    assert sequential.outputs_of(SPEC, sequential.states_after(SPEC, pins)) == {"Q": 1, "Q_N": 0}
    pins.update(SE=1, SI=0, SI_N=1)
    assert sequential.outputs_of(SPEC, sequential.states_after(SPEC, pins)) == {"Q": 0, "Q_N": 1}


def test_each_constrained_pin_moves_an_output_in_its_group():
    for group in sequential.groups(SPEC).values():
        for pin in group.pins:
            assert sequential.watched(SPEC, group, pin, 0, 1)
    assert [output for output, _ in sequential.watched(SPEC, sequential.groups(SPEC)["SE"], "SE", 0, 1)] == ["Q", "Q_N"]


# waveforms

def test_integral_and_crossing_against_hand_figures():
    times = [0.0, 1e-9, 2e-9, 3e-9]
    current = [0.0, 2e-6, 2e-6, 0.0]
    # trapezoids: 1 fC + 2 fC + 1 fC
    assert sequential.integral(times, current, 0.0, 3e-9) == pytest.approx(4e-15)
    assert sequential.integral(times, current, 0.5e-9, 1.5e-9) == pytest.approx(0.375e-15 + 1e-15)
    ramp = [0.0, 0.0, 1.8, 1.8]
    assert sequential.crossing(times, ramp, 0.9, True, 0.0) == pytest.approx(1.5e-9)
    assert sequential.crossing(times, ramp, 0.9, False, 0.0) is None
    with pytest.raises(CharacterisationError):
        sequential.integral(times, current, 0.0, 4e-9)


def write(path: Path, text: str) -> Path:
    path.write_text(text)
    return path


def test_wrdata_reader_fails_on_missing_garbled_or_misnamed_files(tmp_path):
    names = ["v(o_q_0)", "i(vp_0)"]
    good = write(tmp_path / "good.txt", " time v(o_q_0) i(vp_0)\n 0 0 0\n 1e-9 1.8 -1e-6\n")
    assert sequential.read_wrdata(good, names)["i(vp_0)"] == [0.0, -1e-6]
    with pytest.raises(CharacterisationError, match="no waveform"):
        sequential.read_wrdata(tmp_path / "missing.txt", names)
    with pytest.raises(CharacterisationError, match="unreadable"):
        sequential.read_wrdata(write(tmp_path / "bad.txt", " time v(o_q_0) i(vp_0)\n 0 0 nan?\n"), names)
    with pytest.raises(CharacterisationError, match="not the vectors"):
        sequential.read_wrdata(write(tmp_path / "names.txt", " time v(o_q_n_0) i(vp_0)\n 0 0 0\n 1 1 1\n"), names)
    with pytest.raises(CharacterisationError, match="expected 3"):
        sequential.read_wrdata(write(tmp_path / "short.txt", " time v(o_q_0) i(vp_0)\n 0 0\n 1 1 1\n"), names)


def test_session_fails_on_an_ngspice_error_or_an_early_exit(tmp_path):
    echoing = fake_ngspice(tmp_path, 'while read line; do case "$line" in echo*) echo "${line#echo }";; '
                                     'tran*) echo "Error: timestep too small";; quit) exit 0;; esac; done\n')
    session = sequential.Session(tmp_path / "one", "* deck\n.end\n", echoing)
    with pytest.raises(CharacterisationError, match="timestep too small"):
        session.send(["tran 1p 1n"])
    session.close()
    quitting = fake_ngspice(tmp_path, "exit 0\n")
    with pytest.raises(CharacterisationError, match="ended before|exited"):
        sequential.Session(tmp_path / "two", "* deck\n.end\n", quitting)
    with pytest.raises(CharacterisationError, match="not found"):
        sequential.Session(tmp_path / "three", "* deck\n.end\n", str(tmp_path / "nokit-ngspice"))
    silent = fake_ngspice(tmp_path, "sleep 30\n")
    with pytest.raises(CharacterisationError, match="no answer in 1 s"):
        sequential.Session(tmp_path / "four", "* deck\n.end\n", silent, timeout=1)


# Liberty and Verilog of a register, from made-up tables

def made_up_result():
    corner = CORNERS["tt"]
    clock = sequential.ClockTables()
    for output in SPEC.outputs:
        for number, edge in enumerate(("rise", "fall")):
            clock.delay[(output, edge)] = [[(0.1 + 0.01 * row + 0.001 * column + 0.02 * number) * 1e-9
                                            for column in range(7)] for row in range(7)]
            clock.slew[(output, edge)] = [[(0.02 + 0.1 * column) * 1e-9 for column in range(7)] for _ in range(7)]
            clock.energy[(output, edge)] = [[20e-15] * 7 for _ in range(7)]
    clock.clock_energy = {"rise": [13e-15] * 7, "fall": [22e-15] * 7}
    clock.clock_charge = {"rise": 2.7e-15 * 1.8, "fall": 2.6e-15 * 1.8}
    pins = sequential.PinTables()
    for state, outputs in sequential.leakage_states(SPEC):
        pins.leakage.append((state, outputs, 10e-9))
    for pin in ("D", "D_N", "SI", "SI_N", "SE"):
        for edge in ("rise", "fall"):
            pins.energy[(pin, edge)] = [8e-15] * 7
            pins.charge[(pin, edge)] = 1.4e-15 * 1.8
    constraints = {}
    for kind, sign in (("setup", 1), ("hold", -1)):
        for pin in ("D", "D_N", "SI", "SI_N", "SE"):
            for number, edge in enumerate(("rise", "fall")):
                constraints[(kind, pin, edge)] = [[sign * (0.05 + 0.1 * row + 0.2 * column + 0.01 * number) * 1e-9
                                                   for column in range(3)] for row in range(3)]
    return sequential.RegisterResult(SPEC, corner, clock, pins, constraints, 0, 0, 0.0)


def test_register_liberty_has_two_flip_flops_and_every_constraint(monkeypatch):
    import types
    monkeypatch.setattr(liberty, "_sizing", lambda spec: {})
    spec = SPEC.__class__(**{**SPEC.__dict__, "generator": lambda widths: types.SimpleNamespace(sites=44)})
    result = made_up_result()
    result.spec = spec
    library = liberty.parse(liberty.write(CORNERS["tt"], [result]))
    cell = library.one("cell", "drsdfp_1")
    assert sorted(group.args[0] for group in cell.find("ff")) == ["IQ_a", "IQ_b"]
    assert cell.one("pin", "Q").attributes["function"] == "IQN_b"
    for pin in ("D", "D_N", "SI", "SI_N", "SE"):
        kinds = sorted(timing.attributes["timing_type"] for timing in cell.one("pin", pin).find("timing"))
        assert kinds == ["hold_rising", "setup_rising"]
    setup = next(timing for timing in cell.one("pin", "D").find("timing") if timing.attributes["timing_type"] == "setup_rising")
    assert setup.one("fall_constraint").floats("index_1") == list(CONSTRAINT_SLEWS["tt"])
    assert setup.one("fall_constraint").table()[1][2] == pytest.approx(0.05 + 0.1 + 0.4 + 0.01)

    # the Verilog's delays and checks are the tables at the stated points
    text = verilog.register_module(spec, library, "lib/test.lib")
    assert "(posedge CLK => (Q -: D_N)) = (0.1220, 0.1420);" in text
    assert "$setuphold(posedge CLK, D, 0.3600, -0.3500);" in text
    assert "state_b <= (D_N&~SE) | (~SI&SE);" in text


@pytest.mark.parametrize("si, si_n, q, q_n", [(0, 0, 0, 0), (1, 0, 1, 0), (0, 1, 0, 1)])
def test_a_scanned_flush_stays_a_flush_and_an_evaluated_scan_bit_passes_straight(si, si_n, q, q_n):
    pins = {"CLK": 1, "D": 1, "D_N": 1, "SE": 1, "SI": si, "SI_N": si_n}
    assert sequential.outputs_of(SPEC, sequential.states_after(SPEC, pins)) == {"Q": q, "Q_N": q_n}


def test_latch_nodesets_follow_the_captured_state(tmp_path):
    pins = {"CLK": 1, "D": 1, "D_N": 0, "SE": 0, "SI": 0, "SI_N": 0}
    nodes = sequential.held_nodes(SPEC, 3, pins)
    # a holds 1: m1 low, m2 high, s1 high, s2 low; b holds 0
    assert nodes["x3.m1_a"] == 0 and nodes["x3.m2_a"] == 1 and nodes["x3.s1_a"] == 1 and nodes["x3.s2_a"] == 0
    assert nodes["x3.m1_b"] == 1 and nodes["x3.s1_b"] == 0
    lines = sequential.leakage_nodesets(SPEC, Path(__file__).parent / "cases" / "drsdfp_1_latch_nets.spice")
    assert ".nodeset v(x0.s1_a)={1}" in lines
    missing = tmp_path / "renamed.spice"
    missing.write_text((Path(__file__).parent / "cases" / "drsdfp_1_latch_nets.spice").read_text().replace("s2_b", "net7"))
    with pytest.raises(CharacterisationError, match="s2_b is not in"):
        sequential.leakage_nodesets(SPEC, missing)


def test_capacitance_limit_is_the_least_of_unequal_rows_in_both_orders():
    loads = (0.01, 0.02, 0.04)
    slow = [0.5e-9, 2.0e-9, 4e-9]      # reaches 1.5 ns at 0.01 + 2/3 of 0.01
    fast = [0.2e-9, 0.8e-9, 2.2e-9]    # reaches it at 0.02 + 1/2 of 0.02
    for rows in ([slow, fast], [fast, slow]):
        assert liberty.capacitance_limit(rows, loads) == pytest.approx(0.01 + 0.01 * 2 / 3)
    assert liberty.capacitance_limit([[0.1e-9] * 3], loads) == 0.04


def test_verilog_constraint_is_the_larger_of_rise_and_fall_in_both_orders(monkeypatch):
    import types
    monkeypatch.setattr(liberty, "_sizing", lambda spec: {})
    spec = SPEC.__class__(**{**SPEC.__dict__, "generator": lambda widths: types.SimpleNamespace(sites=44)})
    for larger in ("rise", "fall"):
        result = made_up_result()
        result.spec = spec
        for key in list(result.constraints):
            kind, pin, edge = key
            value = 0.3e-9 if edge == larger else 0.1e-9
            result.constraints[key] = [[value if kind == "setup" else -value] * 3 for _ in range(3)]
        library = liberty.parse(liberty.write(CORNERS["tt"], [result]))
        text = verilog.register_module(spec, library, "lib/test.lib")
        assert "$setuphold(posedge CLK, SE, 0.3000, -0.1000);" in text
