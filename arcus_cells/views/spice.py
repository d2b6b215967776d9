"""SPICE view: one instance per finger, with w the finger width and no m."""

from .. import kit


def number(value):
    return f"{value:.6g}"


def text(drawing, generator):
    lines = [f"* {drawing.name}, written by {generator} from its description",
             f".subckt {drawing.name} {' '.join(drawing.ports)}"]
    um = kit.DBU
    for device in drawing.devices:
        lines.append(
            f"X{device.name} {device.d} {device.g} {device.s} {device.b} {kit.model(device.kind)} "
            f"w={number(device.w * um)} l={number(device.l * um)} "
            f"ad={number(device.ad)} as={number(device.as_)} pd={number(device.pd)} ps={number(device.ps)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write(drawing, path, generator="arcus_cells.views.spice"):
    path.write_text(text(drawing, generator))
