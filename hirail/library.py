"""The cells that the build draws and characterises."""

from dataclasses import dataclass
from pathlib import Path

from hirail.cells import drbuf, drsdfp, drxor2

ROOT = Path(__file__).resolve().parent.parent

# the kit's 7 by 7 indices (ns, pF), as its tt_025C_1v80 and ss_100C_1v60 Liberty give them
SLEWS = {
    "tt": (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5),
    "ss": (0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5.0),
}
LOADS = {
    "sky130_fd_sc_hd__xor2_1": {
        "tt": (0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143),
        "ss": (0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753),
    },
    "sky130_fd_sc_hd__buf_1": {
        "tt": (0.0005, 0.00126321, 0.00319137, 0.00806272, 0.0203697, 0.0514623, 0.130015),
        "ss": (0.0005, 0.0014309, 0.00409496, 0.011719, 0.0335374, 0.0959773, 0.274668),
    },
    "sky130_fd_sc_hd__sdfxtp_1": {
        "tt": (0.0005, 0.00131168, 0.00344101, 0.00902701, 0.0236811, 0.0621241, 0.162974),
        "ss": (0.0005, 0.00148676, 0.00442093, 0.0131458, 0.0390892, 0.116233, 0.345622),
    },
}

# the kit's 3 by 3 constraint index (ns), the same on the clock and the constrained pin
CONSTRAINT_SLEWS = {"tt": (0.01, 0.5, 1.5), "ss": (0.01, 2.5, 5.0)}


@dataclass(frozen=True)
class CellSpec:
    name: str
    generator: object
    parameters: tuple
    ports: tuple
    inputs: tuple
    outputs: tuple
    functions: dict        # output -> Liberty function
    legal: str             # the input states the cell is used in
    precharge: int         # value of every input rail in the flush
    kit: str               # nearest kit cell: its index, and the datasheet's comparison
    clock: str = ""        # a register's clock pin; it captures at the rising edge
    flops: tuple = ()      # a register's (state, inverted state, next state) of each flip-flop

    @property
    def folder(self) -> Path:
        return ROOT / "cells" / self.name

    def loads(self, corner: str) -> tuple:
        return LOADS[self.kit][corner]


XOR_P = {"Y": "!((A&B)|(A_N&B_N))", "Y_N": "!((A&B_N)|(A_N&B))"}
XOR_N = {"Y": "(!A&!B_N)|(!A_N&!B)", "Y_N": "(!A&!B)|(!A_N&!B_N)"}
BUF = {"Y": "!A_N", "Y_N": "!A"}
XOR_PINS = ("A", "A_N", "B", "B_N")

CELLS = {
    "drxor2p_1": CellSpec("drxor2p_1", drxor2.p_gate, drxor2.PARAMETERS, drxor2.PORTS, XOR_PINS, ("Y", "Y_N"),
                          XOR_P, "!(A&A_N) & !(B&B_N)", 0, "sky130_fd_sc_hd__xor2_1"),
    "drxor2n_1": CellSpec("drxor2n_1", drxor2.n_gate, drxor2.PARAMETERS, drxor2.PORTS, XOR_PINS, ("Y", "Y_N"),
                          XOR_N, "(A|A_N) & (B|B_N)", 1, "sky130_fd_sc_hd__xor2_1"),
    "drbufp_1": CellSpec("drbufp_1", drbuf.GENERATORS["drbufp_1"], drbuf.PARAMETERS, drbuf.PORTS, ("A", "A_N"),
                         ("Y", "Y_N"), BUF, "!(A&A_N)", 0, "sky130_fd_sc_hd__buf_1"),
    "drbufn_1": CellSpec("drbufn_1", drbuf.GENERATORS["drbufn_1"], drbuf.PARAMETERS, drbuf.PORTS, ("A", "A_N"),
                         ("Y", "Y_N"), BUF, "A|A_N", 1, "sky130_fd_sc_hd__buf_1"),
}

# The register pair: Q is the inverted state of b and Q_N that of a. Its D rails come from P gates,
# so they flush to 1. SI and SI_N come from the previous pair's Q and Q_N, which flush to 0, and each
# is inverted into the other rail's flip-flop, so that a scanned flush stays a flush.
SDFP = CellSpec("drsdfp_1", drsdfp.plan, drsdfp.PARAMETERS, drsdfp.PORTS, ("CLK", "D", "D_N", "SE", "SI", "SI_N"),
                ("Q", "Q_N"), {"Q": "IQN_b", "Q_N": "IQN_a"}, "(D | D_N) & !(SI & SI_N)", 1,
                "sky130_fd_sc_hd__sdfxtp_1", clock="CLK",
                flops=(("IQ_a", "IQN_a", "(D&!SE) | (!SI_N&SE)"), ("IQ_b", "IQN_b", "(D_N&!SE) | (!SI&SE)")))
REGISTERS = {"drsdfp_1": SDFP}
ALL_CELLS = {**CELLS, **REGISTERS}
