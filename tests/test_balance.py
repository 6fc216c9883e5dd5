import dataclasses
import json
import subprocess
from pathlib import Path

import pytest

from hirail import balance
from hirail.balance import BalanceError
from hirail.library import CELLS, REGISTERS, ROOT

CASES = Path(__file__).parent / "cases" / "balance"


def test_each_cycle_of_a_switched_capacitor_draws_c_times_vdd(tmp_path):
    (tmp_path / "deck.sp").write_text((CASES / "capacitor.sp").read_text())
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-1000:]
    rows = balance.read_waveform(tmp_path / "balance.txt")
    laid = {"cycles": [{"start_ns": 2.0 * k, "end_ns": 2.0 * k + 2.0, "measured": True} for k in range(3)]}
    result = balance.figures(laid, rows)
    assert result["charge_fc"] == pytest.approx(10.0 * 1.8, rel=0.02)
    assert result["spread_cell_pct"] < 0.5


def test_spread_is_the_same_in_either_order():
    assert balance.spread([1.0, 2.0, 3.0]) == pytest.approx(100.0)
    assert balance.spread([3.0, 2.0, 1.0]) == pytest.approx(100.0)
    assert balance.spread([2.0, 3.0, 1.0]) == pytest.approx(100.0)


def test_spread_refuses_nothing_and_non_positive_charge():
    with pytest.raises(BalanceError):
        balance.spread([])
    with pytest.raises(BalanceError):
        balance.spread([-1.0, -2.0])


def test_just_over_the_limit_is_a_miss_and_just_under_is_not():
    limit = balance.spec_limit("drxor2p_1")
    assert limit == 5
    assert balance.misses({"drxor2p_1": 5.01, "drbufp_1": 4.99}, {"drxor2p_1": limit, "drbufp_1": limit}) == ["drxor2p_1"]


def test_misses_are_listed_worst_first():
    limits = {"a": 5.0, "b": 5.0}
    assert balance.misses({"a": 6.0, "b": 9.0}, limits) == ["b", "a"]
    assert balance.misses({"a": 9.0, "b": 6.0}, limits) == ["a", "b"]


@pytest.mark.parametrize("case, message", [
    ("absent.txt", "waveform file missing"),
    ("garbled.txt", "unreadable line"),
    ("short_row.txt", "expected time"),
    ("times_differ.txt", "times differ"),
])
def test_bad_waveform_fails(case, message):
    with pytest.raises(BalanceError, match=message):
        balance.read_waveform(CASES / case)


