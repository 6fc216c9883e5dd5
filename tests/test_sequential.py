import math
from pathlib import Path

import pytest

from hirail import characterise, liberty, sequential, verilog
from hirail.characterise import CORNERS, CharacterisationError
from hirail.library import CONSTRAINT_SLEWS, REGISTERS, ROOT, SLEWS
from hirail.sequential import Search, SearchError, run_search
from test_characterise import fake_ngspice

SPEC = REGISTERS["drsdfp_1"]


# searches, against made-up push-out curves

def curve(root, tau=0.03, dead=0.03):
    """Push-out reaching the limit at root, rising as the offset falls, with no capture from dead below it."""
    def pushout(offset):
        if offset < root - dead:
            return None
        return sequential.PUSHOUT * math.exp((root - offset) / tau)
    return lambda offsets: [pushout(offset) for offset in offsets]


def flat(value):
    return lambda offsets: [value] * len(offsets)


@pytest.mark.parametrize("copies", [1, 2, 3])
@pytest.mark.parametrize("root", [0.1234, -0.0871, 0.45, -0.6])
def test_search_returns_the_crossing_within_its_stop_step(copies, root):
    # the bracket holds the first two; the others need widening down or up
    found = run_search(Search("test", -0.1, 0.3, copies=copies), curve(root))
    assert root <= found <= root + sequential.STOP_NS + 1e-9


@pytest.mark.parametrize("tau", [0.005, 0.05])
def test_search_copes_with_steep_and_shallow_curves(tau):
    found = run_search(Search("test", 0.0, 0.4), curve(0.2222, tau=tau, dead=0.01))
    assert 0.2222 <= found <= 0.2242 + 1e-9


def test_search_gives_the_same_answer_with_its_bracket_either_way_round():
    forward = Search("test", -0.1, 0.3)
    backward = Search("test", 0.3, -0.1)
    assert (backward.low, backward.high) == (-0.1, 0.3)
    assert run_search(forward, curve(0.1234)) == run_search(backward, curve(0.1234))


def test_search_just_past_its_stop_step_takes_another_round():
    search = Search("test", 0.0, 1.0, stop=0.002)
    search.update([0.1, 0.1021], [0.11, 0.09])
    assert not search.done
    search.update([0.1019], [0.1001])
    assert search.done and search.value == 0.1021


def test_pushout_at_the_limit_passes_and_just_over_fails():
    search = Search("test", 0.0, 1.0)
    search.update([0.5, 0.499], [sequential.PUSHOUT, sequential.PUSHOUT + 1e-9])
    assert search.edges() == (0.499, 0.5)


@pytest.mark.parametrize("probe", [flat(0.05), flat(0.3), flat(None)], ids=["always passes", "always late", "never captures"])
def test_search_on_a_curve_that_never_crosses_the_limit_fails(probe):
    with pytest.raises(SearchError, match="never flipped|no flip"):
        run_search(Search("test", -0.1, 0.3), probe)


def test_search_with_the_crossing_beyond_its_reach_fails():
    with pytest.raises(SearchError, match="no flip within 1"):
        run_search(Search("test", -0.1, 0.3, reach=1.0), curve(1.5))


def test_search_out_of_rounds_fails_rather_than_returning_an_edge():
    with pytest.raises(SearchError, match="in 1 transients|after 1 transients"):
        run_search(Search("test", -0.1, 0.3, rounds=1), curve(0.1234))


def test_search_ignores_a_pass_below_a_fail_in_either_order():
    for order in ([0.2, 0.3, 0.5], [0.5, 0.3, 0.2]):
        search = Search("test", 0.0, 1.0)
        values = {0.2: 0.05, 0.3: 0.2, 0.5: 0.02}
        search.update(order, [values[offset] for offset in order])
        assert search.edges() == (0.3, 0.5)


def test_search_places_its_copies_around_the_fitted_crossing():
    search = Search("test", 0.0, 1.0)
    search.update([0.10, 0.12], [0.2, 0.05])
    # log push-out falls from ln 2 to -ln 2 above and below the limit, so it crosses at 0.11
    assert search.offsets(2) == [0.109, 0.111]
    assert search.offsets(3) == [0.108, 0.11, 0.112]


def test_search_without_a_fit_crowds_towards_a_measured_end():
    search = Search("test", 0.0, 1.0)
    search.update([0.1, 0.5], [None, 0.05])
    assert search.offsets(3) == [0.45, 0.4, 0.3][::-1]
    search = Search("test", 0.0, 1.0)
    search.update([0.1, 0.5], [None, 0.001])
    assert search.offsets(3) == [0.2, 0.3, 0.4]


