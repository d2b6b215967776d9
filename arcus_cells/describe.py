"""Typed descriptions of the primitives. Construction checks every field."""

import math
from dataclasses import dataclass, fields

from . import kit

KINDS = ("nfet", "pfet")
PATTERNS = ("abba", "abba/baab")
ROW_GATES = 64              # gates in one row, dummies included; sizes.toml draws a row at this bound
SINGLE_FINGER_LENGTH = 0.19     # um, 0.27 um gate pads at a pitch of 0.29 um + l keep poly.2
# The kit's combined nfet_01v8 and pfet_01v8 models, which sign-off simulates, are binned up to
# wmax = 1010 um and lmax = 20.2 um; the SPICE view gives each finger as one instance of w and l
MOST_WIDTH = 1000.0         # um
MOST_LENGTH = 20.0          # um
MOST_NAME = 32              # characters, the longest structure name of the GDSII stream format


def on_grid(value):
    steps = value / kit.GRID
    return abs(steps - round(steps)) < 1e-6


def fail(owner, field, value, reason):
    raise ValueError(f"{owner}.{field} = {value!r}: {reason}")


def check_name(owner, value):
    if not isinstance(value, str) or not value.isascii() or not value.isidentifier():
        fail(owner, "name", value, "a cell name must be a plain ASCII identifier")
    if len(value) > MOST_NAME:
        fail(owner, "name", value, f"{len(value)} characters, at most {MOST_NAME}, the longest GDSII structure name")


def check_kit(owner, value):
    if value != kit.NAME:
        fail(owner, "kit", value, f"only the {kit.NAME} kit is drawn")


def check_kind(owner, value):
    if value not in KINDS:
        fail(owner, "kind", value, "kind must be nfet or pfet (nfet_01v8, pfet_01v8)")


def check_length(owner, field, value, least, rule_name, most, reason):
    # A whole number is finite, and one too large for a float is refused by the bound below
    if (isinstance(value, bool) or not isinstance(value, (int, float))
            or isinstance(value, float) and not math.isfinite(value)):
        fail(owner, field, value, "must be a finite number in um")
    if value < least - 1e-9:
        fail(owner, field, value, f"rule {rule_name}: at least {least} um")
    if value > most + 1e-9:
        fail(owner, field, value, f"at most {most:g} um, {reason}")
    if not on_grid(value):
        fail(owner, field, value, f"rule x.1b: not on the {kit.GRID} um grid")


def check_count(owner, field, value, least, most=ROW_GATES):
    if isinstance(value, bool) or not isinstance(value, int):
        fail(owner, field, value, "must be a whole number")
    if value < least:
        fail(owner, field, value, f"at least {least}")
    if value > most:
        fail(owner, field, value, f"at most {most}, the gates of one row")


def check_device(description):
    """The fields every primitive shares; returns the owner's name for further messages."""
    owner = type(description).__name__
    check_name(owner, description.name)
    check_kit(owner, description.kit)
    check_kind(owner, description.kind)
    check_length(owner, "w", description.w, kit.rule("difftap.2"), "difftap.2", MOST_WIDTH,
                 "the widest finger in the kit's model bins (wmax 1010 um)")
    check_length(owner, "l", description.l, kit.rule("poly.1a"), "poly.1a", MOST_LENGTH,
                 "the longest gate in the kit's model bins (lmax 20.2 um)")
    check_count(owner, "fingers", description.fingers, 1)
    return owner


@dataclass(frozen=True)
class Mosfet:
    name: str
    kind: str
    w: float
    l: float
    fingers: int = 1
    kit: str = kit.NAME

    primitive = "mosfet"

    def __post_init__(self):
        check_device(self)

    @property
    def ports(self):
        return ("d", "g", "s", "b")


