"""Energy-balance benches: decks that run a cell through a flush and evaluation cycle for every ordered
pair of input codes, and the post script that turns the supply current into per-cycle charge.

The cell's inputs come from opposite-polarity drbuf cells and each output pair loads one more, with
2 fF of wire on each rail. The cell, its drivers and its load have their own supplies. The figure is
the larger of two spreads (100 x (max - min) / mean): the cell's own VPWR charge per cycle, and the
cell's charge plus its drivers', still over the cell's own mean, which counts unequal input
capacitance on the two rails of a pair. A register's cycle is two clock periods, the first holding a
flush capture and the second an evaluation capture. Its scan inputs come from a previous register on the
same clock, whose data is a scan bit independent of the cell's, and its outputs also load a second
register's scan inputs, as in a scan chain.
"""

import itertools
import json
import math
import os
import sys
import tomllib
from pathlib import Path

from hirail.library import ALL_CELLS, CELLS, ROOT

HALF_NS = 1.0           # flush and evaluation each last this long
EDGE_NS = 0.05          # input edges into the drivers
WIRE_FF = 2.0
WARMUP = 2              # cycles run before the first measured one
WAVEFORM = "balance.txt"
LEVEL = {0: "0", 1: "{vdd}"}

# registers
PERIOD_NS = 2.0         # a clock period, and each half of a register cycle
RISE_NS = 1.0           # where the capture edge starts in each period, after the driver inputs change
# The clock is high for a quarter period, so that it falls, and the masters open, well before the driver
# inputs change at the start of the next period.
HIGH_NS = 0.45          # width of the clock pulse between its edges
CLOCK_EDGE_NS = 0.05
SCAN = ("SE", "SI", "SI_N")
SCAN_BIT = "scan"       # the last bit of a register's code: the data of the previous pair in the chain


class BalanceError(RuntimeError):
    pass


def codes(spec) -> list:
    """Every evaluated code of the cell's input pairs, as a tuple of data bits, one per pair."""
    pairs = len(pair_names(spec))
    return list(itertools.product((0, 1), repeat=pairs))


def pair_names(spec) -> list:
    return [pin for pin in spec.inputs if not pin.endswith("_N")]


def de_bruijn(size: int) -> list:
    """A sequence of symbols 0..size-1 in which every ordered pair occurs once as neighbours."""
    sequence, seen = [0], set()
    while len(seen) < size * size:
        for symbol in reversed(range(size)):
            if (sequence[-1], symbol) not in seen:
                seen.add((sequence[-1], symbol))
                sequence.append(symbol)
                break
        else:
            raise BalanceError(f"no de Bruijn walk for {size} symbols")
    return sequence


def opposite(spec) -> str:
    return "drbufn_1" if spec.precharge == 0 else "drbufp_1"


def walk(all_codes: list, half: float) -> list:
    """The cycles of a run: the warm-up, then the de Bruijn walk over the codes' indices."""
    order = de_bruijn(len(all_codes))
    sequence = [order[0]] * WARMUP + order
    cycles = []
    for index, symbol in enumerate(sequence):
        start = index * 2 * half
        cycles.append({"start_ns": start, "end_ns": start + 2 * half, "code": list(all_codes[symbol]),
                       "measured": index >= WARMUP + 1,
                       "previous": list(all_codes[sequence[index - 1]]) if index else None})
    return cycles


def plan(spec) -> dict:
    if spec.clock:
        return register_plan(spec)
    return {"cell": spec.name, "pairs": pair_names(spec), "driver": opposite(spec),
            "cycles": walk(codes(spec), HALF_NS), "waveform": WAVEFORM}


def source(name: str, node: str, levels: list, half: float = HALF_NS) -> str:
    """An input source into a driver: each level holds for half a cycle, edges take EDGE_NS."""
    points = ["0 {level0}".format(level0=levels[0])]
    for index in range(1, len(levels)):
        time = index * half
        points.append(f"{time:.4f}n {levels[index - 1]}")
        points.append(f"{time + EDGE_NS:.4f}n {levels[index]}")
    points.append(f"{len(levels) * half + 1:.4f}n {levels[-1]}")
    return f"{name} {node} 0 pwl({' '.join(points)})"


