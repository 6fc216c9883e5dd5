"""Sizing loop for one gate: python3 -m hirail.loop CELL [--evals N] [--seed S] [--jobs J]"""

import argparse
import csv
import math
import os
import queue
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from hirail import balance, build, characterise, schematic, sizing, template
from hirail import rules as r
from hirail.library import ALL_CELLS, CELLS, ROOT
from hirail.pcells import LayoutError

# every arc at one point: the kit's third slew and third load of its tt index
SLEW_NS = 0.0531
LOAD_PF = 0.00268
CORNERS = ("tt", "ss")
ARC_CORNER = "ss"

GRID_UM = sizing.GRID_UM
WIDTH_MIN_UM = r.FINGER_MIN_MODEL.um
REGISTER_GROUPS_MAX = 8

# Nelder-Mead: the first simplex steps each group by this share of its start width, and each restart
# from the best point halves the step until it is under one grid step
FIRST_STEP = 0.15
FIRST_STEP_MIN_UM = 0.05
# cost of a point that has no delay (refused, too wide or failed), and of each % of spread over the limit
PENALTY_PS = 1.0e4
SPREAD_PS_PER_PCT = 1.0e3
# optimiser calls answered from the log, over the budget of new points
CALLS_PER_EVAL = 20

EXTRACT_TIMEOUT_S = 300
NGSPICE_TIMEOUT_S = 900
CONFIG_FILES = ("signoff/hirail.toml", "signoff/hirail.limits.toml")


class LoopError(RuntimeError):
    pass


class Spent(Exception):
    """Raised inside the optimiser's call when the budget of new points is used up."""


# parameters

@dataclass
class Space:
    """Group widths as the optimiser's parameters. Each group's parameter is the width of its first key,
    and the group's other keys keep their start ratio to it."""

    cell: str
    groups: dict            # group -> [keys]
    start: dict             # key -> um
    ratios: dict = field(default_factory=dict)

    def __post_init__(self):
        for keys in self.groups.values():
            for key in keys:
                self.ratios[key] = self.start[key] / self.start[keys[0]]

    @property
    def names(self) -> list:
        return list(self.groups)

    def x0(self) -> np.ndarray:
        return np.array([self.start[keys[0]] for keys in self.groups.values()])

    def widths(self, x) -> dict:
        """Each group's parameter snapped first, then each key's width from it."""
        widths = {}
        for value, keys in zip(x, self.groups.values()):
            base = snap(value)
            for key in keys:
                widths[key] = snap(base * self.ratios[key])
        return widths

    def parameters(self, widths: dict) -> dict:
        return {group: widths[keys[0]] for group, keys in self.groups.items()}


def snap(value: float) -> float:
    """A width on the sizing grid, no narrower than the models allow."""
    if not math.isfinite(value):
        return WIDTH_MIN_UM
    return round(max(WIDTH_MIN_UM, round(value / GRID_UM) * GRID_UM), 2)


def mirror(key: str) -> str:
    """The other rail's key of a rail-suffixed width (wn_y and wn_yn), or ''."""
    if key.endswith("_yn"):
        return key[:-1]
    if key.endswith("_y"):
        return key + "n"
    return ""


def load_space(spec, path: Path = None) -> Space:
    path = Path(path or spec.folder / "sizing.toml")
    start = sizing.load(path, spec.parameters)
    data = tomllib.loads(path.read_text())
    groups = data.get("groups")
    if not isinstance(groups, dict) or not groups:
        raise sizing.SizingError(f"{path}: no [groups] table for the loop")
    seen = {}
    for group, keys in groups.items():
        if not isinstance(keys, list) or not keys or not all(isinstance(key, str) for key in keys):
            raise sizing.SizingError(f"{path}: group {group} is not a list of width names")
        for key in keys:
            if key not in spec.parameters:
                raise sizing.SizingError(f"{path}: group {group} names unknown width {key}")
            if key in seen:
                raise sizing.SizingError(f"{path}: width {key} is in groups {seen[key]} and {group}")
            seen[key] = group
    missing = [key for key in spec.parameters if key not in seen]
    if missing:
        raise sizing.SizingError(f"{path}: width {', '.join(missing)} is in no group")
    for key, group in seen.items():
        other = mirror(key)
        if other in seen and seen[other] != group:
            raise sizing.SizingError(f"{path}: mirror widths {key} and {other} are in different groups")
    if spec.clock and len(groups) > REGISTER_GROUPS_MAX:
        raise sizing.SizingError(f"{path}: {len(groups)} groups for a register pair, at most {REGISTER_GROUPS_MAX}")
    return Space(spec.name, {group: list(keys) for group, keys in groups.items()}, start)


