"""Cgd of one M1 finger at a saturation and a triode instant of the clocked evaluate."""

import math
import os
import sys
from pathlib import Path

WINDOW = (24e-9, 34e-9)
COLUMNS = ("cgd", "cgdo", "vgs", "vds", "vbs", "vth", "vdsat")


class TableError(Exception):
    pass


def read(path):
    """Rows of {time, cgd, cgdo, vgs, vds, vbs, vth, vdsat} from the wrdata table."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no table")
    lines = path.read_text().splitlines()
    if not lines:
        raise TableError(f"{path}: empty")
    header = lines[0].split()
    names = ["time"]
    for column in header[1:]:
        names.append(next((key for key in COLUMNS if column.endswith(f"[{key}]")), column))
    missing = [key for key in ("time",) + COLUMNS if key not in names]
    if missing:
        raise TableError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise TableError(f"{path}:{number}: {len(words)} values, the header has {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise TableError(f"{path}:{number}: unreadable value") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{number}: a value is not finite")
        rows.append(dict(zip(names, values)))
    return rows


def instants(rows):
    """(saturation row, triode row) of the evaluate.

    The saturation instant has the largest vgs - vth while vds is above twice vdsat, and the triode
    instant is the first sample after it with vds under half of vdsat while the device is still on.
    """
    evaluate = [row for row in rows if WINDOW[0] <= row["time"] <= WINDOW[1]]
    if not evaluate:
        raise TableError("no sample in the evaluate, 24 to 34 ns")
    saturated = [row for row in evaluate if row["vgs"] > row["vth"] and row["vds"] > 2 * row["vdsat"]]
    if not saturated:
        raise TableError("M1 is never on with vds above twice vdsat in the evaluate")
    early = max(saturated, key=lambda row: row["vgs"] - row["vth"])
    late = next((row for row in evaluate if row["time"] > early["time"] and row["vgs"] > row["vth"]
                 and row["vds"] < row["vdsat"] / 2), None)
    if late is None:
        raise TableError("M1 never reaches vds under half of vdsat after its saturation instant")
    return early, late


def figures(rows):
    lines = []
    for name, row in zip(("sat", "triode"), instants(rows)):
        lines += [f"cgd_{name}_ff = {row['cgd'] * 1e15:.6g}", f"cgdo_{name}_ff = {row['cgdo'] * 1e15:.6g}",
                  f"t_{name}_ns = {row['time'] * 1e9:.6g}", f"vgs_{name}_v = {row['vgs']:.6g}",
                  f"vds_{name}_v = {row['vds']:.6g}", f"vbs_{name}_v = {row['vbs']:.6g}",
                  f"vdsat_{name}_v = {row['vdsat']:.6g}"]
    return lines


def main(argv=None):
    """signoff sim runs this after cgd_op.sp, with the run's folder in SIGNOFF_DIR."""
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ""))
    try:
        print("\n".join(figures(read(folder / "cgd_op.txt"))))
    except TableError as error:
        print(f"cgd_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
