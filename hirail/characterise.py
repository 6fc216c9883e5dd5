"""Characterises the extracted cells in ngspice and writes Liberty at tt and ss.

Each ngspice process loads the models once and runs one input pin of one cell at one corner: a short
transient for every point of the 7 by 7 slew and load table and both edges of each arc. In each one
the pin starts settled at one value (the operating point finds the state) and ramps once to the
other, with the side inputs at the state that the arc's when names.
"""

import math
import os
import re
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from hirail import logic
from hirail.library import SLEWS

# thresholds and driver, as the kit's Liberty states them
DELAY_THRESHOLD = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
RAMP_PER_SLEW = 1 / (SLEW_HIGH - SLEW_LOW)

START_NS = 0.1
# Each window runs until the output has settled, and its maximum step is fine enough for the 20-80%
# slew of the fastest edge at that load. Both grow with the load; the settle check below catches a
# window that is too short.
SETTLE_NS = {"tt": (0.6, 50.0), "ss": (1.0, 80.0)}     # ns, and ns per pF of load
STEPS_PS = ((0.01, 10), (0.04, 20), (10.0, 50))          # (largest load in pF, maximum step in ps)
TIMEOUT_S = 1800
SETTLED = 0.02          # an output within 2% of its rail before the next edge


class CharacterisationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    library: str


CORNERS = {
    "tt": Corner("tt", "tt", 1.8, 25.0, "hirail__tt_025C_1v80"),
    "ss": Corner("ss", "ss", 1.6, 100.0, "hirail__ss_100C_1v60"),
}


def models() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacterisationError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise CharacterisationError(f"no combined models at {path}")
    return path


# arcs

@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    state: tuple            # ((input, value), ...) of the other inputs
    sense: str
    output_at_precharge: int

    @property
    def when(self) -> str:
        return logic.condition(dict(self.state))


def arcs(spec) -> list:
    """Every (pin, output, side state) where moving the pin between its precharge and evaluated value
    moves the output, with both states legal."""
    legal = logic.Expression(spec.legal)
    result = []
    for pin in spec.inputs:
        others = [name for name in spec.inputs if name != pin]
        for output in spec.outputs:
            function = logic.Expression(spec.functions[output])
            for side in logic.states(others):
                flushed = dict(side, **{pin: spec.precharge})
                evaluated = dict(side, **{pin: 1 - spec.precharge})
                if not (legal(flushed) and legal(evaluated)):
                    continue
                before, after = function(flushed), function(evaluated)
                if before == after:
                    continue
                rising_input = spec.precharge == 0
                sense = "negative_unate" if (after < before) == rising_input else "positive_unate"
                result.append(Arc(pin, output, tuple(side.items()), sense, before))
    return result


def legal_states(spec) -> list:
    legal = logic.Expression(spec.legal)
    return [state for state in logic.states(spec.inputs) if legal(state)]


# decks

@dataclass
class Job:
    cell: object
    corner: Corner
    pin: str
    arcs: list
    netlist: Path
    folder: Path
    leakage: bool = False

    @property
    def name(self) -> str:
        return f"{self.cell.name}/{self.corner.name}/{self.pin}"


def window(corner: Corner, slew: float, load: float) -> tuple:
    """Ramp length, ramp start, end of the window (ns) and maximum step (ps) of one point."""
    ramp = slew * RAMP_PER_SLEW
    base, per_pf = SETTLE_NS[corner.name]
    step = next(step for largest, step in STEPS_PS if load <= largest)
    return ramp, START_NS, START_NS + ramp + base + per_pf * load, step


def pwl(points) -> str:
    """ngspice vector of (ns, V) points, in seconds."""
    return " ".join(f"{t * 1e-9:.9g} {v:.6g}" for t, v in points)