# one point

@dataclass
class Point:
    number: int
    widths: dict
    parameters: dict
    status: str = "ok"                  # ok, refused, failed
    message: str = ""
    sites: int = 0
    arcs: dict = field(default_factory=dict)        # arc name -> ps
    spreads: dict = field(default_factory=dict)     # corner -> spread_pct
    netlist: str = ""
    seconds: float = 0.0
    worker: int = 0


def objective(arcs: dict) -> float:
    """The figure the loop minimises: the worst arc delay (ps)."""
    if not arcs:
        raise LoopError("no arc delays to take the worst of")
    return max(arcs.values())


def worst_arc(arcs: dict) -> str:
    return max(arcs, key=arcs.get)


@dataclass
class Limits:
    sites: int
    spread_pct: float


def measured(point: Point) -> bool:
    return point.status == "ok" and bool(point.arcs) and all(name in point.spreads for name in CORNERS)


def feasible(point: Point, limits: Limits) -> bool:
    return (measured(point) and point.sites <= limits.sites
            and all(value <= limits.spread_pct for value in point.spreads.values()))


def cost(point: Point, limits: Limits) -> float:
    """What the optimiser sees: the objective, with a penalty for each constraint that the point misses."""
    if not measured(point):
        return PENALTY_PS
    if point.sites > limits.sites:
        return PENALTY_PS + point.sites - limits.sites
    over = max([0.0] + [value - limits.spread_pct for value in point.spreads.values()])
    return objective(point.arcs) + SPREAD_PS_PER_PCT * over


def arc_names(spec) -> list:
    """(name, arc, edge) of every arc at both edges; the side state is named only where a pin and output
    have more than one."""
    found = characterise.arcs(spec)
    pairs = [(arc.pin, arc.output) for arc in found]
    names = []
    for arc in found:
        label = f"{arc.pin}>{arc.output}"
        if pairs.count((arc.pin, arc.output)) > 1:
            label += f"[{arc.when}]"
        names += [(f"{label}:eval", arc, 0), (f"{label}:flush", arc, 1)]
    return names


# decks

def fet_models(corner, devices: set, folder: Path) -> Path:
    """A copy of the combined models' section for the corner that holds only the named FETs, written once
    into folder. Loading the whole section costs about 6 s a session, against under a second for this."""
    path = folder / f"sky130_{corner.process}_{'_'.join(sorted(devices))}.spice"
    if path.is_file():
        return path
    library = characterise.models()
    text = library.read_text()
    section = re.search(rf"^\.lib {corner.process}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not section:
        raise LoopError(f"{library}: no section {corner.process}")
    lines, found = [], set()
    for line in section.group(1).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".param":
            lines.append(line)
        elif words[0] == ".include" and ("/parameters_" in words[1] or words[1].endswith("models_global.spice")):
            lines.append(f".include {library.parent / words[1]}")
        elif words[0] == ".include" and words[1].endswith("models_fet.spice"):
            models = (library.parent / words[1]).read_text()
            for device in sorted(devices):
                block = re.search(rf"^\.subckt\s+{device}\s.*?^\.ends {device}\s*$", models, re.S | re.M)
                if block:
                    lines.append(block.group(0))
                    found.add(device)
        elif words[0] not in (".include", ".lib"):
            raise LoopError(f"{library}: unexpected card in section {corner.process}: {line.strip()}")
    missing = sorted(devices - found)
    if missing:
        raise LoopError(f"{library}: no model for {', '.join(missing)} in section {corner.process}")
    folder.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)
    return path


def devices_in(paths: list) -> set:
    return {model for path in paths for _, _, _, _, _, model, _, _ in schematic.devices(Path(path).read_text())}


