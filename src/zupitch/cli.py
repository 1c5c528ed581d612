# ----------------------------------------------------------------------------------------------
# cli.py: the zupitch console script
# ----------------------------------------------------------------------------------------------

import argparse
import re
import signal
import sys
from pathlib import Path

from zupitch.errors import InputError, ToolError
from zupitch.units import parse_value


SUFFIXES = "Values take SPICE suffixes: f p n u m k meg g t, where m and M are milli and meg is mega."
VALUE_OPTIONS = ("--rn0", "--rp0", "--rstar", "--r")
_NEGATIVE = re.compile(r"^-[0-9.]")


class _Parser(argparse.ArgumentParser):
    """Argument errors leave as one line with exit 2."""

    def error(self, message):
        command = self.prog.removeprefix("zupitch").strip()
        raise InputError(f"{command}: {message}" if command else message)


def _join_negative(argv):
    """Keep '--rstar -5k' as one option with its value, which argparse takes for two options."""
    joined = []
    for token in argv:
        if joined and joined[-1] in VALUE_OPTIONS and _NEGATIVE.match(token):
            joined[-1] = f"{joined[-1]}={token}"
        else:
            joined.append(token)
    return joined


def _resistance(text):
    value = parse_value(text, units=("ohm",))
    if value <= 0:
        raise InputError(f"resistance {text}: must be above zero")
    return value


def _terminate(signum, frame):
    # Leave through the normal clean-up, which removes a half-built temporary folder
    raise SystemExit(128 + signum)


# ----------------------------------------------------------------------------------------------
# Subcommands
# ----------------------------------------------------------------------------------------------

def _cmd_size(args):
    from zupitch import calib, sizing

    explicit = (args.rn0, args.rp0)
    if args.r is not None and any(v is not None for v in (*explicit, args.rstar, args.corner)):
        raise InputError("size: give either --r or --rstar with --rn0 and --rp0 or --corner")
    if args.r is not None and args.each:
        raise InputError("size: --each belongs to resistance mode")
    if args.r is not None:
        ratio = parse_value(args.r, units=())
        if ratio <= 0:
            raise InputError(f"--r {args.r}: must be above zero")
        print(sizing.format_report(sizing.size_expression(args.expr, ratio=ratio)))
        return 0

    if args.rstar is None or (None in explicit and args.corner is None):
        raise InputError("size: resistance mode needs --rstar with --rn0 and --rp0 or --corner (or give --r)")
    if None in explicit and explicit != (None, None):
        raise InputError("size: give both --rn0 and --rp0, or neither with --corner")
    table = calib.load(args.corner) if args.corner is not None else None
    if args.rn0 is not None:
        options = dict(rn0=_resistance(args.rn0), rp0=_resistance(args.rp0))
    else:
        options = dict(table=table)
    report = sizing.size_expression(args.expr, rstar=_resistance(args.rstar), each=args.each, predict=table,
                                    **options)
    print(sizing.format_report(report))
    return 0


def _cmd_calib(args):
    from zupitch import calib

    if args.out is not None and not args.out.strip():
        raise InputError("calib: --out names no folder")
    path = calib.calibrate(args.corner, Path(args.out) if args.out else calib.CALIB_DIR)
    print(f"wrote {path}")
    return 0


def _cmd_cell(args):
    from zupitch import cells

    if not args.o.strip():
        raise InputError("cell: -o names no folder")
    written = cells.build_cell(args.name, rstar=_resistance(args.rstar) if args.rstar else None,
                               out_dir=Path(args.o), corner=args.corner)
    for path in written:
        print(f"wrote {path}")
    if cells.recipe(args.name).get("tap"):
        print(f"{args.name}: no Verilog model, a tap slice has no logic")
    return 0


def _cmd_char(args):
    from zupitch import char

    corners = [corner.strip() for corner in args.corners.split(",") if corner.strip()]
    if not corners:
        raise InputError("char: --corners names no corner")
    names = [name.strip() for name in args.cells.split(",") if name.strip()] if args.cells else None
    for path in char.run(Path(args.dir), corners, names):
        print(f"wrote {path}")
    return 0


# ----------------------------------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------------------------------

def build_parser():
    parser = _Parser(prog="zupitch", epilog=SUFFIXES)
    sub = parser.add_subparsers(dest="command", parser_class=_Parser, required=True)

    size = sub.add_parser("size", help="size the devices of a gate for R*", epilog=SUFFIXES)
    size.add_argument("expr")
    size.add_argument("--rn0")
    size.add_argument("--rp0")
    size.add_argument("--rstar")
    size.add_argument("--r")
    size.add_argument("--each", action="store_true")
    size.add_argument("--corner", choices=["tt", "ss"])
    size.set_defaults(func=_cmd_size)

    calib = sub.add_parser("calib", help="measure Rn0 and Rp0 at one corner")
    calib.add_argument("--corner", required=True, choices=["tt", "ss"])
    calib.add_argument("--out", help="default: the checkout's tech/calib, which zupitch cell reads")
    calib.set_defaults(func=_cmd_calib)

    cell = sub.add_parser("cell", help="build one cell's views", epilog=SUFFIXES)
    cell.add_argument("name")
    cell.add_argument("--rstar")
    cell.add_argument("--corner", choices=["tt", "ss"])
    cell.add_argument("-o", required=True)
    cell.set_defaults(func=_cmd_cell)

    char = sub.add_parser("char", help="characterise the built cells into Liberty")
    char.add_argument("dir")
    char.add_argument("--corners", default="tt,ss")
    char.add_argument("--cells")
    char.set_defaults(func=_cmd_char)

    return parser


def main(argv=None):
    signal.signal(signal.SIGTERM, _terminate)
    try:
        args = build_parser().parse_args(_join_negative(sys.argv[1:] if argv is None else argv))
        return args.func(args)
    except InputError as exc:
        print(f"zupitch: {exc}", file=sys.stderr)
        return InputError.exit_code
    except ToolError as exc:
        print(f"zupitch: {exc}", file=sys.stderr)
        return ToolError.exit_code


if __name__ == "__main__":
    sys.exit(main())
