import bisect
import shutil
import subprocess
import threading
import time
from pathlib import Path

import numpy as np
import pytest

from hirail import balance, build, characterise, liberty, loop, sizing
from hirail.library import ALL_CELLS, CELLS, ROOT

LIMITS = loop.Limits(sites=4, spread_pct=5.0)
SS_LIB = ROOT / "lib" / "hirail__ss_100C_1v60.lib"


def quiet(_):
    pass


# surrogates

def surrogate_space():
    return loop.Space("surrogate", {"n": ["wn_y", "wn_yn"], "p": ["wp_y", "wp_yn"], "b": ["wn_b"]},
                      {"wn_y": 0.6, "wn_yn": 0.6, "wp_y": 0.8, "wp_yn": 0.8, "wn_b": 0.5})


def bowl(seed):
    """Two arcs that share a minimum drawn on the grid; the eval arc is always the worse by 2.5 ps."""
    rng = np.random.default_rng(seed)
    minimum = {group: round(float(rng.uniform(0.5, 0.9)), 2) for group in ("n", "p", "b")}
    weights = {"n": 300.0, "p": 150.0, "b": 500.0}

    def measure(batch):
        for point in batch:
            distance = sum(weight * (point.parameters[group] - minimum[group]) ** 2
                           for group, weight in weights.items())
            point.arcs = {"A>Y:flush": 37.5 + 1000 * distance, "A>Y:eval": 40.0 + 1000 * distance}
            point.spreads = {"tt": 1.0, "ss": 1.2}
            point.sites = 4
        return batch

    return measure, minimum


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_surrogate_minimum_is_found_within_one_grid_step(seed):
    measure, minimum = bowl(seed)
    points, _ = loop.optimise(surrogate_space(), measure, LIMITS, 150, seed, report=quiet)
    best = loop.chosen(points, LIMITS)
    assert len(points) <= 150
    ended = best.parameters if best else None
    assert best is not None and all(abs(best.parameters[group] - minimum[group]) <= loop.GRID_UM + 1e-9
                                    for group in minimum), \
        f"surrogate: the loop ended at {ended}, more than one grid step from the minimum {minimum}"


def cliff_measure(batch):
    """Faster with wider devices; the generator refuses an n group over 0.65 um, and the spread passes
    the limit when the p group passes 0.80 um."""
    for point in batch:
        n, p = point.parameters["n"], point.parameters["p"]
        if n > 0.65:
            point.status, point.message = "refused", "nfet too wide for its row"
            continue
        point.sites = 4
        point.spreads = {"tt": 5.0 * p / 0.80, "ss": 4.0}
        point.arcs = {"A>Y:eval": 30 / n + 5 * p, "A>Y:flush": 40 / p + 3 * n}
    return batch


def cliff_minimum():
    grid = np.round(np.arange(0.42, 1.2, 0.01), 2)
    return min((max(30 / n + 5 * p, 40 / p + 3 * n), n, p) for n in grid for p in grid if n <= 0.65 and p <= 0.80)


@pytest.mark.parametrize("bounded", [False, True])
def test_surrogate_minimum_on_a_refused_width_and_the_balance_limit(bounded):
    space = loop.Space("cliff", {"n": ["wn_y", "wn_yn"], "p": ["wp_y", "wp_yn"]},
                       {"wn_y": 0.52, "wn_yn": 0.52, "wp_y": 0.60, "wp_yn": 0.60})
    bounds = loop.reach(space, lambda widths: widths["wn_y"] <= 0.65) if bounded else None
    if bounded:
        assert bounds[0] == (0.42, 0.65)
    points, _ = loop.optimise(space, cliff_measure, LIMITS, 150, 1, report=quiet, bounds=bounds)
    _, n, p = cliff_minimum()
    best = loop.chosen(points, LIMITS)
    ended = best.parameters if best else None
    assert best is not None and abs(best.parameters["n"] - n) <= loop.GRID_UM + 1e-9 \
        and abs(best.parameters["p"] - p) <= loop.GRID_UM + 1e-9, \
        f"surrogate: the loop ended at {ended}, more than one grid step from the minimum n={n} p={p}"
    assert any(point.status == "refused" for point in points) or bounded
    assert all(point.sites <= 4 for point in points if point.status == "ok")


