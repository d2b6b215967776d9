"""Candidate sizings of the StrongARM comparator, typed out as schematics for the sizing study.

Each device is (fingers, w, l) in um. The netlist has the ports, nodes and instance names of
designs/comparator/comparator.spice, one instance per finger, and junction figures of fingers that
share their inner strips (0.29 um strips, as the library draws them).
"""

import sys
from pathlib import Path

STRIP = 0.29

# ROW-END DUMMIES
# Candidates whose input and compensation pairs have 4 or 8 fingers and whose latches have an even count
# are written as the library draws them: each pair one ABBA row of units of two fingers, each latch a
# cross-coupled row, with one dummy finger at each row end and every finger on shared strips. A dummy
# with its source on t, drive, P or Q is a device to LVS and stays in. The PMOS latch's dummies are all
# on vdd and are left out. A candidate without compensation counts by its input pair and latches.
# The other candidates (6 or 7 input fingers, 2, 3, 5 or 6 compensation fingers, the shift runs) keep
# the netlist of the search.
ROWS = {"input": "pair", "compensation": "pair", "latch_n": "latch", "latch_p": "latch"}
DUMMIES = {"M2": ("MD1_0", "MD1_1"), "MC2": ("MDC_0", "MDC_1"), "M3": ("MD3",), "M4": ("MD4",)}

# DEVICES: name, kind, drain, gate, source, bulk, size key
DEVICES = [
    ("M0", "n", "t", "clk", "vss", "vss", "tail"),
    ("M1", "n", "p", "inp", "t", "vss", "input"),
    ("M2", "n", "q", "inn", "t", "vss", "input"),
    ("M3", "n", "x", "y", "p", "vss", "latch_n"),
    ("M4", "n", "y", "x", "q", "vss", "latch_n"),
    ("M5", "p", "x", "y", "vdd", "vdd", "latch_p"),
    ("M6", "p", "y", "x", "vdd", "vdd", "latch_p"),
    ("S1", "p", "p", "clk", "vdd", "vdd", "reset_pq"),
    ("S2", "p", "q", "clk", "vdd", "vdd", "reset_pq"),
    ("S3", "p", "x", "clk", "vdd", "vdd", "reset_xy"),
    ("S4", "p", "y", "clk", "vdd", "vdd", "reset_xy"),
    ("MIN1", "n", "outp", "x", "vss", "vss", "inverter_n"),
    ("MIP1", "p", "outp", "x", "vdd", "vdd", "inverter_p"),
    ("MIN2", "n", "outn", "y", "vss", "vss", "inverter_n"),
    ("MIP2", "p", "outn", "y", "vdd", "vdd", "inverter_p"),
    ("MC1", "n", "drive", "inp", "drive", "vss", "compensation"),
    ("MC2", "n", "drive", "inn", "drive", "vss", "compensation"),
]

BASE = {
    "tail": (4, 1.0, 0.15),
    "input": (4, 1.0, 0.5),
    "latch_n": (2, 1.0, 0.15),
    "latch_p": (2, 1.0, 0.15),
    "reset_pq": (1, 0.5, 0.15),
    "reset_xy": (1, 0.5, 0.15),
    "inverter_n": (1, 0.5, 0.15),
    "inverter_p": (1, 1.0, 0.15),
    "compensation": (2, 1.0, 0.5),
    "drive": "clk",
    "buffer1_n": (1, 0.42, 0.15),
    "buffer1_p": (1, 0.84, 0.15),
    "buffer2_n": (1, 0.42, 0.15),
    "buffer2_p": (1, 0.42, 0.15),
}

def buffered(stage1, stage2, **change):
    """A candidate whose compensation is driven through two inverters of stage1 and stage2 fingers."""
    return {"drive": "buffer", "buffer1_n": (stage1, 0.5, 0.15), "buffer1_p": (stage1, 1.0, 0.15),
            "buffer2_n": (stage2, 0.5, 0.15), "buffer2_p": (stage2, 1.0, 0.15), **change}


# CANDIDATES in the order the study tried them; the names are those of doc/comparator_sizing_history.rst
CANDIDATES = {
    "base": {},
    "in8": {"input": (8, 1.0, 0.5)},
    "in4l1": {"input": (4, 1.0, 1.0)},
    "latch2x": {"latch_n": (4, 1.0, 0.15), "latch_p": (4, 1.0, 0.15)},
}

# offset sensitivity: 10 mV on the gate of one device at a time
for _device in ("M1", "M3", "M5", "S1", "S3", "MC1"):
    CANDIDATES[f"shift_{_device}"] = {"shift": (_device, 0.01)}

