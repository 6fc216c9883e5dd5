"""SKY130 dimensions used by the PCells and generators, in um, under the kit's rule names."""

from typing import NamedTuple


class Rule(NamedTuple):
    name: str
    um: float
    about: str

    @property
    def nm(self) -> int:
        return round(self.um * 1000)


# grid
GRID = Rule("x.1b", 0.005, "manufacturing grid")

# diffusion
DIFF_WIDTH = Rule("difftap.1", 0.15, "diffusion width")
DIFF_SPACE = Rule("difftap.3", 0.27, "diffusion spacing")
NWELL_PDIFF = Rule("difftap.8", 0.18, "n-well enclosure of p+ diffusion")
NDIFF_NWELL = Rule("difftap.9", 0.34, "n+ diffusion to n-well spacing")

# poly
POLY_WIDTH = Rule("poly.1a", 0.15, "poly width, also the gate length L")
POLY_SPACE = Rule("poly.2", 0.21, "poly spacing")
POLY_DIFF = Rule("poly.4", 0.075, "field poly to diffusion spacing")
DIFF_PAST_GATE = Rule("poly.7", 0.25, "diffusion extension past a gate")
POLY_ENDCAP = Rule("poly.8", 0.13, "poly extension past a gate")

# local interconnect contact
LICON = Rule("licon.1", 0.17, "licon size")
LICON_SPACE = Rule("licon.2", 0.17, "licon spacing")
LICON_NPC = Rule("licon.4", 0.09, "diffusion licon to npc spacing")
DIFF_LICON = Rule("licon.5a", 0.04, "diffusion enclosure of licon")
DIFF_LICON_END = Rule("licon.5c", 0.06, "diffusion enclosure of licon, one pair of sides")
POLY_LICON = Rule("licon.8", 0.05, "poly enclosure of licon")
POLY_LICON_END = Rule("licon.8a", 0.08, "poly enclosure of licon, one pair of sides")
LICON_GATE = Rule("licon.11", 0.055, "diffusion licon to gate spacing")
PC_DIFF = Rule("licon.14", 0.19, "poly licon to diffusion spacing")
PC_PDIFF = Rule("licon.9", 0.235, "poly licon to p+ diffusion spacing (licon.9 with psd.5a)")
NPC_PC = Rule("licon.15", 0.10, "npc enclosure of poly licon")

# local interconnect
LI_WIDTH = Rule("li.1", 0.17, "li1 width")
LI_SPACE = Rule("li.3", 0.17, "li1 spacing")
LI_LICON_END = Rule("li.5", 0.08, "li1 enclosure of licon, one pair of sides")
LI_AREA = Rule("li.6", 0.0561, "li1 area, um2")

# metal 1 contact and metal 1
MCON = Rule("ct.1", 0.17, "mcon size")
MCON_SPACE = Rule("ct.2", 0.19, "mcon spacing")
M1_WIDTH = Rule("m1.1", 0.14, "met1 width")
M1_SPACE = Rule("m1.2", 0.14, "met1 spacing")
M1_MCON = Rule("m1.4", 0.03, "met1 enclosure of mcon")
M1_MCON_END = Rule("m1.5", 0.06, "met1 enclosure of mcon, one pair of sides")
M1_AREA = Rule("m1.6", 0.083, "met1 area, um2")

# implants and wells
IMPLANT_DIFF = Rule("nsd.5a", 0.125, "implant enclosure of diffusion")
IMPLANT_WIDTH = Rule("nsd.2", 0.38, "implant width")
NPC_WIDTH = Rule("npc.1", 0.27, "npc width")
NWELL_WIDTH = Rule("nwell.1", 0.84, "n-well width")

# threshold-voltage layers
HVTP_WIDTH = Rule("hvtp.1", 0.38, "hvtp width")
HVTP_PFET = Rule("hvtp.4", 0.18, "hvtp to non-hvt pfet spacing")
LVT_FET_SPACE = Rule("lvtn.3a", 0.36, "lvt device to non-lvt device spacing")
LVT_HVTP_SPACE = Rule("lvtn.9", 0.74, "lvt device to hvt pfet spacing")

# devices
NFET_MIN_DRC = Rule("difftap.2", 0.36, "narrowest nfet the rules allow in a standard cell")
PFET_MIN_DRC = Rule("difftap.2", 0.42, "narrowest pfet the rules allow")
FINGER_MIN_MODEL = Rule("model", 0.42, "narrowest finger with a bin in the combined ngspice models")
GATE_LENGTH = Rule("poly.1a", 0.15, "gate length")

# unithd template
SITE_WIDTH = Rule("unithd", 0.46, "site width")
ROW_CELL_MAX = Rule("tapcell -distance 14", 27.14,
                    "widest row cell, 59 sites: the sky130hd flow's taps stand 28 um apart in inner rows")
CELL_HEIGHT = Rule("unithd", 2.72, "cell height")
RAIL_WIDTH = Rule("unithd", 0.48, "met1 rail width")
LI_TRACK_X = (Rule("li1 track", 0.23, "x offset"), Rule("li1 track", 0.46, "x pitch"))
LI_TRACK_Y = (Rule("li1 track", 0.17, "y offset"), Rule("li1 track", 0.34, "y pitch"))

ALL = [value for value in list(globals().values()) if isinstance(value, Rule)]
