"""The pipeline bench: a transient of drfl_pipe4's dual-rail half against the model of the stage."""

import argparse
import importlib.util
import math
import os
import random
import re
import subprocess
import sys
from pathlib import Path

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
MAX_STEP_NS = 0.05
GRID_NS = 0.5            # the waveform is written on this grid, which holds every sample time
OUTPUT_LOAD_FF = 5.0     # the SDC's set_load on every output port
WAVEFORM = "pipeline.txt"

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
    lines += [".control", f"tran {GRID_NS:.4f}n {end_ns:.4f}n 0 {MAX_STEP_NS * 1000:.0f}p",
              "set wr_singlescale", "set numdgt=4", f"linearize {probes}", f"wrdata {WAVEFORM} {probes}",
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
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m hirail.pipeline")
    parser.add_argument("--netlist", type=Path, default=RESULTS / "6_final.v")
    parser.add_argument("--spef", type=Path, default=RESULTS / "6_final.spef")
    parser.add_argument("--minutes", type=float, default=20)
    arguments = parser.parse_args(argv)
    try:
        return run(arguments.netlist, arguments.spef, arguments.minutes)
    except (PipelineError, polarity.PolarityError, spef.SpefError, OSError, ValueError,
            subprocess.TimeoutExpired) as error:
        print(f"pipeline: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
