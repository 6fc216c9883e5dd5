"""The pipeline bench: a transient of drfl_pipe4's dual-rail half against the model of the stage."""

import argparse
import bisect
import importlib.util
import math
import os
import random
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from hirail import polarity, spef

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build" / "block" / "results" / "sky130hd" / "drfl_pipe4" / "base"
MODEL = ROOT / "block" / "model.py"

# timing of one cycle (ns): inputs change at its start, the clock rises RISE_NS later
PERIOD_NS = 2.0
RISE_NS = 1.0
HIGH_NS = 0.45
EDGE_NS = 0.05
SAMPLE_NS = 1.5          # after the clock edge, half a nanosecond before the next one
CHARGE_NS = 0.9          # start of each cycle's charge window, 0.1 ns before the clock starts to rise
MAX_STEP_NS = 0.05
GRID_NS = 0.5            # the waveform is written on this grid, which holds every sample time
OUTPUT_LOAD_FF = 5.0     # the SDC's set_load on every output port
WAVEFORM = "pipeline.txt"
CURRENT = "pipeline_vpwr.txt"    # i(vvpwr) at every time point of the transient
CHARGES = "pipeline_charge.txt"
CURRENT_DIGITS = 12              # at the waveform's 4 digits, neighbouring time points collide

# the run
INIT = 2                 # flush captures that write every pair
SCAN_PATTERN = ((1, 0), (0, 1), (0, 0), (0, 1), (1, 0), (0, 0))   # (si, si_n) shifted in
CHAIN = 12
FILL = 2
COMPARED = 64
SEED = 1
BITS = 4
LOW, HIGH = 0.2, 0.8     # fractions of VDD that read as 0 and 1
OUTPUTS = tuple(f"q[{bit}]" for bit in range(BITS)) + tuple(f"q_n[{bit}]" for bit in range(BITS))

FLUSH = (1,) * BITS

# the leakage fit: one column per bit, each the true rail of an evaluated pair
STAGES = ("d", "k", "x", "y", "z", "q")
COLUMNS = tuple(f"{stage}{bit}" for stage in STAGES for bit in range(BITS))


class PipelineError(RuntimeError):
    pass


def load_model():
    spec = importlib.util.spec_from_file_location("drfl_pipe4_model", MODEL)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# schedule

def cycle(leg: str, compare: str = "", d=FLUSH, d_n=FLUSH, k=FLUSH, k_n=FLUSH, se=0, si=0, si_n=0) -> dict:
    return {"leg": leg, "compare": compare, "d": tuple(d), "d_n": tuple(d_n), "k": tuple(k), "k_n": tuple(k_n),
            "se": se, "si": si, "si_n": si_n}


def evaluated(value: int) -> tuple:
    bits = tuple((value >> bit) & 1 for bit in range(BITS))
    return bits, tuple(1 - bit for bit in bits)