def ridge_measure(batch):
    """Two arcs that trade the groups against each other; their worst has its minimum on the ridge where
    both are equal, which no single group can follow."""
    for point in batch:
        n, p = point.parameters["n"], point.parameters["p"]
        point.sites, point.spreads = 4, {"tt": 1.0, "ss": 1.0}
        point.arcs = {"A>Y:eval": 19.17 / n + 38.44 * p, "A>Y:flush": 11.33 / p + 20.39 * n}
    return batch


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_surrogate_minimum_on_the_ridge_between_two_arcs(seed):
    space = loop.Space("ridge", {"n": ["wn_y", "wn_yn"], "p": ["wp_y", "wp_yn"]},
                       {"wn_y": 0.52, "wn_yn": 0.52, "wp_y": 0.84, "wp_yn": 0.84})
    grid = np.round(np.arange(0.42, 1.201, 0.01), 2)
    _, n, p = min((max(19.17 / n + 38.44 * p, 11.33 / p + 20.39 * n), n, p) for n in grid for p in grid)
    points, _ = loop.optimise(space, ridge_measure, LIMITS, 150, seed, report=quiet, bounds=[(0.42, 1.2)] * 2)
    best = loop.chosen(points, LIMITS)
    ended = best.parameters if best else None
    assert best is not None and abs(best.parameters["n"] - n) <= loop.GRID_UM + 1e-9 \
        and abs(best.parameters["p"] - p) <= loop.GRID_UM + 1e-9, \
        f"surrogate: the loop ended at {ended}, more than one grid step from the minimum n={n} p={p}"


def test_budget_is_a_count_of_points():
    measure, _ = bowl(1)
    points, ended = loop.optimise(surrogate_space(), measure, LIMITS, 7, 1, report=quiet)
    assert [point.number for point in points] == list(range(1, 8))
    assert ended == "the budget of 7 points was spent"
    with pytest.raises(loop.LoopError):
        loop.optimise(surrogate_space(), measure, LIMITS, 0, 1, report=quiet)


def test_seed_draws_the_first_steps():
    x = np.array([0.6, 0.8, 0.5])
    step = np.array([0.09, 0.12, 0.075])
    bounds = [(0.42, 2.0)] * 3
    first = loop.simplex(x, step, bounds, np.random.default_rng(1))
    again = loop.simplex(x, step, bounds, np.random.default_rng(1))
    assert np.array_equal(first, again)
    others = [loop.simplex(x, step, bounds, np.random.default_rng(seed)) for seed in range(2, 8)]
    assert any(not np.array_equal(first, other) for other in others)


def test_first_steps_stay_inside_the_bounds():
    x = np.array([0.65, 0.84])
    bounds = [(0.42, 0.65), (0.42, 0.84)]
    for seed in range(1, 6):
        vertices = loop.simplex(x, np.array([0.1, 0.13]), bounds, np.random.default_rng(seed))
        assert np.all(vertices >= [0.42, 0.42]) and np.all(vertices <= [0.65, 0.84])
        assert all(np.abs(vertex - x).max() > 0.01 for vertex in vertices[1:])


def test_reach_finds_the_last_width_that_draws():
    space = surrogate_space()
    bounds = loop.reach(space, lambda widths: widths["wn_y"] <= 0.73 and widths["wn_b"] >= 0.47)
    assert bounds[0] == (0.42, 0.73)
    assert bounds[2] == (0.47, 3.0)


# the objective

