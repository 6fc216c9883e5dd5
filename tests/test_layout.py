from pathlib import Path

import klayout.db as db
import pytest

from hirail import floorplan, layers, lef, rules, schematic, sizing, template
from hirail.cells import drbuf, drsdfp, drxor2
from hirail.library import ALL_CELLS, REGISTERS
from hirail.pcells import Drawing, LayoutError

CASES = Path(__file__).parent / "cases" / "sizing"
PARAMETERS = drxor2.PARAMETERS


def widths(**changes):
    base = {"wn_a": 0.65, "wp_a": 0.84, "wn_b": 0.65, "wp_b": 0.84}
    base.update(changes)
    return base


def nfet_heights(drawing):
    """Heights of the diffusion pieces below the pad band."""
    pieces = drawing.region(layers.DIFF).merged()
    return sorted({piece.bbox().height() for piece in pieces.each() if piece.bbox().top < template.PAD_Y})


# finger limit

@pytest.mark.parametrize("generator", [drxor2.p_gate, drxor2.n_gate])
def test_finger_under_model_minimum_is_refused(generator):
    with pytest.raises(LayoutError, match="0.410 um finger"):
        floorplan.draw(generator(widths(wn_a=0.41)))


@pytest.mark.parametrize("generator", [drxor2.p_gate, drxor2.n_gate])
def test_finger_at_model_minimum_is_drawn(generator):
    drawing = floorplan.draw(generator(widths(wn_a=0.42, wn_b=0.42)))
    assert nfet_heights(drawing) == [420]


def test_sizing_file_refuses_narrow_finger():
    with pytest.raises(sizing.SizingError, match="wn_a = 0.41 um is under the 0.42 um"):
        sizing.load(CASES / "narrow.toml", PARAMETERS)
    assert sizing.load(CASES / "narrowest.toml", PARAMETERS)["wn_a"] == 0.42


def test_rule_table_keeps_drc_and_model_minimums_apart():
    assert rules.NFET_MIN_DRC.um == 0.36
    assert rules.FINGER_MIN_MODEL.um == 0.42


# template

@pytest.mark.parametrize("sites", [11.5, 0, -3])
def test_cell_width_off_the_site_grid_is_refused(sites):
    drawing = Drawing.new("frame")
    with pytest.raises(LayoutError, match="whole number of sites"):
        template.frame(drawing, sites)


def test_a_row_cell_one_site_past_the_tap_gap_is_refused():
    assert template.MAX_SITES == 59
    at_limit = drsdfp.plan(register_widths())
    at_limit.sites = 59
    drawing = floorplan.draw(at_limit)
    assert drawing.cell.bbox_per_layer(drawing.layout.layer(*layers.BOUNDARY)).width() == 59 * template.SITE
    wide = drsdfp.plan(register_widths())
    wide.sites = 60
    with pytest.raises(LayoutError, match="60 sites is wider than the 59 sites"):
        floorplan.draw(wide)


def test_whole_sites_give_the_unithd_width():
    drawing = Drawing.new("frame")
    assert template.frame(drawing, 12) == 12 * 460


@pytest.mark.parametrize("name", sorted(ALL_CELLS))
def test_cells_are_whole_sites(name):
    spec = ALL_CELLS[name]
    drawing = floorplan.draw(spec.generator(sizing.load(spec.folder / "sizing.toml", spec.parameters)))
    boundary = drawing.cell.bbox_per_layer(drawing.layout.layer(*layers.BOUNDARY))
    assert boundary.width() % template.SITE == 0
    assert boundary.height() == template.HEIGHT


# pins

def crossings(width):
    return [db.Point(x, y) for x in template.li_tracks_x(width) for y in template.li_tracks_y()]