def schedule(seed: int = SEED, compared: int = COMPARED) -> list:
    """Every cycle of the run, with the outputs compared after its clock edge: none, the chain's end,
    or all of them."""
    cycles = [cycle("init") for _ in range(INIT)]

    # scan: SE rises one cycle after a flush capture, and the pattern is shifted to the chain's end
    shifts = list(SCAN_PATTERN) + [(0, 0)] * (CHAIN - 1)
    cycles += [cycle("scan", "chain", se=1, si=si, si_n=si_n) for si, si_n in shifts]

    # fill, then alternate evaluation and flush over the vector list
    draw = random.Random(seed)
    vectors = [(draw.randrange(1 << BITS), draw.randrange(1 << BITS)) for _ in range((FILL + compared + 1) // 2)]
    for index in range(FILL + compared):
        leg, compare = ("fill", "") if index < FILL else ("compare", "all")
        if index % 2:
            cycles.append(cycle(leg, compare))
        else:
            (d, d_n), (k, k_n) = (evaluated(value) for value in vectors[index // 2])
            cycles.append(cycle(leg, compare, d=d, d_n=d_n, k=k, k_n=k_n))
    return cycles


def expected(cycles: list) -> list:
    """The model's (q, q_n) after each cycle's edge, or None where the cycle compares nothing."""
    model = load_model().Pipe4()
    found = []
    for entry in cycles:
        model.step(entry["d"], entry["d_n"], entry["k"], entry["k_n"], entry["se"], entry["si"], entry["si_n"])
        found.append(model.outputs() if entry["compare"] else None)
    return found


# deck

def node(net: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def ports_of(netlist_text: str) -> dict:
    """Port order of each .subckt in a SPICE netlist."""
    found = {}
    for line in re.sub(r"\n\+", " ", netlist_text).splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            found[words[1]] = [word for word in words[2:] if "=" not in word]
    return found


def levels(values: list) -> str:
    points = [f"0 {values[0]}"]
    for index in range(1, len(values)):
        time = index * PERIOD_NS
        points.append(f"{time:.4f}n {values[index - 1]}")
        points.append(f"{time + EDGE_NS:.4f}n {values[index]}")
    return " ".join(points)


def level(bit: int) -> str:
    return "{vdd}" if bit else "0"


def stimulus(cycles: list) -> dict:
    """Input port bit -> its rail value in each cycle."""
    found = {"se": [entry["se"] for entry in cycles], "si": [entry["si"] for entry in cycles],
             "si_n": [entry["si_n"] for entry in cycles]}
    for name in ("d", "d_n", "k", "k_n"):
        for bit in range(BITS):
            found[f"{name}[{bit}]"] = [entry[name][bit] for entry in cycles]
    return found


def deck(netlist: polarity.Netlist, table: dict, caps: dict, subckts: dict, cycles: list,
         header: str, cells: str) -> str:
    lines = ["* drfl_pipe4, dual-rail half with routed net capacitance; written by hirail.pipeline at run time",
             f".include {header}", f".include {cells}",
             "vvpwr vpwr 0 {vdd}",
             f"vclk clk 0 pulse(0 {{vdd}} {RISE_NS:.4f}n {EDGE_NS:.4f}n {EDGE_NS:.4f}n {HIGH_NS:.4f}n {PERIOD_NS:.4f}n)"]

    # ports
    inputs = stimulus(cycles)
    for port, direction in sorted(netlist.ports.items()):
        if direction == "input" and port != "clk":
            if port not in inputs:
                raise PipelineError(f"input port {port} has no stimulus")
            lines.append(f"v_{node(port)} {node(port)} 0 pwl({levels([level(bit) for bit in inputs[port]])})")

    # our instances; the clock tree's kit cells stay out and every CLK pin takes the ideal clock
    rails, supplies = set(), {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    for instance in netlist.instances:
        if instance.cell.startswith(polarity.KIT):
            continue
        if instance.cell not in subckts:
            raise PipelineError(f"{instance.name}: no netlist of {instance.cell}")
        pins = table[instance.cell]["pins"]
        nodes = []
        for port in subckts[instance.cell]:
            if port in supplies:
                nodes.append(supplies[port])
            elif port == "CLK":
                nodes.append("clk")
            elif port == "SE":
                nodes.append("se")
            elif port in pins and instance.connections.get(port) is not None:
                net = instance.connections[port]
                nodes.append(node(net))
                rails.add(net)
            else:
                raise PipelineError(f"{instance.name}: port {port} of {instance.cell} is not connected")
        lines.append(f"x{instance.name} {' '.join(nodes)} {instance.cell}")

    # Node names drop brackets, so two nets must not map to one node.
    nodes_used = {}
    for net in rails:
        other = nodes_used.setdefault(node(net), net)
        if other != net:
            raise PipelineError(f"nets {other} and {net} would share the node {node(net)}")

    # routed capacitance of every rail, and the output load
    for net in sorted(rails):
        if net not in caps:
            raise PipelineError(f"{net}: no capacitance in the SPEF")
        load = caps[net] + (OUTPUT_LOAD_FF if netlist.ports.get(net) == "output" else 0.0)
        lines.append(f"c_{node(net)} {node(net)} 0 {load:.4f}f")

    # one more period, so that the last cycle's outputs are sampled too
    end_ns = (len(cycles) + 1) * PERIOD_NS
    probes = " ".join(f"v({node(output)})" for output in OUTPUTS)

    # ngspice runs BSIM4 on two OpenMP threads unless num_threads is set, and a corner has one core.
    # The supply current goes out at every time point, before linearize replaces the plot.
    lines += [".control", "set num_threads=1", f"tran {GRID_NS:.4f}n {end_ns:.4f}n 0 {MAX_STEP_NS * 1000:.0f}p",
              "set wr_singlescale", f"set numdgt={CURRENT_DIGITS}", f"wrdata {CURRENT} i(vvpwr)",
              "set numdgt=4", f"linearize {probes}", f"wrdata {WAVEFORM} {probes}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# the waveform and the comparison

def read_waveform(path: Path, columns: int = len(OUTPUTS)) -> list:
    """(time, values...) rows of an ngspice wrdata file written with one time column."""
    path = Path(path)
    if not path.is_file():
        raise PipelineError(f"{path}: waveform file missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = tuple(float(field) for field in fields)
        except ValueError:
            raise PipelineError(f"{path}:{number}: unreadable line {line.strip()[:60]!r}") from None
        if len(values) != 1 + columns or not all(math.isfinite(value) for value in values):
            raise PipelineError(f"{path}:{number}: expected a time and {columns} values")
        rows.append(values)
    if len(rows) < 2:
        raise PipelineError(f"{path}: fewer than two points")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise PipelineError(f"{path}: time does not increase")
    return rows


def sample(rows: list, time_s: float) -> tuple:
    """The outputs at one time, interpolated between the two points around it."""
    if not rows[0][0] <= time_s <= rows[-1][0]:
        raise PipelineError(f"sample at {time_s * 1e9:.3f} ns is outside the waveform "
                            f"({rows[0][0] * 1e9:.3f} to {rows[-1][0] * 1e9:.3f} ns)")
    low, high = 0, len(rows) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if rows[middle][0] <= time_s:
            low = middle
        else:
            high = middle
    before, after = rows[low], rows[high]
    weight = (time_s - before[0]) / (after[0] - before[0])
    return tuple(a + weight * (b - a) for a, b in zip(before[1:], after[1:]))


def bit(voltage: float, vdd: float):
    if voltage >= HIGH * vdd:
        return 1
    if voltage <= LOW * vdd:
        return 0
    return None


def compare(cycles: list, rows: list, vdd: float, phase_ns: float = SAMPLE_NS) -> dict:
    """Mismatches between the sampled outputs and the model, and the cycles compared in each leg."""
    wanted = expected(cycles)
    mismatches, lines, counted = 0, [], {}
    for index, (entry, outputs) in enumerate(zip(cycles, wanted)):
        if outputs is None:
            continue
        time_s = (index * PERIOD_NS + RISE_NS + phase_ns) * 1e-9
        values = sample(rows, time_s)
        q, q_n = outputs
        model = dict(zip(OUTPUTS, tuple(q) + tuple(q_n)))
        names = OUTPUTS if entry["compare"] == "all" else (f"q[{BITS - 1}]", f"q_n[{BITS - 1}]")
        for name in names:
            read = bit(values[OUTPUTS.index(name)], vdd)
            if read != model[name]:
                mismatches += 1
                shown = "undecided" if read is None else read
                lines.append(f"cycle {index} ({entry['leg']}): {name} reads {shown} "
                             f"({values[OUTPUTS.index(name)]:.3f} V), the model gives {model[name]}")
        counted[entry["leg"]] = counted.get(entry["leg"], 0) + 1
    return {"mismatches": mismatches, "cycles_compared": counted.get("compare", 0),
            "scan_cycles_compared": counted.get("scan", 0), "lines": lines}


# VPWR charge

def cycle_charges(rows: list, count: int, period_ns: float = PERIOD_NS, start_ns: float = CHARGE_NS) -> list:
    """Charge (fC) that vvpwr delivers in each of the first count cycles, from (time, current) rows.
    Cycle i's window runs from start_ns into it to start_ns into the next.

    The windows start just before the rising clock edge, because that is where the block is at rest
    at both corners. At ss the flush takes about 1.7 ns to reach z, past the next input change, and
    windows that started at the input changes put part of each pair's charge into the next pair."""
    if len(rows) < 2:
        raise PipelineError("fewer than two current samples")
    times = [row[0] for row in rows]
    currents = [row[1] for row in rows]
    start_s, end_s = start_ns * 1e-9, (count * period_ns + start_ns) * 1e-9
    if times[0] > start_s or times[-1] < end_s * (1 - 1e-9):
        raise PipelineError(f"current samples cover {times[0] * 1e9:.3f} to {times[-1] * 1e9:.3f} ns, "
                            f"not the {count} cycles from {start_ns:.3f} to {end_s * 1e9:.3f} ns")

    # running integral by trapezoids, then linear interpolation at each boundary
    running = [0.0]
    for index in range(1, len(times)):
        step = times[index] - times[index - 1]
        running.append(running[-1] + 0.5 * (currents[index] + currents[index - 1]) * step)

    def integral(time_s):
        index = min(max(bisect.bisect_right(times, time_s) - 1, 0), len(times) - 2)
        weight = (time_s - times[index]) / (times[index + 1] - times[index])
        current = currents[index] + weight * (currents[index + 1] - currents[index])
        return running[index] + 0.5 * (currents[index] + current) * (time_s - times[index])

    # The source's branch current is negative while it delivers charge.
    bounds = [integral(min((index * period_ns + start_ns) * 1e-9, times[-1])) for index in range(count + 1)]
    return [-(later - earlier) * 1e15 for earlier, later in zip(bounds, bounds[1:])]


def write_charges(path: Path, cycles: list, charges: list, source: str):
    header = f"# VPWR charge (fC) of each cycle, written by hirail.pipeline from {source}\n"
    Path(path).write_text(header + "".join(f"{index} {entry['leg']} {charge:.4f}\n"
                                           for index, (entry, charge) in enumerate(zip(cycles, charges))))


def read_charges(path: Path, cycles: list) -> list:
    """Charges (fC) of a file written by write_charges, which must hold the cycles given, in order."""
    path = Path(path)
    if not path.is_file():
        raise PipelineError(f"{path}: charge file missing")
    charges = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or line.startswith("#"):
            continue
        index = len(charges)
        if len(fields) != 3:
            raise PipelineError(f"{path}:{number}: expected a cycle, its leg and a charge")
        try:
            charge = float(fields[2])
        except ValueError:
            raise PipelineError(f"{path}:{number}: unreadable charge {fields[2]!r}") from None
        if fields[0] != str(index) or index >= len(cycles) or fields[1] != cycles[index]["leg"]:
            raise PipelineError(f"{path}:{number}: cycle {fields[0]} ({fields[1]}) where the run has "
                                + (f"cycle {index} ({cycles[index]['leg']})" if index < len(cycles) else
                                   f"{len(cycles)} cycles"))
        if not math.isfinite(charge):
            raise PipelineError(f"{path}:{number}: charge {fields[2]} is not a number")
        charges.append(charge)
    if len(charges) != len(cycles):
        raise PipelineError(f"{path}: {len(charges)} cycles, the run has {len(cycles)}")
    return charges


# the leakage fit

def held(model) -> dict:
    """The rails of every fitted bit as the pairs and the stage hold them now, None where unwritten."""
    x, y, z = model.stages()
    found = {}
    for bit in range(BITS):
        found[f"d{bit}"] = model.state[f"rd{bit}"]
        found[f"k{bit}"] = model.state[f"rk{bit}"]
        found[f"x{bit}"], found[f"y{bit}"], found[f"z{bit}"] = x[bit], y[bit], z[bit]
        found[f"q{bit}"] = model.state[f"ro{bit}"]
    return found


def flushed(entry: dict) -> bool:
    return all(entry[name] == FLUSH for name in ("d", "d_n", "k", "k_n"))


def fit_pairs(cycles: list, charges: list) -> tuple:
    """Bits and charge of each evaluation and the flush after it in the compare leg. The output pairs
    capture the evaluation's z at the flush edge, so q comes from the flush and the rest from the
    evaluation.

    A flush window ends 0.9 ns into the next cycle and so holds the response to that cycle's input
    change, about a tenth of a cycle's charge. The run's last cycle has no input change after it, so
    a pair that ends the run is left out."""
    if len(charges) != len(cycles):
        raise PipelineError(f"{len(charges)} charges for {len(cycles)} cycles")
    model = load_model().Pipe4()
    states = []
    for entry in cycles:
        model.step(entry["d"], entry["d_n"], entry["k"], entry["k_n"], entry["se"], entry["si"], entry["si_n"])
        states.append(held(model))

    compared = [index for index, entry in enumerate(cycles) if entry["leg"] == "compare"]
    if not compared or len(compared) % 2:
        raise PipelineError(f"the compare leg has {len(compared)} cycles, not evaluation and flush pairs")
    rows, totals = [], []
    for evaluation, flush in zip(compared[::2], compared[1::2]):
        if flush != evaluation + 1 or flushed(cycles[evaluation]) or not flushed(cycles[flush]):
            raise PipelineError(f"cycles {evaluation} and {flush} are not an evaluation and its flush")
        if flush == len(cycles) - 1:
            continue
        bits = {}
        for name in COLUMNS:
            index = flush if name.startswith("q") else evaluation
            rails = states[index][name]
            if rails is None or rails[0] == rails[1]:
                raise PipelineError(f"cycle {index}: {name} holds no data")
            bits[name] = rails[0]
        rows.append(bits)
        totals.append(charges[evaluation] + charges[flush])
    return rows, totals


def fit(rows: list, charges: list, columns: tuple = COLUMNS) -> dict:
    """Least-squares fit of the charges (fC) to a constant and the bits, in fC per bit.

    Columns are taken in order. One that is constant over the rows is left out, since the constant
    takes it. One equal to an earlier column in every row is merged into it, and the merged column is
    named after both (y0/z0) and carries their sum. Any other column that is a linear combination of
    the constant and the columns before it is left out, and its share goes to those columns."""
    if len(rows) != len(charges):
        raise PipelineError(f"{len(charges)} charges for {len(rows)} rows of bits")
    count = len(rows)
    ones = np.ones(count)
    kept, dropped = [], []
    for name in columns:
        vector = np.array([float(row[name]) for row in rows])
        if not np.all(np.isin(vector, (0.0, 1.0))):
            raise PipelineError(f"{name} is not a 0/1 bit in every row")
        if count and np.all(vector == vector[0]):
            dropped.append((name, "constant"))
            continue
        same = next((group for group in kept if np.array_equal(group[1], vector)), None)
        if same is not None:
            same[0].append(name)
            continue
        design = np.column_stack([ones] + [group[1] for group in kept] + [vector])
        if np.linalg.matrix_rank(design) < design.shape[1]:
            dropped.append((name, "dependent"))
            continue
        kept.append(([name], vector))
    merged = ["/".join(names) for names, _ in kept if len(names) > 1]

    unknowns = len(kept) + 1
    if count <= unknowns:
        raise PipelineError(f"{count} charges for {unknowns} unknowns; the fit needs more charges than unknowns")
    target = np.array(charges, dtype=float)
    spread = float(np.sum((target - target.mean()) ** 2))
    if spread == 0.0:
        raise PipelineError("every charge is the same, so there is nothing to fit")
    design = np.column_stack([ones] + [vector for _, vector in kept])
    solution = np.linalg.lstsq(design, target, rcond=None)[0]
    residual = float(np.sum((target - design @ solution) ** 2))

    # standard errors from the residual, and the share corrected for the unknowns fitted
    freedom = count - unknowns
    errors = np.sqrt(np.diag(np.linalg.inv(design.T @ design)) * residual / freedom)
    share = 1.0 - residual / spread
    names = ["/".join(group) for group, _ in kept]
    coefficients = [(name, float(value)) for name, value in zip(names, solution[1:])]
    largest = max(coefficients, key=lambda item: abs(item[1])) if coefficients else None
    return {"pairs": count, "constant": float(solution[0]), "coefficients": coefficients,
            "errors": dict(zip(names, (float(error) for error in errors[1:]))),
            "largest": largest, "merged": merged, "dropped": dropped,
            "mean": float(target.mean()), "sd": math.sqrt(spread / count), "share": share,
            "share_adjusted": 1.0 - (1.0 - share) * (count - 1) / freedom}


def report_charge(cycles: list, charges: list) -> list:
    """The bench's lines for the VPWR charge and the leakage fit."""
    rows, totals = fit_pairs(cycles, charges)
    result = fit(rows, totals)
    if result["largest"] is None:
        raise PipelineError("no bit is left to fit")
    lines = [f"fit: {group} are equal in every pair and share one coefficient" for group in result["merged"]]
    lines += [f"fit: {name} is {reason} and is left out" for name, reason in result["dropped"]]
    lines += [f"charge_mean_fc = {result['mean'] / 2:.2f}",
              f"charge_sd_fc = {result['sd']:.3f}",
              f"fit_pairs = {result['pairs']}",
              f"fit_bits = {len(result['coefficients'])}",
              f"fit_share = {result['share']:.5f}",
              f"fit_share_adjusted = {result['share_adjusted']:.5f}"]
    lines += [f"leak_fc_per_bit_{name.replace('/', '_')} = {value:.3f}" for name, value in result["coefficients"]]
    name, value = result["largest"]
    lines += [f"leak_max_fc_per_bit = {abs(value):.3f}", f"leak_max_bit = {name}",
              f"leak_max_error_fc_per_bit = {result['errors'][name]:.3f}"]
    return lines


# the bench

def environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise PipelineError(f"{name} is not set; the bench runs under signoff")
    return value


def run(netlist_path: Path, spef_path: Path, minutes: float) -> int:
    work = Path(environment("SIGNOFF_DIR"))
    header, cells = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))

    netlist = polarity.read_netlist(netlist_path)
    table = polarity.read_table(polarity.TABLE)
    caps = spef.read_spef(spef_path)
    subckts = ports_of(Path(cells).read_text())
    cycles = schedule()
    (work / "pipeline.sp").write_text(deck(netlist, table, caps, subckts, cycles, header, cells))

    done = subprocess.run(["ngspice", "-b", "pipeline.sp"], cwd=work, capture_output=True, text=True,
                          timeout=minutes * 60)
    (work / "pipeline.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^Error|simulation interrupted|Timestep too small", done.stdout,
                                         re.MULTILINE | re.IGNORECASE):
        raise PipelineError(f"ngspice failed (exit {done.returncode}); see {work / 'pipeline.log'}")

    result = compare(cycles, read_waveform(work / WAVEFORM), vdd)
    for line in result["lines"]:
        print(line)
    print(f"mismatches = {result['mismatches']}")
    print(f"cycles_compared = {result['cycles_compared']}")
    print(f"scan_cycles_compared = {result['scan_cycles_compared']}")

    charges = cycle_charges(read_waveform(work / CURRENT, columns=1), len(cycles))
    write_charges(work / CHARGES, cycles, charges, f"its run at {vdd:g} V on {Path(spef_path).name}")
    for line in report_charge(cycles, charges):
        print(line)
    return 0


def refit(path: Path) -> int:
    cycles = schedule()
    for line in report_charge(cycles, read_charges(path, cycles)):
        print(line)
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m hirail.pipeline")
    parser.add_argument("--netlist", type=Path, default=RESULTS / "6_final.v")
    parser.add_argument("--spef", type=Path, default=RESULTS / "6_final.spef")
    parser.add_argument("--minutes", type=float, default=20)
    parser.add_argument("--charges", type=Path, help="fit a charge file of an earlier run, without simulating")
    arguments = parser.parse_args(argv)
    try:
        if arguments.charges:
            return refit(arguments.charges)
        return run(arguments.netlist, arguments.spef, arguments.minutes)
    except (PipelineError, polarity.PolarityError, spef.SpefError, OSError, ValueError,
            subprocess.TimeoutExpired) as error:
        print(f"pipeline: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