def netlist_lines(spec, corner: Corner, netlist: Path, title: str) -> list:
    """The title, models and the cell with a source on each input and a capacitor on each output."""
    nodes = []
    for port in spec.ports:
        if port in spec.inputs:
            nodes.append(f"i_{port}")
        elif port in spec.outputs:
            nodes.append(f"o_{port}")
        elif port in ("VPWR", "VPB"):
            nodes.append("p")
        else:
            nodes.append("0")
    lines = [
        title,
        f".lib {models()} {corner.process}",
        f".include {netlist}",
        f".temp {corner.temp}",
        ".option klu",
        f"x0 {' '.join(nodes)} {spec.name}",
        f"vp p 0 {corner.vdd}",
    ]
    lines += [f"vi_{port} i_{port} 0 pwl(0 0 1n 0)" for port in spec.inputs]
    lines += [f"c_{port} o_{port} 0 1f" for port in spec.outputs]
    return lines


def arc_commands(spec, corner: Corner, pin: str, pin_arcs: list, slews, loads, first: int = 0) -> tuple:
    """Control lines that run each arc of one pin over the given slews and loads, both edges, and the
    names of the measurements they print. Arcs are numbered from first."""
    vdd = corner.vdd
    control, expected = [], []
    flushed, evaluated = spec.precharge * vdd, (1 - spec.precharge) * vdd
    for number, arc in enumerate(pin_arcs, first):
        side = dict(arc.state)
        output_edges = output_edge_names(arc)
        for row, slew in enumerate(slews):
            for column, load in enumerate(loads):
                ramp, begin_ramp, finish, step = window(corner, slew, load)
                end = finish + 0.1
                for edge in (0, 1):
                    for port in spec.inputs:
                        if port == pin:
                            start, stop = (flushed, evaluated) if edge == 0 else (evaluated, flushed)
                            points = [(0, start), (begin_ramp, start), (begin_ramp + ramp, stop), (end, stop)]
                        else:
                            points = [(0, side[port] * vdd), (end, side[port] * vdd)]
                        control.append(f"alter @vi_{port}[pwl] = [ {pwl(points)} ]")
                    control += [f"alter c_{port} = {load * 1e-12:.6g}" for port in spec.outputs]
                    control.append(f"tran 10p {end:.6g}n 0 {step}p")
                    prefix = f"m{number}_{row}_{column}_{edge}"
                    node_in, node_out = f"v(i_{pin})", f"v(o_{arc.output})"
                    input_edge = ("rise", "fall")[edge] if spec.precharge == 0 else ("fall", "rise")[edge]
                    output_edge = output_edges[edge]
                    first_level, last_level = (SLEW_HIGH, SLEW_LOW) if output_edge == "fall" else (SLEW_LOW, SLEW_HIGH)
                    begin = begin_ramp - 0.05
                    control += [
                        f"meas tran {prefix}_d trig {node_in} val={DELAY_THRESHOLD * vdd:.6g} {input_edge}=1 "
                        f"targ {node_out} val={DELAY_THRESHOLD * vdd:.6g} {output_edge}=1",
                        f"meas tran {prefix}_s trig {node_out} val={first_level * vdd:.6g} {output_edge}=1 "
                        f"targ {node_out} val={last_level * vdd:.6g} {output_edge}=1",
                        f"meas tran {prefix}_e integ i(vp) from={begin:.6g}n to={finish:.6g}n",
                        f"meas tran {prefix}_q integ i(vi_{pin}) from={begin:.6g}n to={finish:.6g}n",
                        f"meas tran {prefix}_a find {node_out} at={begin:.6g}n",
                        f"meas tran {prefix}_v find {node_out} at={finish:.6g}n",
                    ]
                    expected += [f"{prefix}_{kind}" for kind in "dseqav"]
                    # each other output of the cell at the window's ends: a rail of the pair that the
                    # edge pulls down through a shared branch may still be recharging when it closes
                    for other, port in enumerate(spec.outputs):
                        if port != arc.output:
                            control += [f"meas tran {prefix}_b{other} find v(o_{port}) at={begin:.6g}n",
                                        f"meas tran {prefix}_w{other} find v(o_{port}) at={finish:.6g}n"]
                            expected += [f"{prefix}_b{other}", f"{prefix}_w{other}"]
                    control.append("destroy all")
    return control, expected


