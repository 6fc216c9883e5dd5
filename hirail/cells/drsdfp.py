"""drsdfp_1: the dual-rail scan register pair, two alike static master-slave flip-flops side by side.

Flip-flop b is drawn from the cell's centre line to the right, and flip-flop a is its mirror image, so
the two have the same wiring. The scan enable inverters share the supply contact on the centre line and
one poly bridge with the SE pin. From the centre outwards each flip-flop holds its scan enable
inverter, a pin column, the scan mux, its scan inverter, its CLK and clock inverters, the master, the
slave and the output inverter. The pin column is one li1 track 0.92 um from the centre line, so each
rail pair's pins are 4 sites apart: Q at the lowest met1 track, D in the band and SI at the fifth
track. Q comes back to it on met1 from the output inverter at the cell's end, and SI from the scan
inverter. The mux's select columns carry different nets in the two rows, so each has a pad below the
band for its nfet and one above it for its pfet.
"""

from hirail import layers
from hirail import rules as r
from hirail import template as t
from hirail.floorplan import Contact, Floorplan, Gate, Island, Pad, Via, Wire, check_sizing_grid
from hirail.pcells import LayoutError
from hirail.sizing import nm

PARAMETERS = ("wn_se", "wp_se", "wn_si", "wp_si", "wn_ck", "wp_ck", "wn_mux", "wp_mux", "wn_pass", "wp_pass",
              "wn_inv", "wp_inv", "wn_fb", "wp_fb", "wn_out", "wp_out")