def bench_lines(spec, vdd: float) -> tuple:
    """The balance bench's circuit at one supply, and its tran and wrdata lines."""
    text = balance.deck(spec).replace("{vdd}", f"{vdd:g}")
    lines = text.splitlines()
    begin = lines.index(".control")
    end = lines.index(".endc")
    return lines[1:begin], lines[begin + 1:end]


def corner_deck(spec, corner, netlists: list, with_arcs: bool, models: Path = None) -> tuple:
    """One ngspice session: the balance bench, then (at the arc corner) every arc at the loop's slew and
    load on a second copy of the cell. Returns the deck and the measurements it must print."""
    title = f"* hirail sizing loop: {spec.name} at {corner.name}"
    lines = characterise.netlist_lines(spec, corner, netlists[0], title)
    lines[3:3] = [f".include {path}" for path in netlists[1:]]
    if models:
        lines[1] = f".include {models}"
    circuit, run = bench_lines(spec, corner.vdd)
    lines += circuit
    control = [".control", "set num_threads=1"]
    # the arc copy sits at its precharge state while the bench runs
    level = spec.precharge * corner.vdd
    control += [f"alter @vi_{port}[pwl] = [ 0 {level:g} 1e-06 {level:g} ]" for port in spec.inputs]
    control += run + ["destroy all"]
    expected = []
    if with_arcs:
        found = characterise.arcs(spec)
        first = 0
        for pin in spec.inputs:
            pin_arcs = [arc for arc in found if arc.pin == pin]
            commands, names = characterise.arc_commands(spec, corner, pin, pin_arcs, (SLEW_NS,), (LOAD_PF,),
                                                        first)
            control += commands
            expected += names
            first += len(pin_arcs)
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n", expected


def run_ngspice(folder: Path, deck: str, expected: list, ngspice: str) -> dict:
    (folder / balance.WAVEFORM).unlink(missing_ok=True)
    return characterise.run_deck(folder, deck, expected, str(folder), ngspice, NGSPICE_TIMEOUT_S)


def arc_delays(spec, corner, values: dict) -> dict:
    """Delay (ps) of every arc and edge, from the measured values. An output that does not reach its
    rail by the end of the window fails the point."""
    delays = {}
    for number, (name, arc, edge) in enumerate(arc_names(spec)):
        prefix = f"m{number // 2}_0_0_{edge}"
        after = values[f"{prefix}_v"] / corner.vdd
        target = 1 - arc.output_at_precharge if edge == 0 else arc.output_at_precharge
        if abs(after - target) > characterise.SETTLED:
            raise LoopError(f"{name} ends at {after:.3f} of VDD at {corner.name}")
        delays[name] = values[f"{prefix}_d"] * 1e12
    return delays


def device_widths(text: str) -> str:
    """Total width (um) of each device model on each gate net, as one sorted line."""
    totals = {}
    for _, _, gate, _, _, model, w, _ in schematic.devices(text):
        key = (model.rsplit("__", 1)[-1], gate)
        totals[key] = totals.get(key, 0.0) + w
    return " ".join(f"{model}:{gate}={value:.2f}" for (model, gate), value in sorted(totals.items()))


# workers

@dataclass
class Settings:
    ngspice: str = "ngspice"
    signoff: str = "signoff"
    threads: int = 2            # ngspice sessions of one point side by side


