import random
from pathlib import Path

import pytest

from hirail import pipeline, polarity
from hirail.pipeline import PipelineError

CASES = Path(__file__).parent / "cases" / "pipeline"
VDD = 1.8


def synthetic(cycles: list, vdd: float = VDD) -> list:
    """A waveform on the bench's grid in which every output holds the model's value from 0.5 ns after
    each clock edge, and the previous value before it."""
    model = pipeline.load_model().Pipe4()
    rows, held = [], (0.0,) * len(pipeline.OUTPUTS)
    steps = int(pipeline.PERIOD_NS / pipeline.GRID_NS)
    for index, entry in enumerate(cycles):
        model.step(entry["d"], entry["d_n"], entry["k"], entry["k_n"], entry["se"], entry["si"], entry["si_n"])
        try:
            q, q_n = model.outputs()
            after = tuple(vdd * value for value in q + q_n)
        except Exception:
            after = held
        for step in range(steps):
            time_ns = index * pipeline.PERIOD_NS + step * pipeline.GRID_NS
            value = after if time_ns >= index * pipeline.PERIOD_NS + pipeline.RISE_NS + 0.5 else held
            rows.append((time_ns * 1e-9,) + value)
        held = after
    end_ns = len(cycles) * pipeline.PERIOD_NS
    rows += [((end_ns + step * pipeline.GRID_NS) * 1e-9,) + held for step in range(steps)]
    return rows


def flipped(rows: list, time_ns: float, column: int, vdd: float = VDD) -> list:
    changed = []
    for row in rows:
        if abs(row[0] * 1e9 - time_ns) < 1e-6:
            values = list(row)
            values[1 + column] = vdd - values[1 + column]
            row = tuple(values)
        changed.append(row)
    return changed


def sample_time(index: int) -> float:
    return index * pipeline.PERIOD_NS + pipeline.RISE_NS + pipeline.SAMPLE_NS


# the run

def test_run_compares_64_cycles_after_the_fill():
    cycles = pipeline.schedule()
    legs = [entry["leg"] for entry in cycles]
    assert legs == ["init"] * 2 + ["scan"] * 17 + ["fill"] * 2 + ["compare"] * 64
    assert all(entry["compare"] == "all" for entry in cycles if entry["leg"] == "compare")


def test_scan_enable_rises_one_cycle_after_a_flush_capture():
    cycles = pipeline.schedule()
    first = next(index for index, entry in enumerate(cycles) if entry["se"])
    before = cycles[first - 1]
    assert before["se"] == 0 and before["d"] == before["d_n"] == (1, 1, 1, 1)
    assert all(entry["se"] for entry in cycles if entry["leg"] == "scan")
    assert not any(entry["se"] for entry in cycles if entry["leg"] in ("fill", "compare"))


def test_compare_leg_alternates_evaluation_and_flush():
    compared = [entry for entry in pipeline.schedule() if entry["leg"] == "compare"]
    for index, entry in enumerate(compared):
        flushed = entry["d"] == entry["d_n"] == (1, 1, 1, 1)
        assert flushed == (index % 2 == 1)
        if not flushed:
            assert all(a != b for a, b in zip(entry["d"] + entry["k"], entry["d_n"] + entry["k_n"]))


def test_vectors_follow_the_seed():
    assert pipeline.schedule(seed=1) == pipeline.schedule(seed=1)
    assert pipeline.schedule(seed=1) != pipeline.schedule(seed=2)


def test_model_knows_every_compared_output():
    cycles = pipeline.schedule()
    wanted = pipeline.expected(cycles)
    assert sum(value is not None for value in wanted) == 17 + 64


# comparison on a waveform drawn from the model

def test_waveform_that_follows_the_model_has_no_mismatch():
    cycles = pipeline.schedule()
    result = pipeline.compare(cycles, synthetic(cycles), VDD)
    assert result["mismatches"] == 0, result["lines"]
    assert result["cycles_compared"] == 64
    assert result["scan_cycles_compared"] == 17


def test_one_flipped_output_is_one_mismatch():
    cycles = pipeline.schedule()
    index = len(cycles) - 3
    rows = flipped(synthetic(cycles), sample_time(index), pipeline.OUTPUTS.index("q_n[2]"))
    result = pipeline.compare(cycles, rows, VDD)
    assert result["mismatches"] == 1
    assert result["lines"][0].startswith(f"cycle {index} (compare): q_n[2]")


