import argparse
import shlex
import sys
from pathlib import Path

from almar import spice
from almar.blocks import amplifier_cells
from almar.blocks.amplifier_schematic import amplifier
from almar.devices import DescriptionError

CELLS = {"amplifier": amplifier, **amplifier_cells.CELLS}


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


def run_passive_values(arguments):
    from almar.blocks.amplifier import signoff_corners
    from almar.layout.values import PassiveValueError, compare

    corner = next((corner for corner in signoff_corners(arguments.limits) if corner.name == "tt"), None)
    if corner is None:
        raise DescriptionError(f"{arguments.limits} holds no tt corner")
    failed = 0
    for name in arguments.cells:
        try:
            comparison = compare(build_cell(name), Path(arguments.netlists) / f"{name}.spice",
                                 Path(arguments.folder) / name, corner)
        except PassiveValueError as error:
            print(f"FAIL {error}")
            failed += 1
            continue
        print(comparison.text())
        failed += not comparison.passed
    return 1 if failed else 0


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


def run_sizing(arguments):
    from almar.blocks import amplifier as sizing

    if arguments.block != "amplifier":
        raise DescriptionError(f"no sizing for {arguments.block} (known: amplifier)")
    result = sizing.size(arguments.root, arguments.limits)
    print(sizing.report(result))
    result.require()
    sizing.write(result.record(), arguments.output)


def run_predictions(arguments):
    from almar.predictions import predict_devices

    _, _, lines = predict_devices(arguments.design, arguments.root, arguments.limits, arguments.netlist,
                                  arguments.bench, arguments.folder, arguments.jobs)
    print("\n".join(lines))


def run_predictions_after(arguments):
    from almar.predictions import predict_loop

    _, lines = predict_loop(arguments.report, arguments.values, arguments.design, arguments.root, arguments.limits,
                            arguments.folder)
    print("\n".join(lines))


def run_montecarlo(arguments):
    from almar.montecarlo import montecarlo

    command = shlex.join(["python", "-m", "almar", *arguments.argv])
    _, lines = montecarlo(command, arguments.jobs, arguments.seed, arguments.config, arguments.limits,
                          arguments.design, arguments.netlist, arguments.folder, arguments.doc)
    print("\n".join(lines))


def run_wake_study(arguments):
    from almar.wake import wake_study

    studies, lines = wake_study(arguments.design, arguments.limits, arguments.netlist, arguments.benches,
                                arguments.folder, arguments.jobs)
    print("\n".join(lines))
    return 1 if any(study.reason is not None for study in studies) else 0


def run_cm_spread(arguments):
    from almar.spread import common_mode_spread

    conditions = [word for word in arguments.conditions.split(",") if word]
    _, lines = common_mode_spread(conditions, arguments.design, arguments.limits, arguments.netlist, arguments.bench,
                                  arguments.folder, arguments.jobs)
    print("\n".join(lines))


def run_sample_shifts(arguments):
    from almar.replay import sample_shifts

    _, lines = sample_shifts(arguments.output, arguments.tree, arguments.folder, arguments.tables)
    print("\n".join(lines))