class Worker:
    """A folder of its own holding the configuration, the drawn cell and the drivers' netlists. Every
    extraction runs there, so two workers never share a netlist."""

    def __init__(self, spec, folder: Path, settings: Settings):
        self.spec, self.folder, self.settings = spec, folder, settings
        self.drivers = sorted({balance.opposite(spec)} - {spec.name})
        self.ready = False

    def prepare(self):
        for name in CONFIG_FILES:
            target = self.folder / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(ROOT / name, target)
        for name in self.drivers:
            self.draw(ALL_CELLS[name], None)
        self.extract(self.drivers)
        self.ready = True

    def draw(self, spec, widths):
        drawing, text = build.write_cell(spec, self.folder / "build", widths)
        return build.boundary_width(drawing) // template.SITE, text

    def extract(self, names: list):
        for name in names:
            (self.folder / "build" / "extracted" / f"{name}.spice").unlink(missing_ok=True)
        command = [self.settings.signoff, "extract", CONFIG_FILES[0], *names, "-j", "1"]
        try:
            done = subprocess.run(command, cwd=self.folder, capture_output=True, text=True, timeout=EXTRACT_TIMEOUT_S)
        except FileNotFoundError:
            raise LoopError(f"{self.settings.signoff} not found") from None
        except subprocess.TimeoutExpired:
            raise LoopError(f"signoff extract ran past {EXTRACT_TIMEOUT_S} s") from None
        missing = [name for name in names if not self.netlist(name).is_file()]
        if done.returncode != 0 or missing:
            last = (done.stdout + done.stderr).strip().splitlines()[-1:] or ["no output"]
            raise LoopError(f"signoff extract {' '.join(names)} exited with {done.returncode}: {last[0]}")

    def netlist(self, name: str) -> Path:
        return self.folder / "build" / "extracted" / f"{name}.spice"

    def evaluate(self, point: Point, limits: Limits) -> Point:
        started = time.monotonic()
        spec = self.spec
        try:
            point.sites, schematic_text = self.draw(spec, point.widths)
        except (LayoutError, sizing.SizingError, schematic.SchematicError) as error:
            point.status, point.message = "refused", str(error)
            point.seconds = time.monotonic() - started
            return point
        if point.sites > limits.sites:
            point.status = "refused"
            point.message = f"{point.sites} sites, over the {limits.sites} of the starting cell"
            point.seconds = time.monotonic() - started
            return point
        try:
            if not self.ready:
                self.prepare()
            self.extract([spec.name])
            extracted = self.netlist(spec.name).read_text()
            point.netlist = device_widths(extracted)
            if point.netlist != device_widths(schematic_text):
                raise LoopError(f"the extracted netlist's widths ({point.netlist}) are not the point's")
            netlists = [self.netlist(spec.name)] + [self.netlist(name) for name in self.drivers]
            laid = balance.plan(spec)

            devices = devices_in(netlists)

            def session(name):
                corner = characterise.CORNERS[name]
                models = fet_models(corner, devices, self.folder.parent / "models")
                deck, expected = corner_deck(spec, corner, netlists, name == ARC_CORNER, models)
                folder = self.folder / name
                values = run_ngspice(folder, deck, expected, self.settings.ngspice)
                rows = balance.read_waveform(folder / balance.WAVEFORM)
                spread = balance.figures(laid, rows)["spread_pct"]
                return spread, arc_delays(spec, corner, values) if name == ARC_CORNER else {}

            with ThreadPoolExecutor(max_workers=max(1, self.settings.threads)) as pool:
                results = dict(zip(CORNERS, pool.map(session, CORNERS)))
            point.spreads = {name: results[name][0] for name in CORNERS}
            point.arcs = results[ARC_CORNER][1]
        except (LoopError, OSError, characterise.CharacterisationError, balance.BalanceError) as error:
            point.status, point.message = "failed", str(error)
            point.arcs, point.spreads = {}, {}
        point.seconds = time.monotonic() - started
        return point


# the optimiser

def progress_line(cell: str, point: Point, evals: int, best, limits: Limits) -> str:
    if point.status == "ok":
        worst = objective(point.arcs)
        spreads = " ".join(f"{name} {value:.2f}%" for name, value in point.spreads.items())
        text = f"worst {worst:.1f} ps ({worst_arc(point.arcs)}), spread {spreads}, {point.sites} sites"
        if not feasible(point, limits):
            text += ", infeasible"
    else:
        text = f"{point.status}: {point.message}"
    if best is None:
        text += "; no feasible point yet"
    else:
        values = " ".join(f"{name}={value:.2f}" for name, value in best.parameters.items())
        text += f"; best {objective(best.arcs):.1f} ps at {values} (point {best.number})"
    return f"loop {cell} {point.number}/{evals}: {text}"


