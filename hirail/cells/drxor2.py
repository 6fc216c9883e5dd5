"""drxor2p_1 and drxor2n_1: the 14-device shared-branch dual-rail XOR.

Columns 3 and 4 hold the Y half (an A and an A_N gate over the Y contact) and columns 5 and 6 the Y_N
half, the mirror image of the Y half across a diffusion break. Columns 1-2 and 7-8 hold the B stage: in
the P gate each end is a pfet chain with a restoring pfet and a B-stage pfet sharing a VPWR contact,
continued into the A half, with the B-stage nfet under the outer column. The N gate is the same with
nfets and pfets exchanged.

A and A_N are wired alike: each gate has a poly jog to a pad beside it, and each pin has one met1 strap
across the A stage, side by side with the other pin's. A's pads sit at the ends of the stage and A_N's
beside the break.
"""

from dataclasses import dataclass

from hirail import layers
from hirail import rules as r
from hirail import template as t
from hirail.floorplan import PAD_LI, Contact, Floorplan, Gate, Island, Pad, Wire, check_sizing_grid
from hirail.sizing import nm

PARAMETERS = ("wn_a", "wp_a", "wn_b", "wp_b")
PORTS = ("A", "A_N", "B", "B_N", "VGND", "VNB", "VPB", "VPWR", "Y", "Y_N")
SITES = 12
WIDTH = t.width_of(SITES)

# met1 tracks; off the hd grid so that pads on neighbouring tracks can share an x
N_LOW, N_HIGH = 495, 820
BAND = t.PAD_Y
P_LOW, P_HIGH = 1900, 2225

HALF = r.M1_WIDTH.nm // 2
LANDING = r.LICON.nm // 2 + r.M1_MCON_END.nm      # half the length of an mcon's met1 landing
JOG = LANDING + r.M1_SPACE.nm + HALF               # a met1 jog's centre from a neighbouring landing
# A_N's strap stops this far inside A's pads, which leaves room above the ends of A's strap for the
# router's via1 (with both straps full length the proof block did not route clean)
A_N_SHORT = 300
# an li1 tab's mcon from the next contact column: clear of that column's li1, and of its landing on the
# next track diagonally
TAB = 395
B_PAD_SHIFT = 100


@dataclass(frozen=True)
class Columns:
    """Contact columns P0 to P9 and gate columns C1 to C8 (nm), mirror images of each other about the
    cell's centre line."""

    P0: int
    P1: int
    P2: int
    P3: int
    P4: int
    P5: int
    P6: int
    P7: int
    P8: int
    P9: int
    C1: int
    C2: int
    C3: int
    C4: int
    C5: int
    C6: int
    C7: int
    C8: int

    @property
    def mid(self) -> int:
        return WIDTH // 2

    @property
    def steps(self) -> tuple:
        # width steps sit between a B-stage gate and the A contact next to it
        return self.P2 - 125, WIDTH - (self.P2 - 125)


