"""Wiring capacitance of every rail pair in the extracted cells."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from hirail.library import ALL_CELLS, ROOT
from hirail.polarity import TABLE, PolarityError, read_table
from hirail.spef import mismatch

FOLDER = ROOT / "build" / "extracted"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"({NUMBER})(meg|[tgkmunpfa])?f?", re.IGNORECASE)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
COMMENT = re.compile(r"\s[$;].*$")

# inner rails, as the layouts name them: (pattern, the two sides)
INNER = {
    "drxor2p_1": (re.compile(r"(?P<name>[np]b)(?P<side>n?)"), ("", "n")),
    "drxor2n_1": (re.compile(r"(?P<name>[np]b)(?P<side>n?)"), ("", "n")),
    "drsdfp_1": (re.compile(r"(?P<name>.+)(?P<side>_[ab])"), ("_a", "_b")),
}


class WiringError(Exception):
    pass


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    caps: dict      # net -> fF


@dataclass(frozen=True)
class Pair:
    cell: str
    nets: tuple
    capacitances: tuple     # fF
    mismatch: float         # percent of the mean

    @property
    def name(self) -> str:
        return "/".join(self.nets)


def farads(text: str) -> float:
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(text)
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


# reading the netlist

def statements(path: Path, lines: list) -> list:
    """(line, words) of every statement, with its + lines joined on."""
    found = []
    for line, raw in enumerate(lines, 1):
        text = COMMENT.sub("", raw).strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not found:
                raise WiringError(f"{path}:{line}: continuation line with nothing to continue")
            found[-1][1].extend(text[1:].split())
            continue
        found.append((line, text.split()))
    return found


def read_subckt(path) -> Subckt:
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such netlist")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WiringError(f"{path}: cannot read the netlist ({error})")
    if not any(line.strip() for line in lines):
        raise WiringError(f"{path}: empty netlist")

    def fail(line: int, message: str):
        raise WiringError(f"{path}:{line}: {message}")

    name, ports, terms = None, (), {}
    start, ended = None, False
    for line, words in statements(path, lines):
        keyword = words[0].lower()

        # cards
        if keyword == ".subckt":
            if name is not None:
                fail(line, f"second .subckt, {name} is already on line {start}")
            if len(words) < 2:
                fail(line, ".subckt without a name")
            name, start = words[1], line
            ports = tuple(word for word in words[2:] if "=" not in word)
            terms.update({port: [] for port in ports})
            continue
        if keyword == ".ends":
            if name is None or ended:
                fail(line, ".ends outside a .subckt")
            if len(words) > 1 and words[1] != name:
                fail(line, f".ends {words[1]} closes .subckt {name}")
            ended = True
            continue
        if keyword == ".end":
            continue
        if name is None or ended:
            fail(line, f"{words[0]} outside the .subckt")

        # transistors
        if keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word][:-1]
            if not nodes:
                fail(line, f"unparsed instance {words[0]}")
            for node in nodes:
                terms.setdefault(node, [])
            continue

        # wiring
        if not keyword.startswith("c"):
            fail(line, f"{words[0]} is neither a transistor (X) nor a capacitor (C)")
        if len(words) != 4:
            fail(line, f"unparsed capacitor: {' '.join(words)!r}")
        first, second = words[1], words[2]
        try:
            value = farads(words[3]) * 1e15
        except ValueError:
            fail(line, f"unparsed value {words[3]!r} of {words[0]}")
        if not math.isfinite(value) or value < 0:
            fail(line, f"{words[0]} is {words[3]}, a finite value of at least 0 expected")
        if first == second:
            fail(line, f"{words[0]} has both ends on {first}")
        for net in (first, second):
            terms.setdefault(net, []).append(value)

    if name is None:
        raise WiringError(f"{path}: no .subckt")
    if not ended:
        fail(start, f".subckt {name} does not end")
    # fsum gives the same total whatever the order of the lines
    return Subckt(name, ports, {net: math.fsum(values) for net, values in terms.items()})


def read_netlist(path) -> dict:
    """Net -> wiring capacitance in fF. Ports and transistor nets without a capacitor read 0."""
    return read_subckt(path).caps


# rail pairs

def pairs(cell: str, nets, table: dict) -> list:
    if cell not in ALL_CELLS:
        raise WiringError(f"{cell} is not a cell of the library")
    if cell not in table:
        raise WiringError(f"{cell} is not in the polarity table")
    found = []

    # pins
    for pins in table[cell]["pairs"]:
        for pin in pins:
            if pin not in nets:
                raise WiringError(f"{cell}: pin {pin} is not in the netlist")
        found.append(tuple(pins))

    # inner nets
    if cell in INNER:
        pattern, sides = INNER[cell]
        ports = set(ALL_CELLS[cell].ports)
        names = {}
        for net in nets:
            match = pattern.fullmatch(net)
            if match and net not in ports:
                names.setdefault(match.group("name"), net)
        for name, net in sorted(names.items()):
            rails = tuple(name + side for side in sides)
            for rail in rails:
                if rail not in nets:
                    raise WiringError(f"{cell}: inner net {net} has no partner {rail}")
            found.append(rails)

    if not found:
        raise WiringError(f"{cell}: no rail pairs")
    return found


def report(folder, cells) -> list:
    if not cells:
        raise WiringError("no cells to report")
    try:
        table = read_table(TABLE)
    except PolarityError as error:
        raise WiringError(str(error))
    found = []
    for cell in cells:
        if cell not in ALL_CELLS:
            raise WiringError(f"{cell} is not a cell of the library")
        path = Path(folder) / f"{cell}.spice"
        subckt = read_subckt(path)
        if subckt.name != cell:
            raise WiringError(f"{path}: .subckt {subckt.name}, {cell} expected")
        for nets in pairs(cell, subckt.caps, table):
            values = tuple(subckt.caps[net] for net in nets)
            found.append(Pair(cell, nets, values, mismatch(*values)))
    return sorted(found, key=lambda pair: (-pair.mismatch, pair.cell, pair.name))


def printed(found: list, cells) -> list:
    cell_width = max(len(pair.cell) for pair in found)
    net_width = max(len(net) for pair in found for net in pair.nets)
    text = [f"{pair.cell:<{cell_width}}  {pair.nets[0]:<{net_width}}  {pair.nets[1]:<{net_width}}  "
            f"{pair.capacitances[0]:8.3f} fF  {pair.capacitances[1]:8.3f} fF  {pair.mismatch:6.1f}%"
            for pair in found]
    for cell in dict.fromkeys(cells):
        own = [pair for pair in found if pair.cell == cell]
        text.append(f"{cell}: {len(own)} rail pairs, worst {own[0].name} at {own[0].mismatch:.1f}%")
    return text


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m hirail.wiring", description=__doc__)
    parser.add_argument("cells", nargs="*", metavar="CELL", help="default: every cell of the library")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    arguments = parser.parse_args(argv)
    cells = list(dict.fromkeys(arguments.cells or ALL_CELLS))
    try:
        found = report(arguments.folder, cells)
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print("\n".join(printed(found, cells)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
