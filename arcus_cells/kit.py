"""sky130 layers and the design rules that the drawing uses, under the kit's rule names."""

import math
import os
import re
from pathlib import Path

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
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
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
    "m2.4": 0.055,          # met2 enclosure of via
    "m2.5": 0.085,          # met2 enclosure of via on one of two adjacent sides
    "m2.6": 0.0676,         # met2 area, um2
    "via.4a": 0.055,        # met1 enclosure of via
    "via2.1a": 0.2,         # via2 size
    "via2.2": 0.2,          # via2 spacing
    "via2.4": 0.04,         # met2 enclosure of via2
    "via2.4a": 0.085,       # met2 enclosure of via2 on one of two adjacent sides
    "m3.1": 0.3,            # met3 width
    "m3.2": 0.3,            # met3 spacing
    "m3.4": 0.065,          # met3 enclosure of via2
    "m3.6": 0.24,           # met3 area, um2
}


def rule(name):
    return RULES[name]


def model(kind):
    return MODELS[kind]


def vth0_sigma(kind, w, l):
    """Sigma in V of one nfet_01v8 finger's threshold in the kit's combined library, which sign-off simulates.

    Its one mismatch draw is on vth0: a slope over sqrt(w l), times the geometry factor of three
    terms in 1/l, 1/w and 1/(w l) by which delvto multiplies it. pfet_01v8 writes its factor in
    another form, which this does not read.
    """
    models = Path(os.environ["PDK_ROOT"]) / PDK / "libs.tech" / "combined" / "continuous"
    name = MODELS[kind]
    slope = re.search(rf"(?m)^\+ sw_mm_vth0_{name} = (\S+) ;", (models / "models_global.spice").read_text())
    cell = re.search(rf"(?ms)^\.subckt +{name} +d g s b .*?^\.ends {name}$", (models / "models_fet.spice").read_text())
    if not slope or not cell:
        raise ValueError(f"{models}: no mismatch slope or subcircuit for {name}")
    draws = [line for line in cell[0].splitlines() if "AGAUSS" in line and not line.startswith("*")]
    if len(draws) != 1 or f"sw_mm_vth0_{name}*" not in draws[0]:
        raise ValueError(f"{name}: the subcircuit draws {len(draws)} mismatch terms, not one on vth0")
    term = r"\(([-\d.]+)\*([-\d.]+)/{}\+([-\d.]+)\)"
    terms = r"\*".join(term.format(size) for size in ("l", "w", r"\(w\*l\)"))
    found = re.search(rf"(?m)^\+ delvto = \{{swx_vth\*{terms}\}}$", cell[0])
    if not found:
        raise ValueError(f"{name}: delvto is not the three-term geometry factor")
    values = [float(value) for value in found.groups()]
    factor = 1.0
    for (scale, size, offset), divisor in zip((values[0:3], values[3:6], values[6:9]), (l, w, w * l)):
        factor *= scale * size / divisor + offset
    return float(slope[1]) / math.sqrt(w * l) * factor
