"""The effective kick capacitance, the smallest sampling capacitance for 0.5 LSB, and kick against Cs.

    python3 studies/kickback/cs.py

runs studies/kickback/kick_cs.sp on the chosen schematic and on the same sizing without its compensation,
at every corner, through signoff sim. At 5 pF it takes C_eff = Cs dV_kick / dV_drain, where dV_kick is the
kickback figure and dV_drain the fall of M1's drain P in the same runs, and from it
Cs_min = C_eff (dV_drain / 0.88 mV - 1). A second run at each Cs_min checks it, and the reference's table
of 100 fF to 5 pF is run again. It writes the table doc/kickback_cs.rst.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "studies" / "comparator_sizing"))
import candidates  # noqa: E402

DESIGNS = {"with compensation": "i4w15_t1s8_c4_0.9_0.5", "without compensation": "i4w15_t1s8_nocomp"}
CONFIG = "studies/kickback/study.toml"
OUT = ROOT / "build" / "studies" / "kickback" / "cs"
TABLE = ROOT / "doc" / "kickback_cs.rst"
CORNERS = ("tt", "ss_hot", "ff_cold")
HALF_LSB_MV = 1.8 / 2 ** 10 / 2 * 1e3        # 0.879 mV at 1.8 V full scale and 10 bits
NOMINAL_F = 5e-12
SWEEP = ["100f", "500f", "1p", "3.4p", "5p"]
POINT = re.compile(r"^(tt|ss_hot|ff_cold)(?:_cs_(\S+))?$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
NEEDED = ("kick_mv", "kick_up_mv", "kick_down_mv", "kick_reset_mv", "dv_drain_v")


class StudyError(Exception):
    pass


def farads(text):
    """A value as ngspice writes it, 100f or 3.4p or 5e-12."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    match = re.fullmatch(r"([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)([fpn]?)", text)
    if not match:
        raise StudyError(f"unreadable capacitance {text!r}")
    return float(match[1]) * scale.get(match[2], 1.0)


def read(folder):
    """{(corner, cs in F): figures} of every run of kick_cs under folder; a run without its figures fails."""
    runs = sorted((Path(folder) / "spec" / "kick_cs").glob("*/run.log"))
    if not runs:
        raise StudyError(f"{folder}: no run of kick_cs")
    found = {}
    for log in runs:
        match = POINT.match(log.parent.name)
        if not match:
            raise StudyError(f"{log}: unknown point {log.parent.name}")
        values = {}
        for line in log.read_text().splitlines():
            figure = FIGURE.match(line.strip())
            if figure and figure[1] in NEEDED:
                try:
                    values[figure[1]] = float(figure[2])
                except ValueError:
                    raise StudyError(f"{log}: unreadable figure: {line.strip()}") from None
        missing = [name for name in NEEDED if name not in values]
        if missing:
            raise StudyError(f"{log}: no {', '.join(missing)}")
        found[(match[1], farads(match[2]) if match[2] else NOMINAL_F)] = values
    return found


def effective(cs, kick_mv, dv_drain_v):
    """C_eff in F from one run."""
    if dv_drain_v <= 0:
        raise StudyError(f"the drain fell by {dv_drain_v} V")
    return cs * kick_mv * 1e-3 / dv_drain_v


def smallest(c_eff, dv_drain_v, limit_mv=HALF_LSB_MV):
    """Cs_min in F: the sampling capacitance whose kick is limit_mv by C_eff."""
    return c_eff * (dv_drain_v / (limit_mv * 1e-3) - 1)


def worst(values):
    """(value, key) of the largest value; ties go to the first key."""
    if not values:
        raise StudyError("nothing to pick the worst of")
    key = max(values, key=lambda name: values[name])
    return values[key], key


def simulate(name, label, corner=None, cs=None, jobs=3):
    folder = OUT / label
    command = ["signoff", "sim", CONFIG, "kick_cs", "--schematic", "-D", f"candidate={name}", "-j", str(jobs),
               "--out", str(folder)] + (["--corner", corner] if corner else []) + ([f"--at", f"cs={cs}"] if cs else [])
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"{label}.log").write_text(done.stdout + done.stderr)
    if done.returncode not in (0, 1) or "Not a sign-off." not in done.stdout:
        raise StudyError(f"{' '.join(command)} exited {done.returncode}")
    return read(folder)