@pytest.mark.parametrize("name", sorted(ALL_CELLS))
def test_every_li1_pin_shape_covers_a_track_crossing(name):
    spec = ALL_CELLS[name]
    drawing = floorplan.draw(spec.generator(sizing.load(spec.folder / "sizing.toml", spec.parameters)))
    points = crossings(drawing.cell.bbox_per_layer(drawing.layout.layer(*layers.BOUNDARY)).width())
    for net in spec.inputs + spec.outputs:
        shapes = db.Region([box for layer, box in drawing.pins[net] if layer == layers.LI]).merged()
        assert not shapes.is_empty(), f"{name} pin {net} has no li1 shape"
        for shape in shapes.each():
            assert any(shape.inside(point) for point in points), f"{name} pin {net} shape {shape} misses every track"


def pin_columns(drawing, net, width) -> set:
    """x of every li1 track crossing that the pin's li1 covers, where the router can land on it."""
    shapes = db.Region([box for layer, box in drawing.pins[net] if layer == layers.LI]).merged()
    return {point.x for point in crossings(width) if any(shape.inside(point) for shape in shapes.each())}


def farthest_apart(first: set, second: set) -> int:
    return max(abs(a - b) for a in first for b in second)


@pytest.mark.parametrize("pair", [("Q", "Q_N"), ("D", "D_N"), ("SI", "SI_N")])
def test_register_rail_pairs_land_at_most_four_sites_apart(pair):
    spec = ALL_CELLS["drsdfp_1"]
    drawing = floorplan.draw(spec.generator(sizing.load(spec.folder / "sizing.toml", spec.parameters)))
    width = drawing.cell.bbox_per_layer(drawing.layout.layer(*layers.BOUNDARY)).width()
    first, second = (pin_columns(drawing, net, width) for net in pair)
    assert first and second
    assert farthest_apart(first, second) <= 4 * template.SITE


def test_pin_distance_check_catches_five_sites():
    drawing = Drawing.new("pins")
    template.frame(drawing, 12)
    for net, x in (("A", 1150), ("B", 1150 + 4 * template.SITE), ("C", 1150 + 5 * template.SITE)):
        drawing.pins[net] = [(layers.LI, db.Box(x - 85, 1105, x + 85, 1275))]
    columns = {net: pin_columns(drawing, net, 12 * template.SITE) for net in "ABC"}
    assert farthest_apart(columns["A"], columns["B"]) == 4 * template.SITE
    assert farthest_apart(columns["A"], columns["C"]) > 4 * template.SITE


def test_track_check_catches_an_off_track_pin():
    off = db.Polygon(db.Box(300, 1105, 470, 1275))
    on = db.Polygon(db.Box(145, 1105, 315, 1275))
    assert not any(off.inside(point) for point in crossings(5060))
    assert any(on.inside(point) for point in crossings(5060))


# sizing file