def deck(job: Job) -> tuple:
    """The ngspice deck for a job, and the measurements it must print."""
    spec, corner, vdd = job.cell, job.corner, job.corner.vdd
    lines = netlist_lines(spec, corner, job.netlist,
                          f"* hirail characterisation of {spec.name} at {corner.name}, input {job.pin}")
    control = [".control", "set num_threads=1"]
    commands, expected = arc_commands(spec, corner, job.pin, job.arcs, SLEWS[corner.name], spec.loads(corner.name))
    control += commands
    if job.leakage:
        for number, state in enumerate(legal_states(spec)):
            for port in spec.inputs:
                level = state[port] * vdd
                control.append(f"alter @vi_{port}[pwl] = [ {pwl([(0, level), (1, level)])} ]")
            control += ["op", f"let leak_{number} = i(vp)", f"print leak_{number}", "destroy all"]
            expected.append(f"leak_{number}")
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n", expected


# ngspice output

RESULT = re.compile(r"^(?P<name>(?:m\d+_\d+_\d+_[01]_(?:[dseqav]|[bw]\d+))|(?:leak_\d+))\s*=\s*(?P<value>\S+)")
TROUBLE = re.compile(r"(?i)\berror\b|\bfailed\b|fatal|could not find|out of interval|timestep too small")


def parse(text: str, expected: list, source: str) -> dict:
    """Measured values by name. Any error, failed measure, unreadable value or missing name fails."""
    values = {}
    for line in text.splitlines():
        stripped = line.strip()
        if TROUBLE.search(stripped):
            raise CharacterisationError(f"{source}: ngspice reported: {stripped}")
        match = RESULT.match(stripped)
        if match:
            try:
                value = float(match.group("value"))
            except ValueError:
                raise CharacterisationError(f"{source}: unreadable value in: {stripped}") from None
            if not math.isfinite(value):
                raise CharacterisationError(f"{source}: non-finite value in: {stripped}")
            values[match.group("name")] = value
        elif re.match(r"^(m\d+_|leak_)", stripped):
            raise CharacterisationError(f"{source}: unparsed line: {stripped}")
    missing = [name for name in expected if name not in values]
    if missing:
        raise CharacterisationError(f"{source}: {len(missing)} measurements missing, first {missing[0]}")
    return values