def test_only_the_chain_end_is_compared_in_the_scan_leg():
    cycles = pipeline.schedule()
    index = next(number for number, entry in enumerate(cycles) if entry["leg"] == "scan")
    rows = synthetic(cycles)
    assert pipeline.compare(cycles, flipped(rows, sample_time(index), 0), VDD)["mismatches"] == 0
    assert pipeline.compare(cycles, flipped(rows, sample_time(index), 3), VDD)["mismatches"] == 1


def test_sampling_at_the_clock_edge_gives_mismatches():
    cycles = pipeline.schedule()
    assert pipeline.compare(cycles, synthetic(cycles), VDD, phase_ns=0.0)["mismatches"] > 0


def test_a_level_between_the_thresholds_is_a_mismatch():
    cycles = pipeline.schedule()
    time_ns = sample_time(len(cycles) - 1)
    rows = [row[:1] + (0.5 * VDD,) + row[2:] if abs(row[0] * 1e9 - time_ns) < 1e-6 else row
            for row in synthetic(cycles)]
    result = pipeline.compare(cycles, rows, VDD)
    assert result["mismatches"] == 1
    assert "undecided" in result["lines"][0]


def test_thresholds_are_fractions_of_the_corner_supply():
    assert pipeline.bit(0.8 * 1.6, 1.6) == 1
    assert pipeline.bit(0.8 * 1.6 - 0.001, 1.6) is None
    assert pipeline.bit(0.2 * 1.6, 1.6) == 0
    assert pipeline.bit(0.2 * 1.6 + 0.001, 1.6) is None


# a recorded run

def test_recorded_run_has_no_mismatch():
    cycles = pipeline.schedule()
    result = pipeline.compare(cycles, pipeline.read_waveform(CASES / "tt.txt"), VDD)
    assert result["mismatches"] == 0, result["lines"]
    assert result["cycles_compared"] == 64


def test_recorded_run_with_one_output_flipped_has_one_mismatch():
    cycles = pipeline.schedule()
    rows = flipped(pipeline.read_waveform(CASES / "tt.txt"), sample_time(40), pipeline.OUTPUTS.index("q[1]"))
    assert pipeline.compare(cycles, rows, VDD)["mismatches"] == 1


def test_recorded_run_sampled_at_the_wrong_phase_has_mismatches():
    cycles = pipeline.schedule()
    rows = pipeline.read_waveform(CASES / "tt.txt")
    assert pipeline.compare(cycles, rows, VDD, phase_ns=0.0)["mismatches"] > 0


# broken waveforms

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(PipelineError, match="missing"):
        pipeline.read_waveform(tmp_path / "none.txt")


@pytest.mark.parametrize("text, message", [
    ("0 1 1 1 1 1 1 1 1\n1e-9 1 1 1 1 1 1 1 x\n", "unreadable"),
    ("0 1 1 1 1 1 1 1 1\n1e-9 1 1 1 1 1 1 1\n", "a time and 8 values"),
    ("0 1 1 1 1 1 1 1 1\n0 1 1 1 1 1 1 1 1\n", "does not increase"),
    ("0 1 1 1 1 1 1 1 nan\n1e-9 1 1 1 1 1 1 1 1\n", "a time and 8 values"),
    ("0 1 1 1 1 1 1 1 1\n", "fewer than two"),
    ("", "fewer than two"),
])
def test_garbled_waveform_fails(tmp_path, text, message):
    (tmp_path / "wave.txt").write_text(text)
    with pytest.raises(PipelineError, match=message):
        pipeline.read_waveform(tmp_path / "wave.txt")


def test_waveform_that_ends_early_fails():
    cycles = pipeline.schedule()
    rows = [row for row in synthetic(cycles) if row[0] < 100e-9]
    with pytest.raises(PipelineError, match="outside the waveform"):
        pipeline.compare(cycles, rows, VDD)


# the deck

SUBCKTS = """.subckt drsdfp_1 CLK D D_N SE SI SI_N VGND VNB VPB VPWR Q Q_N
.subckt drxor2p_1 A A_N B B_N VGND VNB VPB VPWR Y Y_N
.subckt drxor2n_1 A A_N B B_N VGND VNB VPB VPWR
+ Y Y_N
.subckt drbufp_1 A A_N VGND VNB VPB VPWR Y Y_N
.subckt drbufn_1 A A_N VGND VNB VPB VPWR Y Y_N
"""


