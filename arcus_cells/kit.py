"""sky130 layers and the design rules that the drawing uses, under the kit's rule names."""

NAME = "sky130"
PDK = "sky130A"
GRID = 0.005                # um, manufacturing grid
DBU = 0.001                 # um per database unit

MODELS = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
}

# LAYERS (layer, datatype) from the kit's GDS layer map
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "prbndry": (235, 4),
}

# RULES in um, named as in the kit's periodic design rules
RULES = {
    "nwell.1": 0.84,        # nwell width
    "nwell.2a": 1.27,       # nwell spacing
    "difftap.1": 0.15,      # diff or tap width
    "difftap.2": 0.42,      # width of a diff that forms a transistor
    "difftap.3": 0.27,      # diff or tap spacing
    "difftap.8": 0.18,      # nwell enclosure of p+ diff
    "difftap.9": 0.34,      # n+ diff to nwell
    "difftap.10": 0.18,     # nwell enclosure of n+ tap
    "difftap.11": 0.13,     # p+ tap to nwell
    "poly.1a": 0.15,        # poly width, so the least gate length
    "poly.2": 0.21,         # poly spacing
    "poly.4": 0.075,        # poly on field to diff
    "poly.5": 0.055,        # poly on field to tap
    "poly.7": 0.25,         # diff extension beyond gate
    "poly.8": 0.13,         # poly extension beyond diff
    "licon.1": 0.17,        # licon size
    "licon.2": 0.17,        # licon spacing
    "licon.5a": 0.04,       # diff enclosure of licon
    "licon.5c": 0.06,       # diff enclosure of licon on one of two adjacent sides
    "licon.7": 0.12,        # tap enclosure of licon in one direction
    "licon.8": 0.05,        # poly enclosure of licon
    "licon.8a": 0.08,       # poly enclosure of licon on one of two adjacent sides
    "licon.11": 0.055,      # licon on diff to gate
    "licon.14": 0.19,       # licon on poly to diff
    "licon.15": 0.10,       # npc enclosure of licon on poly
    "npc.1": 0.27,          # npc width
    "npc.4": 0.09,          # npc to gate
    "nsd.5a": 0.125,        # implant enclosure of diff or tap
    "nsd.1": 0.38,          # implant width and spacing
    "li.1": 0.17,           # li1 width
    "li.3": 0.17,           # li1 spacing
    "li.5": 0.08,           # li1 enclosure of licon on one of two adjacent sides
    "li.6": 0.0561,         # li1 area, um2
    "ct.1": 0.17,           # mcon size
    "ct.2": 0.19,           # mcon spacing
    "m1.1": 0.14,           # met1 width
    "m1.2": 0.14,           # met1 spacing
    "m1.4": 0.03,           # met1 enclosure of mcon
    "m1.5": 0.06,           # met1 enclosure of mcon on one of two adjacent sides
    "m1.6": 0.083,          # met1 area, um2
    "via.1a": 0.15,         # via size
    "via.2": 0.17,          # via spacing
    "via.5a": 0.085,        # met1 enclosure of via on one of two adjacent sides
    "m2.1": 0.14,           # met2 width
    "m2.2": 0.14,           # met2 spacing
    "m2.5": 0.085,          # met2 enclosure of via on one of two adjacent sides
}


def rule(name):
    return RULES[name]


def model(kind):
    return MODELS[kind]