def test_post_script_fails_without_its_waveform(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert balance.main([str(ROOT / "benches" / "balance_drxor2p_1.json")]) == 1


def test_window_outside_the_waveform_fails():
    rows = [(0.0, 1e-6, 0.0), (1e-9, 1e-6, 0.0)]
    with pytest.raises(BalanceError, match="outside"):
        balance.charge(rows, 0.0, 2e-9, 0)


@pytest.mark.parametrize("size", [2, 4])
def test_codes_visit_every_ordered_pair_once(size):
    sequence = balance.de_bruijn(size)
    pairs = list(zip(sequence, sequence[1:]))
    assert sorted(pairs) == sorted((a, b) for a in range(size) for b in range(size))


def test_measured_cycles_cover_every_ordered_pair_of_codes():
    laid = balance.plan(CELLS["drxor2p_1"])
    measured = [(tuple(c["previous"]), tuple(c["code"])) for c in laid["cycles"] if c["measured"]]
    assert len(measured) == 16 and len(set(measured)) == 16


def test_report_lists_the_cells_over_the_limit(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": {"spec.balance_drxor2p_1": 5.01, "spec.balance_drbufp_1": 4.99}}))
    lines = balance.report(path)
    assert lines[-1] == "balance misses: drxor2p_1"
    path.write_text(json.dumps({"checks": {}}))
    with pytest.raises(BalanceError):
        balance.report(path)


# register bench

def sources(deck: str) -> dict:
    return {line.split()[0]: line for line in deck.splitlines() if line.startswith("v")}


def clock_edges(line: str, end_ns: float) -> tuple:
    """Start times of the rising and falling edges of a deck's pulse source, in ns."""
    fields = line[line.index("pulse(") + 6:line.index(")")].split()
    delay, rise, fall, width, period = (float(field.rstrip("n")) for field in fields[2:])
    starts = [delay + k * period for k in range(int(end_ns / period) + 1)]
    return [t for t in starts if t < end_ns], [t + rise + width for t in starts if t + rise + width < end_ns]


def level(line: str, time_ns: float) -> int:
    """The logic level a deck's pwl source holds at a time between its edges."""
    fields = line[line.index("pwl(") + 4:line.index(")")].split()
    points = [(float(t.rstrip("n")), value) for t, value in zip(fields[::2], fields[1::2])]
    held = [value for t, value in points if t <= time_ns][-1]
    return {"0": 0, "{vdd}": 1}[held]


def test_register_plan_measures_every_ordered_pair_of_data_and_scan_codes_once():
    laid = balance.plan(REGISTERS["drsdfp_1"])
    measured = [(tuple(c["previous"]), tuple(c["code"])) for c in laid["cycles"] if c["measured"]]
    assert laid["pairs"] == ["D"] and laid["bits"] == ["D", "scan"]
    codes = [(d, scan) for d in (0, 1) for scan in (0, 1)]
    assert sorted(measured) == [(a, b) for a in codes for b in codes]
    assert sum(not c["measured"] for c in laid["cycles"]) == balance.WARMUP + 1
    # each ordered pair of D codes comes with both scan values
    for before in (0, 1):
        for after in (0, 1):
            scans = {b[1] for a, b in measured if (a[0], b[0]) == (before, after)}
            assert scans == {0, 1}


def test_each_register_window_holds_one_flush_and_one_evaluation_capture():
    spec = REGISTERS["drsdfp_1"]
    laid = balance.plan(spec)
    end_ns = laid["cycles"][-1]["end_ns"]
    rising, falling = clock_edges(sources(balance.deck(spec))["vclk"], end_ns)
    for cycle in laid["cycles"]:
        start, end = cycle["start_ns"], cycle["end_ns"]
        middle = (start + end) / 2
        assert [t for t in rising if start <= t < end] == [start + balance.RISE_NS, middle + balance.RISE_NS]
        assert len([t for t in falling if start <= t < end]) == 2
    # the clock falls, and the masters open, before the next period's driver edge
    assert all(balance.RISE_NS < t % balance.PERIOD_NS < balance.PERIOD_NS - balance.CLOCK_EDGE_NS for t in falling)


def test_register_driver_inputs_follow_the_plan_in_each_half():
    spec = REGISTERS["drsdfp_1"]
    laid = balance.plan(spec)
    deck = sources(balance.deck(spec))
    for cycle in laid["cycles"]:
        flush = cycle["start_ns"] + balance.RISE_NS
        evaluation = flush + balance.PERIOD_NS
        assert (level(deck["v_d"], flush), level(deck["v_d_n"], flush)) == (0, 0)
        bit, scan = cycle["code"]
        assert (level(deck["v_d"], evaluation), level(deck["v_d_n"], evaluation)) == (bit, 1 - bit)
        assert (level(deck["v_scan"], flush), level(deck["v_scan_n"], flush)) == (0, 0)
        assert (level(deck["v_scan"], evaluation), level(deck["v_scan_n"], evaluation)) == (scan, 1 - scan)


def test_register_deck_loads_the_outputs_with_a_gate_wire_and_the_next_scan_input():
    lines = balance.deck(REGISTERS["drsdfp_1"]).splitlines()
    assert "xcell clk d d_n 0 si si_n 0 0 vcell vcell q q_n drsdfp_1" in lines
    assert "xload q q_n 0 0 vload vload load_y load_y_n drbufp_1" in lines
    assert "xchain clk vload vload 0 q q_n 0 0 vload vload chain_q chain_q_n drsdfp_1" in lines
    assert "cwire_q q 0 2.0f" in lines and "cwire_q_n q_n 0 2.0f" in lines


def test_register_scan_inputs_come_from_a_previous_pair_on_the_load_supply():
    lines = balance.deck(REGISTERS["drsdfp_1"]).splitlines()
    # its Q and Q_N drive the cell's SI and SI_N; its D rails come from a driver of the scan bit
    assert "xprevious clk scan scan_n 0 0 0 0 0 vload vload si si_n drsdfp_1" in lines
    assert "xdrive_scan d_scan d_scan_n 0 0 vload vload scan scan_n drbufp_1" in lines
    # only the cell draws from vcell, and only the cell's D driver from vdrive
    instances = [line.split() for line in lines if line.startswith("x")]
    assert [fields[0] for fields in instances if "vcell" in fields] == ["xcell"]
    assert [fields[0] for fields in instances if "vdrive" in fields] == ["xdrive_d"]


def test_register_deck_refuses_a_previous_pair_with_two_data_pairs(monkeypatch):
    inputs = ("CLK", "D0", "D0_N", "D1", "D1_N", "SE", "SI", "SI_N")
    wide = dataclasses.replace(REGISTERS["drsdfp_1"], name="drsdfp_wide", inputs=inputs,
                               ports=inputs + ("VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"))
    monkeypatch.setitem(balance.ALL_CELLS, "drsdfp_wide", wide)
    with pytest.raises(BalanceError, match="2 data pairs"):
        balance.deck(wide)


def garble(laid: dict, change: str) -> dict:
    if change == "no clock":
        del laid["clock"]
    elif change == "period in words":
        laid["clock"]["period_ns"] = "2 ns"
    elif change == "two flushes a window":
        laid["clock"]["period_ns"] = 1.0
    elif change == "no end":
        del laid["cycles"][4]["end_ns"]
    elif change == "start in words":
        laid["cycles"][4]["start_ns"] = "eight"
    elif change == "no measured flag":
        del laid["cycles"][5]["measured"]
    elif change == "no cycles":
        laid["cycles"] = []
    elif change == "no bits":
        del laid["bits"]
    elif change == "code not bits":
        laid["cycles"][6]["code"] = [0, 2]
    elif change == "short code":
        laid["cycles"][6]["code"] = [0]
    elif change == "previous not the code before":
        laid["cycles"][6]["previous"] = [1 - bit for bit in laid["cycles"][5]["code"]]
    elif change == "an ordered pair unmeasured":
        laid["cycles"][-1]["measured"] = False
    return laid


def run_post(laid: dict, folder: Path, monkeypatch) -> int:
    """The post script on a plan, over a steady 1 uA from each supply."""
    end = 100e-9
    (folder / balance.WAVEFORM).write_text(f"0 -1e-6 0 -1e-6\n{end:.6e} -1e-6 {end:.6e} -1e-6\n")
    (folder / "plan.json").write_text(json.dumps(laid))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return balance.main([str(folder / "plan.json")])


def test_register_plan_as_built_passes_the_post_script(tmp_path, monkeypatch):
    assert run_post(balance.plan(REGISTERS["drsdfp_1"]), tmp_path, monkeypatch) == 0
    balance.check_plan(json.loads((ROOT / "benches" / "balance_drsdfp_1.json").read_text()))


@pytest.mark.parametrize("change", ["no clock", "period in words", "two flushes a window", "no end",
                                    "start in words", "no measured flag", "no cycles", "no bits", "code not bits",
                                    "short code", "previous not the code before", "an ordered pair unmeasured"])
def test_garbled_or_missing_register_plan_field_fails(change, tmp_path, monkeypatch):
    laid = garble(balance.plan(REGISTERS["drsdfp_1"]), change)
    with pytest.raises(BalanceError, match="plan"):
        balance.check_plan(laid)
    assert run_post(laid, tmp_path, monkeypatch) == 1