# kick without compensation, and clock-driven compensation at WL = 3 um2
CANDIDATES["nocomp"] = {"compensation": None}
CANDIDATES["in6_nocomp"] = {"input": (6, 1.0, 0.5), "compensation": None}
for _comp in [(2, 1.0, 0.5), (3, 1.0, 0.5), (4, 1.0, 0.5), (2, 1.0, 0.75), (3, 1.0, 0.75), (2, 1.0, 1.0), (3, 1.0, 0.6)]:
    CANDIDATES["in6_c%d_%g_%g" % _comp] = {"input": (6, 1.0, 0.5), "compensation": _comp}

# drive through two inverters: a weak second stage, then stronger stages
for _name, _p2, _l2 in [("b1", 0.42, 0.15), ("b2", 0.84, 0.15), ("b3", 0.42, 0.3), ("b4", 0.42, 0.5), ("b5", 1.0, 0.15)]:
    for _comp in [(3, 1.0, 0.5), (4, 1.0, 0.5)]:
        CANDIDATES[f"in6_{_name}_c%d_%g_%g" % _comp] = {
            "input": (6, 1.0, 0.5), "compensation": _comp, "drive": "buffer",
            "buffer1_n": (1, 0.42, 0.15), "buffer1_p": (1, 0.84, 0.15),
            "buffer2_p": (1, _p2, _l2), "buffer2_n": (1, 0.42, _l2)}
for _name, _stage1, _stage2 in [("s1", 1, 1), ("s2", 1, 2), ("s3", 2, 2), ("s4", 2, 4)]:
    for _comp in [(4, 1.0, 0.5), (5, 1.0, 0.5), (6, 1.0, 0.5)]:
        CANDIDATES[f"in6_{_name}_c%d_%g_%g" % _comp] = buffered(_stage1, _stage2, input=(6, 1.0, 0.5), compensation=_comp)

# a smaller tail, so that the input pair draws its charge over the drive's edge
for _tail_name, _tail in [("t1", (1, 1.0, 0.15)), ("t2", (2, 1.0, 0.15)), ("th", (1, 0.5, 0.15))]:
    for _name, _stage1, _stage2 in [("s1", 1, 1), ("s3", 2, 2)]:
        for _comp in [(4, 1.0, 0.5), (5, 1.0, 0.5), (6, 1.0, 0.5)]:
            CANDIDATES[f"in6_{_tail_name}{_name}_c%d_%g_%g" % _comp] = buffered(
                _stage1, _stage2, input=(6, 1.0, 0.5), tail=_tail, compensation=_comp)

# larger input pairs
for _input in (7, 8):
    for _name, _stage1, _stage2 in [("s3", 2, 2), ("s4", 2, 3)]:
        for _comp in [(4, 1.0, 0.5), (5, 1.0, 0.5), (6, 1.0, 0.5)]:
            CANDIDATES[f"in{_input}_t1{_name}_c%d_%g_%g" % _comp] = buffered(
                _stage1, _stage2, input=(_input, 1.0, 0.5), tail=(1, 1.0, 0.15), compensation=_comp)

# four-finger inputs, which a one-row matched pair of two units of two fingers can draw
for _input_name, _input in [("i4w15", (4, 1.5, 0.5)), ("i4l75", (4, 1.0, 0.75)), ("i4l6", (4, 1.25, 0.6))]:
    for _comp in [(3, 1.0, 0.5), (4, 1.0, 0.5), (5, 1.0, 0.5)]:
        CANDIDATES[f"{_input_name}_t1s3_c%d_%g_%g" % _comp] = buffered(
            2, 2, input=_input, tail=(1, 1.0, 0.15), compensation=_comp)
for _comp in [(4, 1.0, 0.45), (4, 1.0, 0.55), (4, 0.9, 0.5), (4, 1.1, 0.5), (2, 2.0, 0.5), (4, 1.0, 0.4)]:
    CANDIDATES["i4w15_t1s3_c%d_%g_%g" % _comp] = {**CANDIDATES["i4w15_t1s3_c4_1_0.5"], "compensation": _comp}

# the chosen sizing without compensation, and with the compensation on the clock itself
CANDIDATES["i4w15_t1s3_nocomp"] = {**CANDIDATES["i4w15_t1s3_c4_1_0.5"], "compensation": None}
for _comp in [(2, 1.0, 0.5), (3, 1.0, 0.5), (4, 1.0, 0.5)]:
    CANDIDATES["i4w15_t1_clk_c%d_%g_%g" % _comp] = {**CANDIDATES["i4w15_t1s3_c4_1_0.5"], "drive": "clk",
                                                    "compensation": _comp}

# re-tune in clocked operation: narrower compensation around the chosen 4 x 1/0.5
for _comp in [(4, 0.8, 0.5), (4, 0.85, 0.5), (4, 0.95, 0.5), (4, 0.9, 0.45), (4, 0.9, 0.55), (4, 0.81, 0.5),
              (4, 0.99, 0.5)]:
    CANDIDATES["i4w15_t1s3_c%d_%g_%g" % _comp] = {**CANDIDATES["i4w15_t1s3_c4_1_0.5"], "compensation": _comp}
