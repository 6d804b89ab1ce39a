import argparse
import sys

from . import circuit, netlist, spec
from .sizing import beta_bias, devtest

SIZERS = {"beta_bias": beta_bias.size, "devtest": devtest.size}


def size(arguments):
    loaded = spec.load(arguments.spec)
    path = circuit.write(SIZERS[loaded["cell"]](loaded))
    print(f"wrote {path}")


def write_netlist(arguments):
    print(f"wrote {netlist.write(arguments.cell)}")


def layout(arguments):
    from .layout import blocks
    print(f"wrote {blocks.write(arguments.cell)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gleansize")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("size", help="size a block from its specification")
    command.add_argument("spec")
    command.set_defaults(run=size)
    command = commands.add_parser("netlist", help="write a block's netlist from its circuit description")
    command.add_argument("cell")
    command.set_defaults(run=write_netlist)
    command = commands.add_parser("layout", help="draw a block's layout from its circuit description")
    command.add_argument("cell")
    command.set_defaults(run=layout)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (spec.SpecError, circuit.CircuitError, ValueError) as error:
        print(f"gleansize: {error}", file=sys.stderr)
        return 1
    return 0
