"""Cycle model of drfl_pipe4: the twelve drsdfp_1 pairs, the P, N, P stage between the input and
output pairs, and the scan chain through all twelve, one rising clk edge per step. We keep it as a
reference apart from hirail.library, so the gate and pair functions are written out here in rail
terms. A pair that was never written reads as an error, and rail values that a cell never sees in
use (the other polarity's flush) are refused."""

BITS = range(4)
DATA = tuple(f"rd{bit}" for bit in BITS)
OPERAND = tuple(f"rk{bit}" for bit in BITS)
OUTPUT = tuple(f"ro{bit}" for bit in BITS)
CHAIN = DATA + OPERAND + OUTPUT


class ModelError(ValueError):
    pass


# input checks

def check_bit(name, value):
    if not isinstance(value, int) or value not in (0, 1):
        raise ModelError(f"{name} is {value!r}, not 0 or 1")
    return value


def check_rails(name, rails, refused):
    """Both rails of a DR input, refused when both sit at the other polarity's flush value."""
    rail, rail_n = (check_bit(name, value) for value in rails)
    if rail == rail_n == refused:
        raise ModelError(f"{name} is ({refused}, {refused}), the flush of the other polarity")
    return rail, rail_n


def check_word(name, bits):
    try:
        bits = tuple(bits)
    except TypeError:
        raise ModelError(f"{name} is {bits!r}, not 4 bits") from None
    if len(bits) != 4:
        raise ModelError(f"{name} has {len(bits)} bits, not 4")
    return tuple(check_bit(f"{name}[{bit}]", value) for bit, value in enumerate(bits))


# gates

def xor_p(a, b):
    a, a_n = check_rails("P gate A", a, 1)
    b, b_n = check_rails("P gate B", b, 1)
    return int(not (a & b | a_n & b_n)), int(not (a & b_n | a_n & b))


def xor_n(a, b):
    a, a_n = check_rails("N gate A", a, 0)
    b, b_n = check_rails("N gate B", b, 0)
    return int((not a and not b_n) or (not a_n and not b)), int((not a and not b) or (not a_n and not b_n))


def buf_p(a):
    a, a_n = check_rails("P buffer A", a, 1)
    return 1 - a_n, 1 - a


def buf_n(a):
    a, a_n = check_rails("N buffer A", a, 0)
    return 1 - a_n, 1 - a


# register pair

def capture(se, d, si):
    """(Q, Q_N) of a pair after the edge, or None when the selected source was never written."""
    if se:
        if si is None:
            return None
        si, si_n = check_rails("SI", si, 1)
        state_a, state_b = 1 - si_n, 1 - si
    else:
        if d is None:
            return None
        d, d_n = check_rails("D", d, 0)
        state_a, state_b = d, d_n
    return 1 - state_b, 1 - state_a


class Pipe4:
    def __init__(self):
        self.state = dict.fromkeys(CHAIN)

    def pair(self, name):
        if name not in self.state:
            raise ModelError(f"no pair {name!r} in drfl_pipe4")
        if self.state[name] is None:
            raise ModelError(f"{name} was never written")
        return self.state[name]

    def outputs(self):
        rails = [self.pair(name) for name in OUTPUT]
        return tuple(q for q, _ in rails), tuple(q_n for _, q_n in rails)

    def stage(self):
        """z[i] from the pairs as they are now, None where a never-written pair feeds it."""
        return self.stages()[2]

    def stages(self):
        """x, y and z from the pairs as they are now, None where a never-written pair feeds a bit."""
        x = []
        for bit in BITS:
            data, operand = self.state[DATA[bit]], self.state[OPERAND[bit]]
            x.append(None if data is None or operand is None else xor_p(data, operand))
        y = []
        for bit in BITS:
            if bit == 3:
                y.append(None if x[3] is None else buf_n(x[3]))
            elif x[bit] is None or x[bit + 1] is None:
                y.append(None)
            else:
                y.append(xor_n(x[bit], x[bit + 1]))
        z = [None if rails is None else buf_p(rails) for rails in y]
        return x, y, z

    def step(self, d, d_n, k, k_n, se, si, si_n):
        d, d_n = check_word("d", d), check_word("d_n", d_n)
        k, k_n = check_word("k", k), check_word("k_n", k_n)
        se, si, si_n = check_bit("se", se), check_bit("si", si), check_bit("si_n", si_n)
        check_rails("si", (si, si_n), 1)
        for bit in BITS:
            check_rails(f"d[{bit}]", (d[bit], d_n[bit]), 0)
            check_rails(f"k[{bit}]", (k[bit], k_n[bit]), 0)

        # sources from the state before the edge
        sources = [(d[bit], d_n[bit]) for bit in BITS] + [(k[bit], k_n[bit]) for bit in BITS] + self.stage()
        scan = [(si, si_n)] + [self.state[name] for name in CHAIN[:-1]]

        # The whole edge is worked out before any pair is written, so that a refused input
        # leaves the block as it was.
        after = {name: capture(se, source, scanned) for name, source, scanned in zip(CHAIN, sources, scan)}
        self.state.update(after)