@pytest.mark.parametrize("arcs", [{"A>Y:eval": 80.0, "A>Y:flush": 95.0}, {"A>Y:flush": 95.0, "A>Y:eval": 80.0}])
def test_worst_arc_is_the_objective_in_either_order(arcs):
    assert loop.objective(arcs) == 95.0, \
        f"worst arc: the loop minimised {loop.objective(arcs)} instead of the worst arc, 95.0 ps"
    assert loop.worst_arc(arcs) == "A>Y:flush"
    point = loop.Point(1, {"wn_y": 0.5}, {"n": 0.5}, sites=4, arcs=arcs, spreads={"tt": 1.0, "ss": 1.0})
    assert loop.cost(point, LIMITS) == 95.0, \
        f"worst arc: the loop minimised {loop.cost(point, LIMITS)} instead of the worst arc, 95.0 ps"


def test_chosen_point_has_the_least_worst_arc_in_either_order():
    slow = loop.Point(1, {"wn_y": 0.5}, {"n": 0.5}, sites=4, arcs={"a": 70.0, "b": 96.0},
                      spreads={"tt": 1.0, "ss": 1.0})
    fast = loop.Point(2, {"wn_y": 0.6}, {"n": 0.6}, sites=4, arcs={"a": 91.0, "b": 60.0},
                      spreads={"tt": 1.0, "ss": 1.0})
    assert loop.chosen([slow, fast], LIMITS) is fast
    assert loop.chosen([fast, slow], LIMITS) is fast


def test_objective_refuses_no_arcs():
    with pytest.raises(loop.LoopError):
        loop.objective({})


def test_limits_just_past_each_edge():
    def point(spreads, sites=4, status="ok"):
        return loop.Point(1, {"wn_y": 0.5}, {"n": 0.5}, status=status, sites=sites, arcs={"a": 50.0},
                          spreads=spreads)

    assert loop.feasible(point({"tt": 5.0, "ss": 4.0}), LIMITS)
    assert not loop.feasible(point({"tt": 4.0, "ss": 5.01}), LIMITS)
    assert not loop.feasible(point({"tt": 5.01, "ss": 4.0}), LIMITS)
    assert loop.cost(point({"tt": 5.01, "ss": 4.0}), LIMITS) == pytest.approx(50.0 + 0.01 * loop.SPREAD_PS_PER_PCT)
    assert loop.feasible(point({"tt": 1.0, "ss": 1.0}, sites=4), LIMITS)
    assert not loop.feasible(point({"tt": 1.0, "ss": 1.0}, sites=5), LIMITS)
    assert loop.cost(point({"tt": 1.0, "ss": 1.0}, sites=5), LIMITS) >= loop.PENALTY_PS
    one_corner = point({"tt": 1.0})
    assert not loop.feasible(one_corner, LIMITS) and loop.cost(one_corner, LIMITS) == loop.PENALTY_PS
    failed = point({}, status="failed")
    failed.arcs = {}
    assert not loop.feasible(failed, LIMITS)
    assert loop.cost(failed, LIMITS) == loop.PENALTY_PS


def test_snap_keeps_the_grid_and_the_model_minimum():
    assert loop.snap(0.652) == 0.65
    assert loop.snap(0.657) == 0.66
    assert loop.snap(0.41) == 0.42
    assert loop.snap(-1.0) == 0.42
    assert loop.snap(float("nan")) == 0.42
    space = loop.Space("s", {"ck": ["wn_ck", "wp_ck"]}, {"wn_ck": 0.42, "wp_ck": 0.62})
    assert space.widths([0.50]) == {"wn_ck": 0.50, "wp_ck": 0.74}
    assert space.widths([0.496]) == space.widths([0.504]) == {"wn_ck": 0.50, "wp_ck": 0.74}


# sizing files

def sizing_copy(tmp_path, name, edit=None):
    text = (ROOT / "cells" / name / "sizing.toml").read_text()
    path = tmp_path / "sizing.toml"
    path.write_text(edit(text) if edit else text)
    return path