def simplex(x: np.ndarray, step: np.ndarray, bounds: list, rng) -> np.ndarray:
    """Nelder-Mead's first simplex: the point and one step along each column of a rotation that the seeded
    generator draws, scaled by each group's step. A vertex that would leave the bounds goes the other way,
    and is clipped to them."""
    # Axis-aligned simplices stall on the ridge where two arcs are equally slow, because no single group
    # can move along it; a rotated one has an edge across the groups.
    rotation, _ = np.linalg.qr(rng.normal(size=(len(x), len(x))))
    low = np.array([bound[0] for bound in bounds])
    high = np.array([bound[1] for bound in bounds])
    vertices = [x.copy()]
    for column in rotation.T:
        vertex = x + column * step
        if np.any(vertex < low) or np.any(vertex > high):
            vertex = x - column * step
        vertices.append(np.clip(vertex, low, high))
    return np.array(vertices)


def reach(space: Space, fits, top_um: float = 3.0) -> list:
    """The range of each group's parameter, on the grid, that the generator draws within the width limit
    with the other groups at their start. fits(widths) says whether a drawing passes."""
    x0 = space.x0()
    ranges = []
    for index, keys in enumerate(space.groups.values()):
        floor = max(WIDTH_MIN_UM / space.ratios[key] for key in keys)
        ends = []
        for direction in (-1, 1):
            value = x0[index]
            while True:
                trial = round(value + direction * GRID_UM, 2)
                if trial < floor - 1e-9 or trial > top_um:
                    break
                x = x0.copy()
                x[index] = trial
                if not fits(space.widths(x)):
                    break
                value = trial
            ends.append(value)
        ranges.append(tuple(ends))
    return ranges


def optimise(space: Space, measure, limits: Limits, evals: int, seed: int, parallel: int = 1,
             report=print, cell: str = "", bounds: list = None) -> tuple:
    """Runs Nelder-Mead in rounds until the budget of new points is used or a whole round finds nothing
    better. A round restarts from the best point with the first step, then with half of it, until the step
    is under one grid step. measure(points) fills in a list of Points; the optimiser's calls on a grid point
    already measured are answered from the log. Returns every point measured, and why the run ended."""
    if evals < 1:
        raise LoopError(f"a budget of {evals} evaluations")
    rng = np.random.default_rng(seed)
    points, known = [], {}
    calls = [0]
    best = [None]

    def key(widths):
        return tuple(sorted(widths.items()))

    def take(batch):
        fresh = []
        for widths in batch:
            if key(widths) in known or any(key(p.widths) == key(widths) for p in fresh):
                continue
            if len(points) + len(fresh) >= evals:
                break
            fresh.append(Point(len(points) + len(fresh) + 1, widths, space.parameters(widths)))
        for point in measure(fresh):
            points.append(point)
            known[key(point.widths)] = point
            if feasible(point, limits) and (best[0] is None or objective(point.arcs) < objective(best[0].arcs)):
                best[0] = point
            report(progress_line(cell, point, evals, best[0], limits))

    def call(x):
        calls[0] += 1
        if calls[0] > CALLS_PER_EVAL * evals:
            raise Spent
        widths = space.widths(x)
        if key(widths) not in known:
            if len(points) >= evals:
                raise Spent
            take([widths])
        return cost(known[key(widths)], limits)

    x = space.x0()
    bounds = bounds or [(WIDTH_MIN_UM, np.inf)] * len(x)
    first = np.maximum(FIRST_STEP * x, FIRST_STEP_MIN_UM)
    ended = f"the budget of {evals} points was spent"
    try:
        while len(points) < evals:
            before = best[0]
            step = first
            while len(points) < evals and step.max() >= GRID_UM:
                start = simplex(x, step, bounds, rng)
                if parallel > 1:
                    take([space.widths(vertex) for vertex in start])
                minimize(call, x, method="Nelder-Mead", bounds=bounds,
                         options={"initial_simplex": start, "xatol": GRID_UM / 2, "fatol": 0.05,
                                  "maxfev": CALLS_PER_EVAL * evals})
                if best[0] is not None:
                    x = np.array(list(best[0].parameters.values()))
                step = step / 2
            if best[0] is before:
                ended = "a whole round from the best point found nothing better"
                break
    except Spent:
        if len(points) < evals:
            ended = f"the optimiser made {CALLS_PER_EVAL * evals} calls"
    return points, ended


def chosen(points: list, limits: Limits):
    candidates = [point for point in points if feasible(point, limits)]
    return min(candidates, key=lambda point: (objective(point.arcs), point.number)) if candidates else None


