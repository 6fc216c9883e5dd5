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
