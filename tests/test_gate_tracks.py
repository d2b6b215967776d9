import pytest

from arcus_cells import build, reader
from arcus_cells.describe import MatchedPair
from arcus_cells.primitives.device_array import CROSS_MCON
from arcus_cells.route import MCON

from conftest import ROOT, SAMPLES

# Listed in signoff/pending as miss:gate_tracks:pair_nmin
NARROW = pytest.mark.xfail(strict=True, reason="pair_nmin's middle pads leave too little li1 for the crossing")
PAIRS = [pytest.param(description, marks=NARROW if description.name == "pair_nmin" else ())
         for description in reader.read(SAMPLES) + reader.read(ROOT / "designs" / "library" / "sizes.toml")
         if isinstance(description, MatchedPair)]


def gate_neighbourhood(drawing, net):
    """{gap to the diffusion above: met1 length} of a gate net's tracks in nm, outside the crossing at
    the middle of the rows, where one net's jog stands over the other's li1."""
    rows = sorted(rect.box for rect in drawing.on("diff"))
    middle = (rows[0][0] + rows[0][2]) // 2
    middle -= middle % 5
    crossing = (middle - CROSS_MCON - MCON // 2, middle + CROSS_MCON + MCON // 2)
    found = {}
    for pin in drawing.pins:
        if pin.net != net:
            continue
        left, bottom, right, top = pin.box
        above = min(row[1] for row in rows if row[1] >= top)
        length = right - left - max(0, min(right, crossing[1]) - max(left, crossing[0]))
        found[above - top] = found.get(above - top, 0) + length
    return found


@pytest.mark.parametrize("ring", [True, False])
@pytest.mark.parametrize("description", PAIRS, ids=lambda description: getattr(description, "name", ""))
def test_gate_tracks_of_a_and_b_see_the_same_neighbours(description, ring):
    """A's and B's gate tracks lie at each distance from the devices for the same length"""
    drawing = build.draw(description, ring=ring)
    assert gate_neighbourhood(drawing, "ga") == gate_neighbourhood(drawing, "gb")


def test_stacked_gate_tracks_fail_the_neighbour_test():
    """The test's own case: a one-row pair too narrow for the crossing keeps ga nearer the devices"""
    narrow = MatchedPair("pair_narrow", "nfet", 0.42, 0.15, fingers=2, units=2, dummies=1)
    drawing = build.draw(narrow)
    near, far = gate_neighbourhood(drawing, "ga"), gate_neighbourhood(drawing, "gb")
    assert len(near) == len(far) == 1 and min(near) < min(far)


def test_crossed_gate_net_is_drawn_in_two_halves_at_two_heights():
    """The comparator's input pair: ga on the upper track left of the middle and the lower one right of it"""
    pair = MatchedPair("pair_cross", "nfet", 1.5, 0.5, fingers=2, units=2, dummies=1)
    drawing = build.draw(pair, ring=False)
    for net, upper_side in (("ga", "left"), ("gb", "right")):
        tracks = [pin.box for pin in drawing.pins if pin.net == net and pin.width > pin.height]
        (first, second) = sorted(tracks, key=lambda box: box[0])
        upper, lower = (first, second) if upper_side == "left" else (second, first)
        assert upper[1] > lower[1]