@pytest.mark.parametrize("case, message", [
    ("absent.toml", "sizing file missing"),
    ("garbled.toml", "not valid TOML"),
    ("no_table.toml", r"no \[widths\] table"),
    ("missing_width.toml", "width wp_b missing"),
    ("not_a_number.toml", "wn_a is not a number"),
    ("off_grid.toml", "wp_a = 0.845 is off the 0.01 um grid"),
    ("unknown_width.toml", "unknown width wx"),
])
def test_bad_sizing_file_fails_clearly(case, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load(CASES / case, PARAMETERS)


# schematic

def test_schematic_fill_needs_every_width():
    with pytest.raises(schematic.SchematicError, match="no width for wp_b"):
        schematic.fill("XP1 a b c d sky130_fd_pr__pfet_01v8 w={wp_b} l=0.15", {"wn_a": 0.5})


def test_schematic_fill_writes_the_sized_value():
    text = schematic.fill("XN1 a b c d sky130_fd_pr__nfet_01v8 w={wn_a} l=0.15", {"wn_a": 0.5})
    assert schematic.devices(text)[0][6] == 0.5


# row limits set by the pad band

def test_widest_nfet_fits_and_one_step_more_is_refused():
    floorplan.draw(drxor2.p_gate(widths(wn_a=0.65, wn_b=0.65)))
    with pytest.raises(LayoutError, match="nfet width 0.660 um leaves no room"):
        floorplan.draw(drxor2.p_gate(widths(wn_a=0.66)))


def test_widest_pfet_fits_and_one_step_more_is_refused():
    floorplan.draw(drxor2.n_gate(widths(wp_a=0.84, wp_b=0.84)))
    with pytest.raises(LayoutError, match="pfet width 0.850 um leaves no room"):
        floorplan.draw(drxor2.n_gate(widths(wp_b=0.85)))


def test_width_off_the_sizing_grid_is_refused_by_the_generator():
    with pytest.raises(LayoutError, match="off the 0.01 um sizing grid"):
        floorplan.draw(drxor2.p_gate(widths(wp_a=0.845)))


# pads above and below the band

def register_widths(**changes):
    spec = REGISTERS["drsdfp_1"]
    base = sizing.load(spec.folder / "sizing.toml", spec.parameters)
    base.update(changes)
    return base


@pytest.mark.parametrize("change, row", [({"wp_mux": 0.43}, "pfet"), ({"wn_mux": 0.43}, "nfet")])
def test_split_column_pads_refuse_a_device_too_wide_for_them(change, row):
    with pytest.raises(LayoutError, match=f"wider than the {row} row beside the mux's select pads"):
        floorplan.draw(drsdfp.plan(register_widths(**change)))


def test_split_column_pads_take_the_widest_devices_that_fit():
    drawing = floorplan.draw(drsdfp.plan(register_widths(wp_mux=0.42, wn_mux=0.42)))
    assert drawing.cell.name == "drsdfp_1"


def test_pads_off_the_band_sit_inside_npc():
    drawing = floorplan.draw(drsdfp.plan(register_widths()))
    poly_licons = drawing.region(layers.LICON) - drawing.region(layers.DIFF)
    band = db.Region(db.Box(-10 ** 6, template.NPC_BAND[0], 10 ** 6, template.NPC_BAND[1]))
    off_band = poly_licons.outside(band)
    assert not off_band.is_empty()
    assert (off_band.sized(rules.NPC_PC.nm) - drawing.region(layers.NPC)).is_empty()


def test_register_flip_flops_are_mirror_images():
    drawing = floorplan.draw(drsdfp.plan(register_widths()))
    width = drawing.cell.bbox_per_layer(drawing.layout.layer(*layers.BOUNDARY)).width()
    left = db.Region(db.Box(0, -10 ** 6, width // 2, 10 ** 6))
    right = db.Region(db.Box(width // 2, -10 ** 6, width, 10 ** 6))
    flip = db.Trans(db.Trans.M90, width, 0)
    for layer in (layers.DIFF, layers.POLY, layers.LICON, layers.LI, layers.MCON, layers.MET1):
        shapes = drawing.region(layer).merged()
        assert ((shapes & left).transformed(flip) ^ (shapes & right)).is_empty(), f"layer {layer} differs"


# balanced XOR

XORS = [(drxor2.p_gate, drxor2.COLUMNS), (drxor2.n_gate, drxor2.COLUMNS)]


def poly_licons_under(drawing, net):
    pads = db.Region([box for layer, box in drawing.pins[net] if layer == layers.LI])
    poly_licons = drawing.region(layers.LICON) - drawing.region(layers.DIFF)
    return poly_licons.interacting(pads).count()


@pytest.mark.parametrize("generator, columns", XORS)
def test_xor_devices_pads_wells_and_implants_are_mirror_images(generator, columns):
    drawing = floorplan.draw(generator(widths(wn_a=0.55, wn_b=0.55)))
    width = template.width_of(drxor2.SITES)
    assert columns.P0 + columns.P9 == width
    flip = db.Trans(db.Trans.M90, width, 0)
    for layer in (layers.DIFF, layers.POLY, layers.LICON, layers.NWELL, layers.NSDM, layers.PSDM, layers.NPC,
                  layers.HVTP):
        shapes = drawing.region(layer).merged()
        assert (shapes.transformed(flip) ^ shapes).is_empty(), f"layer {layer} differs"


@pytest.mark.parametrize("generator, columns", XORS)
def test_xor_a_and_a_n_each_have_two_pads_and_a_strap_across_the_a_stage(generator, columns):
    drawing = floorplan.draw(generator(widths(wn_a=0.55, wn_b=0.55)))
    straps = {}
    for net in ("A", "A_N"):
        met1 = db.Region([box for layer, box in drawing.pins[net] if layer == layers.MET1]).merged()
        assert met1.count() == 1, net
        straps[net] = met1.bbox()
        assert poly_licons_under(drawing, net) == 2, net
    assert straps["A"].left <= columns.P2 - drxor2.LANDING and straps["A"].right >= columns.P7 + drxor2.LANDING
    # A_N's strap crosses both output columns and stops short of A's pads
    assert straps["A_N"].left < columns.P3 and straps["A_N"].right > columns.P6
    assert straps["A_N"].left >= columns.P2 + drxor2.LANDING and straps["A_N"].right <= columns.P7 - drxor2.LANDING


@pytest.mark.parametrize("generator, columns", XORS)
def test_xor_outputs_keep_room_for_an_mcon_on_an_hd_track(generator, columns):
    # the router's mcon on Y or Y_N needs its met1 landing 0.14 um clear of the cell's own met1
    drawing = floorplan.draw(generator(widths(wn_a=0.55, wn_b=0.55)))
    grown = drawing.region(layers.MET1).merged().sized(rules.M1_SPACE.nm)
    across = rules.MCON.nm // 2 + rules.M1_MCON.nm
    for x in (columns.P3, columns.P6):
        free = [y for y in template.M1_TRACKS
                if (db.Region(db.Box(x - drxor2.LANDING, y - across, x + drxor2.LANDING, y + across))
                    & grown).is_empty()]
        assert free, x


# output diffusion in the LEF

def test_buffer_output_diffusion_matches_its_drain_strips():
    # drbufp_1's Y contact is at 0.29 um and the A_N gate at 0.635 um. The diffusion starts 0.125 um
    # before the contact (licon half width plus licon.5a) and stops at the gate edge, 0.075 um before
    # the gate, so each row's strip is 0.395 um long, over the 0.45 um nfet and the 0.84 um pfet.
    drawing = floorplan.draw(drbuf.plan("drbufp_1", {"wn_y": 0.45, "wp_y": 0.84, "wn_yn": 0.45, "wp_yn": 0.84}))
    assert lef.diffusion_area(drawing, "Y") == pytest.approx(0.395 * (0.45 + 0.84), abs=1e-6)


def test_register_output_is_traced_through_its_met1_line():
    # Q's pin is a slot by the centre line; its drain is 12.5 um away at the output inverter
    spec = ALL_CELLS["drsdfp_1"]
    drawing = floorplan.draw(drsdfp.plan(sizing.load(spec.folder / "sizing.toml", spec.parameters)))
    for net in ("Q", "Q_N"):
        assert lef.diffusion_area(drawing, net) > 0.3


def test_output_without_pin_shapes_fails():
    drawing = floorplan.draw(drxor2.p_gate(widths()))
    with pytest.raises(ValueError, match="no pin shapes for Z"):
        lef.diffusion_area(drawing, "Z")


def test_output_touching_no_diffusion_fails():
    drawing = Drawing.new("bare")
    template.frame(drawing, 4)
    box = drawing.box(layers.LI, 500, 500, 670, 1500)
    drawing.pins["Y"] = [(layers.LI, box)]
    with pytest.raises(ValueError, match="touches no diffusion"):
        lef.diffusion_area(drawing, "Y")
