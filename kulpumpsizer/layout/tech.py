import dataclasses

import klayout.db as db

DBU = 0.001

# gds layer and datatype
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "prbndry": (235, 4),
}

# front-end and first-metal rules in um, from the kit deck and magic's drc section
RULES = {
    "diff_width": 0.15,
    "diff_space": 0.27,
    "fet_width": 0.42,
    "fet_length": 0.15,
    "diff_gate_extension": 0.25,
    "poly_width": 0.15,
    "poly_space": 0.21,
    "poly_endcap": 0.13,
    "poly_diff_space": 0.075,
    "licon": 0.17,
    "licon_space": 0.17,
    "licon_gate_space": 0.055,
    "diff_licon_enclosure": 0.04,
    "diff_licon_enclosure_end": 0.06,
    "tap_licon_enclosure_end": 0.12,
    "poly_licon_enclosure": 0.05,
    "poly_licon_enclosure_end": 0.08,
    "poly_licon_diff_space": 0.19,
    "poly_licon_pdiff_space": 0.235,
    "npc_licon_enclosure": 0.1,
    "li_width": 0.17,
    "li_space": 0.17,
    "li_licon_enclosure_end": 0.08,
    "li_area": 0.0561,
    "mcon": 0.17,
    "mcon_space": 0.19,
    "met1_mcon_enclosure": 0.03,
    "met1_mcon_enclosure_end": 0.06,
    "met1_width": 0.14,
    "met1_space": 0.14,
    "met1_area": 0.083,
    "via": 0.15,
    "via_space": 0.17,
    "met1_via_enclosure": 0.055,
    "met1_via_enclosure_end": 0.085,
    "met2_via_enclosure": 0.055,
    "met2_via_enclosure_end": 0.085,
    "met2_width": 0.14,
    "met2_space": 0.14,
    "met2_area": 0.0676,
    "implant_width": 0.38,
    "implant_space": 0.38,
    "implant_enclosure": 0.125,
    "nwell_width": 0.84,
    "nwell_space": 1.27,
    "nwell_pdiff_enclosure": 0.18,
    "nwell_ntap_enclosure": 0.18,
    "nwell_ndiff_space": 0.34,
    "nwell_ptap_space": 0.13,
    "dnwell_width": 3.0,
    "dnwell_space": 6.3,
    "dnwell_nwell_outside": 0.4,
    "dnwell_nwell_inside": 1.03,
    "dnwell_nwell_space": 4.5,
}

# text layers for port labels, one for each metal
LABELS = {
    "li": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}

PINS = {
    "li": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
    "met5": (72, 16),
}


@dataclasses.dataclass(frozen=True)
class Port:
    """A named piece of metal on a cell's edge or surface, in um."""

    name: str
    layer: str
    box: db.DBox

    def moved(self, dx, dy):
        return Port(self.name, self.layer, self.box.moved(dx, dy))


@dataclasses.dataclass
class Block:
    """A cell with its ports, all in um and in the cell's own frame."""

    cell: db.Cell
    ports: dict

    def port(self, name):
        return self.ports[name]


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def box(cell, name, left, bottom, right, top):
    """Draw one rectangle given in um."""
    cell.shapes(layer(cell.layout(), name)).insert(db.DBox(left, bottom, right, top))


def label(cell, metal, text, x, y):
    layout = cell.layout()
    cell.shapes(layout.layer(*LABELS[metal])).insert(db.DText(text, x, y))


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


# mim capacitor and upper vias, um (kit deck and magic rules, magic cut sizes converted to drawn cuts)
CAPM_MIN = 1.0  # capm.1
CAPM_MAX = 40.0  # own limit for one capm side
CAPM_SPACE = 0.84  # capm.2a
CAPM_MET3_ENCLOSURE = 0.14  # capm.3
CAPM_VIA3_ENCLOSURE = 0.14  # capm.4
CAPM_VIA3_SPACE = 0.14  # capm.5
CAPM_VIA2_SPACE = 0.14  # capm.8
CAPM_MET3_SPACE = 1.34  # capm.11 in magic, also covers capm.2b of the kit deck
CAPM_PLATE_GAP = round(CAPM_MET3_SPACE + CAPM_MET3_ENCLOSURE, 3)
VIA2_SIZE = 0.2
VIA2_SPACE = 0.2
VIA2_ENCLOSURE = 0.085  # met2 and met3, the larger two-edge value on every side
VIA3_SIZE = 0.2
VIA3_SPACE = 0.2
VIA3_MET3_ENCLOSURE = 0.09
VIA3_MET4_ENCLOSURE = 0.065
