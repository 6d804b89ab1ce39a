import argparse
import sys
import time

from . import characterise, circuit, lookup, netlist, spec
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


def tables(arguments):
    started = time.monotonic()
    written = characterise.characterise(jobs=arguments.jobs)
    print(f"wrote {len(written)} tables under build/tables in {time.monotonic() - started:.0f} s")


def tables_report(arguments):
    from . import report
    print(f"wrote {report.write(arguments.out)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gleansize")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("characterise", help="build the gm/ID tables from ngspice sweeps at every corner")
    command.add_argument("--jobs", type=int, help="runs at once; default one for each core this process may use")
    command.set_defaults(run=tables)
    command = commands.add_parser("tables-report", help="write the device facts and headroom stacks from the tables")
    command.add_argument("--out", default="build/reports/device_tables.md")
    command.set_defaults(run=tables_report)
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
    except (spec.SpecError, circuit.CircuitError, characterise.CharacteriseError, lookup.TableError,
            ValueError) as error:
        print(f"gleansize: {error}", file=sys.stderr)
        return 1
    return 0
