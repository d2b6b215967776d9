# Deliberate test bug: deletes the guard ring of a built cell.
# The fault "deleted guard ring" runs this on sign-off's copy of the build, never on the real one.
import sys

import klayout.db as db

TAP = (65, 44)

path, name = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(path)
layout.cell(name).shapes(layout.layer(*TAP)).clear()
layout.write(path)
