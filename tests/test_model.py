import importlib.util
import itertools

import pytest

from hirail.library import CELLS, SDFP, ROOT

SPEC = importlib.util.spec_from_file_location("drfl_pipe4_model", ROOT / "block" / "model.py")
model = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model)

Pipe4, ModelError = model.Pipe4, model.ModelError
FLUSH = (1, 1, 1, 1)
ZERO = (0, 0, 0, 0)


def edge(block, d, k, se=0, si=0, si_n=0):
    """One edge with single-rail d and k, where None in a bit is a flush of that bit."""
    rails = [tuple(1 if bit is None else bit for bit in d), tuple(1 if bit is None else 1 - bit for bit in d),
             tuple(1 if bit is None else bit for bit in k), tuple(1 if bit is None else 1 - bit for bit in k)]
    block.step(*rails, se, si, si_n)


def expected(d, k):
    """Single-rail reference, with None for an output fed by any flushed input."""
    x = [None if d[bit] is None or k[bit] is None else d[bit] ^ k[bit] for bit in range(4)]
    out = [None if x[bit] is None or x[bit + 1] is None else x[bit] ^ x[bit + 1] for bit in range(3)]
    return out + [x[3]]


def read(block):
    q, q_n = block.outputs()
    return [None if (rail, rail_n) == (0, 0) else rail for rail, rail_n in zip(q, q_n)]


# worked cycles

def test_evaluation_cycle():
    # d = 1 0 1 1 and k = 0 0 1 0, so the pairs hold (Q, Q_N) = (D, !D):
    #   qd = (1,0) (0,1) (1,0) (1,0), qk = (0,1) (0,1) (1,0) (0,1)
    # P xor, Y = !((A&B)|(A_N&B_N)), Y_N = !((A&B_N)|(A_N&B)):
    #   x0 = !(0|0), !(1|0) = (1,0)    x1 = !(0|1), !(0|0) = (0,1)
    #   x2 = !(1|0), !(0|0) = (0,1)    x3 = !(0|0), !(1|0) = (1,0)
    # N xor, Y = (!A&!B_N)|(!A_N&!B), Y_N = (!A&!B)|(!A_N&!B_N):
    #   y0 = x0,x1: (0&0)|(1&1), (0&1)|(1&0) = (1,0)
    #   y1 = x1,x2: (1&0)|(0&1), (1&1)|(0&0) = (0,1)
    #   y2 = x2,x3: (1&1)|(0&0), (1&0)|(0&1) = (1,0)
    #   y3 = x3 through the N buffer, (!A_N, !A) = (1,0)
    # P buffer, z = (!A_N, !A) = y, so the output pairs capture Q = !D_N:
    #   q = 1 0 1 1, q_n = 0 1 0 0
    # Single rail: d^k = 1 0 0 1, so o = 1^0, 0^0, 0^1, 1 = 1 0 1 1.
    block = Pipe4()
    d, d_n, k, k_n = (1, 0, 1, 1), (0, 1, 0, 0), (0, 0, 1, 0), (1, 1, 0, 1)
    block.step(d, d_n, k, k_n, 0, 0, 0)
    assert block.pair("rd0") == (1, 0) and block.pair("rk3") == (0, 1)
    assert block.stage() == [(1, 0), (0, 1), (1, 0), (1, 0)]
    block.step(FLUSH, FLUSH, FLUSH, FLUSH, 0, 0, 0)
    assert block.outputs() == ((1, 0, 1, 1), (0, 1, 0, 0))


def test_flush_cycle():
    # Same d and k, but bit 2 of d is flushed (D = D_N = 1), so rd2 = (!D_N, !D) = (0,0).
    #   x2 = P xor of (0,0) and qk2 = (1,0): !((0&1)|(0&0)), !((0&0)|(0&1)) = (1,1)
    #   y1 = N xor of x1 = (0,1) and x2: (1&0)|(0&0), (1&0)|(0&0) = (0,0)
    #   y2 = N xor of x2 and x3 = (1,0): (0&1)|(0&0), (0&0)|(0&1) = (0,0)
    #   z1 = z2 = P buffer of (0,0) = (1,1), a flush into ro1 and ro2, which capture (0,0)
    # x0, x1, x3 and so y0, y3 are as in the evaluation cycle:
    #   q = 1 0 0 1, q_n = 0 0 0 0
    block = Pipe4()
    d, d_n, k, k_n = (1, 0, 1, 1), (0, 1, 1, 0), (0, 0, 1, 0), (1, 1, 0, 1)
    block.step(d, d_n, k, k_n, 0, 0, 0)
    assert block.pair("rd2") == (0, 0)
    assert block.stage() == [(1, 0), (1, 1), (1, 1), (1, 0)]
    block.step(FLUSH, FLUSH, FLUSH, FLUSH, 0, 0, 0)
    assert block.outputs() == ((1, 0, 0, 1), (0, 0, 0, 0))


