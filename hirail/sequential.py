"""Characterises the register pairs: clock to output, setup and hold, pin capacitance, energy and leakage.

Each job is one ngspice session in pipe mode, so the models load once and the job then runs many short
transients. A transient carries several copies of the cell side by side, each with its own sources and
supply: a row of clock slews for the clock-to-output tables, a ladder of data-edge offsets for the
constraint searches. D and D_N (and SI and SI_N) feed different flip-flops, so their searches share
the copies of one transient.
"""

import bisect
import math
import re
import queue
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from hirail import logic
from hirail.characterise import (CharacterisationError, Corner, DELAY_THRESHOLD, RAMP_PER_SLEW, SETTLE_NS,
                                 SETTLED, SLEW_HIGH, SLEW_LOW, STEPS_PS, TROUBLE, models)
from hirail.library import CONSTRAINT_SLEWS, SLEWS

FAST_NS = 0.03          # ramp of the edges that only set a state up
PUSHOUT = 0.10          # a capture counts while clock to output is within 10% of its unpressed value
USEFUL = (0.01, 0.5)    # push-outs that searches fit; below 1% time-step noise swamps the slope
STOP_NS = 0.002         # searches stop when the bracket is this narrow
LADDER = 1              # offsets in a transient that also carries the reference; the others carry one more
ROUNDS = 10             # transients a search may take
REACH_NS = 12.0         # no constraint lies further from the clock edge than this
SESSION_TIMEOUT_S = 1800
CLOCK_FINE_STEP_PS = 4
SETTLE = {"tt": 0.6, "ss": 1.0}          # ns for inner nodes to settle after a state-setting edge
GAP = {"tt": 0.4, "ss": 0.6}             # ns between a state-setting edge and the next edge of the test


class SearchError(CharacterisationError):
    pass


# the register's function

def states_after(spec, pins: dict) -> dict:
    """Each flip-flop's state after a capture with these pin values."""
    return {state: logic.Expression(next_state)(pins) for state, _, next_state in spec.flops}


def outputs_of(spec, states: dict) -> dict:
    values = dict(states)
    values.update({inverted: 1 - states[state] for state, inverted, _ in spec.flops})
    return {output: logic.Expression(function)(values) for output, function in spec.functions.items()}


# searches

class Search:
    """Finds the least offset whose capture is pushed out by no more than the limit, where every offset
    above it passes too.

    Each round proposes the offsets of one transient's copies and takes back the push-out that each copy
    showed (None where the output never arrived). The logarithm of the push-out, fitted through the
    probes nearest the limit, gives the offset where it crosses the limit, and the round's copies sit
    one stop step apart around that offset, so that a good estimate closes the bracket in that round.
    With no such fit the copies split the bracket, crowding towards an end whose push-out was measured.
    A bracket with no failing (or no passing) end is widened. A search that has not closed to the stop
    step within its rounds, or that would leave the reach, fails.
    """

    def __init__(self, name: str, low: float, high: float, stop=STOP_NS, copies=LADDER, rounds=ROUNDS,
                 reach=REACH_NS, limit=PUSHOUT):
        if not all(isinstance(end, (int, float)) and math.isfinite(end) for end in (low, high)):
            raise SearchError(f"{name}: bracket {low!r} to {high!r} is not two numbers")
        low, high = sorted((low, high))
        if not high - low > stop:
            raise SearchError(f"{name}: bracket {low} to {high} is no wider than the stop step")
        self.name, self.low, self.high = name, low, high
        self.stop, self.copies, self.rounds, self.reach, self.limit = stop, copies, rounds, reach, limit
        self.tested = {}            # offset -> push-out, None where the output never arrived
        self.used = 0
        self.widened = 0

    def passes(self, pushout) -> bool:
        return pushout is not None and pushout <= self.limit

    def edges(self) -> tuple:
        fails = [offset for offset, pushout in self.tested.items() if not self.passes(pushout)]
        worst_fail = max(fails) if fails else None
        passes = [offset for offset, pushout in self.tested.items()
                  if self.passes(pushout) and (worst_fail is None or offset > worst_fail)]
        return worst_fail, (min(passes) if passes else None)

    @property
    def done(self) -> bool:
        fail, passed = self.edges()
        return fail is not None and passed is not None and passed - fail <= self.stop + 1e-12

    @property
    def value(self) -> float:
        if not self.done:
            raise SearchError(f"{self.name}: not finished")
        return self.edges()[1]

    def offsets(self, count=None) -> list:
        count = self.copies if count is None else count
        if count < 1:
            raise SearchError(f"{self.name}: no copies to probe with")
        if self.done:
            return []
        fail, passed = self.edges()
        if self.used >= self.rounds:
            if fail is None or passed is None:
                tried = f"{min(self.tested):.4g} to {max(self.tested):.4g} ns" if self.tested else "nothing"
                raise SearchError(f"{self.name}: the outcome never flipped in {self.rounds} transients (tried {tried})")
            raise SearchError(f"{self.name}: still {passed - fail:.4g} ns wide after {self.rounds} transients")

        if not self.tested:
            points = self.ladder((self.low + self.high) / 2, self.low, self.high, count)
        elif fail is not None and passed is not None:
            points = self.ladder(self.fitted(fail, passed), fail, passed, count)
        elif fail is None and passed is None:
            raise SearchError(f"{self.name}: outcomes at {sorted(self.tested)} are neither passes nor fails")
        else:
            reach = (self.high - self.low) / 2 * 2 ** self.widened
            self.widened += 1
            lower = passed - reach if fail is None else fail
            upper = fail + reach if passed is None else passed
            centre = self.fitted(lower, upper)
            if centre is not None:
                points = self.ladder(centre, lower, upper, count)
            else:
                # steps doubling out to the reach, because the flip is often just past the probes
                sign = -1 if fail is None else 1
                anchor = passed if fail is None else fail
                points = [anchor + sign * reach / 2 ** (count - 1 - index) for index in range(count)]

        points = [round(point, 6) for point in points]
        if any(abs(point) > self.reach for point in points):
            raise SearchError(f"{self.name}: no flip within {self.reach} ns of the clock edge")
        self.used += 1
        return points

    def level(self, pushout: float) -> float:
        """Log push-out, zero at the limit."""
        return math.log(pushout) - math.log(self.limit)

    def useful(self, pushout) -> bool:
        return pushout is not None and USEFUL[0] <= pushout <= USEFUL[1]

    def fitted(self, lower: float, upper: float):
        """Where the push-out reaches the limit by the probes nearest it, if that lies from lower to
        upper: inverse quadratic through three, else a secant through two."""
        measured = sorted((abs(self.level(pushout)), offset) for offset, pushout in self.tested.items()
                          if self.useful(pushout))
        nearest = [(offset, self.level(self.tested[offset])) for _, offset in measured[:3]]
        for points in (nearest, nearest[:2]):
            found = crossing_of(points)
            if found is not None and lower <= found <= upper:
                return found
        return None

    def ladder(self, centre, fail: float, passed: float, count: int) -> list:
        """count offsets inside the bracket: one stop step apart around centre, or with no centre
        splitting the bracket. A bracket too narrow for the ladder is split evenly, which closes it in
        this round."""
        width = passed - fail
        if width <= (count + 1) * self.stop:
            return [fail + width * (index + 1) / (count + 1) for index in range(count)]
        if centre is None:
            # an end with a measured push-out lies near the flip, so the probes crowd towards it
            near = [end for end in (passed, fail) if end in self.tested and self.useful(self.tested[end])]
            if not near:
                return [fail + width * (index + 1) / (count + 1) for index in range(count)]
            sign = -1 if near[0] == passed else 1
            return sorted(near[0] + sign * width / 2 ** (count - index) for index in range(count))
        if count == 1:
            # alone, a probe next to an end it can close on
            if centre - fail <= self.stop:
                return [fail + self.stop]
            if passed - centre <= self.stop:
                return [passed - self.stop]
        half = self.stop * count / 2
        centre = min(max(centre, fail + half), passed - half)
        return [centre + self.stop * (index - (count - 1) / 2) for index in range(count)]

    def update(self, offsets: list, pushouts: list):
        if len(offsets) != len(pushouts):
            raise SearchError(f"{self.name}: {len(pushouts)} push-outs for {len(offsets)} offsets")
        for offset, pushout in zip(offsets, pushouts):
            if not (isinstance(offset, (int, float)) and math.isfinite(offset)):
                raise SearchError(f"{self.name}: offset {offset!r} is not a number")
            if pushout is not None and not (isinstance(pushout, (int, float)) and math.isfinite(pushout)):
                raise SearchError(f"{self.name}: push-out {pushout!r} at {offset} ns is not a number")
        for offset, pushout in zip(offsets, pushouts):
            self.tested[offset] = None if pushout is None else float(pushout)


