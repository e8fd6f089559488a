import argparse
import os
import sys

from cotally import compare, sizing, wiring
from cotally.kits import KITS, UnknownKit, get_kit


def workers_default():
    return max(1, min(len(os.sched_getaffinity(0)), 6))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cotally")
    commands = parser.add_subparsers(dest="command", required=True)
    size = commands.add_parser("size", help="size the cells of one kit and write the record, netlists and layout parameters")
    size.add_argument("--kit", required=True, help=f"one of {', '.join(KITS)}")
    size.add_argument("--workers", type=int, default=workers_default())
    size.add_argument("--netlist", choices=("hdl21", "jinja2"), default="hdl21")
    emit = commands.add_parser("emit", help="write the netlists of a kit from its committed sizing record")
    emit.add_argument("--kit", required=True)
    emit.add_argument("--out", required=True)
    emit.add_argument("--netlist", choices=("hdl21", "jinja2"), default="hdl21")
    check = commands.add_parser("check", help="re-run the equation step and compare it with the committed record")
    check.add_argument("--kit", required=True)
    check.add_argument("--workers", type=int, default=workers_default())
    against = commands.add_parser("compare", help="compare the record's parasitic-aware figures with the last sign-off run")
    against.add_argument("--kit", required=True)
    against.add_argument("--report", help="signoff's report.json (default build/signoff/pixel_KIT/report.json)")
    against.add_argument("--write", action="store_true", help="store the extracted figures in the record as [extracted]")
    allowance = commands.add_parser("wiring", help="read the wiring allowance of every named net from the extracted cells into the record")
    allowance.add_argument("--kit", required=True)
    allowance.add_argument("--no-extract", action="store_true", help="read build/extracted as it is instead of running signoff extract")
    arguments = parser.parse_args(argv)

    try:
        kit = get_kit(arguments.kit)
    except UnknownKit as error:
        print(f"cotally: {error}", file=sys.stderr)
        return 2

    if arguments.command == "size":
        return sizing.main(kit.name, arguments.workers, arguments.netlist)
    if arguments.command == "wiring":
        return wiring.main(kit.name, extract_first=not arguments.no_extract)
    if arguments.command == "emit":
        return sizing.emit_main(kit.name, arguments.out, arguments.netlist)
    if arguments.command == "compare":
        return compare.main(kit.name, arguments.report, arguments.write)
    return sizing.check_main(kit.name, arguments.workers)
