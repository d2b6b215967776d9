"""The comparator's balance report: how far the drawn wiring moves its trip point."""

import csv
import math
from pathlib import Path

from .parasitics import NetlistError, load, text, wiring

TARGET = 0.45               # mV, the plan's design target for the systematic offset after extraction
MIRROR = {"inp": "inn", "inn": "inp", "p": "q", "q": "p", "x": "y", "y": "x", "outp": "outn", "outn": "outp"}
LEFT = ("inp", "p", "x", "outp")        # the order in which a pair's written member is chosen
NETS = ("clk", "inp", "inn", "outp", "outn", "vdd", "vss", "p", "q", "x", "y", "t", "drive", "clkb")


def key(a, b):
    return tuple(sorted((a, b)))


def mirror(pair):
    return key(*(MIRROR.get(net, net) for net in pair))


def written(pair):
    """The member of a pair and its mirror image that names the first net of LEFT."""
    image = mirror(pair)
    for net in LEFT:
        if net in pair:
            return pair
        if net in image:
            return image
    return pair


def classes():
    """Every pair of the block's nets whose mirror image is another pair, each written once."""
    found = []
    for index, a in enumerate(NETS):
        for b in NETS[index + 1:]:
            pair = key(a, b)
            if mirror(pair) != pair and written(pair) not in found:
                found.append(written(pair))
    return found