def run_deck(folder: Path, text: str, expected: list, name: str, ngspice="ngspice", timeout=TIMEOUT_S) -> dict:
    """Runs a deck in batch mode in its own folder and returns the measurements it must print."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    try:
        done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except FileNotFoundError:
        raise CharacterisationError(f"{name}: {ngspice} not found") from None
    except subprocess.TimeoutExpired:
        raise CharacterisationError(f"{name}: ngspice ran past {timeout} s") from None
    output = done.stdout + "\n" + done.stderr
    (folder / "ngspice.out").write_text(output)
    if done.returncode != 0:
        raise CharacterisationError(f"{name}: ngspice exited with {done.returncode}")
    if not done.stdout.strip():
        raise CharacterisationError(f"{name}: ngspice printed nothing")
    return parse(output, expected, name)


def run(job: Job, ngspice="ngspice") -> dict:
    text, expected = deck(job)
    return run_deck(job.folder, text, expected, job.name, ngspice)


# tables

@dataclass
class ArcTables:
    arc: Arc
    delay: list = field(default_factory=list)        # [edge][row][column], s
    slew: list = field(default_factory=list)
    energy: list = field(default_factory=list)       # J, less leakage and the load's CV2
    charge: list = field(default_factory=list)       # C into the pin, per edge

    @classmethod
    def empty(cls, arc: Arc, rows: int, columns: int) -> "ArcTables":
        def grid():
            return [[[None] * columns for _ in range(rows)] for _ in (0, 1)]
        return cls(arc, grid(), grid(), grid(), grid())

    def complete(self) -> bool:
        return all(value is not None for table in (self.delay, self.slew, self.energy, self.charge)
                   for edge in table for row in edge for value in row)


def output_edge_names(arc: Arc) -> tuple:
    return ("fall", "rise") if arc.output_at_precharge else ("rise", "fall")


def fill(found: dict, job: Job, values: dict, leakage_current: dict):
    """Puts a job's measured points into the tables of its arcs."""
    spec, corner, vdd = job.cell, job.corner, job.corner.vdd
    slews, loads = SLEWS[corner.name], spec.loads(corner.name)
    for number, arc in enumerate(job.arcs):
        whole = found.setdefault(arc, ArcTables.empty(arc, len(slews), len(loads)))
        for row, slew in enumerate(slews):
            for column, load in enumerate(loads):
                ramp, first, finish, step = window(corner, slew, load)
                for edge in (0, 1):
                    prefix = f"m{number}_{row}_{column}_{edge}"
                    delay, transition = values[f"{prefix}_d"], values[f"{prefix}_s"]
                    # a slow input can cross 50% after the output does, so only the slew must be positive
                    if transition <= 0:
                        raise CharacterisationError(f"{job.name}: {prefix} has a slew of {transition} s")
                    before, after = values[f"{prefix}_a"] / vdd, values[f"{prefix}_v"] / vdd
                    target = 1 - arc.output_at_precharge if edge == 0 else arc.output_at_precharge
                    if abs(after - target) > SETTLED:
                        raise CharacterisationError(f"{job.name}: {prefix} output ends at {after:.3f} of VDD; "
                                                    f"the window is too short")
                    supplied = -values[f"{prefix}_e"] * vdd
                    leak = -leakage_current.get((arc, edge), 0.0) * vdd * (finish - first + 0.05) * 1e-9
                    # the supply charges the load by what the output actually rose, so an output
                    # not quite settled does not leave load charge in the internal energy
                    to_load = load * 1e-12 * max(0.0, after - before) * vdd * vdd
                    # and another output that ends below where it started still draws the rest of its
                    # recharge from the supply after the window (one that ends above returns its charge
                    # to ground, not to the supply)
                    owed = sum(load * 1e-12 * max(0.0, values[f"{prefix}_b{other}"] - values[f"{prefix}_w{other}"])
                               * vdd for other, port in enumerate(spec.outputs) if port != arc.output)
                    whole.delay[edge][row][column] = delay
                    whole.slew[edge][row][column] = transition
                    whole.energy[edge][row][column] = supplied - leak - to_load + owed
                    whole.charge[edge][row][column] = values[f"{prefix}_q"]


def slowest(candidates: list) -> ArcTables:
    """Of several side states of one arc, the tables of the slowest at each point and edge."""
    if not candidates:
        raise CharacterisationError("no side state to choose from")
    chosen = ArcTables(candidates[0].arc)
    for edge in (0, 1):
        delay_rows, slew_rows, energy_rows, charge_rows = [], [], [], []
        for row in range(len(candidates[0].delay[edge])):
            picks = []
            for column in range(len(candidates[0].delay[edge][row])):
                worst = max(candidates, key=lambda tables: tables.delay[edge][row][column])
                picks.append(worst)
            delay_rows.append([pick.delay[edge][row][column] for column, pick in enumerate(picks)])
            slew_rows.append([pick.slew[edge][row][column] for column, pick in enumerate(picks)])
            energy_rows.append([pick.energy[edge][row][column] for column, pick in enumerate(picks)])
            charge_rows.append([pick.charge[edge][row][column] for column, pick in enumerate(picks)])
        chosen.delay.append(delay_rows)
        chosen.slew.append(slew_rows)
        chosen.energy.append(energy_rows)
        chosen.charge.append(charge_rows)
    return chosen


@dataclass
class CellResult:
    spec: object
    corner: Corner
    arcs: dict                      # (pin, output) -> ArcTables
    whens: dict                     # (pin, output) -> when string covering every side state
    leakage: list                   # [(state, watts)]
    transients: int
    processes: int
    seconds: float