@pytest.mark.parametrize("name", sorted(ALL_CELLS))
def test_every_cell_has_loop_groups(name):
    space = loop.load_space(ALL_CELLS[name])
    assert sorted(key for keys in space.groups.values() for key in keys) == sorted(ALL_CELLS[name].parameters)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("[groups]", "[groups"), "not valid TOML"),
    (lambda text: text.split("[groups]")[0], "no \\[groups\\] table"),
    (lambda text: text.replace('p = ["wp_y", "wp_yn"]', 'p = ["wp_y", "wp_yn", "wp_z"]'), "unknown width wp_z"),
    (lambda text: text.replace('p = ["wp_y", "wp_yn"]', 'p = ["wp_y", "wp_yn", "wn_y"]'), "in groups n and p"),
    (lambda text: text.replace('p = ["wp_y", "wp_yn"]', 'p = ["wp_y"]'), "wp_yn is in no group"),
    (lambda text: text.replace('p = ["wp_y", "wp_yn"]', 'p = ["wp_y"]\nq = ["wp_yn"]'), "mirror widths"),
    (lambda text: text.replace('p = ["wp_y", "wp_yn"]', "p = 0.84"), "not a list"),
])
def test_bad_groups_fail(tmp_path, edit, message):
    with pytest.raises(sizing.SizingError, match=message):
        loop.load_space(CELLS["drbufp_1"], sizing_copy(tmp_path, "drbufp_1", edit))


def test_register_pair_has_at_most_eight_groups(tmp_path):
    spec = ALL_CELLS["drsdfp_1"]
    assert len(loop.load_space(spec).groups) == 8
    def split_clock(text):
        return text.replace('clock = ["wn_ck", "wp_ck"]', 'clock_n = ["wn_ck"]\nclock_p = ["wp_ck"]')

    split = sizing_copy(tmp_path, "drsdfp_1", split_clock)
    with pytest.raises(sizing.SizingError, match="9 groups"):
        loop.load_space(spec, split)


def test_write_sizing_keeps_comments_and_groups(tmp_path):
    path = sizing_copy(tmp_path, "drbufp_1")
    before = path.read_text()
    loop.write_sizing(path, {"wn_y": 0.61, "wn_yn": 0.61, "wp_y": 0.8, "wp_yn": 0.8}, "hirail.loop, a test")
    after = path.read_text()
    assert sizing.load(path, CELLS["drbufp_1"].parameters) == {"wn_y": 0.61, "wn_yn": 0.61, "wp_y": 0.8, "wp_yn": 0.8}
    assert "# Y pull-down" in after and "[groups]" in after and "# Source: hirail.loop, a test" in after
    assert len(after.splitlines()) == len(before.splitlines())
    with pytest.raises(sizing.SizingError, match="no line for width wn_z"):
        loop.write_sizing(path, {"wn_z": 0.5}, "x")


def test_fault_patches_apply_after_the_loop_writes_every_sizing(tmp_path):
    listed = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.split()
    copy = tmp_path / "tree"
    for name in listed:
        if (ROOT / name).is_file():
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(ROOT / name, copy / name)
    for name, spec in ALL_CELLS.items():
        path = copy / "cells" / name / "sizing.toml"
        widths = sizing.load(path, spec.parameters)
        loop.write_sizing(path, {key: round(value + 0.01, 2) for key, value in widths.items()}, "hirail.loop, a test")
    patches = sorted((ROOT / "tests" / "faults").glob("*.patch"))
    assert len(patches) >= 5
    for patch in patches:
        done = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", str(patch)], cwd=copy, capture_output=True,
                              text=True)
        assert done.returncode == 0, f"{patch.name} no longer applies after the loop: {done.stdout}{done.stderr}"


# the command

def test_unknown_cell_and_register_fail_with_a_message(capsys):
    assert loop.main(["drfoo_1"]) == 1
    assert "unknown cell drfoo_1" in capsys.readouterr().err
    assert loop.main(["drsdfp_1", "--evals", "1"]) == 1
    assert "register pair" in capsys.readouterr().err