@dataclass(frozen=True)
class MatchedPair:
    """Devices A and B in a common-centroid pattern on a shared source."""
    name: str
    kind: str
    w: float
    l: float
    fingers: int = 2            # per unit
    units: int = 2              # per device
    dummies: int = 1            # at each row end
    pattern: str = "abba"
    kit: str = kit.NAME

    primitive = "pair"

    def __post_init__(self):
        owner = check_device(self)
        check_count(owner, "units", self.units, 2)
        check_count(owner, "dummies", self.dummies, 1)
        if self.pattern not in PATTERNS:
            fail(owner, "pattern", self.pattern, "abba in one row, or abba/baab in two")
        if self.pattern == "abba":
            if self.units % 2:
                fail(owner, "units", self.units, "abba needs an even unit count per device")
            # Odd units in one row leave the end strips to device A's drain (design review finding 5)
            if self.fingers % 2:
                fail(owner, "fingers", self.fingers,
                     "a one-row pattern needs an even finger count per unit, so every drain is inner")
        elif self.units % 4:
            fail(owner, "units", self.units, "abba over baab needs a unit count per device that is a multiple of 4")
        # A one-finger unit's gate pad grows to hold its contact, and the next unit's pad is one pitch on
        least = SINGLE_FINGER_LENGTH
        if self.fingers == 1 and self.l < least - 1e-9:
            fail(owner, "l", self.l, f"rule poly.2: single-finger units need at least {least} um, so that "
                                     f"neighbouring gate pads keep their spacing")
        per_row = 2 * self.units // len(self.rows)
        gates = per_row * self.fingers + 2 * self.dummies
        if gates > ROW_GATES:
            fail(owner, "fingers", self.fingers,
                 f"a row holds {per_row} units x {self.fingers} fingers and 2 x {self.dummies} "
                 f"dummies, {gates} gates, at most {ROW_GATES}")

    @property
    def rows(self):
        if self.pattern == "abba":
            return ["abba" * (self.units // 2)]
        return ["abba" * (self.units // 4), "baab" * (self.units // 4)]

    @property
    def nets(self):
        return {"a": ("da", "ga"), "b": ("db", "gb")}

    @property
    def ports(self):
        return ("da", "db", "ga", "gb", "s", "b")


def check_units(owner, units, fingers, dummies):
    """Row bound of an array of units, dummies included, for the units of one row."""
    if fingers % 2:
        fail(owner, "fingers", fingers,
             "an array needs an even finger count per unit, so every drain is inner")
    check_count(owner, "dummies", dummies, 1)
    gates = units * fingers + 2 * dummies
    if gates > ROW_GATES:
        fail(owner, "fingers", fingers, f"the row holds {units} units x {fingers} fingers and 2 x {dummies} "
                                        f"dummies, {gates} gates, at most {ROW_GATES}")


def pattern_faults(owner, pattern, counts, field="pattern"):
    """The pattern must hold each device's units and nothing else, in rows of one length split by /,
    with one centroid for all devices."""
    if not isinstance(pattern, str) or not pattern.replace("/", ""):
        fail(owner, field, pattern, "a string of device letters, one per unit, rows split by /")
    rows = pattern.split("/")
    if len({len(row) for row in rows}) != 1 or len(rows) > 4:
        fail(owner, field, pattern, "one to four rows of one length")
    letters = pattern.replace("/", "")
    found = {letter: letters.count(letter) for letter in set(letters)}
    if found != counts:
        fail(owner, field, pattern, f"holds {dict(sorted(found.items()))} units where the devices have "
                                    f"{dict(sorted(counts.items()))}")
    middle = ((len(rows[0]) - 1) / 2, (len(rows) - 1) / 2)
    for letter in counts:
        places = [(index, row) for row, units in enumerate(rows) for index, unit in enumerate(units) if unit == letter]
        for axis in (0, 1):
            if abs(sum(place[axis] for place in places) / len(places) - middle[axis]) > 1e-9:
                fail(owner, field, pattern, f"the units of {letter} are not centred on the array, so it "
                                            f"is not common centroid")


@dataclass(frozen=True)
class DeviceArray:
    """Named devices of one w, l and finger count in common-centroid rows on a shared source.

    devices maps a one-letter name to its unit count; the pattern places the units by name.
    """
    name: str
    kind: str
    w: float
    l: float
    devices: dict
    pattern: str
    fingers: int = 2            # per unit
    dummies: int = 1            # at each row end
    kit: str = kit.NAME

    primitive = "array"

    def __post_init__(self):
        owner = check_device(self)
        if not isinstance(self.devices, dict) or not 1 <= len(self.devices) <= 8:
            fail(owner, "devices", self.devices, "a table of one to eight devices, name = units")
        for letter, units in self.devices.items():
            if not (isinstance(letter, str) and len(letter) == 1 and "a" <= letter <= "z"):
                fail(owner, "devices", letter, "a device is named by one lower-case letter")
            check_count(owner, "devices", units, 1)
        pattern_faults(owner, self.pattern, self.devices)
        check_units(owner, len(self.rows[0]), self.fingers, self.dummies)

    @property
    def rows(self):
        return self.pattern.split("/")

    @property
    def nets(self):
        """Drain and gate net of each device."""
        return {letter: (f"d{letter}", f"g{letter}") for letter in self.devices}

    @property
    def ports(self):
        return tuple(net for letter in self.devices for net in self.nets[letter]) + ("s", "b")


@dataclass(frozen=True)
class CurrentMirror:
    """A reference and outputs of integer unit counts on one gate, in common-centroid rows.

    The reference is diode connected where the mirror is used, by tying dref to g.
    """
    name: str
    kind: str
    w: float
    l: float
    reference: int              # units
    outputs: list               # units of each output
    pattern: str                # r for the reference, a, b, ... for the outputs
    fingers: int = 2            # per unit
    dummies: int = 1
    kit: str = kit.NAME

    primitive = "mirror"

    def __post_init__(self):
        owner = check_device(self)
        check_count(owner, "reference", self.reference, 1)
        if not isinstance(self.outputs, (list, tuple)) or not 1 <= len(self.outputs) <= 7:
            fail(owner, "outputs", self.outputs, "a list of one to seven unit counts")
        for units in self.outputs:
            check_count(owner, "outputs", units, 1)
        object.__setattr__(self, "outputs", list(self.outputs))
        pattern_faults(owner, self.pattern, self.devices)
        check_units(owner, len(self.rows[0]), self.fingers, self.dummies)

    @property
    def devices(self):
        return {"r": self.reference, **{chr(ord("a") + index): units for index, units in enumerate(self.outputs)}}

    @property
    def rows(self):
        return self.pattern.split("/")

    @property
    def outputs_named(self):
        if len(self.outputs) == 1:
            return ["dout"]
        return [f"dout{index + 1}" for index in range(len(self.outputs))]

    @property
    def nets(self):
        drains = ["dref"] + self.outputs_named
        return {letter: (drain, "g") for letter, drain in zip(self.devices, drains)}

    @property
    def ports(self):
        return ("dref", *self.outputs_named, "g", "s", "b")


@dataclass(frozen=True)
class CrossPair:
    """Devices 1 and 2, each gate on the other's drain, mirrored about the cell's vertical axis."""
    name: str
    kind: str
    w: float
    l: float
    fingers: int = 2            # per device
    dummies: int = 1            # at each outer end
    kit: str = kit.NAME

    primitive = "cross"

    def __post_init__(self):
        owner = check_device(self)
        # An even count puts a source strip at the inner end of each device, next to the axis
        if self.fingers % 2:
            fail(owner, "fingers", self.fingers, "each device needs an even finger count, so both ends are sources")
        check_count(owner, "dummies", self.dummies, 1)
        gates = 2 * (self.fingers + self.dummies)
        if gates > ROW_GATES:
            fail(owner, "fingers", self.fingers, f"the row holds 2 x ({self.fingers} fingers + {self.dummies} "
                                                 f"dummies), {gates} gates, at most {ROW_GATES}")

    @property
    def nets(self):
        """Drain and gate net of each device; each gate is the other device's drain."""
        return {"1": ("d1", "d2"), "2": ("d2", "d1")}

    @property
    def ports(self):
        return ("d1", "d2", "s1", "s2", "b")


PRIMITIVES = {cls.primitive: cls for cls in (Mosfet, MatchedPair, DeviceArray, CurrentMirror, CrossPair)}


def field_names(cls):
    return [f.name for f in fields(cls)]


def to_dict(description):
    data = {"primitive": description.primitive}
    data.update({name: getattr(description, name) for name in field_names(type(description))})
    data["ports"] = list(description.ports)
    data["ring"] = {"net": "b", "tap": "ptap" if description.kind == "nfet" else "ntap"}
    return data