def source_deck(caps=None, subckts=None):
    netlist = polarity.read_netlist(pipeline.ROOT / "block" / "drfl_pipe4.v")
    table = polarity.read_table(polarity.TABLE)
    if caps is None:
        caps = {net: 1.0 for net in netlist.nets}
    return pipeline.deck(netlist, table, caps, subckts or pipeline.ports_of(SUBCKTS), pipeline.schedule(),
                         "header.spice", "cells.spice")


def test_port_order_follows_the_cell_netlist_with_continuations():
    ports = pipeline.ports_of(SUBCKTS)
    assert ports["drxor2n_1"] == ["A", "A_N", "B", "B_N", "VGND", "VNB", "VPB", "VPWR", "Y", "Y_N"]


def test_deck_holds_every_cell_on_its_rails_and_the_ideal_clock():
    text = source_deck()
    assert "xrd1 clk d_1_ d_n_1_ se qd0 qd0_n 0 0 vpwr vpwr qd1 qd1_n drsdfp_1" in text
    assert "xxn0 x0 x0_n x1 x1_n 0 0 vpwr vpwr y0 y0_n drxor2n_1" in text
    assert sum(line.startswith("x") for line in text.splitlines()) == 24
    assert "c_qd0 qd0 0 1.0000f" in text
    assert "c_q_3_ q_3_ 0 6.0000f" in text          # 1 fF routed and the 5 fF output load
    assert "tran 0.5000n 172.0000n 0 50p" in text
    assert ".control\nset num_threads=1\ntran " in text


def test_rail_without_a_routed_capacitance_fails():
    netlist = polarity.read_netlist(pipeline.ROOT / "block" / "drfl_pipe4.v")
    caps = {net: 1.0 for net in netlist.nets if net != "x2_n"}
    with pytest.raises(PipelineError, match="x2_n: no capacitance"):
        source_deck(caps=caps)


def test_cell_without_a_netlist_fails():
    subckts = pipeline.ports_of(SUBCKTS)
    del subckts["drbufn_1"]
    with pytest.raises(PipelineError, match="no netlist of drbufn_1"):
        source_deck(subckts=subckts)


def test_input_levels_change_at_each_cycle_start():
    assert pipeline.levels(["0", "{vdd}", "{vdd}"]) == \
        "0 0 2.0000n 0 2.0500n {vdd} 4.0000n {vdd} 4.0500n {vdd}"


def test_nets_that_would_share_a_node_fail():
    # x_0_ and x[0] both become the node x_0_
    netlist = polarity.read_netlist(pipeline.ROOT / "block" / "drfl_pipe4.v")
    for instance in netlist.instances:
        if instance.name == "xp0":
            instance.connections["Y"] = "x_0_"
        if instance.name == "xn0":
            instance.connections["A"] = "x[0]"
    netlist.nets += ["x_0_", "x[0]"]
    caps = {net: 1.0 for net in netlist.nets}
    with pytest.raises(PipelineError, match=r"would share the node x_0_"):
        pipeline.deck(netlist, polarity.read_table(polarity.TABLE), caps, pipeline.ports_of(SUBCKTS),
                      pipeline.schedule(), "header.spice", "cells.spice")


def test_deck_writes_the_supply_current_before_the_outputs_are_linearized():
    lines = source_deck().splitlines()
    assert "vvpwr vpwr 0 {vdd}" in lines
    written = lines.index("wrdata pipeline_vpwr.txt i(vvpwr)")
    assert lines[written - 1] == "set numdgt=12"
    assert written < lines.index("linearize " + " ".join(
        f"v({pipeline.node(output)})" for output in pipeline.OUTPUTS))


# VPWR charge per cycle