def feed(name: str, bit: int, laid: dict, driver, flushed: int, half: float, supply: str) -> list:
    """A driver whose outputs name and name_n carry one bit of each cycle's code, and the sources into its
    inputs."""
    true_levels, complement_levels = [], []
    for cycle in laid["cycles"]:
        value = cycle["code"][bit]
        true_levels += [LEVEL[flushed], LEVEL[value]]
        complement_levels += [LEVEL[flushed], LEVEL[1 - value]]
    # the driver's Y follows its A in evaluation, so A feeds the true rail and A_N the complement
    driver_nodes = {"A": f"d_{name}", "A_N": f"d_{name}_n", "VPWR": supply, "VPB": supply,
                    "VGND": "0", "VNB": "0", "Y": name, "Y_N": f"{name}_n"}
    return [f"xdrive_{name} {' '.join(driver_nodes[port] for port in driver.ports)} {driver.name}",
            source(f"v_{name}", f"d_{name}", true_levels, half),
            source(f"v_{name}_n", f"d_{name}_n", complement_levels, half)]


def drivers(laid: dict, driver, flushed: int, half: float) -> list:
    """A driver for each input pair, and the sources into its inputs."""
    lines = []
    for index, pair in enumerate(laid["pairs"]):
        lines += feed(pair.lower(), index, laid, driver, flushed, half, "vdrive")
    return lines


def deck(spec) -> str:
    if spec.clock:
        return register_deck(spec)
    laid = plan(spec)
    driver = CELLS[laid["driver"]]
    flushed = 1 - spec.precharge         # a driver's inputs sit at its own precharge value in the flush
    end_ns = laid["cycles"][-1]["end_ns"]
    lines = [
        f"* energy balance of {spec.name}, generated by hirail.balance; do not edit",
        "vcell vcell 0 {vdd}",
        "vdrive vdrive 0 {vdd}",
        "vload vload 0 {vdd}",
    ]
    nodes = {"VPWR": "vcell", "VPB": "vcell", "VGND": "0", "VNB": "0"}
    for pin in spec.inputs:
        nodes[pin] = pin.lower()
    for pin in spec.outputs:
        nodes[pin] = pin.lower()
    lines.append(f"xcell {' '.join(nodes[port] for port in spec.ports)} {spec.name}")

    lines += drivers(laid, driver, flushed, HALF_NS)

    load_nodes = {"A": "y", "A_N": "y_n", "VPWR": "vload", "VPB": "vload", "VGND": "0", "VNB": "0",
                  "Y": "load_y", "Y_N": "load_y_n"}
    lines.append(f"xload {' '.join(load_nodes[port] for port in driver.ports)} {driver.name}")
    lines += [f"cwire_y y 0 {WIRE_FF}f", f"cwire_y_n y_n 0 {WIRE_FF}f"]
    return "\n".join(lines + control(end_ns)) + "\n"


# registers

def data_pairs(spec) -> list:
    return [pin for pin in spec.inputs if f"{pin}_N" in spec.inputs and pin not in SCAN]


def register_plan(spec) -> dict:
    """A register captures the flush in a cycle's first clock period and the code in its second, so each
    window holds one capture of each and the output edges that follow them. The code is the data bits and
    the scan bit, so the walk holds every ordered pair of data codes with both scan values."""
    bits = data_pairs(spec) + [SCAN_BIT]
    all_codes = list(itertools.product((0, 1), repeat=len(bits)))
    clock = {"pin": spec.clock, "period_ns": PERIOD_NS, "rise_ns": RISE_NS, "high_ns": HIGH_NS,
             "edge_ns": CLOCK_EDGE_NS}
    # D rails flush to 1 and Q, Q_N to 0, so P gates sit on both sides
    return {"generated": "by hirail.balance; do not edit", "cell": spec.name, "pairs": data_pairs(spec),
            "bits": bits, "driver": "drbufp_1", "load": "drbufp_1", "previous_pair": spec.name,
            "chain": spec.name, "clock": clock, "cycles": walk(all_codes, PERIOD_NS), "waveform": WAVEFORM}


