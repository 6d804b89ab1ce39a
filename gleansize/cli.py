import argparse
import sys
import time
from pathlib import Path

from . import characterise, circuit, lookup, netlist, report, spec
from .sizing import beta_bias, devtest, rr_opamp

SIZERS = {"beta_bias": beta_bias.size, "devtest": devtest.size, "rr_opamp": rr_opamp.size}


def size(arguments):
    loaded = spec.load(arguments.spec)
    if loaded["cell"] == "rr_opamp":
        described = rr_opamp.size(loaded, progress=lambda row: print(
            f"step {row['round']}: least margin {row['margin']:.3f}, {row['least']}; {row['move']}", flush=True))
    else:
        described = SIZERS[loaded["cell"]](loaded)
    print(f"wrote {circuit.write(described)}")
    if loaded["cell"] == "rr_opamp":
        path = Path("build", "reports", "rr_opamp_sizing.md")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(report.render_sizing(described))
        print(f"wrote {path}")


def write_netlist(arguments):
    print(f"wrote {netlist.write(arguments.cell)}")


def layout(arguments):
    from .layout import blocks
    print(f"wrote {blocks.write(arguments.cell)}")


def layout_check(arguments):
    from .layout import check
    lines, passed = check.run(arguments.cell)
    for line in lines:
        print(line)
    if not passed:
        return 1
    if arguments.out:
        path = Path(arguments.out)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")
    return 0


def write_wiring(arguments):
    from . import wiring
    from .sizing import rr_opamp_model
    if arguments.cell != "rr_opamp":
        raise wiring.WiringError(f"no signal path is known for {arguments.cell}")
    rows = wiring.signal_table(wiring.extracted(arguments.netlist, arguments.cell), set(rr_opamp_model.SIGNAL))
    print(f"wrote {wiring.write(rows, arguments.out, arguments.netlist)}")


def write_nodeset(arguments):
    from . import nodeset
    print(f"wrote {nodeset.write(arguments.cell)}")


def run_times(arguments):
    from . import run_times as times
    print(times.render(times.bench_times(arguments.folder)), end="")


def tables(arguments):
    started = time.monotonic()
    written = characterise.characterise(jobs=arguments.jobs)
    print(f"wrote {len(written)} tables under build/tables in {time.monotonic() - started:.0f} s")


def tables_report(arguments):
    print(f"wrote {report.write(arguments.out)}")


def prediction_report(arguments):
    import json
    described = json.loads(circuit.sizing_path("rr_opamp").read_text())
    # the follower's loop, which the ac bench measures, where the sizing judged the open loop
    predicted = rr_opamp.predict(described["specification"], described["design"], rr_opamp.load_context())
    simulated = {}
    for values in arguments.values:
        simulated.update(report.schematic_values(values))
    extracted = wired = None
    if arguments.extracted:
        if not arguments.extracted_source:
            raise report.ValuesError("--extracted needs --extracted-source, the run that made the values")
        extracted = report.schematic_values(arguments.extracted, netlist="layout")
        context = rr_opamp.load_context(wired=True)
        wired = rr_opamp.predict(described["specification"], described["design"], context)
    path = Path(arguments.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report.render_prediction(predicted, simulated, arguments.source, extracted,
                                             arguments.extracted_source, wired))
    print(f"wrote {path}")


def bias_prediction_report(arguments):
    import json
    predicted = json.loads(circuit.sizing_path("beta_bias").read_text())["predicted"]["cases"]
    path = Path(arguments.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report.render_bias_prediction(predicted, report.extracted_values(arguments.values),
                                                  arguments.source))
    print(f"wrote {path}")


def bench(arguments):
    from . import bench as benchmark
    print(f"wrote {benchmark.write(arguments.out)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gleansize")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("characterise", help="build the gm/ID tables from ngspice sweeps at every corner")
    command.add_argument("--jobs", type=int, help="runs at once; default one for each core this process may use")
    command.set_defaults(run=tables)
    command = commands.add_parser("tables-report", help="write the device facts and headroom stacks from the tables")
    command.add_argument("--out", default="build/reports/device_tables.md")
    command.set_defaults(run=tables_report)
    command = commands.add_parser("prediction-report", help="compare the rr_opamp sizing with a schematic run")
    command.add_argument("--values", action="append", required=True,
                         help="a values table of sign-off, once for the corners and once for the crossings")
    command.add_argument("--source", required=True, help="the runs that made the values, in words")
    command.add_argument("--extracted", help="a values table of sign-off on the extracted netlist")
    command.add_argument("--extracted-source", help="the run that made the extracted values, in words")
    command.add_argument("--out", default="build/reports/rr_opamp_prediction.md")
    command.set_defaults(run=prediction_report)
    command = commands.add_parser("bias-prediction-report",
                                  help="compare the beta_bias sizing with the extracted netlist's op bench")
    command.add_argument("--values", required=True, help="the values table of signoff run signoff/bias.toml")
    command.add_argument("--source", required=True, help="the run that made the values, in words")
    command.add_argument("--out", default="build/reports/beta_bias_prediction.md")
    command.set_defaults(run=bias_prediction_report)
    command = commands.add_parser("bench", help="time the prediction against the ngspice ac bench")
    command.add_argument("--out", default="build/reports/prediction_speed.md")
    command.set_defaults(run=bench)
    command = commands.add_parser("size", help="size a block from its specification")
    command.add_argument("spec")
    command.set_defaults(run=size)
    command = commands.add_parser("netlist", help="write a block's netlist from its circuit description")
    command.add_argument("cell")
    command.set_defaults(run=write_netlist)
    command = commands.add_parser("layout", help="draw a block's layout from its circuit description")
    command.add_argument("cell")
    command.set_defaults(run=layout)
    command = commands.add_parser("wiring", help="write the wiring capacitances of the signal path from an "
                                                 "extracted netlist")
    command.add_argument("cell")
    command.add_argument("--netlist", default="build/signoff/opamp/netlists/rr_opamp.spice")
    command.add_argument("--out", default="gleansize/floorplans/rr_opamp_wiring.csv")
    command.set_defaults(run=write_wiring)
    command = commands.add_parser("nodeset", help="write the first node voltages of a block's benches from its sizing")
    command.add_argument("cell")
    command.set_defaults(run=write_nodeset)
    command = commands.add_parser("run-times", help="sum the ngspice time of each bench of a sign-off run")
    command.add_argument("folder", help="the spec folder of a sign-off run, build/signoff/NAME/spec")
    command.set_defaults(run=run_times)
    command = commands.add_parser("layout-check", help="check the guard rings and centroids of a block's groups")
    command.add_argument("cell")
    command.add_argument("--out", help="where the report goes when every group passes")
    command.set_defaults(run=layout_check)
    arguments = parser.parse_args(argv)
    from .layout.check import LayoutCheckError
    from .wiring import WiringError
    try:
        return arguments.run(arguments) or 0
    except (LayoutCheckError, WiringError, spec.SpecError, circuit.CircuitError, characterise.CharacteriseError,
            lookup.TableError, rr_opamp.SizingError, beta_bias.BiasError, report.ValuesError, ValueError,
            OSError) as error:
        print(f"gleansize: {error}", file=sys.stderr)
        return 1