def test_cycle_charge_by_trapezoids():
    # vpwr_two_cycles.txt in ns and uA, so that uA x ns = fC; the source delivers while its current is
    # negative. The windows run from 0.9 to 2.9 ns and from 2.9 to 4.9 ns. The samples at 0.7 and
    # 1.1 ns straddle the first boundary and those at 2.7 and 3.1 ns the second, so the current at
    # each boundary is halfway between theirs.
    assert pipeline.CHARGE_NS == 0.9 and pipeline.PERIOD_NS == 2.0
    at_boundary = 0.01 + 0.5 * (40.0 - 0.01)
    first = (0.5 * (at_boundary + 40.0) * 0.2    # 0.9 to 1.1 ns
             + 0.5 * (40.0 + 200.0) * 0.1        # 1.1 to 1.2
             + 0.5 * (200.0 + 100.0) * 0.2       # 1.2 to 1.4
             + 0.5 * (100.0 - 20.0) * 0.2        # 1.4 to 1.6, into the source at 1.6
             + 0.5 * (-20.0 + 0.01) * 0.3        # 1.6 to 1.9
             + 0.5 * (0.01 + 0.01) * 0.8         # 1.9 to 2.7, leakage
             + 0.5 * (0.01 + at_boundary) * 0.2)  # 2.7 to 2.9
    second = (0.5 * (at_boundary + 40.0) * 0.2   # 2.9 to 3.1
              + 0.5 * (40.0 + 0.01) * 0.2        # 3.1 to 3.3
              + 0.5 * (0.01 + 0.01) * 1.6)       # 3.3 to 4.9
    assert first == pytest.approx(55.0115) and second == pytest.approx(10.0175)

    rows = pipeline.read_waveform(CASES / "vpwr_two_cycles.txt", columns=1)
    assert pipeline.cycle_charges(rows, 2) == pytest.approx([first, second], rel=1e-9)


def test_cycle_charges_add_up_to_the_whole_run():
    rows = pipeline.read_waveform(CASES / "vpwr_two_cycles.txt", columns=1)
    whole = pipeline.cycle_charges(rows, 1, period_ns=4.0)
    assert sum(pipeline.cycle_charges(rows, 2)) == pytest.approx(whole[0], rel=1e-12)
    assert sum(pipeline.cycle_charges(rows, 2, start_ns=0.0)) == \
        pytest.approx(pipeline.cycle_charges(rows, 1, period_ns=4.0, start_ns=0.0)[0], rel=1e-12)


def test_current_samples_that_end_before_the_last_window_fail():
    rows = pipeline.read_waveform(CASES / "vpwr_two_cycles.txt", columns=1)
    assert len(pipeline.cycle_charges(rows, 2, start_ns=1.0)) == 2
    with pytest.raises(PipelineError, match="not the 2 cycles from 1.050 to 5.050 ns"):
        pipeline.cycle_charges(rows, 2, start_ns=1.05)


def test_current_samples_that_start_after_the_first_window_fail():
    rows = pipeline.read_waveform(CASES / "vpwr_two_cycles.txt", columns=1)
    assert len(pipeline.cycle_charges(rows[2:], 2)) == 2
    with pytest.raises(PipelineError, match="cover 1.100 to 5.000 ns"):
        pipeline.cycle_charges(rows[3:], 2)


def test_missing_current_file_fails(tmp_path):
    with pytest.raises(PipelineError, match="missing"):
        pipeline.read_waveform(tmp_path / pipeline.CURRENT, columns=1)


@pytest.mark.parametrize("text, message", [
    ("0 -1e-8\n1e-9 -1e-8 -1e-8\n", "a time and 1 values"),
    ("0 -1e-8\n1e-9 -1e-8x\n", "unreadable"),
    ("0 -1e-8\n1e-9 inf\n", "a time and 1 values"),
    ("0 -1e-8\n0 -1e-8\n", "does not increase"),
    ("", "fewer than two"),
])
def test_garbled_current_file_fails(tmp_path, text, message):
    (tmp_path / "vpwr.txt").write_text(text)
    with pytest.raises(PipelineError, match=message):
        pipeline.read_waveform(tmp_path / "vpwr.txt", columns=1)


# charge file

def test_charge_file_reads_back_what_was_written(tmp_path):
    cycles = pipeline.schedule()
    charges = [1000.0 + 0.25 * index for index in range(len(cycles))]
    pipeline.write_charges(tmp_path / "charge.txt", cycles, charges, "a made-up run")
    assert (tmp_path / "charge.txt").read_text().startswith("# VPWR charge (fC) of each cycle, written by")
    assert pipeline.read_charges(tmp_path / "charge.txt", cycles) == charges