class SlowWorker:
    """Stands in for a Worker and records a second point arriving while it is busy."""

    def __init__(self, seconds):
        self.seconds, self.busy, self.overlaps, self.points = seconds, False, 0, []

    def evaluate(self, point, limits):
        if self.busy:
            self.overlaps += 1
        self.busy = True
        time.sleep(self.seconds if not self.points else 0.01)
        self.points.append(point.number)
        self.busy = False
        point.sites, point.arcs, point.spreads = 4, {"a": 50.0}, {"tt": 1.0, "ss": 1.0}
        return point


def test_each_worker_takes_one_point_at_a_time():
    workers = [SlowWorker(0.5), SlowWorker(0.0)]
    batch = [loop.Point(number, {"wn_y": 0.5}, {"n": 0.5}) for number in range(1, 6)]
    done = loop.evaluate_all(workers, batch, LIMITS)
    assert [point.number for point in done] == [1, 2, 3, 4, 5]
    assert sum(worker.overlaps for worker in workers) == 0
    assert sorted(workers[0].points + workers[1].points) == [1, 2, 3, 4, 5]
    assert all(point.worker == (0 if point.number in workers[0].points else 1) for point in done)


# real points

def committed(name):
    spec = CELLS[name]
    widths = sizing.load(spec.folder / "sizing.toml", spec.parameters)
    return spec, widths


def evaluate(folder, name, widths, settings=None):
    spec = CELLS[name]
    worker = loop.Worker(spec, folder, settings or loop.Settings(threads=1))
    space = loop.load_space(spec)
    return worker.evaluate(loop.Point(1, widths, space.parameters(widths)), loop.Limits(99, 5.0))


def test_failed_ngspice_is_logged_as_failed(tmp_path):
    spec, widths = committed("drbufp_1")
    point = evaluate(tmp_path, "drbufp_1", widths, loop.Settings(ngspice="false", threads=1))
    assert point.status == "failed" and "ngspice exited with 1" in point.message
    assert point.arcs == {} and point.spreads == {}
    space = loop.load_space(spec)
    values = dict(zip(loop.columns(space, spec), loop.row(point, space, spec, LIMITS)))
    assert values["status"] == "failed" and values["feasible"] == "no"
    assert values["worst_ps"] == "" and all(values[f"ps:{name}"] == "" for name, _, _ in loop.arc_names(spec))
    assert loop.cost(point, LIMITS) == loop.PENALTY_PS


def test_missing_signoff_fails_the_point(tmp_path):
    _, widths = committed("drbufp_1")
    point = evaluate(tmp_path, "drbufp_1", widths, loop.Settings(signoff="signoff-missing", threads=1))
    assert point.status == "failed" and "signoff-missing not found" in point.message


def test_refused_width_is_logged_with_the_generator_message(tmp_path):
    _, widths = committed("drxor2p_1")
    point = evaluate(tmp_path, "drxor2p_1", dict(widths, wp_a=0.97))
    assert point.status == "refused" and "0.970 um" in point.message