# log and outputs

def columns(space: Space, spec) -> list:
    return (["point", "status", "feasible", "worker", "seconds", "sites"] + space.names
            + [f"w:{key}" for key in spec.parameters] + [f"spread_{name}_pct" for name in CORNERS]
            + ["worst_ps", "worst_arc"] + [f"ps:{name}" for name, _, _ in arc_names(spec)]
            + ["netlist", "message"])


def row(point: Point, space: Space, spec, limits: Limits) -> list:
    ok = point.status == "ok"
    values = [point.number, point.status, "yes" if feasible(point, limits) else "no", point.worker,
              f"{point.seconds:.1f}", point.sites or ""]
    values += [f"{point.parameters[name]:.2f}" for name in space.names]
    values += [f"{point.widths[key]:.2f}" for key in spec.parameters]
    values += [f"{point.spreads[name]:.3f}" if ok else "" for name in CORNERS]
    values += [f"{objective(point.arcs):.2f}", worst_arc(point.arcs)] if ok else ["", ""]
    values += [f"{point.arcs[name]:.2f}" if ok else "" for name, _, _ in arc_names(spec)]
    values += [point.netlist, point.message]
    return values


def write_sizing(path: Path, widths: dict, source: str):
    """Puts new widths into a sizing file, keeping its comments, groups and the order of its lines."""
    lines = path.read_text().splitlines()
    done, section = set(), ""
    for index, line in enumerate(lines):
        heading = re.match(r"^\s*\[(\w+)\]", line)
        if heading:
            section = heading.group(1)
            continue
        if line.startswith("# Source:"):
            lines[index] = f"# Source: {source}"
            while index + 1 < len(lines) and lines[index + 1].startswith("# "):
                del lines[index + 1]
            continue
        match = re.match(r"^(\s*)(\w+)(\s*=\s*)([^#\s]+)(.*)$", line)
        if section == "widths" and match and match.group(2) in widths:
            name = match.group(2)
            lines[index] = f"{match.group(1)}{name}{match.group(3)}{widths[name]:.2f}{match.group(5)}"
            done.add(name)
    missing = sorted(set(widths) - done)
    if missing:
        raise sizing.SizingError(f"{path}: no line for width {', '.join(missing)}")
    path.write_text("\n".join(lines) + "\n")


def summary(spec, points: list, best: Point, limits: Limits, command: str, seed: int, evals: int,
            ended: str) -> str:
    start = points[0]

    def figures(label, point):
        if point.status != "ok":
            return f"| {label} (point {point.number}) | {point.status}: {point.message} | |"
        spreads = ", ".join(f"{point.spreads[name]:.2f}% at {name}" for name in CORNERS)
        worst = f"{objective(point.arcs):.1f} ps ({worst_arc(point.arcs)})"
        return f"| {label} (point {point.number}) | {worst} | {spreads} |"

    counts = {status: sum(point.status == status for point in points) for status in ("ok", "refused", "failed")}
    seconds = sorted(point.seconds for point in points if point.status == "ok")
    lines = [
        f"# Sizing loop: {spec.name}",
        "",
        f"Generated by hirail.loop, with its log doc/loop/{spec.name}.csv; do not edit.",
        "",
        f"The run was `{command}`, with seed {seed} and a budget of {evals} evaluations. It measured "
        f"{len(points)} points: {counts['ok']} simulated, {counts['refused']} refused by the generator or "
        f"the width limit, and {counts['failed']} failed. It ended because {ended}. Every arc was taken "
        f"at ss with a {SLEW_NS} ns input slew and {LOAD_PF * 1000:g} fF on each output. The balance spread "
        f"at tt and ss is the larger of the cell's own and its spread with its drivers. The limits were "
        f"{limits.sites} sites and {limits.spread_pct:g}% at both corners.",
        "",
        "| width | start (um) | chosen (um) |",
        "|---|---|---|",
    ]
    lines += [f"| {key} | {start.widths[key]:.2f} | {best.widths[key]:.2f} |" for key in spec.parameters]
    lines += ["", "| point | worst arc at ss | balance spread |", "|---|---|---|",
              figures("start", start), figures("chosen", best), ""]
    if seconds:
        lines.append(f"A simulated point took {seconds[0]:.1f} to {seconds[-1]:.1f} s (median "
                     f"{seconds[len(seconds) // 2]:.1f} s), drawing and extraction included, with the two "
                     f"corners side by side.")
    return "\n".join(lines) + "\n"