def test_missing_charge_file_fails(tmp_path):
    with pytest.raises(PipelineError, match="charge file missing"):
        pipeline.read_charges(tmp_path / "charge.txt", pipeline.schedule())


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "84 cycles, the run has 85"),
    (lambda lines: lines + ["85 compare 1000.0"], "where the run has 85 cycles"),
    (lambda lines: lines[:5] + ["5 scan"] + lines[6:], "expected a cycle, its leg and a charge"),
    (lambda lines: lines[:5] + ["5 scan 10OO.0"] + lines[6:], "unreadable charge"),
    (lambda lines: lines[:5] + ["5 scan nan"] + lines[6:], "not a number"),
    (lambda lines: lines[:5] + ["5 fill 1000.0"] + lines[6:], r"cycle 5 \(fill\) where the run has cycle 5 \(scan\)"),
    (lambda lines: lines[:5] + lines[6:], r"cycle 6 \(scan\) where the run has cycle 5"),
])
def test_garbled_charge_file_fails(tmp_path, change, message):
    cycles = pipeline.schedule()
    lines = [f"{index} {entry['leg']} 1000.0" for index, entry in enumerate(cycles)]
    (tmp_path / "charge.txt").write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(PipelineError, match=message):
        pipeline.read_charges(tmp_path / "charge.txt", cycles)


# pairs of the compare leg

def test_pairs_are_each_evaluation_with_the_flush_after_it_but_the_last():
    cycles = pipeline.schedule()
    rows, totals = pipeline.fit_pairs(cycles, [float(index) for index in range(len(cycles))])
    first = next(index for index, entry in enumerate(cycles) if entry["leg"] == "compare")
    assert len(rows) == 31
    assert totals[:2] == [first + first + 1, first + 2 + first + 3]
    assert totals[-1] == (first + 60) + (first + 61)

    # bits of the first pair, worked out from its vector with the single-rail stage
    d, k = cycles[first]["d"], cycles[first]["k"]
    x = [a ^ b for a, b in zip(d, k)]
    y = [x[0] ^ x[1], x[1] ^ x[2], x[2] ^ x[3], x[3]]
    wanted = {}
    for bit in range(4):
        wanted.update({f"d{bit}": d[bit], f"k{bit}": k[bit], f"x{bit}": x[bit], f"y{bit}": y[bit],
                       f"z{bit}": y[bit], f"q{bit}": y[bit]})
    assert rows[0] == wanted


def test_q_is_taken_after_the_flush_edge():
    cycles = pipeline.schedule()
    first = next(index for index, entry in enumerate(cycles) if entry["leg"] == "compare")
    q, _ = pipeline.expected(cycles)[first + 1]
    rows, _ = pipeline.fit_pairs(cycles, [0.0] * len(cycles))
    assert tuple(rows[0][f"q{bit}"] for bit in range(4)) == q


def test_compare_leg_of_odd_length_fails():
    cycles = pipeline.schedule(compared=63)
    with pytest.raises(PipelineError, match="63 cycles, not evaluation and flush pairs"):
        pipeline.fit_pairs(cycles, [0.0] * len(cycles))


def test_pair_that_starts_with_a_flush_fails():
    cycles = pipeline.schedule()
    first = next(index for index, entry in enumerate(cycles) if entry["leg"] == "compare")
    cycles[first - 1]["leg"] = "compare"
    cycles[-1]["leg"] = "fill"
    with pytest.raises(PipelineError, match=f"cycles {first - 1} and {first} are not an evaluation"):
        pipeline.fit_pairs(cycles, [0.0] * len(cycles))


def test_charges_for_another_run_fail():
    cycles = pipeline.schedule()
    with pytest.raises(PipelineError, match="84 charges for 85 cycles"):
        pipeline.fit_pairs(cycles, [0.0] * 84)


# the leakage fit

def schedule_rows():
    cycles = pipeline.schedule()
    return pipeline.fit_pairs(cycles, [0.0] * len(cycles))[0]


def made_up(rows, coefficients, constant=2180.0):
    return [constant + sum(value * row[name] for name, value in coefficients.items()) for row in rows]


def noisy(charges, size=0.01, seed=1):
    draw = random.Random(seed)
    return [charge + draw.uniform(-size, size) for charge in charges]