def clock_source(clock: dict) -> str:
    return (f"v{clock['pin'].lower()} {clock['pin'].lower()} 0 pulse(0 {{vdd}} {clock['rise_ns']:.4f}n "
            f"{clock['edge_ns']:.4f}n {clock['edge_ns']:.4f}n {clock['high_ns']:.4f}n {clock['period_ns']:.4f}n)")


def register_deck(spec) -> str:
    laid = register_plan(spec)
    driver, load, chain = CELLS[laid["driver"]], CELLS[laid["load"]], ALL_CELLS[laid["chain"]]
    previous = ALL_CELLS[laid["previous_pair"]]
    end_ns = laid["cycles"][-1]["end_ns"]
    clock = laid["clock"]["pin"].lower()
    flushed = 1 - spec.precharge
    lines = [
        f"* energy balance of {spec.name}, generated by hirail.balance; do not edit",
        "vcell vcell 0 {vdd}",
        "vdrive vdrive 0 {vdd}",
        "vload vload 0 {vdd}",
        clock_source(laid["clock"]),
    ]
    nodes = {"VPWR": "vcell", "VPB": "vcell", "VGND": "0", "VNB": "0", "SE": "0"}
    for pin in spec.inputs + spec.outputs:
        nodes.setdefault(pin, pin.lower())
    lines.append(f"xcell {' '.join(nodes[port] for port in spec.ports)} {spec.name}")

    lines += drivers(laid, driver, flushed, PERIOD_NS)

    # scan inputs: the outputs of a previous pair, whose data is the scan bit through a driver.
    # It and its driver draw from the load supply: their charge is another register's, and the cell's own
    # charge already counts the same scan-input load, the next pair's, on Q and Q_N.
    true, complement = spec.outputs
    previous_pairs = data_pairs(previous)
    if len(previous_pairs) != 1:
        raise BalanceError(f"{previous.name} has {len(previous_pairs)} data pairs; the scan bit feeds one")
    lines += feed(SCAN_BIT, laid["bits"].index(SCAN_BIT), laid, driver, flushed, PERIOD_NS, "vload")
    previous_nodes = {"VPWR": "vload", "VPB": "vload", "VGND": "0", "VNB": "0", spec.clock: clock,
                      "SE": "0", "SI": "0", "SI_N": "0", previous_pairs[0]: SCAN_BIT,
                      f"{previous_pairs[0]}_N": f"{SCAN_BIT}_n", true: nodes["SI"], complement: nodes["SI_N"]}
    lines.append(f"xprevious {' '.join(previous_nodes[port] for port in previous.ports)} {previous.name}")

    # output load: a P-gate input, wire, and the next pair's scan input
    load_nodes = {"A": true.lower(), "A_N": complement.lower(), "VPWR": "vload", "VPB": "vload", "VGND": "0",
                  "VNB": "0", "Y": "load_y", "Y_N": "load_y_n"}
    lines.append(f"xload {' '.join(load_nodes[port] for port in load.ports)} {load.name}")
    chain_nodes = {"VPWR": "vload", "VPB": "vload", "VGND": "0", "VNB": "0", spec.clock: clock,
                   "SE": "0", "SI": true.lower(), "SI_N": complement.lower()}
    for pin in laid["pairs"]:
        chain_nodes[pin] = chain_nodes[f"{pin}_N"] = "vload"
    for pin in chain.outputs:
        chain_nodes[pin] = f"chain_{pin.lower()}"
    lines.append(f"xchain {' '.join(chain_nodes[port] for port in chain.ports)} {chain.name}")
    lines += [f"cwire_{pin.lower()} {pin.lower()} 0 {WIRE_FF}f" for pin in spec.outputs]
    return "\n".join(lines + control(end_ns)) + "\n"


def control(end_ns: float) -> list:
    return [".control", f"tran 2p {end_ns + 0.2:.4f}n 0 10p", f"wrdata {WAVEFORM} i(vcell) i(vdrive)", ".endc", ".end"]