def study(jobs):
    results = {}
    for design, name in DESIGNS.items():
        candidates.write(name, ROOT / "build" / "studies" / "comparator_sizing")
        sweep = simulate(name, f"{name}_sweep", cs=",".join(SWEEP), jobs=jobs)
        rows = {}
        for corner in CORNERS:
            nominal = sweep[(corner, NOMINAL_F)]
            c_eff = effective(NOMINAL_F, nominal["kick_mv"], nominal["dv_drain_v"])
            cs_min = smallest(c_eff, nominal["dv_drain_v"])
            check = simulate(name, f"{name}_{corner}_min", corner=corner, cs=f"{cs_min * 1e12:.4g}p", jobs=1)
            (_, checked), = check.items()
            rows[corner] = {"c_eff": c_eff, "cs_min": cs_min, "dv_drain": nominal["dv_drain_v"],
                            "kick_at_min": checked["kick_mv"],
                            "sweep": {cs: sweep[(corner, farads(cs))] for cs in SWEEP}}
        results[design] = rows
    return results


def rst(results):
    lines = [".. Generated by studies/kickback/cs.py from runs of studies/kickback/kick_cs.sp on the schematic.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 22 10 12 12 14 14", "",
             "   * - comparator", "     - corner", "     - dV_drain (V)", "     - C_eff (fF)", "     - Cs_min (pF)",
             "     - kick at Cs_min (mV)"]
    for design, rows in results.items():
        for corner, row in rows.items():
            lines += [f"   * - {design}", f"     - {corner}", f"     - {row['dv_drain']:.3f}",
                      f"     - {row['c_eff'] * 1e15:.3f}", f"     - {row['cs_min'] * 1e12:.3f}",
                      f"     - {row['kick_at_min']:.3f}"]
    lines += ["", ".. list-table::", "   :header-rows: 1", "   :widths: 22 10 " + " ".join(["13"] * len(SWEEP)), "",
              "   * - comparator", "     - corner"] + [f"     - Cs {cs}F, mV (LSB)" for cs in SWEEP]
    lsb_mv = 2 * HALF_LSB_MV
    for design, rows in results.items():
        for corner, row in rows.items():
            lines += [f"   * - {design}", f"     - {corner}"]
            lines += [f"     - {row['sweep'][cs]['kick_mv']:.3f} ({row['sweep'][cs]['kick_mv'] / lsb_mv:.2f})" for cs in SWEEP]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cs.py")
    parser.add_argument("-j", type=int, default=3)
    args = parser.parse_args(argv)
    try:
        results = study(args.j)
    except (StudyError, OSError, ValueError) as error:
        print(f"cs.py: {error}", file=sys.stderr)
        return 1
    TABLE.write_text(rst(results))
    for design, rows in results.items():
        for corner, row in rows.items():
            print(f"{design} {corner}: C_eff {row['c_eff'] * 1e15:.3f} fF, Cs_min {row['cs_min'] * 1e12:.3f} pF, "
                  f"kick there {row['kick_at_min']:.3f} mV; "
                  + ", ".join(f"{cs} {row['sweep'][cs]['kick_mv']:.3f}" for cs in SWEEP))
        value, corner = worst({corner: row["cs_min"] for corner, row in rows.items()})
        print(f"{design}: largest Cs_min {value * 1e12:.3f} pF at {corner}")
    print(TABLE)
    return 0


if __name__ == "__main__":
    sys.exit(main())
