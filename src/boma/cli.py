import argparse
import importlib
import sys

from . import __version__

SIZES = "cells/opamp_shared.sizes.toml"

# command: (help, pending row)
PENDING = {
    "lut": ("gm/ID tables of nfet_01v8_lvt and pfet_01v8_lvt", "boma:lut"),
    "loop": ("loop plan with NTF, coefficients, capacitors and slot requirements", "boma:loop:coefficients"),
    "opamp": ("op-amp sizing from a loop plan", "boma:opamp:shared"),
    "verify": ("predicted against simulated figures over corners and mismatch", "boma:verify"),
}


def _parser():
    parser = argparse.ArgumentParser(
        prog="boma-sizer", description="Sizes the op-amps of a switched-capacitor delta-sigma modulator.")
    parser.add_argument("--version", action="version", version=f"%(prog)s {__version__}")
    commands = parser.add_subparsers(dest="command", required=True, metavar="command")

    netlist = commands.add_parser("netlist", help="write the shared op-amp's schematic from its sizes file")
    netlist.add_argument("sizes", nargs="?", default=SIZES)
    netlist.add_argument("-o", "--output", default="cells/opamp_shared.spice")

    layout = commands.add_parser("layout", help="draw the shared op-amp through Magic")
    layout.add_argument("--sizes", default=SIZES)
    layout.add_argument("--tcl", default="build/layout/opamp_shared.tcl")
    layout.add_argument("--gds", default="build/gds/opamp_shared.gds")

    for name, (summary, _) in PENDING.items():
        commands.add_parser(name, help=f"{summary} (not built yet)")
    return parser


def _netlist(arguments):
    from .opamp import netlist
    try:
        return netlist.main(["-o", arguments.output, "--", arguments.sizes])
    except OSError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


def _layout(arguments):
    try:
        generator = importlib.import_module("boma.layout.opamp_shared")
    except ModuleNotFoundError as error:
        if not (error.name or "").startswith("boma.layout"):
            raise
        print("error: the layout generator boma.layout.opamp_shared is not installed", file=sys.stderr)
        return 2
    return generator.main(["--sizes", arguments.sizes, "--tcl", arguments.tcl, "--gds", arguments.gds]) or 0


def main(argv=None):
    parser = _parser()
    arguments, extra = parser.parse_known_args(argv)

    # later commands take their future options silently, so the answer is always the pending row
    if arguments.command in PENDING:
        row = PENDING[arguments.command][1]
        print(f"boma-sizer {arguments.command} is not built yet (pending row {row})", file=sys.stderr)
        return 2

    if extra:
        parser.error(f"unrecognized arguments: {' '.join(extra)}")
    if arguments.command == "netlist":
        return _netlist(arguments)
    return _layout(arguments)


if __name__ == "__main__":
    sys.exit(main())
