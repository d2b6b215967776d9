"""The comparator's wiring extracted at the kit's maximum capacitance, for signoff/comparator_cmax.toml."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from arcus_cells.check import InputError, read_layout  # noqa: E402
from arcus_cells.magic import MagicError, extract as extract_cell, femtofarads  # noqa: E402

GDS = ROOT / "build" / "gds" / "comparator.gds"
NOMINAL = ROOT / "build" / "extracted" / "comparator.spice"
OUT = ROOT / "build" / "extracted" / "comparator_cmax.spice"
WORK = ROOT / "build" / "extract_cmax"
CELL = "comparator"
NOMINAL_STYLE = "ngspice()"
MAXIMUM_STYLE = "ngspice(hrhc)"     # sky130A.tech: parasitic capacitance values for maximum corner
TOLERANCE = 1e-4                    # fF, on the nominal run against signoff's netlist (5 digits printed)


class ExtractError(Exception):
    pass


# FLATTEN

def flatten(gds, out):
    """The block as sign-off reads it: the subcells' labels dropped and the top cell flattened."""
    try:
        layout, top = read_layout(gds, CELL)
    except InputError as error:
        raise ExtractError(str(error)) from None
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for layer in layout.layer_indexes():
            shapes = cell.shapes(layer)
            for text in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(text)
    top.flatten(-1, True)
    top.name = "flat"
    layout.write(str(out))


# EXTRACTION

def magic(gds, style, folder):
    try:
        spice, _ = extract_cell(gds, "flat", folder, style)
    except MagicError as error:
        raise ExtractError(str(error)) from None
    return spice


# NETLISTS

def farads(word, where):
    """A capacitance in fF, from Magic's 1.5f or signoff's 1.5e-15."""
    value = femtofarads(word)
    if value is None:
        raise ExtractError(f"{where}: unreadable capacitance {word!r}")
    return value


def read(path):
    """(ports, devices, capacitors) of the one subcircuit in path.

    devices is a list of (nets, rest of the line), capacitors a dict of sorted net pairs to fF, summed.
    """
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path}: no netlist")
    ports, devices, capacitors, inside, seen = None, [], {}, False, 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("$")[0].split()
        where = f"{path}:{number}"
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if inside or len(words) < 2:
                raise ExtractError(f"{where}: a .subckt inside another or without a name")
            inside, ports, seen = True, words[2:], seen + 1
        elif head == ".ends":
            if not inside:
                raise ExtractError(f"{where}: .ends without .subckt")
            inside = False
        elif head == ".end" and not inside:
            continue
        elif not inside:
            raise ExtractError(f"{where}: {words[0]} outside the subcircuit")
        elif head[0] == "x" and len(words) == 12:
            devices.append((words[1:5], words[5:]))
        elif head[0] == "c" and len(words) == 4:
            key = tuple(sorted(words[1:3]))
            capacitors[key] = capacitors.get(key, 0.0) + farads(words[3], where)
        else:
            raise ExtractError(f"{where}: not a MOSFET or a capacitor: {line.strip()}")
    if inside:
        raise ExtractError(f"{path}: the subcircuit has no .ends")
    if seen != 1:
        raise ExtractError(f"{path}: {seen} subcircuits, expected one")
    if not devices:
        raise ExtractError(f"{path}: no devices")
    return ports, devices, {key: value for key, value in capacitors.items() if value > 0}