def columns(brk: int) -> Columns:
    """The columns of a cell whose diffusion break between the halves is brk wide. P1 to P2 is wide, so
    that the B bridge and the A pad sit side by side and the diffusion steps there, and the first and
    last pfet gates leave room for the hvtp legs."""
    pitches = (430, 670, 430, 430, brk, 430, 430, 670, 430)
    contacts = [(WIDTH - sum(pitches)) // 2]
    for pitch in pitches:
        contacts.append(contacts[-1] + pitch)
    left = [contacts[index] + 215 for index in range(4)]
    gates = left + [WIDTH - x for x in reversed(left)]
    return Columns(*contacts, *gates)


@dataclass(frozen=True)
class Straps:
    """Heights of A's and A_N's met1 straps. They are far enough apart that the router's via1, with its
    met1 pad, fits on the middle of either strap."""

    a: int
    a_n: int

    @property
    def riser_top(self) -> int:
        return self.a_n + r.MCON.nm // 2


# The break leaves room for A_N's riser between the pfet contacts beside it, and for nb and nbn to
# cross in the N gate, and no more, so that the Y and Y_N verticals still cover an li1 track.
COLUMNS = columns(680)
# In the P gate A's strap drops below its landings and A_N's stays low, because pb's track above must
# stay low (see p_gate); in the N gate A's strap stays at the band and A_N's rises.
P_STRAPS = Straps(a=1160, a_n=1515)
N_STRAPS = Straps(a=BAND, a_n=1535)


def jogged(net: str, x_from: int, y_from: int, x_jog: int, x_to: int, y_to: int) -> list:
    """A met1 wire from a landing at (x_from, y_from) to x_jog, across to y_to, and on to a landing at x_to."""
    return [
        Wire(layers.MET1, net,
             (min(x_from, x_jog) - HALF, y_from - HALF, max(x_from, x_jog) + HALF, y_from + HALF)),
        Wire(layers.MET1, net, (x_jog - HALF, min(y_from, y_to) - HALF, x_jog + HALF, max(y_from, y_to) + HALF)),
        Wire(layers.MET1, net, (min(x_jog, x_to) - HALF, y_to - HALF, max(x_jog, x_to) + HALF, y_to + HALF)),
    ]


def a_stage(c: Columns, straps: Straps):
    """Gates, contacts, pads and wiring of the two A halves. A's pads take mcons at the band, and A's
    strap runs across the stage between them. A_N's pads are joined by li1 in the band, which rises in
    the middle of the break to A_N's strap above A's."""
    half = r.LICON.nm // 2
    gates = [Gate(c.C3, "A", "np"), Gate(c.C4, "A_N", "np"), Gate(c.C5, "A_N", "np"), Gate(c.C6, "A", "np")]
    contacts = [
        Contact("n", c.P2, "nb"), Contact("n", c.P3, "Y"), Contact("n", c.P4, "nbn"),
        Contact("n", c.P5, "nb"), Contact("n", c.P6, "Y_N"), Contact("n", c.P7, "nbn"),
        Contact("p", c.P2, "pbn"), Contact("p", c.P3, "Y"), Contact("p", c.P4, "pb"),
        Contact("p", c.P5, "pbn"), Contact("p", c.P6, "Y_N"), Contact("p", c.P7, "pb"),
    ]
    pads = [Pad(c.P2, "A"), Pad(c.P4, "A_N"), Pad(c.P5, "A_N"), Pad(c.P7, "A")]
    wires = [
        Wire(layers.MET1, "A", (c.P2 - LANDING, straps.a - HALF, c.P7 + LANDING, straps.a + HALF), pin=True),
        Wire(layers.MET1, "A_N", (c.P2 + A_N_SHORT, straps.a_n - HALF, c.P7 - A_N_SHORT, straps.a_n + HALF),
             pin=True),
        Wire(layers.LI, "A_N", (c.P4, PAD_LI[0], c.P5, PAD_LI[1]), pin=True),
        Wire(layers.LI, "A_N", (c.mid - half, PAD_LI[0], c.mid + half, straps.riser_top), pin=True),
    ]
    tracks = {BAND: [("A", [c.P2]), ("A", [c.P7])], straps.a_n: [("A_N", [c.mid])]}
    return gates, contacts, pads, wires, tracks


def plan(name: str, c: Columns, straps: Straps, ends: tuple, islands, verticals, n_tracks, p_tracks,
         wires) -> Floorplan:
    gates, contacts, pads, a_wires, a_tracks = a_stage(c, straps)
    first, last = ends
    inner = {"B_N": "nbn", "B": "nb"} if name == "drxor2p_1" else {"B": "pb", "B_N": "pbn"}
    if name == "drxor2p_1":
        gates += [Gate(c.C1, first, "np"), Gate(c.C2, first, "p"), Gate(c.C7, last, "p"), Gate(c.C8, last, "np")]
    else:
        gates += [Gate(c.C1, first, "np"), Gate(c.C2, first, "n"), Gate(c.C7, last, "n"), Gate(c.C8, last, "np")]
    contacts += [
        Contact("n", c.P0, inner[first]), Contact("n", c.P1, "VGND"),
        Contact("n", c.P8, "VGND"), Contact("n", c.P9, inner[last]),
        Contact("p", c.P0, inner[first]), Contact("p", c.P1, "VPWR"),
        Contact("p", c.P8, "VPWR"), Contact("p", c.P9, inner[last]),
    ]
    # the B pads sit off their column, so that their li1 covers an li1 track
    pads += [Pad(c.P1 + B_PAD_SHIFT, first), Pad(c.P8 - B_PAD_SHIFT, last)]
    return Floorplan(
        name=name, sites=SITES, islands=islands, gates=gates, contacts=contacts, pads=pads,
        bridges=[(c.C1, c.C2), (c.C7, c.C8)],
        jogs=[(c.C3, c.P2), (c.C4, c.P4), (c.C5, c.P5), (c.C6, c.P7)],
        verticals=verticals,
        tracks={**n_tracks, **a_tracks, **p_tracks},
        rails={c.P1: "VPWR", c.P8: "VPWR"},
        pin_nets=("A", "A_N", "B", "B_N", "Y", "Y_N"),
        met1_pins=("A", "A_N"),
        wires=a_wires + wires,
    )


def p_gate(widths: dict) -> Floorplan:
    check_sizing_grid("drxor2p_1", widths)
    wn_a, wp_a, wn_b, wp_b = (nm(widths[name]) for name in PARAMETERS)
    c = COLUMNS
    step_left, step_right = c.steps
    islands = [
        Island("n", c.P0, c.P1, [(c.P0, wn_b)]),
        Island("n", c.P2, c.P4, [(c.P2, wn_a)]),
        Island("n", c.P5, c.P7, [(c.P5, wn_a)]),
        Island("n", c.P8, c.P9, [(c.P8, wn_b)]),
        Island("p", c.P0, c.P4, [(c.P0, wp_b), (step_left, wp_a)]),
        Island("p", c.P5, c.P9, [(c.P5, wp_a), (step_right, wp_b)]),
    ]
    # nb and nbn each have a contact at both ends of the A stage, so they cross it on two tracks, nb on
    # N_HIGH and nbn on N_LOW. pb's track sits as low as A_N's landing allows, which leaves room above
    # it for the router's mcon on Y_N.
    p_low = 1880
    return plan("drxor2p_1", c, P_STRAPS, ("B_N", "B"), islands,
                verticals={c.P0: "nbn", c.P3: "Y", c.P6: "Y_N", c.P9: "nb"},
                n_tracks={N_LOW: [("nbn", [c.P0, c.P4, c.P7])], N_HIGH: [("nb", [c.P2, c.P5, c.P9])]},
                p_tracks={p_low: [("pb", [c.P4, c.P7])], P_HIGH: [("pbn", [c.P2, c.P5])]},
                wires=[])


def n_gate(widths: dict) -> Floorplan:
    check_sizing_grid("drxor2n_1", widths)
    wn_a, wp_a, wn_b, wp_b = (nm(widths[name]) for name in PARAMETERS)
    c = COLUMNS
    step_left, step_right = c.steps
    islands = [
        Island("n", c.P0, c.P4, [(c.P0, wn_b), (step_left, wn_a)]),
        Island("n", c.P5, c.P9, [(c.P5, wn_a), (step_right, wn_b)]),
        Island("p", c.P0, c.P1, [(c.P0, wp_b)]),
        Island("p", c.P2, c.P4, [(c.P2, wp_a)]),
        Island("p", c.P5, c.P7, [(c.P5, wp_a)]),
        Island("p", c.P8, c.P9, [(c.P8, wp_b)]),
    ]
    # pb and pbn each have a contact at both ends of the A stage and cross it on P_LOW and P_HIGH, next
    # to the VPWR rail. pbn holds P_HIGH over the A stage and pb P_LOW; past the A stage each turns onto
    # the other track, so that both ride the rail track for part of their length.
    wires = (jogged("pb", c.P0, P_HIGH, c.P2 - JOG, c.P4, P_LOW)
             + jogged("pbn", c.P5, P_HIGH, c.P7 + JOG, c.P9, P_LOW))
    # nb and nbn meet only at the break. Both run on N_LOW and cross at the break: nbn steps up to
    # N_HIGH and lands at P4 from there, and nb leaves P5 on an li1 tab under nbn's met1. N_HIGH then
    # stays free above Y and Y_N for the router's mcon.
    tab = c.P4 + TAB
    step = tab + JOG
    half = r.LICON.nm // 2
    wires += jogged("nbn", c.P7, N_LOW, step, c.P4, N_HIGH)
    wires.append(Wire(layers.LI, "nb", (tab - half, N_LOW - half, c.P5, N_LOW + half)))
    return plan("drxor2n_1", c, N_STRAPS, ("B", "B_N"), islands,
                verticals={c.P0: "pb", c.P3: "Y", c.P6: "Y_N", c.P9: "pbn"},
                n_tracks={N_LOW: [("nb", [c.P2, tab]), ("nbn", [c.P7])], N_HIGH: [("nbn", [c.P4])]},
                p_tracks={P_LOW: [("pb", [c.P4, c.P7]), ("pbn", [c.P9])],
                          P_HIGH: [("pb", [c.P0]), ("pbn", [c.P2, c.P5])]},
                wires=wires)


GENERATORS = {"drxor2p_1": p_gate, "drxor2n_1": n_gate}
