"""A description to its views: GDS, SPICE, LEF and the description beside them."""

import json
import os
from pathlib import Path

from .describe import to_dict
from .primitives import cross_pair, device_array, mosfet
from .views import gds, lef, spice

DRAWERS = {"mosfet": mosfet.draw, "pair": device_array.draw, "array": device_array.draw, "mirror": device_array.draw,
           "cross": cross_pair.draw}
VIEWS = {"gds": "gds", "spice": "spice", "lef": "lef", "desc": "json"}
GENERATOR = "arcus-cells build"


def draw(description, ring=True):
    """The primitive's drawing, inside its own guard ring, or bare for a block's region."""
    return DRAWERS[description.primitive](description, ring)


def targets(name, out):
    out = Path(out)
    return {view: out / view / f"{name}.{suffix}" for view, suffix in VIEWS.items()}


def write_views(description, drawing, out):
    """Write every view under a temporary name, then rename them all."""
    final = targets(description.name, out)
    staged = {}
    try:
        for view, path in final.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            staged[view] = path.with_name(f".part.{path.name}")
        try:
            gds.write(drawing, staged["gds"])
        except RuntimeError as error:       # klayout reports a failed write as a RuntimeError
            raise OSError(str(error)) from None
        spice.write(drawing, staged["spice"], GENERATOR)
        lef.write(drawing, staged["lef"], GENERATOR)
        staged["desc"].write_text(json.dumps(to_dict(description), indent=2) + "\n")
    except Exception:
        # A clean-up that fails as well must not hide the first error
        for path in staged.values():
            try:
                path.unlink(missing_ok=True)
            except OSError:
                pass
        raise
    for view, path in staged.items():
        os.replace(path, final[view])
    return final


def build(descriptions, out="build"):
    """Draw every cell first, so one bad description leaves all earlier outputs in place."""
    names = [description.name for description in descriptions]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ValueError(f"cell {twice[0]} is described twice, and its views would overwrite each other")
    drawings = [(description, draw(description)) for description in descriptions]
    return [write_views(description, drawing, out) for description, drawing in drawings]