def test_fit_returns_made_up_coefficients():
    rows = schedule_rows()
    coefficients = {"d0": -6.5, "d1": 11.0, "k2": -9.25, "k3": 3.0, "x1": 1.5, "x3": -2.0, "y0": 4.0}
    result = pipeline.fit(rows, made_up(rows, coefficients))
    found = dict(result["coefficients"])
    assert found["d0"] == pytest.approx(-6.5, abs=1e-9)
    assert found["d1"] == pytest.approx(11.0, abs=1e-9)
    assert found["k2"] == pytest.approx(-9.25, abs=1e-9)
    assert found["k3"] == pytest.approx(3.0, abs=1e-9)
    assert found["x1"] == pytest.approx(1.5, abs=1e-9)
    assert found["x3/y3/z3/q3"] == pytest.approx(-2.0, abs=1e-9)
    assert found["y0/z0/q0"] == pytest.approx(4.0, abs=1e-9)
    assert all(abs(value) < 1e-9 for name, value in found.items()
               if name not in ("d0", "d1", "k2", "k3", "x1", "x3/y3/z3/q3", "y0/z0/q0"))
    assert result["constant"] == pytest.approx(2180.0)
    assert result["share"] == pytest.approx(1.0)
    assert result["largest"] == ("d1", pytest.approx(11.0))


@pytest.mark.parametrize("coefficients, largest", [
    ({"d1": 13.0, "k2": -9.0}, ("d1", 13.0)),
    ({"d1": -9.0, "k2": 13.0}, ("k2", 13.0)),
    ({"d1": -13.0, "k2": 9.0}, ("d1", -13.0)),
    ({"d1": 9.0, "k2": -13.0}, ("k2", -13.0)),
])
def test_largest_coefficient_is_the_largest_magnitude_in_either_order(coefficients, largest):
    rows = schedule_rows()
    result = pipeline.fit(rows, noisy(made_up(rows, coefficients)))
    name, value = result["largest"]
    assert name == largest[0]
    assert value == pytest.approx(largest[1], abs=0.05)


def test_schedule_columns_that_always_agree_are_merged():
    # z is y through a buffer, q is z a cycle later, and y3 is x3 through a buffer
    rows = schedule_rows()
    result = pipeline.fit(rows, noisy(made_up(rows, {"y0": 4.0, "z0": 3.0, "q0": 2.0, "d0": 1.0})))
    assert result["merged"] == ["x3/y3/z3/q3", "y0/z0/q0", "y1/z1/q1", "y2/z2/q2"]
    assert result["dropped"] == []
    assert len(result["coefficients"]) == 15
    assert dict(result["coefficients"])["y0/z0/q0"] == pytest.approx(9.0, abs=0.05)


def test_constant_and_dependent_columns_are_left_out():
    # c is the complement of a, so it is a's column taken from the constant; e never changes
    draw = random.Random(1)
    rows = []
    for _ in range(12):
        a, b = draw.randrange(2), draw.randrange(2)
        rows.append({"a": a, "b": b, "c": 1 - a, "e": 1})
    charges = noisy([100.0 + 5.0 * row["a"] - 3.0 * row["b"] for row in rows])
    result = pipeline.fit(rows, charges, columns=("a", "b", "c", "e"))
    assert result["dropped"] == [("c", "dependent"), ("e", "constant")]
    assert [name for name, _ in result["coefficients"]] == ["a", "b"]
    assert dict(result["coefficients"])["a"] == pytest.approx(5.0, abs=0.05)
    assert dict(result["coefficients"])["b"] == pytest.approx(-3.0, abs=0.05)


def test_sum_of_two_columns_is_left_out():
    draw = random.Random(2)
    rows = []
    for _ in range(12):
        a = draw.randrange(2)
        rows.append({"a": a, "b": 1 - a if draw.randrange(2) else 0, "s": 0})
    for row in rows:
        row["s"] = row["a"] + row["b"]
    result = pipeline.fit(rows, noisy([10.0 + 2.0 * row["a"] + 7.0 * row["b"] for row in rows]),
                          columns=("a", "b", "s"))
    assert result["dropped"] == [("s", "dependent")]


def test_fit_needs_more_charges_than_unknowns():
    # three independent bits and the constant are four unknowns
    bits = [(0, 0, 0), (1, 0, 0), (0, 1, 0), (0, 0, 1), (1, 1, 0)]
    rows = [dict(zip("abc", row)) for row in bits]
    charges = noisy([50.0 + 4.0 * row["a"] - 2.0 * row["b"] + 1.0 * row["c"] for row in rows])
    assert pipeline.fit(rows, charges, columns=("a", "b", "c"))["pairs"] == 5
    with pytest.raises(PipelineError, match="4 charges for 4 unknowns"):
        pipeline.fit(rows[:4], charges[:4], columns=("a", "b", "c"))


