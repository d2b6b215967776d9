"""arcus-cells build FILE.toml, check CELL, balance PAIR, balance-report BLOCK."""

import argparse
import sys

from . import balance as report, build, check, parasitics, reader


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arcus-cells")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="write the views of every cell in a description file")
    make.add_argument("files", nargs="+")
    make.add_argument("--out", default="build")
    judge = commands.add_parser("check", help="the own layout check of a built cell or block")
    judge.add_argument("cells", nargs="+")
    judge.add_argument("--out", default="build")
    balance = commands.add_parser("balance", help="drain wiring balance of an extracted pair")
    balance.add_argument("cells", nargs="+")
    balance.add_argument("--extracted", default="build/extracted")
    block = commands.add_parser("balance-report", help="trip point of an extracted block as its wiring moves it")
    block.add_argument("cell", choices=["comparator"])
    block.add_argument("--extracted", default="build/extracted")
    block.add_argument("--weights", default="designs/comparator/sensitivity_loaded.csv")
    args = parser.parse_args(argv)

    if args.command == "balance-report":
        try:
            lines, fault = report.report(f"{args.extracted}/{args.cell}.spice", args.weights, args.cell)
        except parasitics.NetlistError as error:
            print(f"{args.cell}: input: {error}")
            return 1
        print("\n".join(lines))
        print(f"{args.cell}: {fault or 'PASS'}")
        return 1 if fault else 0

    if args.command == "balance":
        failed = False
        for cell in args.cells:
            try:
                a, b, fault = parasitics.drain_balance(f"{args.extracted}/{cell}.spice")
                print(f"{cell}: {fault or 'PASS'} (da {a:.3f} fF, db {b:.3f} fF)")
            except parasitics.NetlistError as error:
                fault = f"input: {error}"
                print(f"{cell}: {fault}")
            failed |= bool(fault)
        return 1 if failed else 0

    if args.command == "build":
        try:
            descriptions = reader.read_files(args.files)
            for views in build.build(descriptions, args.out):
                print(" ".join(str(path) for path in views.values()))
        except ValueError as error:
            print(f"arcus-cells build: {error}", file=sys.stderr)
            return 1
        except OSError as error:
            # A write error without a file name is placed under the output folder
            print(f"arcus-cells build: {error.filename or args.out}: {error.strerror or error}", file=sys.stderr)
            return 1
        return 0

    failed = False
    for cell in args.cells:
        faults = check.check_cell(cell, args.out)
        for fault in faults:
            print(f"{cell}: {fault}")
        print(f"{cell}: {'FAIL' if faults else 'PASS'}")
        failed |= bool(faults)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