def net_names(own, signoff):
    """Magic's names of the flattened block to signoff's, matched device by device.

    Magic lists the devices of one layout in one order, so device i of our run is device i of
    signoff's. Each name must map to exactly one name and back.
    """
    if len(own) != len(signoff):
        raise ExtractError(f"{len(own)} devices against signoff's {len(signoff)}")
    names, back = {}, {}
    for index, ((nets, rest), (their_nets, their_rest)) in enumerate(zip(own, signoff)):
        if rest != their_rest:
            raise ExtractError(f"device {index}: {' '.join(rest)} against signoff's {' '.join(their_rest)}")
        for net, theirs in zip(nets, their_nets):
            if names.setdefault(net, theirs) != theirs:
                raise ExtractError(f"device {index}: net {net} is both {names[net]} and {theirs} in signoff's netlist")
            if back.setdefault(theirs, net) != net:
                raise ExtractError(f"device {index}: nets {back[theirs]} and {net} are both {theirs} in signoff's netlist")
    return names


def renamed(capacitors, names, where):
    out = {}
    for (a, b), value in capacitors.items():
        if a not in names or b not in names:
            raise ExtractError(f"{where}: capacitor {a} {b} on a net that no device touches")
        key = tuple(sorted((names[a], names[b])))
        out[key] = out.get(key, 0.0) + value
    return out


def same(ours, theirs):
    """Where two sets of capacitors differ, in words; empty when they agree within TOLERANCE."""
    faults = [f"{a}-{b}: {ours.get((a, b), 0.0):.5f} fF against signoff's {theirs.get((a, b), 0.0):.5f} fF"
              for a, b in sorted(set(ours) | set(theirs))
              if abs(ours.get((a, b), 0.0) - theirs.get((a, b), 0.0)) > TOLERANCE]
    return faults


def write(path, ports, devices, names, capacitors):
    lines = [f"* {CELL}, extracted by Magic with style {MAXIMUM_STYLE}, capacitance only, by "
             "designs/comparator/extract_cmax.py",
             f".subckt {CELL} {' '.join(ports)}"]
    for index, (nets, rest) in enumerate(devices):
        lines.append(f"X{index} {' '.join(names[net] for net in nets)} {' '.join(rest)}")
    for index, ((a, b), value) in enumerate(sorted(capacitors.items())):
        lines.append(f"Cw{index} {a} {b} {value * 1e-15:.5e}")
    lines.append(f".ends {CELL}")
    part = Path(path).with_suffix(".part")
    part.write_text("\n".join(lines) + "\n")
    part.replace(path)


def extract(gds, nominal, out, work):
    work.mkdir(parents=True, exist_ok=True)
    ports, their_devices, their_capacitors = read(nominal)
    flat = work / "flat.gds"
    flatten(gds, flat)

    # the nominal style first, which must give signoff's netlist again
    _, own_devices, own_capacitors = read(magic(flat, NOMINAL_STYLE, work / "nominal"))
    names = net_names(own_devices, their_devices)
    faults = same(renamed(own_capacitors, names, "nominal"), their_capacitors)
    if faults:
        raise ExtractError(f"the nominal style does not give signoff's {nominal}: " + "; ".join(faults[:5]))

    _, devices, capacitors = read(magic(flat, MAXIMUM_STYLE, work / "maximum"))
    if [rest for _, rest in devices] != [rest for _, rest in own_devices]:
        raise ExtractError(f"style {MAXIMUM_STYLE} extracts other devices than {NOMINAL_STYLE}")
    maximum = renamed(capacitors, names, "maximum")
    write(out, ports, [(nets, rest) for nets, rest in devices], names, maximum)
    return their_capacitors, maximum


def main(argv=None):
    parser = argparse.ArgumentParser(prog="extract_cmax.py")
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--nominal", type=Path, default=NOMINAL, help="signoff extract's netlist of the block")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--work", type=Path, default=WORK)
    args = parser.parse_args(argv)
    try:
        nominal, maximum = extract(args.gds, args.nominal, args.out, args.work)
    except ExtractError as error:
        print(f"extract_cmax.py: {error}", file=sys.stderr)
        return 1
    total = sum(nominal.values()), sum(maximum.values())
    print(f"wrote {args.out}: {total[1]:.3f} fF of wiring against {total[0]:.3f} fF nominal "
          f"({total[1] / total[0]:.3f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