PORTS = ("CLK", "D", "D_N", "SE", "SI", "SI_N", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N")

# pad heights below and above the band
LOW, TOP = 930, 1610
# Pads above the band need narrow pfets: the licon keeps licon.9 to the diffusion above it
TOP_PFET_MAX = t.PDIFF_TOP - (TOP + 85 + 235)
LOW_NFET_MAX = LOW - 85 - 190 - t.NDIFF_BOTTOM
# met1 lines
M510, M850, M1190, M1530, M1870, M2210 = 510, 850, 1190, 1530, 1870, 2210
SEB_LINE = M1530
HALF = 85
# pin column: its track, and the half height of the met1 landings there, which take a via1
SLOT = 920
LANDING = 130
# The mux moves out by SHIFT so that its supply strips keep li.3 from the pin column. SI's pad above the
# band needs SI_ROOM more before the next supply contact (licon.9 to the wider pfet beyond it).
SHIFT = 310
SI_ROOM = 90


class Core:
    """One flip-flop in local coordinates, x from the centre line outwards."""

    def __init__(self):
        self.islands, self.gates, self.contacts, self.pads = [], [], [], []
        self.wires, self.vias, self.verticals = [], [], {}
        self.reach, self.outer_gate, self.at = 0, 0, {}

    def island(self, row, x_lo, x_hi, steps):
        self.islands.append((row, x_lo, x_hi, steps))
        self.reach = max(self.reach, x_hi)

    def gate(self, x, net, rows="np", low=0, high=0):
        self.gates.append((x, net, rows, low, high))

    def contact(self, x, n=None, p=None, vertical=None, n_to=10 ** 6, p_from=0):
        if n:
            self.contacts.append(("n", x, n, 0, n_to))
        if p:
            self.contacts.append(("p", x, p, p_from, 10 ** 6))
        if vertical:
            self.verticals[x] = vertical

    def pad(self, x, net, y, flat=False, tall=True, pin=True):
        self.pads.append((x, net, y, flat, tall, pin))

    def li(self, net, x0, y0, x1, y1, pin=False):
        self.wires.append((layers.LI, net, (x0, y0, x1, y1), pin))

    def poly(self, net, x0, y0, x1, y1):
        self.wires.append((layers.POLY, net, (x0, y0, x1, y1), False))

    def met1(self, net, x0, y0, x1, y1, pin=False):
        self.wires.append((layers.MET1, net, (x0, y0, x1, y1), pin))

    def line(self, net, x0, x1, y, pin=False):
        self.met1(net, x0, y - 70, x1, y + 70, pin)

    def via(self, net, x, y, wide=True):
        self.vias.append((net, x, y, wide))

    def drop(self, net, x, y, reach=0):
        """An mcon on a contact or vertical, with li1 under it reaching to the contact's strip."""
        self.li(net, x - HALF, min(y - HALF, reach or y), x + HALF, max(y + HALF, reach or y))
        self.via(net, x, y)

    def riser(self, net, x, y0, y1):
        """li1 from a pad or vertical straight up or down to a track, with the track's mcon."""
        low, high = min(y0, y1), max(y0, y1)
        self.li(net, x - HALF, low - HALF, x + HALF, high + HALF)


def step(left_gate: int, right_gate: int, left: float, right: float) -> int:
    """Where a diffusion changes width between two gates: the wider part runs poly.7 past its own gate,
    and the step keeps poly.4 from the other."""
    if left < right:
        return right_gate - 75 - 250
    return left_gate + 75 + 250


def track_near(x: int, centre: int, side: int) -> int:
    """The li1 track next to local x on one side (1 outwards, -1 inwards); tracks stand at 0.23 um plus
    whole sites from the cell's left edge. The centre line sits on a track, so flip-flop a, the mirror
    image, meets the same tracks."""
    cell = centre + x
    below = cell - (cell - r.LI_TRACK_X[0].nm) % t.SITE
    return (below + (t.SITE if side > 0 and below != cell else 0)) - centre


def on_track(x: int, centre: int) -> bool:
    """Whether a 0.17 um li1 pin centred on local x covers an li1 track."""
    return min(x - track_near(x, centre, -1), track_near(x, centre, 1) - x) <= HALF


def front(core: Core, w: dict, side: str, centre: int) -> dict:
    """Scan enable inverter, mux, scan inverter and clock inverters; returns the x of what the master
    joins to."""
    d, si = ("D", "SI_N") if side == "a" else ("D_N", "SI")
    seb, sib, mx, ckb, ck = (f"{name}_{side}" for name in ("seb", "sib", "mx", "ckb", "ck"))
    band = t.PAD_Y

    # scan enable inverter; the centre contact and the SE bridge belong to both flip-flops
    se_g, seb_v = 215, 430
    core.gate(se_g, "SE")
    core.contact(seb_v, seb, seb, vertical=seb)
    core.via(seb, seb_v, SEB_LINE)

    # scan mux: the first select column takes seb below and SE above. In the scan leg the select device
    # sits next to mx and the sib device at the rail, so that with SE low the stack's inner node follows
    # sib alone and not D (1.2% of balance when the two were the other way round).
    s1 = seb_v + 520 + SHIFT
    g1 = s1 + 215
    g2 = g1 + 420
    mx_v = g2 + 340
    g3 = mx_v + 380
    g4 = g3 + 420
    s2 = g4 + 215
    # The VGND strip stops low, and seb reaches its pad 0.08 um lower than the pad, so that D's pin can
    # take an mcon in the band above them.
    core.contact(s1, "VGND", "VPWR", n_to=510)
    core.contact(mx_v, mx, mx, vertical=mx)
    core.contact(s2, "VGND", "VPWR")
    core.gate(g1, seb, "n", high=LOW + 75)
    core.gate(g1, "SE", "p", low=TOP - 75)
    core.pad(g1 - 60, seb, LOW, tall=False)
    core.li(seb, seb_v - HALF, LOW - HALF - 80, g1 - 60, LOW + HALF - 80)
    core.poly("SE", se_g - 75, TOP - 75, g1 + 75, TOP + 75)
    core.gate(g2, d)
    core.pad(g2, d, band, pin=False)
    core.li(d, SLOT - HALF, band - HALF, SLOT + HALF, band + 165, pin=True)
    core.li(d, SLOT + HALF, band - 5, g2, band + 165)
    core.gate(g3, "SE", "n", high=LOW + 165)
    core.gate(g3, seb, "p", low=TOP - 165)
    core.pad(g3, "SE", LOW, pin=False)
    core.via("SE", g3, M850)
    core.pad(g3, seb, TOP)
    core.via(seb, g3, SEB_LINE)
    core.line(seb, seb_v, g3, SEB_LINE)
    core.gate(g4, sib)
    core.poly(sib, g4, band - 165, s2, band + 165)
    core.pad(s2, sib, band, pin=False)
    core.via(mx, mx_v, M1190)

    # scan inverter and CLK inverter around one supply contact, the scan inverter's output towards the mux
    sib_v = s2 + 520
    si_g = sib_v + 340
    s3 = si_g + 215 + SI_ROOM
    clk_g = s3 + 340
    ckb_v = clk_g + 340
    core.island("n", s1, s2, [(s1, w["wn_mux"])])
    core.island("p", s1, s2, [(s1, w["wp_mux"])])
    for row in ("n", "p"):
        left, right = w[f"w{row}_si"], w[f"w{row}_ck"]
        core.island(row, sib_v, ckb_v, [(sib_v, left), (step(si_g, clk_g, left, right), right)])
    core.contact(sib_v, sib, sib, vertical=sib)
    core.gate(si_g, si)
    # SI rises to its own line, which runs in to the pin column
    core.pad(si_g, si, TOP, pin=False)
    core.via(si, si_g, TOP + 80)
    core.met1(si, si_g - 70, TOP + 80, si_g + 70, M1870)
    core.line(si, SLOT, si_g + 70, M1870)
    core.li(si, SLOT - 235, M1870 - HALF, SLOT + HALF, M1870 + 110, pin=True)
    core.via(si, SLOT, M1870)
    core.met1(si, SLOT - 145, M1870 - LANDING, SLOT + 285, M1870 + LANDING, pin=True)
    core.li(sib, s2, band - HALF, sib_v, band + HALF)
    core.contact(s3, "VGND", "VPWR")
    core.contact(ckb_v, ckb, ckb, vertical=ckb)
    core.gate(clk_g, "CLK")
    core.pad(clk_g, "CLK", band + 160)
    core.li("CLK", clk_g - HALF, band + 160 - HALF, clk_g + HALF, M2210 + HALF, pin=True)
    if not on_track(clk_g, centre):
        core.li("CLK", track_near(clk_g, centre, -1) - HALF, 1525, clk_g, 1695, pin=True)
    core.via("CLK", clk_g, M2210)
    core.via(ckb, ckb_v, M1530)

    # clock inverter from ckb into ck, sharing the master's first supply contact; ckb comes down from its line
    ck_v = ckb_v + 520
    ckb_g = ck_v + 340
    start = ckb_g + 340
    core.island("n", ck_v, start, [(ck_v, w["wn_ck"])])
    core.island("p", ck_v, start, [(ck_v, w["wp_ck"])])
    core.contact(ck_v, ck, ck, vertical=ck)
    core.contact(start, "VGND", None)
    core.gate(ckb_g, ckb)
    core.pad(ckb_g, ckb, band)
    core.riser(ckb, ckb_g, band, M1530)
    core.via(ckb, ckb_g, M1530)
    core.li(ck, ck_v - 205, M1190 - HALF, ck_v, M1190 + HALF)
    core.via(ck, ck_v - 120, M1190)
    # mx leaves the mux on one line and splits beyond the select pads: down to M850 for the master's
    # nfet side, up to M1870 for its pfet side. M510 stays free for Q.
    x_n = g3 + 145 + 140 + 70
    x_p = si_g + 450
    core.line(mx, mx_v, x_p + 70, M1190)
    core.met1(mx, x_n - 70, M850 - 70, x_n + 70, M1190 + 70)
    core.met1(mx, x_p - 70, M1190 - 70, x_p + 70, M1870 + 70)
    return {"x_n": x_n, "x_p": x_p, "clk": clk_g, "ck": ck_v, "ckb": ckb_v, "mx": mx_v, "se": g3, "start": start,
            "centre": centre}


def latches(core: Core, w: dict, side: str, at: dict):
    """Master, slave and output inverter, drawn from the master's first supply contact outwards."""
    q = "Q_N" if side == "a" else "Q"
    ckb, ck, mx, m1, m2, s1, s2 = (f"{name}_{side}" for name in ("ckb", "ck", "mx", "m1", "m2", "s1", "s2"))
    band = t.PAD_Y

    # master: the ckb and ck columns each join a pass device and a feedback device
    vs4 = at["start"]
    gp = vs4 + 340
    xg = gp + 430
    mx_n, m1_v = xg - 215, xg + 340
    yg = m1_v + 340
    mx_p = yg + 215
    m2p = mx_p + 520
    gn, vs5, h, vs6, m2n = m2p - 140, m2p + 125, m2p + 340, m2p + 555, m2p + 680
    core.contact(vs4, None, "VPWR")
    core.contact(mx_n, mx, None)
    core.contact(m1_v, m1, m1, vertical=m1)
    core.contact(mx_p, None, mx)
    core.contact(vs5, "VGND", None)
    core.contact(m2p, None, m2)
    core.contact(m2n, m2, None)
    core.gate(gp, m2, "p", low=LOW - 165)
    core.gate(xg, ckb)
    core.gate(yg, ck)
    core.gate(gn, m2, "n", high=band + 165)
    core.gate(h, m1)
    # mx_n's stub turns right to M850, clear of m2's riser beside it
    core.li(mx, mx_n - HALF, 425, mx_n + 210, 595)
    core.li(mx, mx_n + 40, 425, mx_n + 210, M850 + HALF)
    core.via(mx, mx_n + 125, M850)
    core.line(mx, at["x_n"], mx_n + 125, M850)
    core.drop(mx, mx_p, M1870)
    core.line(mx, at["x_p"], mx_p, M1870)
    # m2's lone pfet gate takes its pad below the band, clear of the ckb pad above it
    core.pad(gp, m2, LOW)
    core.riser(m2, gp, LOW, M2210)
    core.via(m2, gp, M2210)
    core.pad(xg, ckb, TOP)
    core.via(ckb, xg, M1530)
    core.pad(yg, ck, LOW)
    core.li(ck, yg - HALF, LOW - 165, yg + 175, M1190 + HALF)
    core.via(ck, yg + 90, M1190)
    core.via(m1, m1_v, M850)
    core.pad(h, m1, LOW)
    core.via(m1, h, M850)
    core.line(m1, m1_v, h, M850)
    # m2: the lone nfet gate's pad, the pfet drain and the nfet drain meet in li1
    core.pad(gn, m2, band)
    core.li(m2, gn - HALF, band - HALF, m2p + HALF, 1990)
    core.li(m2, gn - HALF, 1265, m2n + HALF, 1435)
    core.li(m2, m2n - HALF, 255, m2n + HALF, 1435)
    core.drop(m2, m2p, M2210, reach=1990)

    # slave, drawn as the master
    gp2 = m2n + 340
    yg2 = gp2 + 420
    s1_v = yg2 + 380
    xg2 = s1_v + 340
    m2p2 = xg2 + 215
    gn2, s2p = m2p2 + 380, m2p2 + 520
    vs7, h2, vs8, s2n = s2p + 125, s2p + 340, s2p + 555, s2p + 680
    core.island("p", vs4, mx_p, [(vs4, w["wp_fb"]), (m1_v + 125, w["wp_pass"])])
    core.island("p", m2p, m2p2, [(m2p, w["wp_inv"]), (vs6 + 125, w["wp_fb"]), (s1_v + 125, w["wp_pass"])])
    core.island("n", mx_n, s2n, [(mx_n, w["wn_pass"]), (m1_v + 125, w["wn_fb"]), (vs5 + 125, w["wn_inv"]),
                                 (m2n + 125, w["wn_pass"]), (s1_v + 125, w["wn_fb"]), (vs7 + 125, w["wn_inv"])])
    core.island("p", s2p, vs8, [(s2p, w["wp_inv"])])
    core.contact(vs6, None, "VPWR")
    core.contact(s1_v, s1, s1, vertical=s1)
    core.contact(m2p2, None, m2)
    core.contact(vs7, "VGND", None)
    core.contact(s2p, None, s2)
    core.contact(vs8, None, "VPWR")
    core.contact(s2n, s2, None)
    core.gate(gp2, s2, "p", low=TOP - 165)
    core.gate(yg2, ck)
    core.gate(xg2, ckb)
    core.gate(gn2, s2, "n", high=band + 165)
    core.gate(h2, s1)
    core.pad(gp2, s2, TOP)
    core.riser(s2, gp2, TOP, M1870)
    core.via(s2, gp2, M1870)
    core.pad(yg2, ck, LOW)
    core.riser(ck, yg2, LOW, M1190)
    core.via(ck, yg2, M1190)
    # ckb's pad sits at its line's height, so that the m2 drain can come within a contact pitch
    core.pad(xg2, ckb, M1530)
    core.via(ckb, xg2, M1530)
    core.drop(m2, m2p2, M2210)
    core.via(s1, s1_v, M850)
    core.pad(h2, s1, LOW)
    core.via(s1, h2, M850)
    core.pad(gn2, s2, band)
    core.li(s2, gn2 - HALF, band - HALF, s2p + HALF, 1990)
    core.li(s2, gn2 - HALF, 1265, s2n + HALF, 1435)
    core.li(s2, s2n - HALF, 255, s2n + HALF, 1435)
    core.drop(s2, s2p, M1870)
    core.line(s2, gp2, s2p, M1870)
    core.line(m2, gp, m2p2, M2210)
    core.line(ck, at["ck"] - 120, yg2, M1190)
    core.line(ckb, at["ckb"], xg2, M1530)

    # output inverter
    vs9 = s2n + 520
    og = vs9 + 215
    # Q's contact keeps its line's mcon clear of s1's landing; Q runs back on M510 to the pin column
    q_v = og + 380
    core.island("n", vs9, q_v, [(vs9, w["wn_out"])])
    core.island("p", vs9, q_v, [(vs9, w["wp_out"])])
    core.contact(vs9, "VGND", "VPWR", p_from=1605)
    core.contact(q_v, q, q)
    core.li(q, q_v - HALF, 255, q_v + HALF, 2465)
    core.via(q, q_v, M510)
    core.line(q, SLOT, q_v, M510)
    core.li(q, SLOT - 235, M510 - 110, SLOT + HALF, M510 + HALF, pin=True)
    core.via(q, SLOT, M510)
    core.met1(q, SLOT - 145, M510 - LANDING, SLOT + 285, M510 + LANDING, pin=True)
    core.gate(og, s1)
    core.pad(og, s1, band)
    core.li(s1, og - HALF, M850 - HALF, og + HALF, band)
    core.via(s1, og, M850)
    core.line(s1, s1_v, og, M850)
    return og


def flop(core: Core, w: dict, side: str, centre: int = 0):
    for row, key, limit in (("n", "wn_mux", LOW_NFET_MAX), ("p", "wp_mux", TOP_PFET_MAX)):
        if nm(w[key]) > limit:
            raise LayoutError(f"drsdfp_1: {key} = {w[key]:.2f} um is wider than the {row}fet row beside the "
                              f"mux's select pads allows ({limit / 1000:.2f} um)")
    at = front(core, w, side, centre)
    core.outer_gate = latches(core, w, side, at)
    core.at = at
    return core


def mirrored(core: Core, sign: int, centre: int):
    """Floorplan pieces of a core placed at centre, to the right (sign 1) or mirrored to the left (-1)."""
    def at(x):
        return centre + sign * x

    def span(x0, x1):
        return min(at(x0), at(x1)), max(at(x0), at(x1))

    islands = []
    for row, x_lo, x_hi, steps in core.islands:
        lo, hi = span(x_lo, x_hi)
        if sign > 0:
            widths = [(at(x), nm(width)) for x, width in steps]
        else:
            # a width applies from its step outwards, so mirrored steps apply from their other side
            edges = [x for x, _ in steps[1:]]
            values = [width for _, width in steps]
            widths = [(lo, nm(values[-1]))] + [(at(edge), nm(value)) for edge, value in
                                                zip(reversed(edges), reversed(values[:-1]))]
        islands.append(Island(row, lo, hi, widths))
    gates = [Gate(at(x), net, rows, low, high) for x, net, rows, low, high in core.gates]
    contacts = [Contact(row, at(x), net, licon_from, licon_to) for row, x, net, licon_from, licon_to in core.contacts]
    pads = [Pad(at(x), net, y=y, flat=flat, tall=tall, pin=pin) for x, net, y, flat, tall, pin in core.pads]
    wires = []
    for layer, net, (x0, y0, x1, y1), pin in core.wires:
        left, right = span(x0, x1)
        wires.append(Wire(layer, net, (left, y0, right, y1), pin))
    vias = [Via(net, at(x), y, wide) for net, x, y, wide in core.vias]
    verticals = {at(x): net for x, net in core.verticals.items()}
    return islands, gates, contacts, pads, wires, vias, verticals


def half_width(widths: dict) -> int:
    """Distance from the centre line to the cell edge: the outer pfet gate, its hvtp.4 space and leg."""
    core = flop(Core(), widths, "b", r.LI_TRACK_X[0].nm)
    edge = max(core.outer_gate + 75 + 180 + t.HVTP_LEG_MIN, core.reach + 125 + 135)
    return edge


def plan(widths: dict) -> Floorplan:
    check_sizing_grid("drsdfp_1", widths)
    # An odd number of sites puts the centre line on an li1 track, where the SE pad covers it.
    half = half_width(widths)
    sites = -(-2 * half // t.SITE)
    sites += 1 - sites % 2
    centre = sites * t.SITE // 2
    islands, gates, contacts, pads, wires, vias, verticals = [], [], [], [], [], [], {}
    reach = {}
    for side, sign in (("a", -1), ("b", 1)):
        core = flop(Core(), widths, side, centre)
        pieces = mirrored(core, sign, centre)
        for total, part in zip((islands, gates, contacts, pads, wires, vias), pieces[:6]):
            total.extend(part)
        verticals.update(pieces[6])
        reach = core.at

    # centre: the scan enable inverters' shared supply contact, their bridge and the SE pad. CLK and SE
    # run on met1 between the flip-flops, and each line is part of its pin, so the router can take either.
    islands += [Island("n", centre - 430, centre + 430, [(centre - 430, nm(widths["wn_se"]))]),
                Island("p", centre - 430, centre + 430, [(centre - 430, nm(widths["wp_se"]))])]
    contacts += [Contact("n", centre, "VGND"), Contact("p", centre, "VPWR")]
    pads.append(Pad(centre, "SE"))
    wires.append(Wire(layers.LI, "SE", (centre - HALF, M850 - HALF, centre + HALF, t.PAD_Y), pin=True))
    vias.append(Via("SE", centre, M850))
    wires.append(Wire(layers.MET1, "SE", (centre - reach["se"], M850 - 70, centre + reach["se"], M850 + 70), pin=True))
    wires.append(Wire(layers.MET1, "CLK", (centre - reach["clk"] - 85, M2210 - 70, centre + reach["clk"] + 85,
                                             M2210 + 70), pin=True))
    return Floorplan(
        name="drsdfp_1", sites=sites, islands=islands, gates=gates, contacts=contacts, pads=pads,
        bridges=[(centre - 215, centre + 215)], jogs=[], verticals=verticals, tracks={},
        rails={centre: "VPWR"}, pin_nets=("CLK", "D", "D_N", "SE", "SI", "SI_N", "Q", "Q_N"),
        wires=wires, vias=vias,
    )