def plan(spec, corner: Corner, netlist: Path, work: Path) -> list:
    if not netlist.is_file():
        raise CharacterisationError(f"{spec.name}: no extracted netlist at {netlist}")
    found = arcs(spec)
    jobs = []
    for position, pin in enumerate(spec.inputs):
        pin_arcs = [arc for arc in found if arc.pin == pin]
        if pin_arcs or position == 0:
            jobs.append(Job(spec, corner, pin, pin_arcs, netlist, work / spec.name / corner.name / pin,
                            leakage=(position == 0)))
    return jobs


def assemble(spec, corner: Corner, jobs: list, outputs: list, seconds: float) -> CellResult:
    states = legal_states(spec)
    leak_values = next(values for job, values in zip(jobs, outputs) if job.leakage)
    leakage = [(state, -leak_values[f"leak_{number}"] * corner.vdd) for number, state in enumerate(states)]
    current = {}
    for job in jobs:
        for arc in job.arcs:
            side = dict(arc.state)
            for edge, value in ((0, 1 - spec.precharge), (1, spec.precharge)):
                state = dict(side, **{arc.pin: value})
                current[(arc, edge)] = leak_values[f"leak_{states.index(state)}"]

    whole = {}
    for job, values in zip(jobs, outputs):
        fill(whole, job, values, current)
    grouped = {}
    for arc, arc_tables in whole.items():
        if not arc_tables.complete():
            raise CharacterisationError(f"{spec.name}: {arc.pin} to {arc.output} is missing table points")
        grouped.setdefault((arc.pin, arc.output), []).append(arc_tables)
    merged = {key: slowest(candidates) for key, candidates in grouped.items()}
    whens = {key: "|".join(f"({candidate.arc.when})" for candidate in candidates) if len(candidates) > 1
             else candidates[0].arc.when for key, candidates in grouped.items()}
    return CellResult(spec, corner, merged, whens, leakage, sum(transients(job) for job in jobs), len(jobs), seconds)


def transients(job: Job) -> int:
    return len(job.arcs) * 2 * len(SLEWS[job.corner.name]) * len(job.cell.loads(job.corner.name))


def timed(job: Job, progress=None) -> tuple:
    started = time.monotonic()
    values = run(job)
    if progress is not None:
        progress.add(transients(job), jobs=1)
    return values, started, time.monotonic()


class Progress:
    """Jobs and transients finished across the pool, printed at every finished job and every `every`
    transients. The total counts each search at its limit, so it is an upper bound."""

    def __init__(self, jobs: int, transients: int, every=100, prefix="lib", stream=None):
        self.jobs, self.transients, self.every, self.prefix, self.stream = jobs, transients, every, prefix, stream
        self.jobs_done = self.transients_done = 0
        self.printed = 0
        self.lock = threading.Lock()

    def add(self, transients=0, jobs=0):
        with self.lock:
            self.jobs_done += jobs
            self.transients_done += transients
            if jobs or self.transients_done >= self.printed + self.every:
                self.printed = self.transients_done
                print(self.line(), file=self.stream, flush=True)

    def line(self) -> str:
        return (f"{self.prefix}: {self.jobs_done}/{self.jobs} jobs, "
                f"{self.transients_done}/{self.transients} transients")


def characterise_all(specs: list, corners: list, netlists: dict, work: Path, workers: int) -> list:
    """CellResults for every cell and corner, from one pool of ngspice processes."""
    planned = [(spec, corner, plan(spec, corner, netlists[spec.name], work)) for corner in corners for spec in specs]
    jobs = [job for _, _, cell_jobs in planned for job in cell_jobs]
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        done = dict(zip(map(id, jobs), pool.map(timed, jobs)))
    results = []
    for spec, corner, cell_jobs in planned:
        runs = [done[id(job)] for job in cell_jobs]
        span = max(end for _, _, end in runs) - min(start for _, start, _ in runs)
        results.append(assemble(spec, corner, cell_jobs, [values for values, _, _ in runs], span))
    return results