def read_weights(path):
    """({pair: {corner: mV per fF}}, {pair: reason}) from the sensitivity table's CSV.

    A row gives either a weight at every corner or, with the weights left empty, the written reason
    that its capacitor moves no trip point. Every mirrored pair of the block must have one or the other.
    """
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no sensitivity table")
    rows = [line for line in text(path).splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.reader(rows)
    header = next(reader, None)
    if not header or header[:2] != ["net_a", "net_b"] or header[-1] != "reason" or len(header) < 4:
        raise NetlistError(f"{path}: the first row must be net_a,net_b, the corners and reason")
    corners = header[2:-1]
    weights, reasons = {}, {}
    for number, row in enumerate(reader, 2):
        if len(row) != len(header):
            raise NetlistError(f"{path}: row {number} has {len(row)} fields, the header {len(header)}")
        pair = key(row[0], row[1])
        if any(net not in NETS for net in pair) or mirror(pair) == pair:
            raise NetlistError(f"{path}: row {number}: {row[0]}-{row[1]} is no pair of mirrored nets of the block")
        if written(pair) in weights or written(pair) in reasons:
            raise NetlistError(f"{path}: row {number}: {row[0]}-{row[1]} or its mirror image is listed twice")
        fields, reason = row[2:-1], row[-1].strip()
        if reason:
            if any(field.strip() for field in fields):
                raise NetlistError(f"{path}: row {number}: {row[0]}-{row[1]} has both weights and a reason")
            reasons[written(pair)] = reason
            continue
        try:
            values = [float(value) for value in fields]
        except ValueError:
            raise NetlistError(f"{path}: row {number}: unreadable weight in {','.join(row)}") from None
        if not all(math.isfinite(value) for value in values):
            raise NetlistError(f"{path}: row {number}: a weight is not finite")
        # a row written as the mirror image carries the opposite sign
        sign = 1 if written(pair) == pair else -1
        weights[written(pair)] = {corner: sign * value for corner, value in zip(corners, values)}
    if not weights:
        raise NetlistError(f"{path}: no weights")
    missing = [pair for pair in classes() if pair not in weights and pair not in reasons]
    if missing:
        names = ", ".join(f"{a}-{b}" for a, b in missing[:4]) + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
        raise NetlistError(f"{path}: {names} has neither a weight nor a reason that it moves no trip point")
    return weights, reasons


def terms(capacitances, weights):
    """(pair, fF, mirror fF, {corner: mV}) for every weighted pair whose two images differ.

    A capacitor from p to x and its image from q to y move the trip point by their difference times
    the weight of p to x.
    """
    for pair in capacitances:
        for net in pair:
            if net not in NETS:
                raise NetlistError(f"net {net} is not one of the block's nets ({' '.join(NETS)})")
    found = []
    for pair in weights:
        here, there = capacitances.get(pair, 0.0), capacitances.get(mirror(pair), 0.0)
        if here != there:
            found.append((pair, here, there, {corner: weight * (here - there) for corner, weight in weights[pair].items()}))
    return found


def unweighed(capacitances, reasons):
    """(pair, fF, mirror fF, reason) for every pair named without a weight whose two images differ."""
    return [(pair, capacitances.get(pair, 0.0), capacitances.get(mirror(pair), 0.0), reason)
            for pair, reason in reasons.items() if capacitances.get(pair, 0.0) != capacitances.get(mirror(pair), 0.0)]


def sides(capacitances):
    """[(net, fF, image, fF)] of the wiring on each input and each output, the other side's net left out."""
    return [(net, load(capacitances, net, MIRROR[net]), MIRROR[net], load(capacitances, MIRROR[net], net))
            for net in ("inp", "outp")]


def estimate(path, weights_path, cell="comparator"):
    """(terms, {corner: estimate in mV}) from an extracted netlist and the sensitivity table."""
    weights, _ = read_weights(weights_path)
    found = terms(wiring(path, cell), weights)
    corners = next(iter(weights.values())).keys()
    return found, {corner: sum(term[3][corner] for term in found) for corner in corners}


def report(path, weights_path, cell="comparator", shown=12):
    """The report's lines and its fault, '' where the estimate lies within TARGET at every corner."""
    weights, reasons = read_weights(weights_path)
    capacitances = wiring(path, cell)
    found = terms(capacitances, weights)
    corners = list(next(iter(weights.values())))
    totals = {corner: sum(term[3][corner] for term in found) for corner in corners}

    # WEIGHED PAIRS, largest first
    lines = [f"{'pair':<14}{'fF':>8}{'mirror':>8}{'diff':>9}  " + "".join(f"{corner:>9}" for corner in corners)]
    largest = sorted(found, key=lambda term: -max(abs(value) for value in term[3].values()))
    for pair, here, there, moved in largest[:shown]:
        image = mirror(pair)
        lines.append(f"{pair[0] + '-' + pair[1]:<14}{here:8.3f}{there:8.3f}{here - there:+9.3f}  "
                     + "".join(f"{moved[corner]:+9.3f}" for corner in corners) + f"   against {image[0]}-{image[1]}")
    if len(largest) > shown:
        rest = {corner: sum(term[3][corner] for term in largest[shown:]) for corner in corners}
        lines.append(f"{len(largest) - shown} more pairs".ljust(39) + "".join(f"{rest[corner]:+9.3f}" for corner in corners))
    lines.append("estimate, mV".ljust(39) + "".join(f"{totals[corner]:+9.3f}" for corner in corners))

    # PAIRS WITHOUT A WEIGHT and the wiring on each side
    for pair, here, there, reason in unweighed(capacitances, reasons):
        image = mirror(pair)
        lines.append(f"{pair[0] + '-' + pair[1]:<14}{here:8.3f}{there:8.3f}{here - there:+9.3f}  "
                     f"not weighed, against {image[0]}-{image[1]}: {reason}")
    for net, here, image, there in sides(capacitances):
        lines.append(f"{net + ', ' + image + ' wiring':<22}{here:8.3f}{there:8.3f}{here - there:+9.3f}  fF")

    worst = max(corners, key=lambda corner: abs(totals[corner]))
    fault = ""
    if abs(totals[worst]) > TARGET:
        fault = (f"balance.offset: the wiring moves the trip point by {totals[worst]:+.3f} mV at {worst}, "
                 f"past the {TARGET} mV target")
    return lines, fault
