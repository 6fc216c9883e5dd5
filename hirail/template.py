"""The unithd row template: boundary, wells, implants, rails and supply labels."""

from hirail import layers
from hirail import rules as r
from hirail.pcells import Drawing, LayoutError

HEIGHT = r.CELL_HEIGHT.nm
SITE = r.SITE_WIDTH.nm
MAX_SITES = r.ROW_CELL_MAX.nm // SITE
RAIL_HALF = r.RAIL_WIDTH.nm // 2
LI_RAIL_HALF = 85

# hd extents at the cell edges, so that any hd cell abuts in any flip
NWELL_BOTTOM = 1305
NWELL_OVERHANG = 190
NSDM_TOP = 1015
PSDM_BOTTOM = 1355
IMPLANT_OVERHANG = 190
NPC_BAND = (975, 1375)

# Every hd cell carries hvtp over its upper half, so a row of hd cells has hvtp along each nwell edge.
# Our pfets are not hvt, so we draw a strip along the top edge, half inside the cell and half outside
# as the well is, and a leg at each side down to the hd cells' hvtp edge. Together they meet any
# neighbour's hvtp along an edge in any flip, never at a corner, and keep hvtp.4 to our pfets.
HVTP_STRIP = (HEIGHT - r.HVTP_WIDTH.nm // 2, HEIGHT + r.HVTP_WIDTH.nm // 2)
HVTP_LEG_BOTTOM = 1250
# A leg stands alone at the end of a row, so it is a full hvtp.1 wide
HVTP_LEG_MIN = r.HVTP_WIDTH.nm

# rows and the poly contact band
NDIFF_BOTTOM = 235
PDIFF_TOP = HVTP_STRIP[0] - r.HVTP_PFET.nm
PAD_Y = 1190
# nfets stop where nsdm still encloses them, below the pad band's own limit
NDIFF_TOP_MAX = min(PAD_Y - r.LICON.nm // 2 - r.PC_DIFF.nm, NSDM_TOP - r.IMPLANT_DIFF.nm)
PDIFF_BOTTOM_MIN = max(PAD_Y + r.LICON.nm // 2 + r.PC_PDIFF.nm, PSDM_BOTTOM + r.IMPLANT_DIFF.nm)

# hd met1 tracks inside the cell
M1_TRACKS = (510, 850, 1190, 1530, 1870, 2210)


def width_of(sites: int) -> int:
    return sites * SITE


def frame(draw: Drawing, sites: int) -> int:
    if sites < 1 or int(sites) != sites:
        raise LayoutError(f"{draw.cell.name}: a cell is a whole number of sites, not {sites}")
    if sites > MAX_SITES:
        raise LayoutError(f"{draw.cell.name}: {sites} sites is wider than the {MAX_SITES} sites that fit between "
                          f"the flow's taps ({r.ROW_CELL_MAX.name})")
    width = width_of(sites)
    draw.box(layers.BOUNDARY, 0, 0, width, HEIGHT)
    draw.box(layers.AREAID_SC, 0, 0, width, HEIGHT)

    # wells and implants
    draw.box(layers.NWELL, -NWELL_OVERHANG, NWELL_BOTTOM, width + NWELL_OVERHANG, HEIGHT + NWELL_OVERHANG)
    draw.box(layers.NSDM, 0, -IMPLANT_OVERHANG, width, NSDM_TOP)
    draw.box(layers.PSDM, 0, PSDM_BOTTOM, width, HEIGHT + IMPLANT_OVERHANG)
    draw.box(layers.NPC, 0, NPC_BAND[0], width, NPC_BAND[1])
    draw.box(layers.HVTP, 0, HVTP_STRIP[0], width, HVTP_STRIP[1])

    # rails, li1 under met1 with an mcon on every site
    for y, net in ((0, "VGND"), (HEIGHT, "VPWR")):
        draw.box(layers.LI, 0, y - LI_RAIL_HALF, width, y + LI_RAIL_HALF)
        for site in range(sites):
            x = site * SITE + SITE // 2
            draw.box(layers.MCON, x - 85, y - 85, x + 85, y + 85)
        rail = draw.box(layers.MET1, 0, y - RAIL_HALF, width, y + RAIL_HALF)
        draw.box(layers.MET1_PIN, 0, y - RAIL_HALF, width, y + RAIL_HALF)
        draw.label(layers.MET1_LABEL, net, SITE // 2, y)
        draw.pins.setdefault(net, []).append((layers.MET1, rail))

    # body labels, as the kit's cells carry them
    draw.box(layers.NWELL_PIN, SITE // 2 - 85, HEIGHT - 85, SITE // 2 + 85, HEIGHT + 85)
    draw.label(layers.NWELL_LABEL, "VPB", SITE // 2, HEIGHT)
    draw.box(layers.PWELL_PIN, SITE // 2 - 85, -85, SITE // 2 + 85, 85)
    draw.label(layers.PWELL_LABEL, "VNB", SITE // 2, 0)
    return width


def li_tracks_x(width: int) -> list:
    offset, pitch = r.LI_TRACK_X[0].nm, r.LI_TRACK_X[1].nm
    return list(range(offset, width, pitch))


def li_tracks_y() -> list:
    offset, pitch = r.LI_TRACK_Y[0].nm, r.LI_TRACK_Y[1].nm
    return list(range(offset, HEIGHT, pitch))
