"""Net capacitance from an OpenRCX SPEF, and the capacitance mismatch of every DR rail pair in a block."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from hirail.polarity import KIT, TABLE, PolarityError, complements, read_netlist, read_table

UNITS = {"PF": 1000.0, "FF": 1.0}     # fF per unit
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NODE = rf"(?!{NUMBER}\s)\S+"     # a node is never a bare number
CAP = re.compile(rf"^\d+\s+{NODE}(?:\s+{NODE})?\s+({NUMBER})$")
RES = re.compile(rf"^\d+\s+\S+\s+\S+\s+{NUMBER}$")
CONN = re.compile(r"^\*[PI]\s+\S+\s+[IOB](?:\s+.*)?$")
INTERNAL = re.compile(r"^\*N\s+\S+(?:\s+.*)?$")
MAPPED = re.compile(r"^\*(\d+)\s+(\S+)$")
PORT = re.compile(r"^\S+\s+[IOB](?:\s+.*)?$")
COMMENT = re.compile(r"(?<!\\)//.*$")
ESCAPE = re.compile(r"\\(.)")

# OpenRCX prints six significant digits, so a total and the sum of its rounded entries can each be off by
# half a unit in the sixth digit. We allow 1e-5 of the total, with a floor of 1e-9 pF for tiny nets.
RELATIVE = 1e-5
ABSOLUTE = 1e-6     # fF


class SpefError(Exception):
    pass


@dataclass(frozen=True)
class RailPair:
    name: str
    nets: tuple
    capacitances: tuple     # fF
    mismatch: float         # percent of the mean


def unescape(name: str) -> str:
    return ESCAPE.sub(r"\1", name)


def number(text: str) -> float:
    if not re.fullmatch(NUMBER, text):
        raise ValueError(text)
    return float(text)


# reading the SPEF

def read_spef(path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise SpefError(f"{path}: no such SPEF file")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SpefError(f"{path}: cannot read the SPEF file ({error})")
    if not any(line.strip() for line in lines):
        raise SpefError(f"{path}: empty SPEF file")

    def fail(line: int, message: str):
        raise SpefError(f"{path}:{line}: {message}")

    names, scale, section = {}, None, None
    caps, listed = {}, {}
    net = None     # (name, stated total, line) of the open D_NET
    part, total = None, 0.0

    for line, raw in enumerate(lines, 1):
        text = COMMENT.sub("", raw).strip()
        if not text:
            continue
        words = text.split()
        keyword = words[0] if words[0].startswith("*") else None

        # inside a D_NET
        if net is not None:
            name, stated, start = net
            if keyword == "*END" and len(words) == 1:
                tolerance = max(RELATIVE * abs(stated), ABSOLUTE / scale)
                if abs(stated - total) > tolerance:
                    fail(start, f"D_NET {name} states {stated:g} but its *CAP lines sum to {total:g}")
                caps[name] = stated * scale
                net = None
            elif keyword == "*D_NET":
                fail(start, f"D_NET {name} does not end before the next *D_NET on line {line}")
            elif keyword in ("*CONN", "*CAP", "*RES", "*INDUC") and len(words) == 1:
                part = keyword
            elif part == "*CONN" and (CONN.match(text) or INTERNAL.match(text)):
                pass
            elif part == "*CAP" and (entry := CAP.match(text)):
                total += float(entry.group(1))
            elif part in ("*RES", "*INDUC") and RES.match(text):
                pass
            else:
                fail(line, f"unparsed line in D_NET {name}: {text!r}")
            continue

        # nets
        if keyword == "*D_NET":
            if scale is None:
                fail(line, "no *C_UNIT before the first *D_NET")
            if len(words) != 3:
                fail(line, f"unparsed line: {text!r}")
            token = words[1]
            if re.fullmatch(r"\*\d+", token):
                if token not in names:
                    fail(line, f"*D_NET {token} is not in the *NAME_MAP")
                name = names[token]
            else:
                name = unescape(token)
            if name in listed:
                fail(line, f"net {name} already listed on line {listed[name]}")
            try:
                stated = number(words[2])
            except ValueError:
                fail(line, f"unparsed total capacitance {words[2]!r} of D_NET {name}")
            listed[name] = line
            net, part, total = (name, stated, line), None, 0.0
            continue
        if keyword in ("*R_NET", "*D_PNET", "*R_PNET"):
            fail(line, f"{keyword} found, only detailed nets (*D_NET) are read")
        if listed:
            fail(line, f"unparsed line between nets: {text!r}")

        # header
        if keyword == "*C_UNIT":
            if len(words) != 3:
                fail(line, f"unparsed line: {text!r}")
            try:
                multiplier = number(words[1])
            except ValueError:
                fail(line, f"unparsed *C_UNIT multiplier {words[1]!r}")
            if words[2].upper() not in UNITS:
                fail(line, f"unknown capacitance unit {words[2]!r}, PF or FF expected")
            if multiplier <= 0:
                fail(line, f"*C_UNIT multiplier {words[1]} is not positive")
            scale = multiplier * UNITS[words[2].upper()]
            section = None
        elif section == "*NAME_MAP" and (entry := MAPPED.match(text)):
            index, name = entry.groups()
            if f"*{index}" in names:
                fail(line, f"*{index} mapped twice")
            names[f"*{index}"] = unescape(name)
        elif MAPPED.match(text):
            fail(line, f"name map entry outside *NAME_MAP: {text!r}")
        elif section == "*PORTS" and keyword is None and PORT.match(text):
            pass
        elif keyword is not None:
            section = keyword if len(words) == 1 else None
        else:
            fail(line, f"unparsed line: {text!r}")

    if net is not None:
        fail(net[2], f"D_NET {net[0]} does not end before the end of the file")
    if scale is None:
        fail(len(lines), "no *C_UNIT")
    if not caps:
        fail(len(lines), "no *D_NET")
    return caps


# rail pairs

def mismatch(first: float, second: float) -> float:
    mean = (first + second) / 2
    return 0.0 if mean == 0 else 100 * abs(first - second) / mean


def rail_pairs(netlist, table: dict, caps: dict) -> list:
    found = []

    def add(name, nets):
        for net in nets:
            if net not in caps:
                raise SpefError(f"net {net} of {name} is not in the SPEF")
        values = tuple(caps[net] for net in nets)
        found.append(RailPair(name, tuple(nets), values, mismatch(*values)))

    # outputs of our cells
    for instance in netlist.instances:
        if instance.cell.startswith(KIT):
            continue
        if instance.cell not in table:
            raise SpefError(f"{netlist.path}:{instance.line}: unknown cell {instance.cell} ({instance.name}), "
                            f"neither in the polarity table nor a {KIT} cell")
        entry = table[instance.cell]
        for pins in entry["pairs"]:
            if entry["pins"][pins[0]]["direction"] != "output":
                continue
            nets = [instance.connections.get(pin) for pin in pins]
            for pin, net in zip(pins, nets):
                if net is None:
                    raise SpefError(f"{netlist.path}:{instance.line}: {instance.name} {pin} is not connected")
            add(f"{instance.name} {pins[0]}/{pins[1]}", nets)

    # input port pairs
    inputs = [bit for bit, direction in netlist.ports.items() if direction == "input"]
    for bit in inputs:
        for other in complements(bit):
            if other in inputs:
                add(f"port {bit}/{other}", (bit, other))

    if not found:
        raise SpefError(f"{netlist.path}: no rail pairs in {netlist.module}")
    return sorted(found, key=lambda pair: (-pair.mismatch, pair.name))


def report(pairs: list) -> list:
    names = max(len(pair.name) for pair in pairs)
    nets = max(len(net) for pair in pairs for net in pair.nets)
    lines = [f"{pair.name:<{names}}  {pair.nets[0]:<{nets}}  {pair.nets[1]:<{nets}}  "
             f"{pair.capacitances[0]:7.2f} fF  {pair.capacitances[1]:7.2f} fF  {pair.mismatch:6.1f}%"
             for pair in pairs]
    worst = pairs[0]
    lines.append(f"{len(pairs)} rail pairs, worst {worst.name} at {worst.mismatch:.1f}%")
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m hirail.spef", description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("spef", type=Path)
    parser.add_argument("--table", type=Path, default=TABLE)
    arguments = parser.parse_args(argv)
    try:
        table = read_table(arguments.table)
        netlist = read_netlist(arguments.netlist)
        pairs = rail_pairs(netlist, table, read_spef(arguments.spef))
    except (SpefError, PolarityError) as error:
        print(f"spef: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(pairs)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