for _name, _stage1, _stage2 in [("s2", 1, 2), ("s5", 2, 1), ("s6", 2, 3), ("s7", 3, 2)]:
    CANDIDATES[f"i4w15_t1{_name}_c4_0.9_0.5"] = buffered(_stage1, _stage2, input=(4, 1.5, 0.5), tail=(1, 1.0, 0.15),
                                                      compensation=(4, 0.9, 0.5))
for _comp in [(4, 0.8, 0.5), (4, 0.85, 0.5), (4, 0.95, 0.5), (4, 1.0, 0.5), (4, 0.9, 0.45), (4, 0.9, 0.55)]:
    CANDIDATES["i4w15_t1s5_c%d_%g_%g" % _comp] = {**CANDIDATES["i4w15_t1s5_c4_0.9_0.5"], "compensation": _comp}

# re-tune after extraction: the drawn wiring on clkb and drive slows the drive's edge, and stronger stages
# bring it back ahead of the pair's draw; these are drawn and extracted as well as run on the schematic
for _name, _stage1, _stage2 in [("s3", 2, 2), ("s8", 3, 1), ("s7", 3, 2), ("s9", 4, 1), ("s10", 4, 2)]:
    for _comp in [(4, 0.8, 0.5), (4, 0.85, 0.5), (4, 0.9, 0.5), (4, 0.95, 0.5), (4, 1.0, 0.5), (4, 1.05, 0.5)]:
        CANDIDATES.setdefault(f"i4w15_t1{_name}_c%d_%g_%g" % _comp, buffered(
            _stage1, _stage2, input=(4, 1.5, 0.5), tail=(1, 1.0, 0.15), compensation=_comp))

# re-tune after the compact redraw, which draws each inverter of the drive as two one-finger halves: the
# shorter clkb and drive make the drive's edge early, so weaker or longer second stages are tried
HALVES = {"h1": ((0.5, 1.0, 0.15), (0.5, 1.0, 0.15)), "h2": ((0.5, 1.0, 0.15), (0.42, 0.5, 0.15)),
          "h3": ((0.5, 1.0, 0.15), (0.42, 0.84, 0.3)), "h4": ((0.42, 0.84, 0.15), (0.42, 0.5, 0.15)),
          "h5": ((0.42, 0.84, 0.15), (0.42, 0.42, 0.3))}
for _name, ((_n1, _p1, _l1), (_n2, _p2, _l2)) in HALVES.items():
    for _w in (0.8, 0.9, 1.0):
        CANDIDATES[f"i4w15_t1{_name}_c4_{_w:g}_0.5"] = {
            **CANDIDATES["i4w15_t1s3_c4_0.9_0.5"], "compensation": (4, _w, 0.5), "halves": True,
            "buffer1_n": (2, _n1, _l1), "buffer1_p": (2, _p1, _l1), "buffer2_n": (2, _n2, _l2), "buffer2_p": (2, _p2, _l2)}

# a wider tail for the delay at slow and cold, with the cheaper drives
for _tail in (1.5, 2.0):
    for _name in ("h2", "h4"):
        for _w in (0.7, 0.8, 0.9):
            CANDIDATES[f"i4w15_tw{_tail:g}{_name}_c4_{_w:g}_0.5"] = {
                **CANDIDATES[f"i4w15_t1{_name}_c4_0.8_0.5"], "tail": (1, _tail, 0.15), "compensation": (4, _w, 0.5)}

# re-tune for the kit's maximum wiring capacitance: the input pair at the shortest length whose row still
# crosses its gate tracks, for the delay at slow and cold; the clock inverter at the least widths and a
# slimmer PMOS latch, output inverters and reset switches, for the energy at fast and hot; a narrower tail,
# whose current sets the trip point's shift with wire resistance and the kick
for _tail in (1.0, 1.1, 1.25):
    CANDIDATES[f"i4w1.75l0.465_tw{_tail:g}h6_c4_0.7_0.5_slim"] = {
        **CANDIDATES["i4w15_tw1.5h2_c4_0.7_0.5"], "input": (4, 1.75, 0.465), "tail": (1, _tail, 0.15),
        "buffer1_n": (2, 0.42, 0.15), "buffer1_p": (2, 0.5, 0.15), "latch_p": (2, 0.5, 0.15),
        "inverter_n": (1, 0.42, 0.15), "inverter_p": (1, 0.75, 0.15), "reset_pq": (1, 0.42, 0.15),
        "reset_xy": (1, 0.42, 0.15)}