def rising_edges(clock: dict, start: float, end: float) -> list:
    """Times (ns) at which the clock's rising edges start, from start up to end."""
    period, rise = clock["period_ns"], clock["rise_ns"]
    first = math.ceil((start - rise) / period)
    edges = []
    while rise + first * period < end:
        edges.append(rise + first * period)
        first += 1
    return edges


# measurement

def number(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BalanceError(f"plan: {what} is {value!r}, not a number")
    return float(value)


def check_codes(laid: dict) -> None:
    """Refuses a register plan whose codes are not bits, one for each of its named bits, whose cycles do not
    name the code before them as previous, or whose measured cycles miss an ordered pair of codes."""
    bits = laid.get("bits")
    if not isinstance(bits, list) or not bits or not all(isinstance(bit, str) for bit in bits):
        raise BalanceError("plan: no bits that name the code")
    before = None
    measured = set()
    for index, cycle in enumerate(laid["cycles"]):
        code = cycle.get("code")
        if not isinstance(code, list) or len(code) != len(bits) or \
                not all(value in (0, 1) and not isinstance(value, bool) for value in code):
            raise BalanceError(f"plan: cycle {index} has code {code!r}, not {len(bits)} bits")
        if cycle.get("previous") != before:
            raise BalanceError(f"plan: cycle {index} names {cycle.get('previous')!r} as previous, not {before!r}")
        if cycle["measured"]:
            measured.add((tuple(before or ()), tuple(code)))
        before = code
    every = itertools.product(itertools.product((0, 1), repeat=len(bits)), repeat=2)
    missing = [pair for pair in every if pair not in measured]
    if missing:
        raise BalanceError(f"plan: no measured cycle goes from code {list(missing[0][0])} to {list(missing[0][1])}"
                           f" ({len(missing)} of {4 ** len(bits)} ordered pairs missing)")


def check_plan(laid) -> None:
    """Refuses a plan whose windows or clock are missing or garbled, whose register windows do not each
    hold one flush capture and one evaluation capture, or whose register codes are garbled or incomplete."""
    if not isinstance(laid, dict) or not isinstance(laid.get("cycles"), list) or not laid["cycles"]:
        raise BalanceError("plan: no cycles")
    spec = ALL_CELLS.get(laid.get("cell"))
    clock = laid.get("clock")
    if spec is not None and spec.clock and clock is None:
        raise BalanceError(f"plan: {spec.name} is a register and its plan has no clock")
    if clock is not None:
        if not isinstance(clock, dict):
            raise BalanceError("plan: clock is not a table")
        for key in ("period_ns", "rise_ns", "high_ns", "edge_ns"):
            if number(clock.get(key), f"clock {key}") < 0:
                raise BalanceError(f"plan: clock {key} is negative")
        if clock["period_ns"] <= 0:
            raise BalanceError("plan: clock period is not positive")
    for index, cycle in enumerate(laid["cycles"]):
        if not isinstance(cycle, dict) or not isinstance(cycle.get("measured"), bool):
            raise BalanceError(f"plan: cycle {index} has no measured flag")
        start = number(cycle.get("start_ns"), f"cycle {index} start_ns")
        end = number(cycle.get("end_ns"), f"cycle {index} end_ns")
        if end <= start:
            raise BalanceError(f"plan: cycle {index} ends before it starts")
        if clock is not None and cycle["measured"]:
            middle = (start + end) / 2
            halves = (rising_edges(clock, start, middle), rising_edges(clock, middle, end))
            if [len(edges) for edges in halves] != [1, 1]:
                raise BalanceError(f"plan: cycle {index} does not hold one flush and one evaluation capture")
    if clock is not None:
        check_codes(laid)


def read_waveform(path: Path) -> list:
    """(time, cell current, driver current) rows of an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise BalanceError(f"{path}: waveform file missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BalanceError(f"{path}:{number}: unreadable line {line.strip()[:60]!r}") from None
        if len(values) != 4 or not all(math.isfinite(value) for value in values):
            raise BalanceError(f"{path}:{number}: expected time, i(vcell), time, i(vdrive)")
        if values[0] != values[2]:
            raise BalanceError(f"{path}:{number}: the two columns' times differ")
        rows.append((values[0], values[1], values[3]))
    if len(rows) < 2:
        raise BalanceError(f"{path}: fewer than two points")
    if any(later[0] < earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise BalanceError(f"{path}: time goes backwards")
    return rows


def charge(rows: list, start: float, end: float, column: int) -> float:
    """Charge drawn from a supply between two times (C), trapezoidal, from its source current."""
    if start < rows[0][0] or end > rows[-1][0]:
        raise BalanceError(f"window {start:.3e} to {end:.3e} s lies outside the waveform")
    total = 0.0
    for (t0, *a), (t1, *b) in zip(rows, rows[1:]):
        low, high = max(t0, start), min(t1, end)
        if high <= low:
            continue
        slope = (b[column] - a[column]) / (t1 - t0)
        first = a[column] + slope * (low - t0)
        last = a[column] + slope * (high - t0)
        total += (first + last) / 2 * (high - low)
    return -total     # ngspice gives a source's current into its positive node


def spread(values: list) -> float:
    if not values:
        raise BalanceError("no cycles to take a spread of")
    mean = sum(values) / len(values)
    if mean <= 0:
        raise BalanceError(f"mean charge {mean:.3e} C is not positive")
    return 100.0 * (max(values) - min(values)) / mean


def figures(laid: dict, rows: list) -> dict:
    check_plan(laid)
    cell, combined = [], []
    for cycle in laid["cycles"]:
        if not cycle["measured"]:
            continue
        start, end = cycle["start_ns"] * 1e-9, cycle["end_ns"] * 1e-9
        own = charge(rows, start, end, 0)
        cell.append(own)
        combined.append(own + charge(rows, start, end, 1))
    mean = sum(cell) / len(cell)
    own_spread = spread(cell)
    with_drivers = 100.0 * (max(combined) - min(combined)) / mean
    return {"spread_pct": max(own_spread, with_drivers), "spread_cell_pct": own_spread,
            "spread_with_drivers_pct": with_drivers, "charge_fc": mean * 1e15, "cycles": len(cell)}


def spec_limit(cell: str) -> float:
    """The specification's limit on a cell's balance, from the locked limits file."""
    limits = tomllib.loads((ROOT / "signoff" / "hirail.limits.toml").read_text())
    for row in limits.get("spec", []):
        if row.get("figure") == f"balance_{cell}.spread_pct":
            return float(row["max"])
    raise BalanceError(f"no specification row for balance_{cell}")


def misses(spreads: dict, limits: dict) -> list:
    """Cells whose spread is over their limit, worst first."""
    over = [(value - limits[cell], cell) for cell, value in spreads.items() if value > limits[cell]]
    return [cell for _, cell in sorted(over, reverse=True)]


def report(path: Path) -> list:
    """Lines naming each cell's balance figure in signoff's report.json, and the cells that miss."""
    data = json.loads(Path(path).read_text())
    figures_found = data.get("figures")
    if not isinstance(figures_found, dict):
        raise BalanceError(f"{path}: no figures section")
    spreads, limits = {}, {}
    for name in sorted(ALL_CELLS):
        entry = figures_found.get(f"spec.balance_{name}")
        if entry is None:
            continue
        spreads[name] = float(entry["value"] if isinstance(entry, dict) else entry)
        limits[name] = spec_limit(name)
    if not spreads:
        raise BalanceError(f"{path}: no balance figures")
    lines = [f"balance {name}: {value:.3g}% (limit {limits[name]:g}%)" for name, value in spreads.items()]
    missed = misses(spreads, limits)
    lines.append("balance misses: " + (", ".join(missed) if missed else "none"))
    return lines


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 2 and argv[0] == "--report":
        try:
            print("\n".join(report(Path(argv[1]))))
        except (OSError, ValueError, KeyError, TypeError, BalanceError) as error:
            print(f"balance: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 1:
        print("usage: python3 -m hirail.balance benches/balance_CELL.json | --report report.json", file=sys.stderr)
        return 2
    try:
        laid = json.loads(Path(argv[0]).read_text())
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        result = figures(laid, read_waveform(folder / laid["waveform"]))
    except (OSError, ValueError, KeyError, TypeError, BalanceError) as error:
        print(f"balance: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