def crossing_of(points: list):
    """Offset at level zero, by inverse interpolation through two or three (offset, level) points."""
    if len(points) < 2 or len({level for _, level in points}) < len(points):
        return None
    if len(points) == 2:
        (x0, y0), (x1, y1) = points
        return x0 - y0 * (x1 - x0) / (y1 - y0)
    (x0, y0), (x1, y1), (x2, y2) = points
    return (x0 * y1 * y2 / ((y0 - y1) * (y0 - y2)) + x1 * y0 * y2 / ((y1 - y0) * (y1 - y2))
            + x2 * y0 * y1 / ((y2 - y0) * (y2 - y1)))


def run_search(search: Search, probe) -> float:
    """Runs a search alone against probe(offsets) -> [push-out or None, ...]."""
    while not search.done:
        offsets = search.offsets()
        search.update(offsets, probe(offsets))
    return search.value


# waveforms

def crossing(times: list, values: list, level: float, rising: bool, after: float):
    """First time after `after` at which the trace crosses level in the given sense, or None."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        first, second = values[index - 1], values[index]
        if (rising and first < level <= second) or (not rising and first > level >= second):
            share = (level - first) / (second - first)
            return times[index - 1] + share * (times[index] - times[index - 1])
    return None


def value_at(times: list, values: list, moment: float) -> float:
    if moment < times[0] or moment > times[-1]:
        raise CharacterisationError(f"{moment:.4g} s lies outside the waveform")
    index = max(1, bisect.bisect_left(times, moment))
    span = times[index] - times[index - 1]
    share = (moment - times[index - 1]) / span if span else 1.0
    return values[index - 1] + share * (values[index] - values[index - 1])


def integral(times: list, values: list, start: float, end: float) -> float:
    if start < times[0] or end > times[-1]:
        raise CharacterisationError(f"window {start:.4g} to {end:.4g} s lies outside the waveform")
    total = 0.0
    first_index = max(1, bisect.bisect_right(times, start))
    for index in range(first_index, len(times)):
        t0, t1 = times[index - 1], times[index]
        low, high = max(t0, start), min(t1, end)
        if t0 >= end:
            break
        if high <= low:
            continue
        slope = (values[index] - values[index - 1]) / (t1 - t0)
        first = values[index - 1] + slope * (low - t0)
        last = values[index - 1] + slope * (high - t0)
        total += (first + last) / 2 * (high - low)
    return total


def read_wrdata(path: Path, names: list) -> dict:
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"{path}: no waveform written")
    lines = path.read_text().splitlines()
    if not lines:
        raise CharacterisationError(f"{path}: empty waveform")
    header = lines[0].split()
    if [name.lower() for name in header[1:]] != [name.lower() for name in names]:
        raise CharacterisationError(f"{path}: columns {header[1:6]}... are not the vectors asked for")
    columns = [[] for _ in range(len(names) + 1)]
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CharacterisationError(f"{path}:{number}: unreadable line {line[:60]!r}") from None
        if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
            raise CharacterisationError(f"{path}:{number}: expected {len(columns)} numbers")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2 or any(later < earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise CharacterisationError(f"{path}: time is missing or goes backwards")
    return {"time": columns[0], **{name.lower(): column for name, column in zip(names, columns[1:])}}


# ngspice in pipe mode

class Session:
    def __init__(self, folder: Path, deck: str, ngspice="ngspice", timeout=SESSION_TIMEOUT_S, progress=None):
        self.folder, self.timeout, self.progress = Path(folder), timeout, progress
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "deck.sp").write_text(deck)
        (self.folder / ".spiceinit").write_text("set num_threads=1\n")
        self.log = open(self.folder / "session.out", "w")
        self.count, self.transients = 0, 0
        try:
            self.process = subprocess.Popen([ngspice, "-p", "deck.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError:
            raise CharacterisationError(f"{ngspice} not found") from None
        # a reader thread, so that a session that stops answering can time out
        self.output = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        self.send(["set wr_singlescale", "set wr_vecnames", "option numdgt=9"])

    def _read(self):
        for line in self.process.stdout:
            self.output.put(line)
        self.output.put("")

    def send(self, commands: list) -> str:
        self.count += 1
        marker = f"hirail-done-{self.count}"
        try:
            self.process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise CharacterisationError(f"{self.folder}: ngspice has exited") from None
        lines = []
        deadline = time.monotonic() + self.timeout
        while True:
            try:
                line = self.output.get(timeout=max(0.0, deadline - time.monotonic()))
            except queue.Empty:
                self.process.kill()
                raise CharacterisationError(f"{self.folder}: ngspice gave no answer in {self.timeout} s") from None
            if not line:
                raise CharacterisationError(f"{self.folder}: ngspice ended before {marker}")
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        text = "".join(lines)
        for line in lines:
            if TROUBLE.search(line):
                raise CharacterisationError(f"{self.folder}: ngspice reported: {line.strip()}")
        return text

    def transient(self, sources: dict, loads: dict, end_ns: float, step_ps: float, vectors: list) -> dict:
        commands = [f"alter @{name}[pwl] = [ {pwl(points)} ]" for name, points in sources.items()]
        commands += [f"alter {name} = {value:.6g}" for name, value in loads.items()]
        self.transients += 1
        file = f"wave{self.transients}.txt"
        # a little past the end, so that a window closing at end_ns lies inside the waveform
        commands += [f"tran 10p {end_ns + 0.05:.6g}n 0 {step_ps:g}p", f"wrdata {file} {' '.join(vectors)}", "destroy all"]
        self.send(commands)
        if self.progress is not None:
            self.progress.add(1)
        wave = read_wrdata(self.folder / file, vectors)
        (self.folder / file).unlink()
        return wave

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
            self.process.kill()
        self.log.close()


def pwl(points) -> str:
    return " ".join(f"{moment * 1e-9:.9g} {level:.6g}" for moment, level in points)


def deck(spec, corner: Corner, netlist: Path, copies: int, extra=()) -> str:
    lines = [f"* hirail register characterisation of {spec.name} at {corner.name}",
             f".lib {models()} {corner.process}", f".include {netlist}", f".temp {corner.temp}",
             # gear: trapezoidal integration rings on the held nodes for hundreds of ns after an edge,
             # which shows as microamps of false supply current in the leakage and energy windows
             ".option klu method=gear"]
    for copy in range(copies):
        nodes = []
        for port in spec.ports:
            if port in spec.inputs:
                nodes.append(f"i_{port}_{copy}".lower())
            elif port in spec.outputs:
                nodes.append(f"o_{port}_{copy}".lower())
            elif port in ("VPWR", "VPB"):
                nodes.append(f"p_{copy}")
            else:
                nodes.append("0")
        lines.append(f"x{copy} {' '.join(nodes)} {spec.name}")
        lines.append(f"vp_{copy} p_{copy} 0 {corner.vdd}")
        lines += [f"v_{port}_{copy} i_{port}_{copy} 0 pwl(0 0 1n 0)".lower() for port in spec.inputs]
        lines += [f"c_{port}_{copy} o_{port}_{copy} 0 1f".lower() for port in spec.outputs]
    lines += [line.replace("{1}", f"{corner.vdd}").replace("{0}", "0") for line in extra]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def source(pin: str, copy: int) -> str:
    return f"v_{pin}_{copy}".lower()


def node(kind: str, pin: str, copy: int) -> str:
    return f"v({kind}_{pin}_{copy})".lower()


def ramp(slew: float) -> float:
    return slew * RAMP_PER_SLEW


def step_for(load: float) -> int:
    return next(step for largest, step in STEPS_PS if load <= largest)


def edges(level: float, changes: list, vdd: float) -> list:
    """PWL points of a pin that starts at a logic level and changes at (start ns, ramp ns, level) entries."""
    points = [(0.0, level * vdd)]
    for start, length, new in changes:
        points += [(start, points[-1][1]), (start + length, new * vdd)]
    return points


# clock to output

@dataclass
class ClockTables:
    delay: dict = field(default_factory=dict)       # (output, edge) -> [row][column] s
    slew: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)      # J, less the load's share (and less leakage once assembled)
    clock_energy: dict = field(default_factory=dict)    # edge -> [row] J, no output switching
    clock_charge: dict = field(default_factory=dict)    # edge -> C into CLK at the third slew
    # the held state and length (s) of each energy window, keyed as the energy: (output, edge) ->
    # [row][column] and ("CLK", edge) -> [row], for the leakage that assembly takes off
    held: dict = field(default_factory=dict)


# (D, D_N) captured in turn after the first, flushing capture, and the output edge each capture makes
CAPTURES = (((1, 0), ("Q", "rise")), ((1, 1), ("Q", "fall")), ((0, 1), ("Q_N", "rise")), ((1, 1), ("Q_N", "fall")),
            ((1, 1), None))


def load_classes(loads: tuple) -> list:
    """Load columns grouped by the time step they need. Copies in one transient share every input edge,
    so ngspice steps them together; copies whose edges differ would each add their own short steps."""
    classes = {}
    for column, load in enumerate(loads):
        classes.setdefault(step_for(load), []).append(column)
    return [columns for _, columns in sorted(classes.items())]


def clock_row(session: Session, spec, corner: Corner, row: int, columns: list, tables: ClockTables):
    """One transient at one clock slew, a copy for each load column, through the captures of CAPTURES."""
    vdd, slew = corner.vdd, SLEWS[corner.name][row]
    loads = [spec.loads(corner.name)[column] for column in columns]
    base, per_pf = SETTLE_NS[corner.name]
    settle, gap = SETTLE[corner.name], GAP[corner.name]
    length = ramp(slew)
    high = length + base + per_pf * max(loads)
    low = length + gap + FAST_NS + settle

    # the first capture is fast and flushes both flip-flops, whatever state the operating point found
    first = 0.1
    release = first + FAST_NS + base + per_pf * max(loads)
    start = release + FAST_NS + settle
    starts = [start + index * (high + low) for index in range(len(CAPTURES))]
    end = starts[-1] + high + low
    clock = [(first, FAST_NS, 1), (release, FAST_NS, 0)]
    for begin in starts:
        clock += [(begin, length, 1), (begin + high, length, 0)]
    data = {"D": [], "D_N": []}
    for index, ((d, d_n), _) in enumerate(CAPTURES):
        change = starts[index] - settle - FAST_NS
        data["D"].append((change, FAST_NS, d))
        data["D_N"].append((change, FAST_NS, d_n))
    sources, capacitors, vectors = {}, {}, []
    for copy in range(len(columns)):
        sources[source("CLK", copy)] = edges(0, clock, vdd)
        sources[source("D", copy)] = edges(1, data["D"], vdd)
        sources[source("D_N", copy)] = edges(1, data["D_N"], vdd)
        for pin in ("SE", "SI", "SI_N"):
            sources[source(pin, copy)] = edges(0, [], vdd)
        for output in spec.outputs:
            capacitors[f"c_{output}_{copy}".lower()] = loads[copy] * 1e-12
        vectors += [node("o", "Q", copy), node("o", "Q_N", copy), f"i(vp_{copy})", f"i({source('CLK', copy)})"]
    # the smallest loads give 30 ps output edges, which a 10 ps step reads 2 ps off
    step = CLOCK_FINE_STEP_PS if max(loads) <= STEPS_PS[0][0] else step_for(max(loads))
    wave = session.transient(sources, capacitors, end, step, vectors)
    times = wave["time"]

    def drawn(supply, window):
        # leakage is taken off at assembly, from the held state's operating point: the supply current
        # just before the window still carries the tail of the data edge 0.63 ns earlier, and taken as
        # leakage over the longest windows it came to more than the event drew
        return -integral(times, supply, *window) * vdd

    def held_state(index, clock):
        return tuple(sorted(side_state(spec, CLK=clock, D=CAPTURES[index][0][0], D_N=CAPTURES[index][0][1]).items()))

    for copy, column in enumerate(columns):
        load = loads[copy]
        supply = wave[f"i(vp_{copy})"]
        state = {"Q": 0, "Q_N": 0}
        for name in spec.outputs:
            level = value_at(times, wave[node("o", name, copy)], starts[0] * 1e-9) / vdd
            if abs(level) > SETTLED:
                raise CharacterisationError(f"{spec.name} {corner.name}: {name} at {level:.3f} of VDD when the "
                                            f"first measured capture starts, at {load} pF")
        for index, (_, switched) in enumerate(CAPTURES):
            begin = starts[index] * 1e-9
            settled = (starts[index] + high) * 1e-9
            if switched:
                output, edge = switched
                state[output] = 1 if edge == "rise" else 0
            for name in spec.outputs:
                level = value_at(times, wave[node("o", name, copy)], settled) / vdd
                if abs(level - state[name]) > SETTLED:
                    raise CharacterisationError(f"{spec.name} {corner.name}: {name} at {level:.3f} of VDD after "
                                                f"capture {index + 2} at slew {slew} ns and {load} pF")
            window = (begin - 0.05e-9, settled)
            if switched:
                output, edge = switched
                trace = wave[node("o", output, copy)]
                rising = edge == "rise"
                middle = crossing(times, trace, DELAY_THRESHOLD * vdd, rising, begin)
                first_level, last_level = (SLEW_LOW, SLEW_HIGH) if rising else (SLEW_HIGH, SLEW_LOW)
                first_time = crossing(times, trace, first_level * vdd, rising, begin)
                last_time = crossing(times, trace, last_level * vdd, rising, begin)
                if None in (middle, first_time, last_time):
                    raise CharacterisationError(f"{spec.name} {corner.name}: no {edge} on {output} at slew {slew}")
                to_load = load * 1e-12 * vdd * vdd if rising else 0.0
                for key, value in (("delay", middle - begin - length / 2 * 1e-9),
                                   ("slew", last_time - first_time),
                                   ("energy", drawn(supply, window) - to_load)):
                    grid = getattr(tables, key).setdefault((output, edge), [[None] * 7 for _ in range(7)])
                    grid[row][column] = value
                windows = tables.held.setdefault((output, edge), [[None] * 7 for _ in range(7)])
                windows[row][column] = (held_state(index, 1), window[1] - window[0])
            elif column == 0:
                fall_window = (settled - 0.05e-9, settled + (length + gap) * 1e-9)
                tables.clock_energy.setdefault("rise", [None] * 7)[row] = drawn(supply, window)
                tables.clock_energy.setdefault("fall", [None] * 7)[row] = drawn(supply, fall_window)
                tables.held.setdefault(("CLK", "rise"), [None] * 7)[row] = (held_state(index, 1), window[1] - window[0])
                tables.held.setdefault(("CLK", "fall"), [None] * 7)[row] = (held_state(index, 0),
                                                                              fall_window[1] - fall_window[0])
                if row == 2:
                    current = wave[f"i({source('CLK', copy)})"]
                    tables.clock_charge["rise"] = abs(integral(times, current, *window))
                    tables.clock_charge["fall"] = abs(integral(times, current, *fall_window))


# leakage and input pins

def side_state(spec, **pins) -> dict:
    state = {pin: 0 for pin in spec.inputs}
    state.update(pins)
    return state


def leakage_states(spec) -> list:
    """Pin values and the outputs they leave, for each held state: a captured evaluation or flush, with
    the clock high and low."""
    result = []
    for d, d_n in ((1, 1), (1, 0), (0, 1)):
        for clock in (1, 0):
            pins = side_state(spec, CLK=clock, D=d, D_N=d_n)
            result.append((pins, outputs_of(spec, states_after(spec, pins))))
    return result


# each input pin toggles with the others at the state that its when names: the clock low, so that the
# master follows, and the pin selected by SE
def toggle_states(spec) -> dict:
    return {
        "D": side_state(spec, D_N=1),
        "D_N": side_state(spec, D=1),
        "SI": side_state(spec, SE=1, D=1, D_N=1),
        "SI_N": side_state(spec, SE=1, D=1, D_N=1),
        "SE": side_state(spec, D=1, D_N=1),
    }


@dataclass
class PinTables:
    leakage: list = field(default_factory=list)       # [(pins, outputs, W)]
    energy: dict = field(default_factory=dict)        # (pin, edge) -> [slew index] J
    charge: dict = field(default_factory=dict)        # (pin, edge) -> C at the third slew


# nets of each flip-flop's latches, by the captured value v: m1 = !v, m2 = v, s1 = v, s2 = !v
LATCH_NETS = (("m1", 1), ("m2", 0), ("s1", 0), ("s2", 1))


def held_nodes(spec, copy: int, pins: dict) -> dict:
    """Node voltages (as a share of VDD) that put copy's latches in the state that these pins capture."""
    result = {}
    for state, value in states_after(spec, pins).items():
        suffix = state.rsplit("_", 1)[1]
        for net, inverted in LATCH_NETS:
            result[f"x{copy}.{net}_{suffix}"] = value ^ inverted
    return result