def evaluate_all(workers: list, batch: list, limits: Limits) -> list:
    """Evaluates a batch of points on the workers side by side, each worker one point at a time."""
    free = queue.Queue()
    for index, worker in enumerate(workers):
        free.put((index, worker))

    def one(point):
        index, worker = free.get()
        try:
            point.worker = index
            return worker.evaluate(point, limits)
        finally:
            free.put((index, worker))

    with ThreadPoolExecutor(max_workers=max(1, len(workers))) as pool:
        return list(pool.map(one, batch))


def sites_of(spec, widths: dict) -> int:
    drawing, _ = build.drawn(spec, widths)
    return build.boundary_width(drawing) // template.SITE


def run(name: str, evals: int, seed: int, jobs: int, settings: Settings = None, report=print) -> int:
    if name not in ALL_CELLS:
        raise LoopError(f"unknown cell {name}")
    spec = ALL_CELLS[name]
    if name not in CELLS:
        raise LoopError(f"{name} is a register pair; the loop measures the arcs of gates only")
    space = load_space(spec)
    settings = settings or Settings(threads=min(2, max(1, jobs)))
    folder = ROOT / "build" / "loop" / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    limits = Limits(sites_of(spec, space.start), balance.spec_limit(name))

    def fits(widths):
        try:
            return sites_of(spec, widths) <= limits.sites
        except (LayoutError, sizing.SizingError):
            return False

    bounds = reach(space, fits)
    report(f"loop {name}: " + ", ".join(f"{group} {low:.2f} to {high:.2f} um"
                                        for group, (low, high) in zip(space.names, bounds))
           + f" draw within {limits.sites} sites")
    parallel = max(1, jobs // max(1, settings.threads))
    workers = [Worker(spec, folder / f"worker{index}", settings) for index in range(parallel)]
    log_path = folder / "points.csv"
    lock = threading.Lock()
    with open(log_path, "w", newline="") as log:
        writer = csv.writer(log)
        writer.writerow(columns(space, spec))

        def measure(batch):
            done = evaluate_all(workers, batch, limits)
            with lock:
                for point in done:
                    writer.writerow(row(point, space, spec, limits))
                log.flush()
            for point in done:
                if point.number == 1 and point.status != "ok":
                    raise LoopError(f"the starting point was {point.status}: {point.message}")
            return done

        points, ended = optimise(space, measure, limits, evals, seed, parallel, report, name, bounds)

    report(f"loop {name}: ended after {len(points)} points, because {ended}")
    start = points[0]
    best = chosen(points, limits)
    if best is None:
        report(f"loop {name}: no feasible point in {len(points)}; {spec.folder / 'sizing.toml'} is unchanged")
        return 1
    command = f"make loop CELL={name} EVALS={evals} SEED={seed} JOBS={jobs}"
    write_sizing(spec.folder / "sizing.toml", best.widths,
                 f"hirail.loop, point {best.number} of {len(points)} (doc/loop/{name}.md)")
    documents = ROOT / "doc" / "loop"
    documents.mkdir(parents=True, exist_ok=True)
    text = log_path.read_text()
    (documents / f"{name}.csv").write_text(f"# Generated by hirail.loop ({command}); do not edit.\n" + text)
    (documents / f"{name}.md").write_text(summary(spec, points, best, limits, command, seed, evals, ended))
    report(f"loop {name}: chose point {best.number}, worst {objective(best.arcs):.1f} ps at ss "
           f"(start {objective(start.arcs):.1f} ps)" if start.status == "ok" else
           f"loop {name}: chose point {best.number}, worst {objective(best.arcs):.1f} ps at ss")
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="hirail.loop")
    parser.add_argument("cell")
    parser.add_argument("--evals", type=int, default=150)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    try:
        return run(args.cell, args.evals, args.seed, args.jobs)
    except (LoopError, LayoutError, sizing.SizingError, schematic.SchematicError, balance.BalanceError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