def test_equal_charges_fail():
    rows = schedule_rows()
    with pytest.raises(PipelineError, match="nothing to fit"):
        pipeline.fit(rows, [2180.0] * len(rows))


def test_bit_that_is_not_0_or_1_fails():
    rows = schedule_rows()
    rows[3]["k1"] = 2
    with pytest.raises(PipelineError, match="k1 is not a 0/1 bit"):
        pipeline.fit(rows, noisy([2180.0] * len(rows)))


def test_report_gives_the_figures_as_key_value_lines():
    cycles = pipeline.schedule()
    rows, _ = pipeline.fit_pairs(cycles, [0.0] * len(cycles))
    charges = [1090.0] * len(cycles)
    first = next(index for index, entry in enumerate(cycles) if entry["leg"] == "compare")
    for number, row in enumerate(rows):
        charges[first + 2 * number] += 12.0 * row["d2"] - 8.0 * row["k0"]
    lines = pipeline.report_charge(cycles, noisy(charges))
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    mean = 1090.0 + sum(12.0 * row["d2"] - 8.0 * row["k0"] for row in rows) / (2 * len(rows))
    assert float(figures["charge_mean_fc"]) == pytest.approx(mean, abs=0.01)
    assert figures["fit_pairs"] == "31" and figures["fit_bits"] == "15"
    assert float(figures["fit_share"]) > 0.99
    assert float(figures["leak_fc_per_bit_d2"]) == pytest.approx(12.0, abs=0.05)
    assert float(figures["leak_fc_per_bit_k0"]) == pytest.approx(-8.0, abs=0.05)
    assert figures["leak_max_bit"] == "d2"
    assert float(figures["leak_max_fc_per_bit"]) == pytest.approx(12.0, abs=0.05)
    assert "fit: y1/z1/q1 are equal in every pair and share one coefficient" in lines


# a recorded run

# Rail capacitances (fF) of the routed block that gave charge_tt.txt, from its rail pair table; both
# output rails also carry the 5 fF load, which cancels.
RAILS_FF = {
    "d0": (3.75, 6.59), "d1": (2.49, 8.86), "d2": (3.99, 9.48), "d3": (10.19, 14.30),
    "k0": (5.37, 10.64), "k1": (2.01, 9.87), "k2": (3.91, 9.69), "k3": (7.17, 11.53),
    "y0": (0.74, 1.77), "y1": (2.42, 1.63), "y2": (2.49, 3.73),
    "z0": (1.18, 2.03), "z1": (0.83, 1.54), "z2": (0.59, 0.78),
    "q0": (3.35, 8.53), "q1": (1.92, 7.55), "q2": (3.15, 9.80),
}


def test_recorded_charges_follow_the_rail_capacitances():
    # A bit at 1 charges one rail of each pair and a 0 the other, so a coefficient should be about
    # (C1 - C2) x VDD, where C1 is the rail that a 1 charges. That is the true rail of the register
    # pairs and of y, which rise in evaluation, and the complement of z, which is precharged after
    # it fell, so z's rails are listed complement first.
    cycles = pipeline.schedule()
    rows, totals = pipeline.fit_pairs(cycles, pipeline.read_charges(CASES / "charge_tt.txt", cycles))
    found = dict(pipeline.fit(rows, totals)["coefficients"])
    for name in ("d0", "d1", "d2", "d3", "k0", "k1", "k2", "k3", "y0/z0/q0", "y1/z1/q1", "y2/z2/q2"):
        estimate = sum((RAILS_FF[bit][0] - RAILS_FF[bit][1]) * VDD for bit in name.split("/"))
        assert found[name] == pytest.approx(estimate, rel=0.15), name


def test_refit_of_a_recorded_run(capsys):
    assert pipeline.main(["--charges", str(CASES / "charge_tt.txt")]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert figures["fit_pairs"] == "31"
    assert figures["leak_max_bit"] == "y2/z2/q2"
    assert float(figures["leak_max_fc_per_bit"]) == pytest.approx(14.467, abs=0.001)
    assert float(figures["fit_share"]) > 0.999


def test_refit_of_a_missing_charge_file_fails(tmp_path, capsys):
    assert pipeline.main(["--charges", str(tmp_path / "none.txt")]) == 1
    assert "charge file missing" in capsys.readouterr().err