def test_search_refuses_garbled_input():
    for low, high in ((0.3, 0.3), (0.3, 0.301), (float("nan"), 0.3), (None, 0.3)):
        with pytest.raises(SearchError):
            Search("test", low, high)
    search = Search("test", 0.0, 1.0)
    with pytest.raises(SearchError, match="2 offsets"):
        search.update([0.1, 0.2], [0.05])
    for pushout in (float("nan"), float("inf"), "0.05"):
        with pytest.raises(SearchError, match="not a number"):
            search.update([0.1], [pushout])
    with pytest.raises(SearchError, match="not a number"):
        search.update([float("nan")], [0.05])
    with pytest.raises(SearchError, match="no copies"):
        search.offsets(0)


def test_pushout_is_that_of_the_later_output_in_both_orders():
    reference = [("Q", 100e-12), ("Q_N", 120e-12)]
    for found in ([("Q", 105e-12), ("Q_N", 132e-12)], [("Q_N", 132e-12), ("Q", 105e-12)]):
        assert sequential.pushout(found, reference) == pytest.approx(0.1)
    assert sequential.pushout([("Q", 112e-12), ("Q_N", 120e-12)], reference) == pytest.approx(0.12)
    assert sequential.pushout([("Q", None), ("Q_N", 120e-12)], reference) is None


def test_pushout_refuses_a_missing_or_garbled_reference():
    with pytest.raises(CharacterisationError, match="against a reference"):
        sequential.pushout([("Q", 100e-12), ("Q_N", 100e-12)], [("Q", 100e-12)])
    for bad in (None, 0.0, -1e-12):
        with pytest.raises(CharacterisationError, match="unpressed"):
            sequential.pushout([("Q", 100e-12)], [("Q", bad)])


def test_pushout_limit_in_both_orders():
    reference = [("Q", 100e-12), ("Q_N", 120e-12)]
    assert sequential.captured_in_time([("Q", 109.9e-12), ("Q_N", 131.9e-12)], reference)
    assert not sequential.captured_in_time([("Q", 110.1e-12), ("Q_N", 120e-12)], reference)
    assert not sequential.captured_in_time([("Q", 100e-12), ("Q_N", 132.1e-12)], reference)
    assert not sequential.captured_in_time([("Q", None), ("Q_N", 120e-12)], reference)


def test_progress_prints_jobs_and_transients_by_count(capsys):
    progress = characterise.Progress(jobs=2, transients=300, every=100)
    progress.add(99)
    assert capsys.readouterr().out == ""
    progress.add(1)
    progress.add(5, jobs=1)
    assert capsys.readouterr().out.splitlines() == ["lib: 0/2 jobs, 100/300 transients",
                                                     "lib: 1/2 jobs, 105/300 transients"]


def test_constraint_jobs_count_their_points_and_limit():
    jobs = sequential.plan(SPEC, CORNERS["ss"], Path(__file__), Path("unused"))
    searched = [job for job in jobs if job.kind in ("setup", "hold")]
    assert len(searched) == 6
    assert sum(sequential.constraint_points(job) for job in jobs) == 108
    assert sequential.transient_limit(searched[0]) == 18 * sequential.ROUNDS
    assert sum(sequential.transient_limit(job) for job in jobs if job.kind == "clock") == 7 * 3


# one table point against a plain bisection in ngspice, about 25 s

