"""drsdfp_1: the dual-rail scan register pair, two alike static master-slave flip-flops side by side.

Flip-flop b is drawn from the cell's centre line to the right, and flip-flop a is its mirror image, so
the two have the same wiring. A translated copy would need CLK and SE each on a met1 track along the
whole cell, and beside the mux all six tracks are taken. The CLK inverters share the supply contact on
the centre line and one poly bridge with the CLK pin, and the SE inputs meet on one met1 track across
the centre. From the centre outwards each flip-flop holds its CLK inverter, the clock inverter beside
the scan enable inverter, the scan mux, the master, the slave and the output inverter. Each latch pairs
its pass gate and clocked feedback so that the ck and ckb gates are full columns; the feedback's m2 (s2)
gate is split into a lone pfet before the latch and a lone nfet after it. The mux's select columns carry
different nets in the two rows, so each has an nfet pad below the band and a pfet pad above it. Most
contacts sit 0.34 um from the gates beside them, so that a pad can rise or drop to any met1 track in li1.
"""

from hirail import layers
from hirail import template as t
from hirail.floorplan import Contact, Floorplan, Gate, Island, Pad, Via, Wire, check_sizing_grid
from hirail.sizing import nm

PARAMETERS = ("wn_se", "wp_se", "wn_si", "wp_si", "wn_ck", "wp_ck", "wn_mux", "wp_mux", "wn_pass", "wp_pass",
              "wn_inv", "wp_inv", "wn_fb", "wp_fb", "wn_out", "wp_out")
