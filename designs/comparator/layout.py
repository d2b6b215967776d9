"""Layout of the StrongARM comparator, assembled from the library's bare primitives."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from arcus_cells.block import Block  # noqa: E402
from arcus_cells.describe import CrossPair, MatchedPair, Mosfet  # noqa: E402
from arcus_cells.geometry import Drawing, dbu  # noqa: E402
from arcus_cells.route import MET3_PAD, VIA, VIA_PAD, centred, via1, via2, wire  # noqa: E402

PORTS = ("clk", "inp", "inn", "outp", "outn", "vdd", "vss")
# LEF direction and use of each port
PINS = {"clk": ("INPUT", "SIGNAL"), "inp": ("INPUT", "SIGNAL"), "inn": ("INPUT", "SIGNAL"),
        "outp": ("OUTPUT", "SIGNAL"), "outn": ("OUTPUT", "SIGNAL"), "vdd": ("INOUT", "POWER"),
        "vss": ("INOUT", "GROUND")}
# LEF obstruction over the whole block but for the pins, because a route over the latch would load p and q;
# met5 stays open
COVERED = ("li1", "met1", "met2", "met3", "met4")

# DEVICES, sizes of designs/comparator/comparator.spice; each drive inverter is two halves, one per side
INPUT = MatchedPair("input", "nfet", 1.75, 0.465, fingers=2, units=2, dummies=1)
COMPENSATION = MatchedPair("compensation", "nfet", 0.7, 0.5, fingers=2, units=2, dummies=1)
LATCH_N = CrossPair("latch_n", "nfet", 1.0, 0.15, fingers=2, dummies=1)
LATCH_P = CrossPair("latch_p", "pfet", 0.5, 0.15, fingers=2, dummies=1)
TAIL = Mosfet("tail", "nfet", 1.1, 0.15)
RESET = Mosfet("reset", "pfet", 0.42, 0.15)
INVERTER_N = Mosfet("inverter_n", "nfet", 0.42, 0.15)
INVERTER_P = Mosfet("inverter_p", "pfet", 0.75, 0.15)
DRIVE1_N = Mosfet("drive1_n", "nfet", 0.42, 0.15)
DRIVE1_P = Mosfet("drive1_p", "pfet", 0.5, 0.15)
DRIVE2_N = Mosfet("drive2_n", "nfet", 0.42, 0.15)
DRIVE2_P = Mosfet("drive2_p", "pfet", 0.5, 0.15)

# The right half is the left half's mirror image with these nets exchanged
SWAP = {"inp": "inn", "inn": "inp", "p": "q", "q": "p", "x": "y", "y": "x", "outp": "outn", "outn": "outp"}

ROW_GAP = 300               # between the rows of a region
REGION_GAP = 700            # between the NMOS and PMOS rings, room for a met1 route of x and y
RING_CLEARANCE = 300        # a region's devices and tracks to its ring's inner edge

# COLUMNS left of the axis, um; the right half mirrors them
X_RISER = -1.0              # x, met2 between the latches and met3 above
INPUT_RISER = -1.2          # inp, met2
DRIVE1 = -1.9               # the clock inverter's halves, in the tail row and in the island
P_RISER = -2.0              # p, met2, clear of the latch's own cross routes
DRIVE_JOIN = -2.3           # the compensation pair's drive tracks, met2
X_CHANNEL = -2.6            # x to the output inverters, met2
CLOCK_CHANNEL = -2.8        # clk, met3
SIDE = -3.45                # the output inverters, beside the latches
DRIVE2 = -3.6               # the drive inverter's halves, flipped
CLKB_CHANNEL = DRIVE2       # clkb, met2, on the drive inverter's gates from the tail row down to the island
OUT_CHANNEL = -4.4          # outp, met2
SUPPLY_STRAP = -4.9         # vss in the NMOS region, vdd in the PMOS region, met2
T_WIDTH = 140               # t's met2 on the axis, m2.1
ISLAND_GAP = 200            # the island's n-well to the NMOS ring, past difftap.11

# MIRROR: the instances on the axis and the twins left and right
CENTRED = ("compensation", "tail", "input", "latch_n", "latch_p")
TWINS = ("inverter_n", "inverter_p", "reset_x", "reset_p", "drive1_n", "drive2_n", "drive1_p", "drive2_p")


def um(value):
    return dbu(value)


def centre_y(pin):
    return (pin.bottom + pin.top) // 2


def track_via(drawing, x, pin, net):
    """A via from a horizontal met1 track up to met2, its pads no taller than the track."""
    y = centre_y(pin)
    height = pin.top - pin.bottom
    centred(drawing, "met1", x, y, VIA_PAD, height, net)
    centred(drawing, "via", x, y, VIA, VIA, net)
    centred(drawing, "met2", x, y, VIA_PAD, height, net)


def extend(drawing, pin, x, net):
    """A met1 track reaching on along its own height to x."""
    left, right = min(pin.left, x - VIA_PAD // 2), max(pin.right, x + VIA_PAD // 2)
    return drawing.add("met1", left, pin.bottom, right, pin.top, net)


class Comparator:
    def __init__(self):
        self.block = Block("comparator", PORTS, PINS, COVERED)
        self.half = Drawing("half", PORTS)          # left-half routes, mirrored into the right half
        self.axis = Drawing("axis", PORTS)          # routes on the axis, drawn once
        self.place_devices()
        self.route()

    # PLACEMENT

    def row(self, name, description, x, y, flip=False, mirror=False):
        return self.block.place(name, description, x, y, flip, mirror)

    def pair(self, name, description, x, y, flip=False, mirror=False):
        """A half device on the left and its mirror image on the right."""
        left = self.row(f"{name}_left", description, um(x), y, flip, mirror)
        right = self.row(f"{name}_right", description, -um(x), y, flip, not mirror)
        return left, right

    def top_of(self, names):
        return max(self.block.instances[name].placed.bbox()[3] for name in names)

    def place_devices(self):
        # ISLAND: the drive inverters' PMOS halves in an n-well of their own below the compensation pair, so
        # that clkb and drive stay short
        self.pair("drive1_p", DRIVE1_P, DRIVE1, 0, mirror=True)
        self.pair("drive2_p", DRIVE2_P, DRIVE2, 0, flip=True)
        self.island_top = self.top_of(["drive1_p_left", "drive2_p_left"])

        # NMOS REGION, bottom up; the inverter in the latch row is flipped so that its source track
        # lines up with the latch's lower bulk track and its gate faces the gap
        y = self.island_top + 2 * RING_CLEARANCE + 2 * 290 + 180 + ISLAND_GAP
        self.row("compensation", COMPENSATION, 0, y)
        y = self.top_of(["compensation"]) + ROW_GAP
        self.row("tail", TAIL, 0, y)
        self.pair("drive1_n", DRIVE1_N, DRIVE1, y)
        self.pair("drive2_n", DRIVE2_N, DRIVE2, y, flip=True)
        y = self.top_of(["tail", "drive1_n_left"]) + ROW_GAP
        self.row("input", INPUT, 0, y)
        y = self.top_of(["input"]) + ROW_GAP
        self.row("latch_n", LATCH_N, 0, y)
        self.pair("inverter_n", INVERTER_N, SIDE, y, flip=True)
        self.nmos_top = self.top_of(["latch_n", "inverter_n_left"])

        # PMOS REGION, the latch flipped so that its drain tracks face the NMOS latch
        y = self.nmos_top + 2 * RING_CLEARANCE + REGION_GAP + 2 * 290
        self.pmos_bottom = y
        self.row("latch_p", LATCH_P, 0, y, flip=True, mirror=True)
        self.pair("inverter_p", INVERTER_P, SIDE, y)
        y = self.top_of(["latch_p", "inverter_p_left"]) + ROW_GAP
        self.pair("reset_x", RESET, X_RISER + 0.22, y, mirror=True)
        self.pair("reset_p", RESET, P_RISER - 0.22, y)
        self.pmos_top = self.top_of(["reset_p_left", "reset_x_left"])

    # ROUTING

    def pins(self, instance, net):
        return self.block.pins(instance, net)

    def left_pins(self, instance, net):
        return [pin for pin in self.pins(instance, net) if pin.right < 0]

    def side_pin(self, instance, net, side):
        """The net's track in the left (side -1) or right (side 1) half, where a pair's gate tracks cross;
        the jog between the halves is no track."""
        (pin,) = [pin for pin in self.pins(instance, net)
                  if (pin.left + pin.right) * side > 0 and pin.width > pin.height]
        return pin

    def track(self, instance, net, index=0):
        return self.pins(instance, net)[index]

    def inverter_gates(self, drawing, x, y, net, side):
        """From a riser at x, along the gap between the rings at y, to one side's output inverters."""
        channel = um(X_CHANNEL) if side == "left" else -um(X_CHANNEL)
        via1(drawing, x, y, net)
        wire(drawing, "met1", (x, y), (channel, y), net)
        via1(drawing, channel, y, net)
        gates = [self.track(f"inverter_n_{side}", "g"), self.track(f"inverter_p_{side}", "g")]
        wire(drawing, "met2", (channel, centre_y(gates[0])), (channel, centre_y(gates[1])), net)
        for pin in gates:
            extend(drawing, pin, channel, net)
            track_via(drawing, channel, pin, net)

    def jumper(self, drawing, x, low, high, net):
        """A met2 link at x between two met1 tracks of one net."""
        wire(drawing, "met2", (x, centre_y(low)), (x, centre_y(high)), net)
        for pin in (low, high):
            track_via(drawing, x, pin, net)

    def drop(self, drawing, x, pin, y, net):
        """A met2 link at x from a met1 track down or up to a ring's side at height y."""
        track_via(drawing, x, pin, net)
        wire(drawing, "met2", (x, centre_y(pin)), (x, y), net)
        via1(drawing, x, y, net)

    def route(self):
        block, half, axis = self.block, self.half, self.axis

        # RINGS, symmetric about the axis so that the right half's supply routes land on them
        devices = [instance.placed.bbox() for instance in block.instances.values()]
        reach = max(max(-box[0], box[2]) for box in devices)
        reach = max(reach, -um(SUPPLY_STRAP) + VIA_PAD // 2) + RING_CLEARANCE
        nmos = [instance.placed.bbox() for instance in block.instances.values() if instance.description.kind == "nfet"]
        island_inner = (-reach, -RING_CLEARANCE, reach, self.island_top + RING_CLEARANCE)
        nmos_inner = (-reach, min(box[1] for box in nmos) - RING_CLEARANCE, reach, self.nmos_top + RING_CLEARANCE)
        pmos_inner = (-reach, self.pmos_bottom - RING_CLEARANCE, reach, self.pmos_top + RING_CLEARANCE)
        island_outer = block.ring(island_inner, "ntap", "vdd")
        nmos_outer = block.ring(nmos_inner, "ptap", "vss")
        pmos_outer = block.ring(pmos_inner, "ntap", "vdd")
        bottom = island_outer[1] - 180              # the n-well's edge, difftap.10 past the tap
        top = pmos_outer[3] + 180
        gap_y = (nmos_outer[3] + pmos_outer[1]) // 2
        top_ring = pmos_outer[3] - 145              # centre of the rings' top side
        ring_left = island_outer[0] + 145           # centre of the rings' left sides

        # INPUTS: inp on the left, its vias on ga of both pairs
        input_top = max(centre_y(pin) for net in ("ga", "gb") for pin in self.pins("input", net))
        x = um(INPUT_RISER)
        wire(half, "met2", (x, bottom + VIA_PAD // 2), (x, input_top), "inp")
        half.pin(half.add("met2", x - VIA_PAD // 2, bottom, x + VIA_PAD // 2, bottom + 600, "inp"), "inp")
        for pair in ("compensation", "input"):
            track_via(axis, x, self.side_pin(pair, "ga", -1), "inp")
            track_via(axis, -x, self.side_pin(pair, "gb", 1), "inn")

        # DRIVE: the compensation pair's tracks joined on both sides
        drive_tracks = [self.track("compensation", net, index) for net, index in (("s", 0), ("da", 0), ("db", 0), ("s", 1))]
        x = um(DRIVE_JOIN)
        wire(half, "met2", (x, centre_y(drive_tracks[0])), (x, centre_y(drive_tracks[-1])), "drive")
        for pin in drive_tracks:
            track_via(half, x, pin, "drive")

        # TAIL: t on the axis up to the input pair's sources, at the least width over the pair, whose middle
        # strip is flanked by B's gates alone
        t_tracks = [self.track("tail", "d")] + self.pins("input", "s")
        wire(axis, "met2", (0, centre_y(t_tracks[0])), (0, centre_y(t_tracks[-1])), "t", width=T_WIDTH)
        for pin in t_tracks:
            track_via(axis, 0, pin, "t")

        # P AND Q from the input pair's drains through the NMOS latch's sources to the reset switches
        x = um(P_RISER)
        low = min(centre_y(self.track("input", net)) for net in ("da", "db"))
        reset_p = self.track("reset_p_left", "d")
        wire(half, "met2", (x, low), (x, centre_y(reset_p)), "p")
        track_via(axis, x, self.track("input", "da"), "p")
        track_via(axis, -x, self.track("input", "db"), "q")
        extend(half, self.track("latch_n", "s1"), x, "p")
        track_via(half, x, self.track("latch_n", "s1"), "p")
        track_via(half, x, reset_p, "p")

        # X from the NMOS latch to the PMOS latch, to the reset switch on met3 and to the inverters
        x = um(X_RISER)
        x_low = self.track("latch_n", "d1", -1)
        x_high = [pin for pin in self.pins("latch_p", "d2") if pin.right <= 0 and pin.top - pin.bottom < 300]
        x_high = min(x_high, key=lambda pin: pin.bottom)
        # the riser ends inside each track's height, clear of the latch's own cross routes
        half.add("met2", x - VIA_PAD // 2, x_low.bottom, x + VIA_PAD // 2, x_high.top, "x")
        track_via(half, x, x_low, "x")
        track_via(half, x, x_high, "x")
        reset_x = self.track("reset_x_left", "d")
        via2(half, x, gap_y, "x")
        wire(half, "met3", (x, gap_y), (x, centre_y(reset_x)), "x")
        via2(half, x, centre_y(reset_x), "x")
        track_via(half, x, reset_x, "x")
        self.inverter_gates(half, x, gap_y, "x", "left")

        # OUTPUTS to the top edge
        channel = um(OUT_CHANNEL)
        drains = [self.track("inverter_n_left", "d"), self.track("inverter_p_left", "d")]
        wire(half, "met2", (channel, centre_y(drains[0])), (channel, top - VIA_PAD // 2), "outp")
        half.pin(half.add("met2", channel - VIA_PAD // 2, top - 600, channel + VIA_PAD // 2, top, "outp"), "outp")
        for pin in drains:
            extend(half, pin, channel, "outp")
            track_via(half, channel, pin, "outp")

        # SUPPLIES: a strap each side in each region, the reset switches straight up to the ring
        strap = um(SUPPLY_STRAP)
        for net, ring_side, tracks in (
                ("vss", nmos_outer[1] + 145, [self.track("compensation", "b", 0), self.track("compensation", "b", 1),
                                              self.track("input", "b", 0), self.track("input", "b", 1),
                                              *[pin for pin in self.pins("latch_n", "b") if pin.right < 0],
                                              self.track("inverter_n_left", "s"), self.track("drive2_n_left", "s")]),
                ("vdd", top_ring, [max(self.left_pins("latch_p", "b"), key=lambda pin: pin.bottom),
                                   *[pin for pin in self.pins("latch_p", "s2")],
                                   self.track("inverter_p_left", "s")])):
            ys = [centre_y(pin) for pin in tracks] + [ring_side]
            wire(half, "met2", (strap, min(ys)), (strap, max(ys)), net)
            via1(half, strap, ring_side, net)
            for pin in tracks:
                extend(half, pin, strap, net)
                track_via(half, strap, pin, net)
        tail_source = self.track("tail", "s")
        axis.add("met1", strap, tail_source.bottom, -strap, tail_source.top, "vss")
        for x in (strap, -strap):
            track_via(axis, x, tail_source, "vss")
        # the PMOS latch's lower bulk track down to the ring, as the inverter's gate lies along it
        bulk = min(self.left_pins("latch_p", "b"), key=lambda pin: pin.bottom)
        self.drop(half, bulk.right - 30, bulk, pmos_outer[1] + 145, "vdd")   # 0.14 um of met2 from the P riser
        source = self.track("drive1_n_left", "s")
        self.jumper(half, (source.left + source.right) // 2, source, tail_source, "vss")
        for name in ("reset_x_left", "reset_p_left"):
            source = self.track(name, "s")
            self.drop(half, (source.left + source.right) // 2, source, top_ring, "vdd")

        # ISLAND SUPPLY: its sources to its ring, and the ring up the left side on met3 to the PMOS ring
        extend(half, self.track("drive2_p_left", "s"), ring_left, "vdd")
        source = self.track("drive1_p_left", "s")
        self.drop(half, (source.left + source.right) // 2, source, island_outer[3] - 145, "vdd")
        low, high = island_outer[3] - 145 - 700, pmos_outer[1] + 145 + 700
        for y in (low, high):
            via1(half, ring_left, y, "vdd")
            via2(half, ring_left, y, "vdd")
        wire(half, "met3", (ring_left, low), (ring_left, high), "vdd")

        # CLOCK: the port on the axis at the bottom, up the axis to the island and the tail row, and from the
        # tail's gate a met3 channel each side up to the reset switches
        tail_gate = self.track("tail", "g")
        island_gate = self.track("drive1_p_left", "g")
        wire(axis, "met3", (0, bottom + MET3_PAD // 2), (0, centre_y(tail_gate)), "clk")
        axis.pin(axis.add("met3", -MET3_PAD // 2, bottom, MET3_PAD // 2, bottom + 600, "clk"), "clk")
        axis.add("met1", island_gate.left, island_gate.bottom, -island_gate.left, island_gate.top, "clk")
        channel = um(CLOCK_CHANNEL)
        axis.add("met1", channel, tail_gate.bottom, -channel, tail_gate.top, "clk")
        for pin in (island_gate, tail_gate):
            track_via(axis, 0, pin, "clk")
            via2(axis, 0, centre_y(pin), "clk")
        gates = [tail_gate] + [self.track(name, "g") for name in ("drive1_n_left", "reset_x_left", "reset_p_left")]
        wire(half, "met3", (channel, centre_y(tail_gate)), (channel, max(map(centre_y, gates))), "clk")
        for pin in gates:
            if pin is not tail_gate:
                extend(half, pin, channel, "clk")
            track_via(half, channel, pin, "clk")
            via2(half, channel, centre_y(pin), "clk")

        # CLKB from each half of the clock inverter to both halves of the drive inverter, joined across
        # the axis in the tail row
        drain = self.track("drive1_n_left", "d")
        axis.add("met1", drain.left, drain.bottom, -drain.left, drain.top, "clkb")
        # in the island and in the tail row the clock inverter's drain and the drive inverter's gate lie
        # within a track of each other, so one met1 pad at the channel joins them under one via
        channel = um(CLKB_CHANNEL)
        pairs = [(self.track("drive1_p_left", "d"), self.track("drive2_p_left", "g")),
                 (drain, self.track("drive2_n_left", "g"))]
        wire(half, "met2", (channel, centre_y(pairs[0][0])), (channel, centre_y(pairs[1][0])), "clkb")
        for pins in pairs:
            for pin in pins:
                extend(half, pin, channel, "clkb")
            gate = pins[1]
            half.add("met1", min(channel - VIA_PAD // 2, gate.left), min(pin.bottom for pin in pins),
                     max(channel + VIA_PAD // 2, gate.right), max(pin.top for pin in pins), "clkb")
            track_via(half, channel, pins[0], "clkb")

        # DRIVE from both halves of the drive inverter along the compensation pair's join
        x = um(DRIVE_JOIN)
        drive = [self.track("drive2_p_left", "d"), self.track("drive2_n_left", "d")]
        wire(half, "met2", (x, centre_y(drive[0])), (x, centre_y(drive[1])), "drive")
        for pin in drive:
            extend(half, pin, x, "drive")
            track_via(half, x, pin, "drive")

        # HALVES
        block.top.rects += half.rects + axis.rects + half.mirrored(SWAP).rects
        block.top.pins += half.pins + axis.pins + half.mirrored(SWAP).pins
        block.top.labels += half.labels + axis.labels + half.mirrored(SWAP).labels
        block.symmetric(0, CENTRED, [(f"{name}_left", f"{name}_right") for name in TWINS], SWAP)


def build(out):
    comparator = Comparator()
    comparator.block.moved_to_origin()
    return comparator.block.write(out, "designs/comparator/layout.py")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout.py")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    for path in build(args.out).values():
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