def test_search_matches_a_fine_bisection_on_the_extracted_register(tmp_path):
    netlist = ROOT / "build" / "extracted" / "drsdfp_1.spice"
    assert netlist.is_file(), "run make first"
    corner, kind, edge = CORNERS["tt"], "setup", "rise"
    group = sequential.groups(SPEC)["D"]
    slew = CONSTRAINT_SLEWS["tt"][0]

    def run(session, copies):
        return sequential.constraint_transient(session, SPEC, corner, kind, group, edge, slew, slew, copies)

    # the search as the characteriser runs it, the reference riding in its first transient
    copies = sequential.LADDER + 1
    session = sequential.Session(tmp_path / "search", sequential.deck(SPEC, corner, netlist, copies))
    try:
        search = Search("D", *sequential.bracket(kind, corner, [[None]], 0, 0, CONSTRAINT_SLEWS["tt"]))
        reference = None
        while not search.done:
            offsets = search.offsets(copies if reference else copies - 1)
            found = run(session, ([] if reference else [None]) + [{"D": offset, "D_N": offset} for offset in offsets])
            if reference is None:
                reference, found = found[0], found[1:]
            search.update(offsets, [sequential.pushout(copy["D"], reference["D"]) for copy in found])
    finally:
        session.close()

    # one copy, one offset a transient, halving to 0.25 ps on pass or fail
    session = sequential.Session(tmp_path / "bisection", sequential.deck(SPEC, corner, netlist, 1))
    try:
        alone = run(session, [None])[0]["D"]
        low, high = 0.0, 0.4
        assert not sequential.captured_in_time(run(session, [{"D": low, "D_N": low}])[0]["D"], alone)
        assert sequential.captured_in_time(run(session, [{"D": high, "D_N": high}])[0]["D"], alone)
        while high - low > 0.00025:
            middle = (low + high) / 2
            if sequential.captured_in_time(run(session, [{"D": middle, "D_N": middle}])[0]["D"], alone):
                high = middle
            else:
                low = middle
    finally:
        session.close()
    assert abs(search.value - high) <= sequential.STOP_NS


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
    # relative margins only: pytest.approx's default absolute one, 1e-12, would pass any charge in C
    assert sequential.integral(times, current, 0.0, 3e-9) == pytest.approx(4e-15, rel=1e-9, abs=0)
    # 1 to 2 uA over 0.5 ns is 0.75 fC, then 2 uA over 0.5 ns is 1 fC
    assert sequential.integral(times, current, 0.5e-9, 1.5e-9) == pytest.approx(0.75e-15 + 1e-15, rel=1e-9, abs=0)
    ramp = [0.0, 0.0, 1.8, 1.8]
    assert sequential.crossing(times, ramp, 0.9, True, 0.0) == pytest.approx(1.5e-9, rel=1e-9, abs=0)
    assert sequential.crossing(times, ramp, 0.9, False, 0.0) is None
    with pytest.raises(CharacterisationError):
        sequential.integral(times, current, 0.0, 4e-9)


# leakage of the clock tables' windows

def windows_and_leakage():
    flushed_high = tuple(sorted(sequential.side_state(SPEC, CLK=1, D=1, D_N=1).items()))
    flushed_low = tuple(sorted(sequential.side_state(SPEC, CLK=0, D=1, D_N=1).items()))
    clock = sequential.ClockTables()
    clock.energy[("Q", "rise")] = [[60e-15] * 7 for _ in range(7)]
    clock.held[("Q", "rise")] = [[(flushed_high, 10e-9)] * 7 for _ in range(7)]
    clock.clock_energy = {"rise": [30e-15] * 7, "fall": [50e-15] * 7}
    clock.held[("CLK", "rise")] = [(flushed_high, 2e-9)] * 7
    clock.held[("CLK", "fall")] = [(flushed_low, 4e-9)] * 7
    leakage = [(dict(flushed_high), {}, 2e-9), (dict(flushed_low), {}, 1e-9)]
    return clock, leakage


def test_clock_energies_lose_their_held_states_leakage_times_the_window():
    clock, leakage = windows_and_leakage()
    sequential.less_leakage(clock, leakage)
    # 2 nW for 10 ns is 0.02 fJ; 2 nW for 2 ns and 1 nW for 4 ns are 0.004 fJ each
    assert clock.energy[("Q", "rise")][6][6] == pytest.approx(60e-15 - 0.02e-15, abs=0, rel=1e-12)
    assert clock.clock_energy["rise"][0] == pytest.approx(30e-15 - 0.004e-15, abs=0, rel=1e-12)
    assert clock.clock_energy["fall"][0] == pytest.approx(50e-15 - 0.004e-15, abs=0, rel=1e-12)


def test_clock_energies_fail_without_a_held_state_or_its_leakage():
    clock, leakage = windows_and_leakage()
    with pytest.raises(CharacterisationError, match="no leakage for held state"):
        sequential.less_leakage(clock, leakage[:1])
    clock, leakage = windows_and_leakage()
    del clock.held[("CLK", "fall")]
    with pytest.raises(CharacterisationError, match="no held states"):
        sequential.less_leakage(clock, leakage)
    clock, leakage = windows_and_leakage()
    clock.held[("Q", "rise")][3][4] = None
    with pytest.raises(CharacterisationError, match="no held state for"):
        sequential.less_leakage(clock, leakage)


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