PORTS = ("CLK", "D", "D_N", "SE", "SI", "SI_N", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N")
CORE_SITES = 29

# pad heights: below the band, above it for pfets of 0.62 um, above it for pfets of 0.42 um
LOW, HIGH, TOP = 930, 1410, 1610
# met1 tracks
M510, M850, M1190, M1530, M1870, M2210 = 510, 850, 1190, 1530, 1870, 2210
HALF = 85


class Core:
    """One flip-flop in local coordinates, x from the centre line outwards."""

    def __init__(self):
        self.islands, self.gates, self.contacts, self.pads = [], [], [], []
        self.wires, self.vias, self.verticals = [], [], {}

    def island(self, row, x_lo, x_hi, steps):
        self.islands.append((row, x_lo, x_hi, steps))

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


def flop(core: Core, w: dict, side: str):
    """One flip-flop; side "a" or "b" picks its data pins, its output and its net names."""
    d, si, q = ("D", "SI", "Q_N") if side == "a" else ("D_N", "SI_N", "Q")
    ckb, ck, seb, mx, m1, m2, s1, s2 = (f"{name}_{side}" for name in ("ckb", "ck", "seb", "mx", "m1", "m2", "s1", "s2"))
    band = t.PAD_Y

    # CLK inverter; the centre contact and the CLK bridge belong to both flip-flops
    ckb_v = 555
    core.gate(215, "CLK")
    core.contact(ckb_v, ckb, ckb, vertical=ckb)
    core.via(ckb, ckb_v, M1530)

    # clock inverter and scan enable inverter around one supply contact
    ck_v, k2, vs2, a, seb_v = 1075, 1415, 1630, 1905, 2245
    core.island("n", ck_v, seb_v, [(ck_v, w["wn_ck"]), (vs2 + 125, w["wn_se"])])
    core.island("p", ck_v, seb_v, [(ck_v, w["wp_ck"]), (vs2 + 125, w["wp_se"])])
    core.contact(ck_v, ck, ck, vertical=ck)
    core.contact(vs2, "VGND", "VPWR", p_from=1865)
    core.contact(seb_v, seb, seb, vertical=seb)
    core.via(ck, ck_v, M1190)
    core.gate(k2, ckb)
    core.pad(k2, ckb, HIGH, flat=True)
    core.li(ckb, k2 - HALF, HIGH - HALF, k2 + 125, M1530 + HALF)
    core.via(ckb, k2 + 40, M1530)
    core.gate(a, "SE")
    core.pad(a, "SE", LOW, flat=True)
    core.li("SE", 1595, M850 - HALF, a + HALF, LOW + HALF, pin=True)
    core.via("SE", 1760, M850)

    # scan mux; a li1 post in the break joins SE's two tracks
    se_v, vs3, s1g, dg, mx_v, sig, s2g, vs4 = 2630, 3060, 3400, 3910, 4250, 4590, 5100, 5440
    core.li("SE", se_v - HALF, M850 - HALF, se_v + HALF, M1870 + HALF)
    core.via("SE", se_v, M850)
    core.via("SE", se_v, M1870)
    core.island("n", vs3, vs4, [(vs3, w["wn_mux"])])
    core.contact(vs3, "VGND", "VPWR")
    core.contact(mx_v, mx, mx, vertical=mx)
    core.contact(vs4, "VGND", "VPWR")
    core.via(mx, mx_v, M510)
    core.via(mx, mx_v, M1870)
    core.drop(seb, seb_v, M510)
    core.drop(seb, seb_v, M2210)
    core.gate(s1g, seb, "n", high=LOW + 135)
    core.gate(s1g, "SE", "p", low=HIGH - 135)
    core.pad(s1g, seb, LOW, flat=True)
    core.riser(seb, s1g, LOW, M510)
    core.via(seb, s1g, M510)
    core.pad(s1g, "SE", HIGH, flat=True, tall=False, pin=False)
    core.riser("SE", s1g, HIGH, M1870)
    core.via("SE", s1g, M1870)
    core.gate(dg, d)
    core.pad(dg, d, LOW)
    core.gate(sig, si)
    core.pad(sig, si, LOW)
    core.li(si, sig - HALF, LOW - HALF, sig + 240, LOW + HALF, pin=True)
    core.gate(s2g, "SE", "n", high=LOW + 135)
    core.gate(s2g, seb, "p", low=HIGH - 135)
    core.pad(s2g, "SE", LOW, flat=True, pin=False)
    core.via("SE", s2g, M850)
    core.pad(s2g, seb, HIGH, flat=True, tall=False)
    core.riser(seb, s2g, HIGH, M2210)
    core.via(seb, s2g, M2210)
    core.met1("SE", a, M850 - 70, s2g, M850 + 70)
    core.met1("SE", se_v, M1870 - 70, s1g, M1870 + 70)
    core.met1(seb, seb_v, M510 - 70, s1g, M510 + 70)
    core.met1(seb, seb_v, M2210 - 70, s2g, M2210 + 70)

    # master: the ckb and ck columns each join a pass device and a feedback device
    gp, mx_n, xg, m1_v, yg, mx_p = 5790, 5960, 6300, 6640, 6980, 7320
    m2p, gn, vs5, h, vs6, m2n = 7840, 7700, 7965, 8180, 8395, 8520
    core.island("p", vs3, mx_p, [(vs3, w["wp_mux"]), (vs4 + 125, w["wp_fb"]), (m1_v + 125, w["wp_pass"])])
    core.contact(mx_n, mx, None)
    core.contact(m1_v, m1, m1, vertical=m1)
    core.contact(mx_p, None, mx)
    core.contact(vs5, "VGND", None)
    core.contact(m2p, None, m2)
    core.contact(m2n, m2, None)
    core.gate(gp, m2, "p", low=band - 165)
    core.gate(xg, ckb)
    core.gate(yg, ck)
    core.gate(gn, m2, "n", high=band + 165)
    core.gate(h, m1)
    core.drop(mx, mx_n, M510)
    core.drop(mx, mx_p, M1870)
    core.met1(mx, mx_v, M510 - 70, mx_n, M510 + 70)
    core.met1(mx, mx_v, M1870 - 70, mx_p, M1870 + 70)
    core.pad(gp, m2, band)
    core.riser(m2, gp, band, M2210)
    core.via(m2, gp, M2210)
    core.pad(xg, ckb, TOP)
    core.via(ckb, xg, M1530)
    core.pad(yg, ck, LOW)
    core.li(ck, yg - HALF, LOW - 165, yg + 175, M1190 + HALF)
    core.via(ck, yg + 90, M1190)
    core.via(m1, m1_v, M850)
    core.pad(h, m1, LOW)
    core.via(m1, h, M850)
    core.met1(m1, m1_v, M850 - 70, h, M850 + 70)
    # m2: the lone nfet gate's pad, the pfet drain and the nfet drain meet in li1
    core.pad(gn, m2, band)
    core.li(m2, gn - HALF, band - HALF, m2p + HALF, 1990)
    core.li(m2, gn - HALF, 1265, m2n + HALF, 1435)
    core.li(m2, m2n - HALF, 255, m2n + HALF, 1435)
    core.drop(m2, m2p, M2210, reach=1990)

    # slave, drawn as the master
    gp2, yg2, s1_v, xg2, m2p2 = 8860, 9280, 9680, 10020, 10360
    gn2, s2p, vs7, h2, vs8, s2n = 10740, 10880, 11005, 11220, 11435, 11560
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
    core.pad(xg2, ckb, TOP)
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
    core.met1(s2, gp2, M1870 - 70, s2p, M1870 + 70)
    core.met1(m2, gp, M2210 - 70, m2p2, M2210 + 70)
    core.met1(ck, ck_v, M1190 - 70, yg2, M1190 + 70)
    core.met1(ckb, ckb_v, M1530 - 70, xg2, M1530 + 70)

    # output inverter
    vs9, og, q_v = 12080, 12295, 12650
    core.island("n", vs9, q_v, [(vs9, w["wn_out"])])
    core.island("p", vs9, q_v, [(vs9, w["wp_out"])])
    core.contact(vs9, "VGND", "VPWR", p_from=1605)
    core.contact(q_v, q, q, vertical=q)
    core.gate(og, s1)
    core.pad(og, s1, band)
    core.li(s1, og - HALF, M850 - HALF, og + HALF, band)
    core.via(s1, og, M850)
    core.met1(s1, s1_v, M850 - 70, og, M850 + 70)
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


def plan(widths: dict) -> Floorplan:
    check_sizing_grid("drsdfp_1", widths)
    sites = 2 * CORE_SITES
    centre = CORE_SITES * t.SITE
    islands, gates, contacts, pads, wires, vias, verticals = [], [], [], [], [], [], {}
    for side, sign in (("a", -1), ("b", 1)):
        core = flop(Core(), widths, side)
        for total, part in zip((islands, gates, contacts, pads, wires, vias), mirrored(core, sign, centre)[:6]):
            total.extend(part)
        verticals.update(mirrored(core, sign, centre)[6])

    # centre: the CLK inverters' shared supply contact, their bridge and the CLK pin
    islands += [Island("n", centre - 555, centre + 555, [(centre - 555, nm(widths["wn_ck"]))]),
                Island("p", centre - 555, centre + 555, [(centre - 555, nm(widths["wp_ck"]))])]
    contacts += [Contact("n", centre, "VGND"), Contact("p", centre, "VPWR")]
    pads.append(Pad(centre, "CLK"))
    wires.append(Wire(layers.MET1, "SE", (centre - 1905, M850 - 70, centre + 1905, M850 + 70)))
    wires.append(Wire(layers.LI, "CLK", (centre - 250, t.PAD_Y - HALF, centre + 250, t.PAD_Y + HALF), pin=True))
    return Floorplan(
        name="drsdfp_1", sites=sites, islands=islands, gates=gates, contacts=contacts, pads=pads,
        bridges=[(centre - 215, centre + 215)], jogs=[], verticals=verticals, tracks={},
        rails={centre: "VPWR"}, pin_nets=("CLK", "D", "D_N", "SE", "SI", "SI_N", "Q", "Q_N"),
        wires=wires, vias=vias,
    )
