"""GDS view through klayout.db, one cell per primitive."""

import klayout.db as db

from .. import kit


def layout(drawing):
    result = db.Layout()
    result.dbu = kit.DBU
    cell = result.create_cell(drawing.name)
    regions = {}
    for rect in drawing.rects + drawing.pins:
        regions.setdefault(rect.layer, db.Region()).insert(db.Box(*rect.box))
    for name, region in sorted(regions.items()):
        index = result.layer(*kit.LAYERS[name])
        cell.shapes(index).insert(region.merged())
    for label in drawing.labels:
        index = result.layer(*kit.LAYERS[label.layer])
        cell.shapes(index).insert(db.Text(label.text, db.Trans(label.x, label.y)))
    return result


def write(drawing, path):
    layout(drawing).write(str(path))
