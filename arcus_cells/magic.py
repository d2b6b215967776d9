"""Magic's capacitance extraction of one cell of a GDS file, with the settings of signoff's own."""

import os
import re
import subprocess
from pathlib import Path

TIME = 300                  # s
VALUE = re.compile(r"([0-9.]+(?:e[-+]?[0-9]+)?)([afp]?)")
UNITS = {"a": 1e-3, "f": 1.0, "p": 1e3, "": 1e15}         # to fF; no suffix is farads

SCRIPT = """crashbackups stop
if {{[catch {{
drc off
gds read "{gds}"
load "{cell}"
select top cell
expand
{style}extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o "{cell}.spice"
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "\\nSCRIPT FINISHED" }}
quit -noprompt
"""


class MagicError(Exception):
    pass


def femtofarads(word):
    """A capacitance as Magic writes it (1.5f, 250a) or as signoff does (1.5e-15) in fF, None where unreadable."""
    match = VALUE.fullmatch(word.lower())
    return float(match[1]) * UNITS[match[2]] if match else None


def extract(gds, cell, folder, style=None):
    """(CELL.spice, CELL.ext) written in folder, capacitance only.

    style names an extraction style of the kit's tech file, such as ngspice(hrhc); None keeps the default,
    which signoff uses.
    """
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MagicError("PDK_ROOT is not set")
    rc = Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise MagicError(f"{rc}: no Magic set-up for sky130A")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{cell}.tcl"
    chosen = f"extract style {style}\n" if style else ""
    script.write_text(SCRIPT.format(gds=Path(gds).resolve(), cell=cell, style=chosen))
    spice, ext, log = folder / f"{cell}.spice", folder / f"{cell}.ext", folder / f"{cell}.log"
    for stale in (spice, ext):
        stale.unlink(missing_ok=True)
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name], cwd=folder,
                              capture_output=True, text=True, timeout=TIME)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MagicError(f"magic on {cell}: {error}") from None
    log.write_text(done.stdout + done.stderr)
    if style and f'Extraction style is now "{style}"' not in done.stdout:
        raise MagicError(f"magic did not take the style {style} on {cell}, see {log}")
    if done.returncode or "SCRIPT FINISHED" not in done.stdout or not spice.is_file():
        raise MagicError(f"magic failed on {cell} (exit {done.returncode}), see {log}")
    return spice, ext
