# Deliberate test bug: lengthens the d1 cross route of a built cross-coupled pair by 0.1 um.
# The fault "lengthened cross route" runs this on sign-off's copy of the build, never on the real one.
# d1 leaves the axis on met2 furthest to the right, so its met2 is the rightmost; its lower end grows.
import sys

import klayout.db as db

MET2 = (69, 20)

path, name = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(path)
shapes = layout.cell(name).shapes(layout.layer(*MET2))
route = max(db.Region(shapes).merged().each(), key=lambda polygon: polygon.bbox().right).bbox()
grow = round(0.1 / layout.dbu)
shapes.insert(db.Box(route.right - round(0.32 / layout.dbu), route.bottom - grow, route.right, route.bottom))
layout.write(path)