# the chosen sizings without their compensation, for the kickback study and the hand figure of the kick
CANDIDATES["i4w15_t1s8_nocomp"] = {**CANDIDATES["i4w15_t1s8_c4_0.9_0.5"], "compensation": None}
CANDIDATES["i4w1.75l0.465_tw1.1h6_slim_nocomp"] = {
    **CANDIDATES["i4w1.75l0.465_tw1.1h6_c4_0.7_0.5_slim"], "compensation": None}


def sizes(name):
    return {**BASE, **CANDIDATES[name]}


def drawn_in_rows(size):
    """True where the candidate's pairs and latches are written as rows with end dummies."""
    if "shift" in size:
        return False
    pairs = [size["input"]] + ([size["compensation"]] if size["compensation"] else [])
    latches = [size["latch_n"], size["latch_p"]]
    return all(fingers in (4, 8) for fingers, *_ in pairs) and all(fingers % 2 == 0 for fingers, *_ in latches)


def finger(w, shared):
    """ad (or as) and pd (or ps) of one side of a finger; a shared strip is split in two."""
    share = 2 if shared else 1
    return f"{STRIP * w / share:.6g}", f"{2 * (STRIP + w) / share:.6g}"


def instance(name, kind, d, g, s, b, w, l, drain_shared, source_shared):
    model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
    ad, pd = finger(w, drain_shared)
    as_, ps = finger(w, source_shared)
    return f"X{name} {d} {g} {s} {b} {model} w={w:g} l={l:g} ad={ad} as={as_} pd={pd} ps={ps}"


def fingers_of(device, kind, d, g, s, b, fingers, w, l, row=None):
    """One instance line per finger.

    Alone, the fingers alternate source and drain strips from a source end. In a pair row every strip
    is shared with a neighbour, and in a latch row only the last finger's source is an end strip.
    """
    lines = []
    for index in range(fingers):
        left_end, right_end = index == 0, index == fingers - 1
        if row == "pair":
            drain_shared = source_shared = True
        elif row == "halves":
            drain_shared = source_shared = False
        elif row == "latch":
            drain_shared, source_shared = True, not right_end
        else:
            drain_shared = not (right_end if index % 2 == 0 else left_end)
            source_shared = not (left_end if index % 2 == 0 else right_end)
        suffix = f"_{index}" if fingers > 1 else ""
        lines.append(instance(f"{device}{suffix}", kind, d, g, s, b, w, l, drain_shared, source_shared))
    return lines


def dummies_of(device, kind, s, b, fingers, w, l):
    """The row-end dummies beside a device: gate and drain on the bulk, source on the row's outer strip."""
    return [instance(name, kind, b, b, s, b, w, l, False, True) for name in DUMMIES.get(device, ())]


def netlist(name):
    size = sizes(name)
    lines = [f"* comparator candidate {name}, written by studies/comparator_sizing/candidates.py",
             ".subckt comparator clk inp inn outp outn vdd vss"]
    drive_net, drive_lines = drives(size)
    shifted, volts = size.get("shift", (None, 0))
    rows = drawn_in_rows(size)
    for device, kind, d, g, s, b, key in DEVICES:
        # A gate shift of one device, for the offset sensitivity runs only
        if device == shifted:
            lines.append(f"Vshift_{device} {g}_{device} {g} {volts:g}")
            g = f"{g}_{device}"
        if key == "compensation" and size["compensation"] is None:
            continue
        d, s = (drive_net if net == "drive" else net for net in (d, s))
        lines += fingers_of(device, kind, d, g, s, b, *size[key], row=ROWS.get(key) if rows else None)
        if rows:
            lines += dummies_of(device, kind, s, b, *size[key])
    lines += drive_lines
    lines.append(".ends comparator")
    return "\n".join(lines) + "\n"


def drives(size):
    """The net on the compensation devices' sources and drains, and the lines that make it.

    "clk" puts them on the clock. "buffer" drives them from the clock through two inverters, whose
    delay and edge are set so that the compensation charge arrives with the input devices' draw.
    """
    if size["drive"] == "clk":
        return "clk", []
    lines = []
    for stage, (node_in, node_out) in enumerate((("clk", "clkb"), ("clkb", "drive")), 1):
        for kind, rail in (("n", "vss"), ("p", "vdd")):
            fingers, w, l = size[f"buffer{stage}_{kind}"]
            # the compact block draws each inverter as one-finger halves, one each side of the axis
            row = "halves" if size.get("halves") else None
            lines += fingers_of(f"MB{stage}{kind.upper()}", kind, node_out, node_in, rail, rail, fingers, w, l, row)
    return "drive", lines


def write(name, folder):
    path = Path(folder) / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist(name))
    return path


if __name__ == "__main__":
    for candidate in sys.argv[2:] or CANDIDATES:
        print(write(candidate, sys.argv[1] if len(sys.argv) > 1 else "build/studies/comparator_sizing"))
