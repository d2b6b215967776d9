# Deliberate test bug: deletes the p+ guard ring around the NMOS region of a built block.
# The fault "deleted block guard ring" runs this on sign-off's copy of the build, never on the real one.
# Only the top cell's tap under psdm and outside the n-well goes, so the n+ ring of the PMOS region stays.
import sys

import klayout.db as db

NWELL = (64, 20)
TAP = (65, 44)
PSDM = (94, 20)

path, name = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(path)
top = layout.cell(name)
shapes = top.shapes(layout.layer(*TAP))
tap = db.Region(shapes)
ring = (tap & db.Region(top.shapes(layout.layer(*PSDM)))) - db.Region(top.shapes(layout.layer(*NWELL)))
if ring.is_empty():
    sys.exit(f"{path}: {name} has no p+ tap in its top cell")
shapes.clear()
shapes.insert(tap - ring)
layout.write(path)
