import argparse
import sys

from almar import spice
from almar.blocks.input_pair import input_pair
from almar.devices import DescriptionError

CELLS = {"input_pair": input_pair}


def build_cell(name):
    if name not in CELLS:
        raise DescriptionError(f"no cell named {name} (known: {', '.join(sorted(CELLS))})")
    return CELLS[name]()


def run_netlist(arguments):
    spice.write(build_cell(arguments.cell), arguments.output)


def run_layout(arguments):
    from almar.layout import draw
    from almar.layout.gds import write

    cell = build_cell(arguments.cell)
    write(draw(cell), arguments.output)


def run_ring_check(arguments):
    from almar.layout.rings import check_file

    failures = 0
    for path in arguments.gds:
        report = check_file(path)
        print(report.text())
        failures += not report.passed
    return 1 if failures else 0


def run_tables(arguments):
    from almar.gmid.build import build_tables
    from almar.gmid.grid import DEVICES, all_tables

    for device in arguments.device or ():
        if device not in DEVICES:
            raise DescriptionError(
                f"field --device: no device {device} has tables (known: {', '.join(sorted(DEVICES))})")
    selected = [entry for entry in all_tables()
                if not arguments.device or entry[0] in arguments.device]
    build_tables(arguments.root, arguments.jobs, selected)


def run_bench_tables(arguments):
    from almar.gmid.bench import bench

    bench(arguments.root, arguments.jobs)


def run_bench_lookup(arguments):
    from almar.gmid.accuracy import bench

    bench(arguments.folder, arguments.root, arguments.jobs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="almar")
    steps = parser.add_subparsers(dest="step", required=True)

    netlist = steps.add_parser("netlist", help="write a cell's SPICE netlist")
    netlist.add_argument("cell")
    netlist.add_argument("output")
    netlist.set_defaults(run=run_netlist)

    layout = steps.add_parser("layout", help="write a cell's GDS")
    layout.add_argument("cell")
    layout.add_argument("output")
    layout.set_defaults(run=run_layout)

    rings = steps.add_parser("ring-check", help="check that every MOS device lies in a closed tap ring of its type")
    rings.add_argument("gds", nargs="+")
    rings.set_defaults(run=run_ring_check)

    tables = steps.add_parser("tables", help="sweep the gm/ID tables in ngspice")
    tables.add_argument("--root", default="build/tables")
    tables.add_argument("--jobs", type=int, default=None, help="tables run at once (default: the core count)")
    tables.add_argument("--device", action="append", help="only this device (repeatable)")
    tables.set_defaults(run=run_tables)

    timing = steps.add_parser("bench-tables", help="time one table, all tables and the lookup")
    timing.add_argument("--root", default="build/bench")
    timing.add_argument("--jobs", type=int, default=None)
    timing.set_defaults(run=run_bench_tables)

    accuracy = steps.add_parser("bench-lookup", help="compare the lookup with ngspice at the off-grid cases")
    accuracy.add_argument("--root", default="build/tables")
    accuracy.add_argument("--folder", default="build/bench-lookup")
    accuracy.add_argument("--jobs", type=int, default=None)
    accuracy.set_defaults(run=run_bench_lookup)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments) or 0
    except (DescriptionError, ValueError, OSError, RuntimeError) as error:
        print(f"almar {arguments.step}: {error}", file=sys.stderr)
        return 1