def test_two_flush_edges_clear_every_pair():
    block = Pipe4()
    block.step(FLUSH, FLUSH, FLUSH, FLUSH, 0, 0, 0)
    with pytest.raises(ModelError, match="ro0 was never written"):
        block.outputs()
    block.step(FLUSH, FLUSH, FLUSH, FLUSH, 0, 0, 0)
    assert [block.pair(name) for name in model.CHAIN] == [(0, 0)] * 12


def test_flush_of_any_input_pair_flushes_its_outputs():
    for d in itertools.product((0, 1, None), repeat=4):
        for k in itertools.product((0, 1, None), repeat=4):
            block = Pipe4()
            edge(block, d, k)
            edge(block, (None,) * 4, (None,) * 4)
            assert read(block) == expected(d, k), (d, k)


# the model against the library's Liberty functions

def evaluate(function, **pins):
    text = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(eval(text, {}, pins))


def test_gates_follow_the_library():
    gates = {"drxor2p_1": model.xor_p, "drxor2n_1": model.xor_n, "drbufp_1": model.buf_p, "drbufn_1": model.buf_n}
    for name, gate in gates.items():
        spec = CELLS[name]
        for values in itertools.product((0, 1), repeat=len(spec.inputs)):
            pins = dict(zip(spec.inputs, values))
            if not evaluate(spec.legal, **pins):
                continue
            rails = [values[index:index + 2] for index in range(0, len(values), 2)]
            assert gate(*rails) == tuple(evaluate(spec.functions[pin], **pins) for pin in spec.outputs), (name, pins)


def test_pair_follows_the_library():
    for d, d_n, se, si, si_n in itertools.product((0, 1), repeat=5):
        pins = {"D": d, "D_N": d_n, "SE": se, "SI": si, "SI_N": si_n}
        if not evaluate(SDFP.legal, **pins):
            continue
        state = {flop: evaluate(next_state, **pins) for flop, _, next_state in SDFP.flops}
        assert model.capture(se, (d, d_n), (si, si_n)) == (1 - state["IQ_b"], 1 - state["IQ_a"]), pins


# scan chain

PATTERN = [(1, 0), (0, 1), (0, 0), (1, 0), (1, 0), (0, 1), (0, 0), (0, 1), (1, 0), (0, 0), (0, 1), (1, 0)]


def test_scan_reaches_q3_after_12_edges():
    block = Pipe4()
    for rails in PATTERN[:11]:
        block.step(FLUSH, FLUSH, FLUSH, FLUSH, 1, *rails)
    with pytest.raises(ModelError, match="ro3 was never written"):
        block.pair("ro3")
    block.step(FLUSH, FLUSH, FLUSH, FLUSH, 1, *PATTERN[11])
    assert [block.pair(name) for name in model.CHAIN] == PATTERN[::-1]

    # shift it out, a flush stays (0, 0) all the way
    seen = [block.pair("ro3")]
    for _ in range(11):
        block.step(FLUSH, FLUSH, FLUSH, FLUSH, 1, 0, 0)
        q, q_n = block.outputs()
        seen.append((q[3], q_n[3]))
    assert seen == PATTERN


def test_scan_ignores_d_and_k():
    block = Pipe4()
    for rails in PATTERN:
        block.step((1, 0, 1, 0), (0, 1, 0, 1), (0, 1, 1, 0), (1, 0, 0, 1), 1, *rails)
    assert [block.pair(name) for name in model.CHAIN] == PATTERN[::-1]


# never-written pairs

def test_read_of_never_written_pair_is_refused():
    block = Pipe4()
    for name in model.CHAIN:
        with pytest.raises(ModelError, match=f"{name} was never written"):
            block.pair(name)
    with pytest.raises(ModelError, match="never written"):
        block.outputs()
    with pytest.raises(ModelError, match="no pair"):
        block.pair("ro4")


