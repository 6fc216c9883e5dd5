"""Flush polarity, rail pairs and kit cells on the DR nets of a structural netlist."""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "cells" / "polarity.toml"
KIT = "sky130_fd_sc_hd__"
KINDS = ("P", "N", "pair")
POLARITIES = ("P", "N", "none")
DIRECTIONS = ("input", "output", "supply")
RAIL = ("P", "N")

# tokens
TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d+)
  | (?P<symbol>.)
""", re.VERBOSE | re.DOTALL)
UNSUPPORTED = {"assign", "reg", "logic", "tri", "wand", "wor", "supply0", "supply1", "parameter", "localparam",
               "defparam", "always", "initial", "generate", "function", "task", "specify", "primitive", "integer"}
BIT = re.compile(r"^(.*)\[(\d+)\]$")


class PolarityError(Exception):
    pass


@dataclass(frozen=True)
class Token:
    kind: str
    text: str
    line: int


@dataclass
class Instance:
    name: str
    cell: str
    line: int
    connections: dict = field(default_factory=dict)   # pin -> net bit, or None for .PIN()


@dataclass
class Netlist:
    path: Path
    module: str
    ports: dict        # bit -> input, output or inout
    nets: list         # every declared bit, in order
    instances: list


# reading the netlist

def tokens(path: Path, text: str) -> list:
    found, line, position = [], 1, 0
    while position < len(text):
        match = TOKEN.match(text, position)
        kind, value = match.lastgroup, match.group()
        if kind == "symbol" and text.startswith("/*", position):
            raise PolarityError(f"{path}:{line}: comment does not end")
        if kind == "escaped":
            found.append(Token("name", value[1:], line))
        elif kind not in ("space", "comment"):
            found.append(Token(kind, value, line))
        line += value.count("\n")
        position = match.end()
    return found


class Reader:
    def __init__(self, path: Path, text: str):
        self.path = path
        self.tokens = tokens(path, text)
        self.position = 0
        self.declared = {}     # name -> (bits, direction or None, line)
        self.bits = {}         # bit -> name it was declared under

    def fail(self, message: str, token: Token = None):
        token = token or self.peek()
        line = token.line if token else (self.tokens[-1].line if self.tokens else 1)
        raise PolarityError(f"{self.path}:{line}: {message}")

    def peek(self) -> Token:
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, text: str = None, kind: str = None) -> Token:
        token = self.peek()
        if token is None:
            self.fail(f"netlist ends early, {text or kind} expected")
        if (text is not None and token.text != text) or (kind is not None and token.kind != kind):
            self.fail(f"{text or kind} expected, found {token.text!r}", token)
        self.position += 1
        return token

    def at(self, text: str) -> bool:
        token = self.peek()
        return token is not None and token.kind == "symbol" and token.text == text

    def read(self) -> Netlist:
        if not self.tokens:
            raise PolarityError(f"{self.path}: empty netlist")
        first = self.peek()
        if first.text != "module":
            self.fail(f"module expected, found {first.text!r}", first)
        self.take("module")
        module = self.take(kind="name").text
        header = []
        if self.at("("):
            self.take("(")
            while not self.at(")"):
                token = self.take(kind="name")
                if token.text in ("input", "output", "inout"):
                    self.fail("port declarations in the module header are outside the structural subset", token)
                header.append(token)
                if not self.at(")"):
                    self.take(",")
            self.take(")")
        self.take(";")

        instances, names = [], {}
        while True:
            token = self.peek()
            if token is None:
                self.fail("endmodule missing")
            if token.kind != "name":
                self.fail(f"statement expected, found {token.text!r}", token)
            if token.text == "endmodule":
                self.position += 1
                break
            if token.text == "module":
                self.fail("module inside a module", token)
            if token.text in UNSUPPORTED:
                self.fail(f"{token.text} is outside the structural subset", token)
            if token.text in ("input", "output", "inout", "wire"):
                self.declaration()
                continue
            instance = self.instance()
            if instance.name in names:
                self.fail(f"instance {instance.name} already on line {names[instance.name]}", token)
            names[instance.name] = instance.line
            instances.append(instance)

        extra = self.peek()
        if extra is not None:
            if extra.text == "module":
                self.fail("second module, only one is read", extra)
            self.fail(f"{extra.text!r} after endmodule", extra)

        ports = {}
        for token in header:
            if token.text not in self.declared or self.declared[token.text][1] is None:
                self.fail(f"port {token.text} has no input, output or inout declaration", token)
            bits, direction, _ = self.declared[token.text]
            ports.update({bit: direction for bit in bits})
        listed = {token.text for token in header}
        for name, (_, direction, line) in self.declared.items():
            if direction is not None and name not in listed:
                raise PolarityError(f"{self.path}:{line}: {direction} {name} is not in the module header")
        return Netlist(self.path, module, ports, list(self.bits), instances)

    def declaration(self):
        keyword = self.take(kind="name")
        span = self.range() if self.at("[") else None
        while True:
            token = self.take(kind="name")
            bits = [f"{token.text}[{index}]" for index in span] if span else [token.text]
            direction = keyword.text if keyword.text != "wire" else None
            self.declare(token, bits, direction)
            if self.at(";"):
                break
            self.take(",")
        self.take(";")

    def declare(self, token: Token, bits: list, direction: str):
        name = token.text
        if name in self.declared:
            old_bits, old_direction, line = self.declared[name]
            # a port may be declared again as a wire of the same width
            if old_bits == bits and (old_direction is None) != (direction is None):
                self.declared[name] = (bits, old_direction or direction, line)
                return
            self.fail(f"{name} already declared on line {line}", token)
        for bit in bits:
            if bit in self.bits:
                self.fail(f"{bit} already declared as part of {self.bits[bit]}", token)
        self.declared[name] = (bits, direction, token.line)
        self.bits.update({bit: name for bit in bits})

    def range(self) -> list:
        self.take("[")
        first = int(self.take(kind="number").text)
        self.take(":")
        last = int(self.take(kind="number").text)
        self.take("]")
        step = -1 if first >= last else 1
        return list(range(first, last + step, step))

    def instance(self) -> Instance:
        cell = self.take(kind="name")
        name = self.take(kind="name")
        if self.at("#"):
            self.fail("parameter overrides are outside the structural subset")
        if not self.at("("):
            self.fail(f"'(' expected after instance {name.text}")
        self.take("(")
        instance = Instance(name.text, cell.text, cell.line)
        while not self.at(")"):
            if self.peek() is None:
                self.fail(f"netlist ends inside instance {name.text}")
            if not self.at("."):
                self.fail(f"unnamed connection on instance {name.text}, only .PIN(net) is read")
            self.take(".")
            pin = self.take(kind="name")
            if pin.text in instance.connections:
                self.fail(f"pin {pin.text} of {name.text} connected twice", pin)
            self.take("(")
            instance.connections[pin.text] = None if self.at(")") else self.net(name.text, pin.text)
            self.take(")")
            if not self.at(")"):
                self.take(",")
        self.take(")")
        self.take(";")
        return instance

    def net(self, instance: str, pin: str) -> str:
        token = self.peek()
        if token is not None and token.text == "{":
            self.fail(f"concatenation on {instance} {pin} is outside the structural subset")
        if token is not None and token.kind == "constant":
            self.fail(f"constant {token.text} on {instance} {pin} is outside the structural subset")
        token = self.take(kind="name")
        name = token.text
        if self.at("["):
            self.take("[")
            index = self.take(kind="number").text
            if self.at(":"):
                self.fail(f"part select of {name} on {instance} {pin}")
            self.take("]")
            bit = f"{name}[{int(index)}]"
            if name not in self.declared or self.declared[name][0] == [name]:
                self.fail(f"{name} is not a declared bus", token)
            if bit not in self.bits:
                self.fail(f"{bit} is outside the range of {name}", token)
            return bit
        if name in self.declared and self.declared[name][0] != [name]:
            self.fail(f"whole bus {name} on {instance} {pin}, one bit expected", token)
        if name not in self.bits:
            match = BIT.match(name)
            if match and match.group(1) in self.declared:
                self.fail(f"{name} is outside the range of {match.group(1)}", token)
            self.fail(f"undeclared net {name} on {instance} {pin}", token)
        return name


def read_netlist(path: Path) -> Netlist:
    path = Path(path)
    if not path.is_file():
        raise PolarityError(f"{path}: no such netlist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PolarityError(f"{path}: cannot read the netlist ({error})")
    return Reader(path, text).read()


# the table

def read_table(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise PolarityError(f"{path}: no such polarity table")
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise PolarityError(f"{path}: cannot read the polarity table ({error})")
    if not table:
        raise PolarityError(f"{path}: empty polarity table")
    for cell, entry in table.items():
        where = f"{path}: {cell}"
        if not isinstance(entry, dict) or set(entry) != {"kind", "pairs", "pins"}:
            raise PolarityError(f"{where} must hold exactly kind, pairs and pins")
        if entry["kind"] not in KINDS:
            raise PolarityError(f"{where}: kind {entry['kind']!r} is not one of {', '.join(KINDS)}")
        pins = entry["pins"]
        if not isinstance(pins, dict) or not pins:
            raise PolarityError(f"{where}: no pins")
        for pin, label in pins.items():
            if not isinstance(label, dict) or set(label) != {"direction", "polarity"} \
                    or label["direction"] not in DIRECTIONS or label["polarity"] not in POLARITIES:
                raise PolarityError(f"{where}: pin {pin} needs a direction ({', '.join(DIRECTIONS)}) "
                                    f"and a polarity ({', '.join(POLARITIES)})")
        seen = set()
        for pair in entry["pairs"]:
            if not isinstance(pair, list) or len(pair) != 2 or any(pin not in pins for pin in pair) \
                    or pins[pair[0]]["direction"] != pins[pair[1]]["direction"] \
                    or pins[pair[0]]["polarity"] not in RAIL or pins[pair[0]]["polarity"] != pins[pair[1]]["polarity"]:
                raise PolarityError(f"{where}: pair {pair!r} must be two rails of one direction and polarity")
            if seen & set(pair):
                raise PolarityError(f"{where}: pin of {pair!r} in two pairs")
            seen |= set(pair)
    return table


# checks

@dataclass(frozen=True)
class Terminal:
    instance: str
    cell: str
    pin: str
    direction: str
    polarity: str
    kind: str

    def __str__(self):
        return f"{self.instance} ({self.cell}) {self.pin}"


def complements(bit: str) -> tuple:
    """The names the other rail of a port bit can have: NAME_n or NAME_N of the same bit."""
    match = BIT.match(bit)
    base, index = (match.group(1), f"[{match.group(2)}]") if match else (bit, "")
    return f"{base}_n{index}", f"{base}_N{index}"


def partners(first: str, second: str) -> bool:
    return second in complements(first) or first in complements(second)


def check(netlist: Netlist, table: dict) -> tuple:
    terminals = {bit: [] for bit in netlist.nets}
    kit_pins = {bit: [] for bit in netlist.nets}
    ours, kit = [], []

    # cells and pins
    for instance in netlist.instances:
        where = f"{netlist.path}:{instance.line}"
        if instance.cell.startswith(KIT):
            kit.append(instance)
            for pin, bit in instance.connections.items():
                if bit is not None:
                    kit_pins[bit].append(f"{instance.name} ({instance.cell}) {pin}")
            continue
        if instance.cell not in table:
            raise PolarityError(f"{where}: unknown cell {instance.cell} ({instance.name}), "
                                f"neither in the polarity table nor a {KIT} cell")
        entry = table[instance.cell]
        for pin, bit in instance.connections.items():
            if pin not in entry["pins"]:
                raise PolarityError(f"{where}: pin {pin} of {instance.cell} ({instance.name}) is not in the polarity table")
            if bit is not None:
                label = entry["pins"][pin]
                terminals[bit].append(Terminal(instance.name, instance.cell, pin, label["direction"],
                                               label["polarity"], entry["kind"]))
        ours.append(instance)

    rails = [bit for bit in netlist.nets if any(terminal.polarity in RAIL for terminal in terminals[bit])]
    if not rails:
        raise PolarityError(f"{netlist.path}: no DR nets in {netlist.module}, nothing to check")
    problems = []

    # unconnected rails
    for instance in ours:
        for pin, label in table[instance.cell]["pins"].items():
            if label["polarity"] in RAIL and instance.connections.get(pin) is None:
                problems.append(f"unconnected: {instance.name} ({instance.cell}) {pin}")

    # drivers, loads and edges
    drivers, edges = {}, 0
    for bit in rails:
        here = terminals[bit]
        sources = [terminal for terminal in here if terminal.direction == "output"]
        loads = [terminal for terminal in here if terminal.direction == "input" and terminal.polarity in RAIL]
        port = netlist.ports.get(bit)
        ports = [f"port {bit}"] if port in ("input", "inout") else []
        drivers[bit] = sources + ports

        for terminal in here:
            if terminal.polarity not in RAIL:
                problems.append(f"pin without polarity on a rail: {terminal} on net {bit}")
        for name in kit_pins[bit]:
            problems.append(f"kit cell on a rail: {name} on net {bit}")

        if not drivers[bit] and not kit_pins[bit]:
            problems.append(f"no driver on net {bit}")
        elif len(drivers[bit]) > 1:
            problems.append(f"{len(drivers[bit])} drivers on net {bit}: {', '.join(map(str, drivers[bit]))}")

        for source in sources:
            for load in loads:
                edges += 1
                if source.polarity != load.polarity:
                    problems.append(f"{source.kind} to {load.kind}: {source} -> {load} on net {bit}")
        if not sources and len({load.polarity for load in loads}) > 1:
            problems.append(f"loads of both polarities on net {bit}: {', '.join(map(str, loads))}")

    # rail pairs
    def origin(bit):
        found = drivers.get(bit, [])
        return found[0] if len(found) == 1 else None

    def describe(bit):
        found = origin(bit)
        if found is not None:
            return str(found)
        if kit_pins[bit] and not drivers.get(bit):
            return f"net {bit}, on a kit cell"
        return f"net {bit}, without a single driver"

    def paired(first, second):
        if first == second:
            return False
        a, b = origin(first), origin(second)
        if isinstance(a, Terminal) and isinstance(b, Terminal):
            return a.instance == b.instance and sorted((a.pin, b.pin)) in map(sorted, table[a.cell]["pairs"])
        if isinstance(a, str) and isinstance(b, str):
            return partners(a.removeprefix("port "), b.removeprefix("port "))
        return False

    pairs = 0
    for instance in ours:
        entry = table[instance.cell]
        for first, second in entry["pairs"]:
            if entry["pins"][first]["direction"] != "input":
                continue
            nets = instance.connections.get(first), instance.connections.get(second)
            if None in nets:
                continue
            pairs += 1
            if not paired(*nets):
                problems.append(f"split rail pair: {instance.name} ({instance.cell}) {first}/{second} "
                                f"from {describe(nets[0])} and {describe(nets[1])}")
    outputs = [bit for bit, direction in netlist.ports.items() if direction == "output"]
    for first in outputs:
        for second in complements(first):
            if second in outputs:
                pairs += 1
                if not paired(first, second):
                    problems.append(f"split rail pair: ports {first}/{second} "
                                    f"from {describe(first)} and {describe(second)}")

    summary = (f"{netlist.module}: {len(netlist.instances)} instances ({len(ours)} DRFL, {len(kit)} kit), "
               f"{len(rails)} DR nets, {edges} edges checked, {pairs} rail pairs checked")
    return problems, summary


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m hirail.polarity", description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--table", type=Path, default=TABLE)
    arguments = parser.parse_args(argv)
    try:
        table = read_table(arguments.table)
        problems, summary = check(read_netlist(arguments.netlist), table)
    except PolarityError as error:
        print(f"polarity: {error}", file=sys.stderr)
        print("polarity: FAIL")
        return 1
    print(summary)
    for problem in problems:
        print(problem)
    print("polarity: FAIL" if problems else "polarity: PASS")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