def run_replay_sample(arguments):
    from almar.replay import replay

    result = replay(arguments.shifts, arguments.design, arguments.limits, arguments.netlist, arguments.bench,
                    arguments.folder)
    print("\n".join(result.lines(arguments.netlist)))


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

    values = steps.add_parser("passive-values", help="compare each passive cell's extracted value at tt with "
                                                     "the value that its description asks")
    values.add_argument("cells", nargs="+")
    values.add_argument("--netlists", default="build/signoff/amplifier/netlists")
    values.add_argument("--limits", default="signoff/amplifier.limits.toml")
    values.add_argument("--folder", default="build/passive-values")
    values.set_defaults(run=run_passive_values)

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

    sizing = steps.add_parser("sizing", help="size a block by gm/ID from the tables and write its sizing result")
    sizing.add_argument("block")
    sizing.add_argument("--root", default="build/tables")
    sizing.add_argument("--limits", default="signoff/amplifier.limits.toml")
    sizing.add_argument("--output", default="build/design/amplifier.json")
    sizing.set_defaults(run=run_sizing)

    predictions = steps.add_parser("predictions", help="set the tables' I_D and gm of every sized device beside "
                                                       "ngspice's operating point")
    predictions.add_argument("--design", default="design/amplifier.json")
    predictions.add_argument("--root", default="build/tables")
    predictions.add_argument("--limits", default="signoff/amplifier.limits.toml")
    predictions.add_argument("--netlist", default="build/spice/amplifier.spice")
    predictions.add_argument("--bench", default="benches/amplifier/op.sp")
    predictions.add_argument("--folder", default="build/predictions")
    predictions.add_argument("--jobs", type=int, default=5, help="corners simulated at once")
    predictions.set_defaults(run=run_predictions)

    after = steps.add_parser("predictions-after",
                             help="set the relations' omega_u and phase margin beside sign-off's figures")
    after.add_argument("--report", default="build/signoff/amplifier/report.json")
    after.add_argument("--values", default="build/signoff/amplifier/spec/values.csv")
    after.add_argument("--design", default="design/amplifier.json")
    after.add_argument("--root", default="build/tables")
    after.add_argument("--limits", default="signoff/amplifier.limits.toml")
    after.add_argument("--folder", default="build/predictions")
    after.set_defaults(run=run_predictions_after)

    samples = steps.add_parser("montecarlo", help="run op over mismatch samples at tt, ss_hot_low, fs_hot_high "
                                                  "and fs_hot_3v1, and psrr and cmrr at the two extreme corners, "
                                                  "and write their spread to doc/")
    samples.add_argument("--config", default="signoff/amplifier.toml")
    samples.add_argument("--limits", default="signoff/amplifier.limits.toml")
    samples.add_argument("--design", default="design/amplifier.json")
    samples.add_argument("--netlist", default="build/spice/amplifier.spice")
    samples.add_argument("--folder", default="build/montecarlo")
    samples.add_argument("--doc", default="doc")
    samples.add_argument("--seed", type=int, default=0, help="signoff sim's draw of samples")
    samples.add_argument("--jobs", type=int, default=None, help="cores for signoff sim (default: the core count)")
    samples.set_defaults(run=run_montecarlo)

    wake = steps.add_parser("wake-study", help="follow the bias nodes through the wake bench at the five corners")
    wake.add_argument("--design", default="design/amplifier.json")
    wake.add_argument("--limits", default="signoff/amplifier.limits.toml")
    wake.add_argument("--netlist", default="build/spice/amplifier.spice")
    wake.add_argument("--benches", default="benches/amplifier")
    wake.add_argument("--folder", default="build/wake")
    wake.add_argument("--jobs", type=int, default=None, help="runs at once (default: the core count)")
    wake.set_defaults(run=run_wake_study)

    spread = steps.add_parser("cm-spread", help="each sized device's share of the output common-mode spread, from "
                                                "its gate sensitivity and the kit's threshold sigma")
    spread.add_argument("--conditions", default="tt,ss_hot_low",
                        help="sign-off corners or fs_hot_3v1, with commas between them (default: tt,ss_hot_low)")
    spread.add_argument("--design", default="design/amplifier.json")
    spread.add_argument("--limits", default="signoff/amplifier.limits.toml")
    spread.add_argument("--netlist", default="build/spice/amplifier.spice")
    spread.add_argument("--bench", default="benches/amplifier/op.sp")
    spread.add_argument("--folder", default="build/spread")
    spread.add_argument("--jobs", type=int, default=None, help="conditions simulated at once (default: the core count)")
    spread.set_defaults(run=run_cm_spread)

    shifts = steps.add_parser("sample-shifts", help="run mismatch sample 47110013 at fs_hot_3v1 on a checkout of "
                                                    "1207a03 and write each device's threshold shift in it")
    shifts.add_argument("--output", default="tests/cases/sample_47110013_shifts.csv")
    shifts.add_argument("--tree", default="build/replay/1207a03", help="the checkout, made when it is missing")
    shifts.add_argument("--folder", default="build/replay")
    shifts.add_argument("--tables", default="build/tables")
    shifts.set_defaults(run=run_sample_shifts)

    replayed = steps.add_parser("replay-sample", help="replay the threshold shifts of sample 47110013 on the "
                                                      "current netlist at fs_hot_3v1")
    replayed.add_argument("--shifts", default="tests/cases/sample_47110013_shifts.csv")
    replayed.add_argument("--design", default="design/amplifier.json")
    replayed.add_argument("--limits", default="signoff/amplifier.limits.toml")
    replayed.add_argument("--netlist", default="build/spice/amplifier.spice")
    replayed.add_argument("--bench", default="benches/amplifier/op.sp")
    replayed.add_argument("--folder", default="build/replay/current")
    replayed.set_defaults(run=run_replay_sample)

    arguments = parser.parse_args(argv)
    arguments.argv = sys.argv[1:] if argv is None else list(argv)
    try:
        return arguments.run(arguments) or 0
    except (DescriptionError, ValueError, OSError, RuntimeError) as error:
        print(f"almar {arguments.step}: {error}", file=sys.stderr)
        return 1