def test_capture_from_never_written_pair_stays_never_written():
    # one edge: the output pairs capture a stage fed by never-written pairs
    block = Pipe4()
    block.step((1, 0, 1, 0), (0, 1, 0, 1), ZERO, (1, 1, 1, 1), 0, 0, 0)
    assert block.pair("rd3") == (0, 1)
    with pytest.raises(ModelError, match="ro0 was never written"):
        block.pair("ro0")

    # scan from a fresh block: only rd0 is written
    block = Pipe4()
    block.step(FLUSH, FLUSH, FLUSH, FLUSH, 1, 1, 0)
    assert block.pair("rd0") == (1, 0)
    with pytest.raises(ModelError, match="rd1 was never written"):
        block.pair("rd1")

    # seven scan edges leave rk3 unwritten, which feeds ro2 and ro3 but not ro0 and ro1
    block = Pipe4()
    for rails in PATTERN[:7]:
        block.step(FLUSH, FLUSH, FLUSH, FLUSH, 1, *rails)
    block.step(FLUSH, FLUSH, FLUSH, FLUSH, 0, 0, 0)
    assert block.pair("ro0") == (0, 0) and block.pair("ro1") == (0, 1)
    for name in ("ro2", "ro3"):
        with pytest.raises(ModelError, match=f"{name} was never written"):
            block.pair(name)


# refused inputs

GOOD = dict(d=(1, 0, 1, 1), d_n=(0, 1, 0, 0), k=(0, 0, 1, 0), k_n=(1, 1, 0, 1), se=0, si=0, si_n=0)


@pytest.mark.parametrize("change, message", [
    ({"d": (1, 0, 0, 1)}, r"d\[2\] is \(0, 0\)"),
    ({"k": (0, 0, 1, 0), "k_n": (1, 1, 0, 0)}, r"k\[3\] is \(0, 0\)"),
    ({"d": (1, 0, 0, 1), "se": 1}, r"d\[2\] is \(0, 0\)"),
    ({"se": 1, "si": 1, "si_n": 1}, r"si is \(1, 1\)"),
    ({"d": (1, 0, 2, 1)}, r"d\[2\] is 2"),
    ({"k_n": (1, 1, 0, -1)}, r"k_n\[3\] is -1"),
    ({"d": (1, 0, "1", 1)}, r"d\[2\] is '1'"),
    ({"se": 2}, "se is 2"),
    ({"si": 2}, "si is 2"),
    ({"si_n": None}, "si_n is None"),
    ({"d": (1, 0, 1)}, "d has 3 bits"),
    ({"k_n": (1, 1, 0, 1, 1)}, "k_n has 5 bits"),
    ({"d_n": 5}, "d_n is 5, not 4 bits"),
])
def test_illegal_inputs_are_refused(change, message):
    block = Pipe4()
    block.step(**GOOD)
    with pytest.raises(ModelError, match=message):
        block.step(**(GOOD | change))
    assert block.pair("rd0") == (1, 0) and block.pair("rk0") == (0, 1)
    with pytest.raises(ModelError, match="never written"):
        block.outputs()


def test_si_is_refused_at_1_1_with_se_low_too():
    # The pair's legal states refuse SI = SI_N = 1 whatever SE is.
    block = Pipe4()
    with pytest.raises(ModelError, match=r"si is \(1, 1\)"):
        block.step(**(GOOD | {"si": 1, "si_n": 1}))


@pytest.mark.parametrize("gate, rails, message", [
    (model.xor_p, [(1, 1), (0, 1)], r"P gate A is \(1, 1\)"),
    (model.xor_p, [(0, 1), (1, 1)], r"P gate B is \(1, 1\)"),
    (model.xor_n, [(0, 0), (0, 1)], r"N gate A is \(0, 0\)"),
    (model.xor_n, [(0, 1), (0, 0)], r"N gate B is \(0, 0\)"),
    (model.buf_p, [(1, 1)], r"P buffer A is \(1, 1\)"),
    (model.buf_n, [(0, 0)], r"N buffer A is \(0, 0\)"),
    (model.buf_n, [(2, 0)], "N buffer A is 2"),
])
def test_illegal_gate_inputs_are_refused(gate, rails, message):
    with pytest.raises(ModelError, match=message):
        gate(*rails)


def test_illegal_pair_inputs_are_refused():
    with pytest.raises(ModelError, match=r"D is \(0, 0\)"):
        model.capture(0, (0, 0), (0, 0))
    with pytest.raises(ModelError, match=r"SI is \(1, 1\)"):
        model.capture(1, (1, 1), (1, 1))


# d and k sweep

def test_sweep_of_every_d_and_k():
    block = Pipe4()
    previous = None
    words = [(bits[:4], bits[4:]) for bits in itertools.product((0, 1), repeat=8)]
    for d, k in words + [((None,) * 4, (None,) * 4)]:
        edge(block, d, k)
        if previous is not None:
            assert read(block) == expected(*previous), previous
        previous = d, k
    assert len(words) == 256
