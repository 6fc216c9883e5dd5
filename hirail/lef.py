"""Writes a cell's LEF abstract from its drawing: pins from the pin shapes, everything else on li1 and
met1 as obstruction."""

import klayout.db as db

from hirail import layers
from hirail import template as t

LEF_LAYER = {layers.LI: "li1", layers.MET1: "met1"}


def rectangles(region: db.Region) -> list:
    boxes = region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    result = []
    for polygon in boxes.each():
        box = polygon.bbox()
        if polygon.area() != box.area():
            raise ValueError(f"non-rectangular piece {polygon} in a LEF shape")
        result.append(box)
    return sorted(result, key=lambda box: (box.bottom, box.left, box.top, box.right))


def um(value: int) -> str:
    return f"{value / 1000:.3f}"


def rect_lines(boxes, indent="        ") -> list:
    return [f"{indent}RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;" for b in boxes]


def net_metal(drawing, net: str) -> db.Region:
    """li1 of a net, traced from its pin shapes through li1, mcons and met1."""
    li = drawing.region(layers.LI).merged()
    met1 = drawing.region(layers.MET1).merged()
    mcons = drawing.region(layers.MCON)
    pins = drawing.pins.get(net, [])
    if not pins:
        raise ValueError(f"{drawing.cell.name}: no pin shapes for {net}")
    li_net = li.interacting(db.Region([box for layer, box in pins if layer == layers.LI]))
    met1_net = met1.interacting(db.Region([box for layer, box in pins if layer == layers.MET1]))
    while True:
        cuts = mcons.interacting(li_net) + mcons.interacting(met1_net)
        grown_li, grown_met1 = li.interacting(cuts) + li_net, met1.interacting(cuts) + met1_net
        if grown_li.merged().area() == li_net.merged().area() and \
                grown_met1.merged().area() == met1_net.merged().area():
            return li_net.merged()
        li_net, met1_net = grown_li.merged(), grown_met1.merged()


def diffusion_area(drawing, net: str) -> float:
    """Source and drain diffusion (um2) that a net's licons touch, for ANTENNADIFFAREA."""
    diffusion = drawing.region(layers.DIFF)
    licons = drawing.region(layers.LICON).interacting(net_metal(drawing, net)) & diffusion
    pieces = (diffusion - drawing.region(layers.POLY)).merged().interacting(licons)
    if pieces.is_empty():
        raise ValueError(f"{drawing.cell.name}: output {net} touches no diffusion")
    return pieces.area() * drawing.layout.dbu ** 2


def write(drawing, directions: dict, gate_area: dict, width: int) -> str:
    name = drawing.cell.name
    lines = [
        "VERSION 5.7 ;",
        "  NOWIREEXTENSIONATPIN ON ;",
        '  DIVIDERCHAR "/" ;',
        '  BUSBITCHARS "[]" ;',
        f"MACRO {name}",
        "  CLASS CORE ;",
        f"  FOREIGN {name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {um(width)} BY {um(t.HEIGHT)} ;",
        "  SYMMETRY X Y R90 ;",
        "  SITE unithd ;",
    ]
    pinned = {layer: db.Region() for layer in LEF_LAYER}
    for net in sorted(directions):
        direction = directions[net]
        use = {"VPWR": "POWER", "VPB": "POWER", "VGND": "GROUND", "VNB": "GROUND"}.get(net, "SIGNAL")
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if net in ("VPWR", "VGND"):
            lines.append("    SHAPE ABUTMENT ;")
        if net in gate_area:
            lines.append(f"    ANTENNAGATEAREA {gate_area[net]:.6f} ;")
        if direction == "OUTPUT":
            lines.append(f"    ANTENNADIFFAREA {diffusion_area(drawing, net):.6f} ;")
        lines.append("    PORT")
        if net == "VPB":
            lines += ["      LAYER nwell ;"] + rect_lines(rectangles(drawing.region(layers.NWELL)))
        elif net == "VNB":
            lines += ["      LAYER pwell ;"] + rect_lines(rectangles(drawing.region(layers.PWELL_PIN)))
        else:
            for layer, lef_layer in LEF_LAYER.items():
                shapes = db.Region([box for shape_layer, box in drawing.pins.get(net, []) if shape_layer == layer])
                if shapes.is_empty():
                    continue
                pinned[layer] += shapes
                lines += [f"      LAYER {lef_layer} ;"] + rect_lines(rectangles(shapes))
        lines += ["    END", f"  END {net}"]

    lines.append("  OBS")
    for layer, lef_layer in LEF_LAYER.items():
        rest = drawing.region(layer) - pinned[layer]
        if not rest.is_empty():
            lines += [f"      LAYER {lef_layer} ;"] + rect_lines(rectangles(rest))
    lines += ["  END", f"END {name}", "END LIBRARY", ""]
    return "\n".join(lines)
