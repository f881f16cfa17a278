# hodemir command line

import argparse
import pathlib
import sys

from hodemir import design as designs
from hodemir import kits

CELLS = ("input_pair", "load_mirror")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hodemir", description="Size and draw EMI-hardened baseband op-amps.")
    commands = parser.add_subparsers(dest="command", required=True)

    layout = commands.add_parser("layout", help="draw the cells with klayout.db")
    netlist = commands.add_parser("netlist", help="write the cells' SPICE schematics")
    for sub in (layout, netlist):
        sub.add_argument("--kit", required=True)
        sub.add_argument("--design", help="design file (default designs/opamp_KIT.toml)")
        sub.add_argument("--cell", action="append", choices=CELLS, help="one cell (default: all)")
        sub.add_argument("--out", help="output folder (default build/KIT/gds or build/KIT/netlist)")

    rings = commands.add_parser("check-rings", help="check the guard rings of a drawn cell")
    rings.add_argument("--kit", required=True)
    rings.add_argument("--cell", required=True, choices=CELLS)
    rings.add_argument("gds")

    arguments = parser.parse_args(argv)
    try:
        return COMMANDS[arguments.command](arguments)
    except (kits.UnknownKit, designs.DesignError) as error:
        print(f"hodemir: {error}", file=sys.stderr)
        return 2


def _design(arguments):
    kits.load(arguments.kit)
    return designs.load(arguments.design or f"designs/opamp_{arguments.kit}.toml", arguments.kit)


def _layout(arguments):
    from hodemir.layout import cells

    return _write_views(arguments, "layout", "gds", cells.write)


def _netlist(arguments):
    from hodemir import netlist

    return _write_views(arguments, "netlist", "netlist", netlist.write)


def _write_views(arguments, command, folder, writer):
    """Write one view of every asked cell, printing each file."""
    design = _design(arguments)
    out = pathlib.Path(arguments.out or f"build/{arguments.kit}/{folder}")
    for cell in arguments.cell or CELLS:
        print(f"{command}: {cell} -> {writer(design, cell, out)}")
    return 0


def _check_rings(arguments):
    from hodemir.checks import guard_ring

    kit = kits.load(arguments.kit)
    failures = guard_ring.check(kit, arguments.gds, arguments.cell)
    for line in failures:
        print(f"guard ring: FAIL {line}")
    if failures:
        return 1
    print(f"guard ring: PASS {arguments.cell}")
    return 0


COMMANDS = {"layout": _layout, "netlist": _netlist, "check-rings": _check_rings}