def leakage_nodesets(spec, netlist: Path) -> list:
    """.nodeset lines for the pins job: each copy's latches as its leakage state holds them, each value
    as {0} or {1}, which the deck turns into volts."""
    text = Path(netlist).read_text()
    lines = []
    for copy, (pins, _) in enumerate(leakage_states(spec)):
        for name, value in held_nodes(spec, copy, pins).items():
            net = name.split(".", 1)[1]
            if not re.search(rf"(?<![\w#]){re.escape(net)}(?![\w#])", text):
                raise CharacterisationError(f"{spec.name}: latch net {net} is not in {netlist}")
            lines.append(f".nodeset v({name})={{{value}}}")
    return lines


def held(session: Session, spec, corner: Corner, copies: int, tables: PinTables):
    """The operating point of each held state, with its latches started there by the deck's nodesets.

    A transient cannot give leakage: nodes between stacked off devices drift for microseconds after a
    capture, so the supply current a few ns later is still many times the held state's own.
    """
    vdd, states = corner.vdd, leakage_states(spec)
    if len(states) > copies:
        raise CharacterisationError(f"{spec.name}: {len(states)} leakage states for {copies} copies")
    commands = []
    for copy in range(copies):
        pins, _ = states[min(copy, len(states) - 1)]
        for pin in spec.inputs:
            commands.append(f"alter @{source(pin, copy)}[pwl] = [ {pwl(edges(pins[pin], [], vdd))} 1e-9 {pins[pin] * vdd:.6g} ]")
    names = [f"i(vp_{copy})" for copy in range(len(states))]
    names += [node("o", output, copy) for copy in range(len(states)) for output in spec.outputs]
    text = session.send(commands + ["op", f"print {' '.join(names)}", "destroy all"])
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1).lower() in names:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise CharacterisationError(f"{spec.name}: unreadable operating point line {line.strip()!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise CharacterisationError(f"{spec.name} {corner.name}: the operating point printed no {missing[0]}")
    for copy, (pins, outputs) in enumerate(states):
        for output, expected in outputs.items():
            level = values[node("o", output, copy)] / vdd
            if abs(level - expected) > SETTLED:
                raise CharacterisationError(f"{spec.name} {corner.name}: {output} at {level:.3f} of VDD in held "
                                            f"state {pins}")
        tables.leakage.append((pins, outputs, -values[f"i(vp_{copy})"] * vdd))


def toggles(session: Session, spec, corner: Corner, copies: int, tables: PinTables):
    """One transient: a copy for each data pin, which rises and falls once at every slew of the index."""
    vdd, slews, settle = corner.vdd, SLEWS[corner.name], SETTLE[corner.name]
    states = toggle_states(spec)
    pins = list(states)
    if len(pins) > copies:
        raise CharacterisationError(f"{spec.name}: {len(pins)} pins for {copies} copies")
    first = 0.1
    start = first + FAST_NS + settle + FAST_NS + settle
    slots = []
    for slew in slews:
        for edge in ("rise", "fall"):
            slots.append((start, ramp(slew), edge))
            start += ramp(slew) + 2 * settle
    end = start
    sources = {}
    for copy in range(copies):
        pin = pins[min(copy, len(pins) - 1)]
        state = states[pin]
        for name in spec.inputs:
            if name == "CLK":
                sources[source(name, copy)] = edges(0, [(first, FAST_NS, 1), (first + FAST_NS + settle, FAST_NS, 0)], vdd)
            elif name == pin:
                changes = [(begin, length, 1 if edge == "rise" else 0) for begin, length, edge in slots]
                sources[source(name, copy)] = edges(0, changes, vdd)
            else:
                sources[source(name, copy)] = edges(state[name], [], vdd)
    vectors = []
    for copy, pin in enumerate(pins):
        vectors += [f"i(vp_{copy})", f"i({source(pin, copy)})"]
    wave = session.transient(sources, {}, end, 20, vectors)
    times = wave["time"]
    for copy, pin in enumerate(pins):
        supply, current = wave[f"i(vp_{copy})"], wave[f"i({source(pin, copy)})"]
        for number, (begin, length, edge) in enumerate(slots):
            window = ((begin - 0.05) * 1e-9, (begin + length + 2 * settle - 0.05) * 1e-9)
            leak = value_at(times, supply, window[0])
            supplied = -(integral(times, supply, *window) - leak * (window[1] - window[0])) * vdd
            tables.energy.setdefault((pin, edge), [None] * len(slews))[number // 2] = supplied
            if number // 2 == 2:
                tables.charge[(pin, edge)] = abs(integral(times, current, *window))


# setup and hold

@dataclass(frozen=True)
class Group:
    pins: tuple             # moved together in one transient, each watched on its own flip-flop's outputs
    side: tuple             # ((pin, value), ...) of the other pins


# D and D_N feed different flip-flops, which share only CLK and SE, so both rails move together and one
# transient tests both; the pair passes through (0, 0), which the cell never sees in use but which
# changes nothing in either flip-flop
def groups(spec) -> dict:
    return {
        "D": Group(("D", "D_N"), (("SE", 0), ("SI", 0), ("SI_N", 0))),
        "SI": Group(("SI", "SI_N"), (("SE", 1), ("D", 1), ("D_N", 1))),
        "SE": Group(("SE",), (("D", 0), ("D_N", 1), ("SI", 1), ("SI_N", 0))),
    }


def watched(spec, group: Group, pin: str, before: int, after: int) -> list:
    """(output, final level) of each output that a capture moves when only this pin differs."""
    base = side_state(spec, **dict(group.side))
    old = outputs_of(spec, states_after(spec, dict(base, **{pin: before})))
    new = outputs_of(spec, states_after(spec, dict(base, **{pin: after})))
    moved = [(output, new[output]) for output in spec.outputs if old[output] != new[output]]
    if not moved:
        raise CharacterisationError(f"{spec.name}: {pin} moves no output under {dict(group.side)}")
    return moved


def constraint_transient(session: Session, spec, corner: Corner, kind: str, group: Group, edge: str,
                         clock_slew: float, data_slew: float, copies: list) -> list:
    """One transient of a setup or hold test, with a copy of the cell for each entry of copies: a dict of
    pin -> offset (ns), or None for the unpressed reference.

    Setup: a pin moves to the new level offset ns before the clock's 50% point and the capture must take
    it. Hold: the pins are set to the captured level well ahead, and a pin moves back offset ns after the
    clock's 50% point; the capture must keep it. Every copy shares the one clock edge. Returns, for each
    copy, pin -> [(output, clock to output s or None)].
    """
    if not copies:
        raise CharacterisationError(f"{spec.name}: a constraint transient with no copies")
    for offsets in copies:
        if offsets is not None and sorted(offsets) != sorted(group.pins):
            raise CharacterisationError(f"{spec.name}: offsets for {sorted(offsets)}, not {list(group.pins)}")
    vdd, settle, gap = corner.vdd, SETTLE[corner.name], GAP[corner.name]
    clock_ramp, data_ramp = ramp(clock_slew), ramp(data_slew)
    load = spec.loads(corner.name)[2]
    final = 1 if edge == "rise" else 0
    first = 0.1
    release = first + FAST_NS + settle
    tail = settle + SETTLE_NS[corner.name][0]

    # The clock edge leaves room for the reference's early data edge in every transient, not only in
    # those that carry the reference. A setup probe whose data moved 0.24 ns after the flushing clock
    # fell captured 2 ps faster at tt than one with the late clock edge, and the reference sees the late
    # edge, so the push-out would depend on which copies shared the transient.
    if kind == "setup":
        reference_lead = data_ramp / 2 + 2 * settle + 1.0
        leads = [reference_lead] + [max(offsets.values()) for offsets in copies if offsets is not None]
        middle = max(release + FAST_NS + gap + clock_ramp / 2, first + FAST_NS + gap + data_ramp / 2 + max(leads))
        start, captured = 1 - final, final
        end = middle + clock_ramp / 2 + tail
    else:
        flipped = release + FAST_NS + gap
        middle = max(release + FAST_NS + gap + clock_ramp / 2, flipped + FAST_NS + settle + clock_ramp / 2)
        start, captured = final, 1 - final
        moved = [offset for offsets in copies if offsets is not None for offset in offsets.values()]
        if moved:
            middle = max(middle, flipped + FAST_NS + gap + data_ramp / 2 - min(moved))
        end = max([middle + clock_ramp / 2] + [middle + offset + data_ramp / 2 for offset in moved]) + tail

    base = side_state(spec, **dict(group.side))
    sources, capacitors, vectors = {}, {}, []
    clock = [(first, FAST_NS, 1), (release, FAST_NS, 0), (middle - clock_ramp / 2, clock_ramp, 1)]
    for copy, offsets in enumerate(copies):
        for pin in spec.inputs:
            if pin == "CLK":
                sources[source(pin, copy)] = edges(0, clock, vdd)
            elif pin in group.pins:
                if kind == "setup":
                    lead = reference_lead if offsets is None else offsets[pin]
                    changes = [(middle - lead - data_ramp / 2, data_ramp, final)]
                else:
                    changes = [(flipped, FAST_NS, 1 - final)]
                    if offsets is not None:
                        changes.append((middle + offsets[pin] - data_ramp / 2, data_ramp, final))
                sources[source(pin, copy)] = edges(start, changes, vdd)
            else:
                sources[source(pin, copy)] = edges(base[pin], [], vdd)
        capacitors.update({f"c_{output}_{copy}".lower(): load * 1e-12 for output in spec.outputs})
        vectors += [node("o", output, copy) for output in spec.outputs]
    wave = session.transient(sources, capacitors, end, step_for(load), vectors)
    times = wave["time"]

    results = []
    for copy in range(len(copies)):
        result = {}
        for pin in group.pins:
            result[pin] = []
            for output, level in watched(spec, group, pin, 1 - captured, captured):
                trace = wave[node("o", output, copy)]
                if abs(trace[-1] / vdd - level) > 0.1:
                    result[pin].append((output, None))
                    continue
                moment = crossing(times, trace, DELAY_THRESHOLD * vdd, level == 1, (middle - clock_ramp / 2) * 1e-9)
                result[pin].append((output, None if moment is None else moment - middle * 1e-9))
        results.append(result)
    return results


# jobs

@dataclass
class Job:
    spec: object
    corner: Corner
    kind: str               # "clock", "pins", "setup" or "hold"
    group: str              # the constrained group of a setup or hold job
    netlist: Path
    folder: Path
    columns: tuple = ()     # load columns of a clock job

    @property
    def name(self) -> str:
        return f"{self.spec.name}/{self.corner.name}/{self.folder.name}"


BRACKETS = {"setup": (-0.1, 0.3), "hold": (-0.3, 0.1)}     # ns at tt, first table point only
BRACKET_SCALE = {"tt": 1.0, "ss": 2.0}


def bracket(kind: str, corner: Corner, grid: list, row: int, column: int, slews: tuple, shape=None) -> tuple:
    """A search's first bracket: the default at the first point, else around the neighbouring point.
    shape, the other edge's finished grid of the same pin, gives the step to a point with one
    neighbour."""
    if row == 0 and column == 0:
        low, high = BRACKETS[kind]
        scale = BRACKET_SCALE[corner.name]
        return low * scale, high * scale
    if row > 0 and column > 0:
        # constraints move with the two slews nearly independently, so the step seen one row up carries over
        centre = grid[row][column - 1] + grid[row - 1][column] - grid[row - 1][column - 1]
        step = abs(slews[column] - slews[column - 1])
        return centre - 0.02 - 0.05 * step, centre + 0.02 + 0.05 * step
    before = (row, column - 1) if column > 0 else (row - 1, column)
    centre = grid[before[0]][before[1]]
    if shape is not None:
        centre += shape[row][column] - shape[before[0]][before[1]]
    index = max(row, column)
    half = 0.02 + 0.4 * abs(slews[index] - slews[index - 1])
    return centre - half, centre + half


def pushout(found: list, reference: list):
    """How much later than without pressure the slowest watched output arrived (0.1 is 10%), or None
    where one never arrived."""
    unpressed = dict(reference)
    if sorted(unpressed) != sorted(output for output, _ in found):
        raise CharacterisationError(f"outputs {sorted(output for output, _ in found)} against a reference of "
                                    f"{sorted(unpressed)}")
    if any(delay is None for _, delay in found):
        return None
    for output, delay in reference:
        if delay is None or not delay > 0:
            raise CharacterisationError(f"{output}: unpressed clock to output of {delay}")
    return max(delay / unpressed[output] - 1 for output, delay in found)


def captured_in_time(found: list, reference: list) -> bool:
    """Every watched output reached its level, no more than PUSHOUT later than without pressure."""
    late = pushout(found, reference)
    return late is not None and late <= PUSHOUT


def constraint_job(session: Session, job: Job) -> dict:
    """A job's setup or hold tables. The reference rides as one more copy in the first transient of each
    row, so it costs no transient of its own."""
    spec, corner = job.spec, job.corner
    group = groups(spec)[job.group]
    slews = CONSTRAINT_SLEWS[corner.name]
    copies = copies_for(job)
    grids = {}
    for edge in ("rise", "fall"):
        for pin in group.pins:
            grids[(pin, edge)] = [[None] * len(slews) for _ in slews]
        for row, clock_slew in enumerate(slews):
            reference = None
            for column, data_slew in enumerate(slews):
                searches = {pin: Search(f"{job.name} {pin} {edge} at ({clock_slew}, {data_slew}) ns",
                                        *bracket(job.kind, corner, grids[(pin, edge)], row, column, slews,
                                                 grids.get((pin, "rise")) if edge == "fall" else None))
                            for pin in group.pins}
                while not all(search.done for search in searches.values()):
                    count = copies if reference is not None else copies - 1
                    proposed = {pin: search.offsets(count) for pin, search in searches.items() if not search.done}
                    # a finished pin sits at its answer in every copy
                    ladder = [{pin: proposed[pin][index] if pin in proposed else searches[pin].value
                               for pin in group.pins} for index in range(count)]
                    found = constraint_transient(session, spec, corner, job.kind, group, edge, clock_slew,
                                                 data_slew, ([None] if reference is None else []) + ladder)
                    if reference is None:
                        reference, found = found[0], found[1:]
                        for pin, outputs in reference.items():
                            if any(delay is None for _, delay in outputs):
                                raise CharacterisationError(f"{job.name}: {pin} {edge} did not capture with the "
                                                            f"edge far from the clock")
                    for pin, offsets in proposed.items():
                        search = searches[pin]
                        search.update(offsets, [pushout(copy[pin], reference[pin]) for copy in found])
                for pin, search in searches.items():
                    grids[(pin, edge)][row][column] = search.value
    return {(job.kind, pin, edge): [[value * 1e-9 for value in line] for line in grid]
            for (pin, edge), grid in grids.items()}


def copies_for(job: Job) -> int:
    if job.kind == "clock":
        return len(job.columns)
    if job.kind == "pins":
        return max(len(leakage_states(job.spec)), len(toggle_states(job.spec)))
    return LADDER + 1


def transient_limit(job: Job) -> int:
    """Most transients the job can run: a search stops at ROUNDS."""
    if job.kind == "clock":
        return len(SLEWS[job.corner.name])
    if job.kind == "pins":
        return 1
    return constraint_points(job) * ROUNDS


def constraint_points(job: Job) -> int:
    return 2 * len(CONSTRAINT_SLEWS[job.corner.name]) ** 2 if job.kind in ("setup", "hold") else 0


def run_job(job: Job, ngspice="ngspice", progress=None) -> tuple:
    """The job's tables, its transient count and its start and end times."""
    started = time.monotonic()
    copies = copies_for(job)
    extra = leakage_nodesets(job.spec, job.netlist) if job.kind == "pins" else ()
    session = Session(job.folder, deck(job.spec, job.corner, job.netlist, copies, extra), ngspice, progress=progress)
    try:
        if job.kind == "clock":
            result = ClockTables()
            for row in range(len(SLEWS[job.corner.name])):
                clock_row(session, job.spec, job.corner, row, list(job.columns), result)
        elif job.kind == "pins":
            result = PinTables()
            held(session, job.spec, job.corner, copies, result)
            toggles(session, job.spec, job.corner, copies, result)
        else:
            result = constraint_job(session, job)
    finally:
        session.close()
    if progress is not None:
        progress.add(jobs=1)
    return result, session.transients, started, time.monotonic()


@dataclass
class RegisterResult:
    spec: object
    corner: Corner
    clock: ClockTables
    pins: PinTables
    constraints: dict               # (kind, pin, edge) -> [clock slew][data slew] s
    transients: int
    processes: int
    seconds: float
    constraint_transients: int = 0
    constraint_points: int = 0

    @property
    def per_point(self) -> float:
        if not self.constraint_points:
            raise CharacterisationError(f"{self.spec.name} {self.corner.name}: no constraint points")
        return self.constraint_transients / self.constraint_points


def plan(spec, corner: Corner, netlist: Path, work: Path) -> list:
    if not Path(netlist).is_file():
        raise CharacterisationError(f"{spec.name}: no extracted netlist at {netlist}")
    folder = work / spec.name / corner.name
    jobs = [Job(spec, corner, "pins", "", netlist, folder / "pins")]
    for columns in load_classes(spec.loads(corner.name)):
        jobs.append(Job(spec, corner, "clock", "", netlist, folder / f"clock_{columns[0]}", tuple(columns)))
    for group in groups(spec):
        for kind in ("setup", "hold"):
            jobs.append(Job(spec, corner, kind, group, netlist, folder / f"{kind}_{group}"))
    return jobs


def merge_clock(whole: ClockTables, part: ClockTables):
    for key in ("delay", "slew", "energy"):
        for arc, grid in getattr(part, key).items():
            target = getattr(whole, key).setdefault(arc, [[None] * 7 for _ in range(7)])
            for row, line in enumerate(grid):
                for column, value in enumerate(line):
                    if value is not None:
                        target[row][column] = value
    whole.clock_energy.update(part.clock_energy)
    whole.clock_charge.update(part.clock_charge)
    for key, windows in part.held.items():
        if key[0] == "CLK":
            whole.held[key] = windows
            continue
        target = whole.held.setdefault(key, [[None] * 7 for _ in range(7)])
        for row, line in enumerate(windows):
            for column, value in enumerate(line):
                if value is not None:
                    target[row][column] = value


def less_leakage(clock: ClockTables, leakage: list):
    """Takes off each clock-to-output and clock energy the leakage of its window: the operating-point
    power of the state held through it times the window's length."""
    power = {tuple(sorted(pins.items())): watts for pins, _, watts in leakage}

    def taken(key, entry):
        if entry is None:
            raise CharacterisationError(f"{key}: no held state for an energy window")
        state, seconds = entry
        if state not in power:
            raise CharacterisationError(f"{key}: no leakage for held state {dict(state)}")
        return power[state] * seconds

    for key, grid in clock.energy.items():
        windows = clock.held.get(key)
        if windows is None:
            raise CharacterisationError(f"{key}: no held states for its energy windows")
        for row, line in enumerate(grid):
            for column, value in enumerate(line):
                line[column] = value - taken(key, windows[row][column])
    for edge, line in clock.clock_energy.items():
        windows = clock.held.get(("CLK", edge))
        if windows is None:
            raise CharacterisationError(f"CLK {edge}: no held states for its energy windows")
        for row, value in enumerate(line):
            line[row] = value - taken(("CLK", edge), windows[row])


def ordered(jobs: list) -> list:
    """The constraint jobs are the longest, so they start first."""
    return sorted(jobs, key=lambda job: job.kind in ("clock", "pins"))


def assemble(spec, corner: Corner, jobs: list, runs: list) -> RegisterResult:
    constraints, clock, pins = {}, ClockTables(), None
    for job, (tables, *_rest) in zip(jobs, runs):
        if job.kind == "clock":
            merge_clock(clock, tables)
        elif job.kind == "pins":
            pins = tables
        else:
            constraints.update(tables)
    for key, grid in list(clock.delay.items()) + list(clock.slew.items()) + list(clock.energy.items()):
        if any(value is None for line in grid for value in line):
            raise CharacterisationError(f"{spec.name} {corner.name}: {key} is missing table points")
    if pins is None:
        raise CharacterisationError(f"{spec.name} {corner.name}: no leakage and input pin job")
    less_leakage(clock, pins.leakage)
    span = max(end for *_, end in runs) - min(start for *_, start, _ in runs)
    searched = [(job, run) for job, run in zip(jobs, runs) if job.kind in ("setup", "hold")]
    return RegisterResult(spec, corner, clock, pins, constraints, sum(run[1] for run in runs), len(jobs), span,
                          sum(run[1] for _, run in searched), sum(constraint_points(job) for job, _ in searched))