@pytest.fixture(scope="module")
def two_workers(tmp_path_factory):
    """drbufp_1 at its committed widths and at other widths, in two workers at the same time."""
    spec, widths = committed("drbufp_1")
    width = round(widths["wn_y"] + (0.06 if widths["wn_y"] <= 0.58 else -0.06), 2)
    other = dict(widths, wn_y=width, wn_yn=width)
    results = {}

    def one(label, chosen):
        results[label] = evaluate(tmp_path_factory.mktemp(label), "drbufp_1", chosen)

    threads = [threading.Thread(target=one, args=("committed", widths)),
               threading.Thread(target=one, args=("other", other))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return spec, {"committed": widths, "other": other}, results


def test_two_workers_keep_their_own_widths(two_workers):
    spec, widths, results = two_workers
    for label, point in results.items():
        assert point.status == "ok", point.message
        _, used = build.drawn(spec, widths[label])
        assert point.netlist == loop.device_widths(build.filled_schematic(spec, used))
    assert f"nfet_01v8:A={widths['other']['wn_yn']:.2f}" in results["other"].netlist
    assert results["committed"].netlist != results["other"].netlist


def interpolate(timing_table, index_1, index_2, slew, load):
    def bracket(index, value):
        upper = min(max(bisect.bisect_left(index, value), 1), len(index) - 1)
        return upper - 1, upper, (value - index[upper - 1]) / (index[upper] - index[upper - 1])

    row, row_next, row_share = bracket(index_1, slew)
    column, column_next, column_share = bracket(index_2, load)
    low = timing_table[row][column] * (1 - column_share) + timing_table[row][column_next] * column_share
    high = timing_table[row_next][column] * (1 - column_share) + timing_table[row_next][column_next] * column_share
    return low * (1 - row_share) + high * row_share


def test_loop_delays_agree_with_the_ss_liberty(tmp_path):
    """The loop's arcs of drxor2p_1 at its committed widths against the committed ss tables, interpolated
    to the loop's slew and load. Its evaluation and flush edges differ by more than the tolerance, so a
    swapped edge fails."""
    spec, widths = committed("drxor2p_1")
    point = evaluate(tmp_path, "drxor2p_1", widths)
    assert point.status == "ok", point.message
    cell = liberty.parse(SS_LIB.read_text()).one("cell", spec.name)
    for name, arc, edge in loop.arc_names(spec):
        timing = next(group for group in cell.one("pin", arc.output).find("timing")
                      if group.attributes["related_pin"] == arc.pin)
        edges = characterise.output_edge_names(arc)
        table, other = timing.one(f"cell_{edges[edge]}"), timing.one(f"cell_{edges[1 - edge]}")
        index_1, index_2 = table.floats("index_1"), table.floats("index_2")
        expected = interpolate(table.table(), index_1, index_2, loop.SLEW_NS, loop.LOAD_PF) * 1000
        swapped = interpolate(other.table(), index_1, index_2, loop.SLEW_NS, loop.LOAD_PF) * 1000
        assert point.arcs[name] == pytest.approx(expected, rel=0.04), f"{name} against cell_{edges[edge]}"
        assert abs(swapped - expected) / expected > 0.08, f"{name}: edges too alike to catch a swap"


# the loop's model copy

def test_fet_model_copy_gives_the_same_figures_as_the_whole_library(tmp_path):
    netlists = [ROOT / "build" / "extracted" / f"{name}.spice" for name in ("drbufp_1", "drbufn_1")]
    assert all(path.is_file() for path in netlists), "run make first"
    spec, corner = CELLS["drbufp_1"], characterise.CORNERS["ss"]
    models = loop.fet_models(corner, loop.devices_in(netlists), tmp_path / "models")
    assert "sky130_fd_pr__nfet_01v8 " in models.read_text() and "nfet_g5v0d10v5" not in models.read_text()
    printed = []
    for label, copy in (("whole", None), ("copy", models)):
        deck, expected = loop.corner_deck(spec, corner, netlists, True, copy)
        printed.append(loop.run_ngspice(tmp_path / label, deck, expected, "ngspice"))
    assert printed[0].keys() == printed[1].keys()
    for name, value in printed[0].items():
        assert printed[1][name] == pytest.approx(value, rel=1e-6, abs=1e-21), name
    laid = balance.plan(spec)
    spreads = [balance.figures(laid, balance.read_waveform(tmp_path / label / balance.WAVEFORM))["charge_fc"]
               for label in ("whole", "copy")]
    assert spreads[1] == pytest.approx(spreads[0], rel=1e-6)


def test_fet_model_copy_refuses_an_unknown_device_or_section(tmp_path):
    corner = characterise.CORNERS["ss"]
    with pytest.raises(loop.LoopError, match="no model for sky130_fd_pr__nfet_99v9"):
        loop.fet_models(corner, {"sky130_fd_pr__nfet_99v9"}, tmp_path)
    nokit = characterise.Corner("nokit", "nokit", 1.8, 25.0, "nokit")
    with pytest.raises(loop.LoopError, match="no section nokit"):
        loop.fet_models(nokit, {"sky130_fd_pr__nfet_01v8"}, tmp_path)
