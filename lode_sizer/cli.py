import argparse
import sys

from lode_sizer import __version__, ctle, gmid, plots
from lode_sizer.spice import stop_children


def build_parser():
    parser = argparse.ArgumentParser(
        prog="lode-sizer",
        description="gm/ID sizing of analog front-end cells on sky130",
    )
    parser.add_argument("--version", action="version", version=f"%(prog)s {__version__}")
    subparsers = parser.add_subparsers(dest="command", metavar="COMMAND")
    gmid.add_parser(subparsers)
    plots.add_parser(subparsers)
    ctle.add_parsers(subparsers)
    return parser


def main(argv=None):
    parser = build_parser()
    arguments = parser.parse_args(argv)

    handler = getattr(arguments, "handler", None)
    if handler is None:
        parser.print_help(sys.stderr)
        return 2

    try:
        return handler(arguments)
    except KeyboardInterrupt:
        stop_children()
        print(f"lode-sizer {arguments.command}: interrupted, no file was left half-written", file=sys.stderr, flush=True)
        return 130
