"""Command line of truscale."""

import argparse
import math
import sys
import time
from pathlib import Path

from truscale import amplifier, network, opamp, passives, proof, sizing, tables, testamp
from truscale.equations import EquationError
from truscale.sizes import SizesError, load, load_network

CELLS = {"opamp": opamp}

CHECK_CASES = ("tt_room", "fs_hot")


def netlist(arguments) -> int:
    cell = CELLS[arguments.cell]
    source = Path(arguments.sizes or f"sizes/{arguments.cell}.toml")
    sizes = load(source, cell.KINDS)
    # a sizes file under the output root is named as it sits there, so that the
    # copy built under build/rebuilt names the same file as the committed one
    out = Path(arguments.out_dir)
    named = source.relative_to(out) if out != Path(".") and source.is_relative_to(out) else source
    for path in cell.write(sizes, named.as_posix(), out):
        print(f"wrote {path}")
    return 0


def _values(text: str) -> list[float]:
    try:
        values = [float(part) for part in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected comma-separated numbers, got {text!r}") from None
    if any(not value >= 0 for value in values) or values != sorted(set(values)):
        raise argparse.ArgumentTypeError(f"expected rising values of 0 or more, got {text!r}")
    return values


def _positive(text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected a number, got {text!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"expected a positive number, got {text!r}")
    return value


def _lengths(text: str) -> dict:
    parts = text.split(",")
    if len(parts) != 4:
        raise argparse.ArgumentTypeError(f"expected pair L, pfet cascode L, sources L and fingers, got {text!r}")
    pair, cascode, source = (_positive(part) for part in parts[:3])
    try:
        reference = int(parts[3])
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected a whole number of reference fingers, got {parts[3]!r}") from None
    if reference < 1:
        raise argparse.ArgumentTypeError(f"expected at least one reference finger, got {reference}")
    return {"pair": pair, "pfet_cascode": cascode, "source": source, "reference": reference,
            "second": sizing.SECOND_L}


def build_tables(arguments) -> int:
    status = tables.build(
        out=Path(arguments.out), corners_file=Path(arguments.corners), jobs=arguments.jobs,
        devices=arguments.device, lengths=arguments.length, corner_names=arguments.corner,
        grid=tables.Grid(tuple(arguments.vds or tables.VDS), tuple(arguments.vsb or tables.VSB)),
        force=arguments.force, width=arguments.width,
    )
    chosen = (arguments.device, arguments.length, arguments.corner, arguments.vds, arguments.vsb)
    if any(chosen) or arguments.width != tables.WIDTH:
        return status

    # the whole set also holds the engine's bias diodes and its wider pfet fingers
    # at their own widths, and the passives
    for kind, width, length, _, _ in amplifier.BIAS_DIODES:
        status |= tables.build(out=Path(arguments.out), corners_file=Path(arguments.corners), jobs=arguments.jobs,
                               devices=[kind], lengths=[length], force=arguments.force, width=width)
    for kind, width, lengths in sizing.FINGER_TABLES:
        status |= tables.build(out=Path(arguments.out), corners_file=Path(arguments.corners), jobs=arguments.jobs,
                               devices=[kind], lengths=list(lengths), force=arguments.force, width=width)
    return status | passives.build(out=Path(arguments.out), force=arguments.force)


def run_proof(arguments) -> int:
    stage, table = proof.figures(arguments.cs, arguments.ci_ratio)
    print(proof.report(stage, table))
    return 1 if proof.failures(table) else 0


def feedback(arguments) -> int:
    sizes = load(arguments.sizes, opamp.KINDS)
    values = network.Network.from_values(sizes.network, cin=arguments.cin, cpx=arguments.cpx,
                                         cpa=arguments.cpa, cpo=arguments.cpo)
    print(f"{arguments.sizes}: Cos = {values.cos:g} fF, Cin = {values.cin:g} fF, "
          f"parasitics {values.cpx:g}, {values.cpa:g} and {values.cpo:g} fF at x, the op-amp input and the output")
    print(network.report(values))
    equal = values.with_equal_beta()
    print(f"\nCos for equal beta in phi1 and phi2: {equal.cos:.1f} fF (beta {equal.beta('hold'):.4f})")
    return 0


def engine_model(tables_dir: str) -> "amplifier.Model":
    from truscale.lookup import Tables
    from truscale.passives import Passives
    return amplifier.Model(Tables(Path(tables_dir)), Passives(Path(tables_dir)))


def size(arguments) -> int:
    started = time.monotonic()
    network_values = load_network(arguments.network)
    beside = load(arguments.beside, opamp.KINDS) if Path(arguments.beside).exists() else None
    model = engine_model(arguments.tables)
    defaults = sizing.Requirements()
    requirements = sizing.Requirements(
        settling_ns=arguments.settling_ns or defaults.settling_ns,
        phase_margin_deg=arguments.phase_margin_deg or defaults.phase_margin_deg,
        loop_gain_db=arguments.loop_gain_db or defaults.loop_gain_db,
        supply_ma=arguments.supply_ma or defaults.supply_ma)
    engine = sizing.Engine(model, network_values, requirements)

    # against the grid search, which runs on one core, the engine runs on one core too
    result = engine.run(arguments.lengths, workers=1 if arguments.grid_search else None)
    elapsed = time.monotonic() - started

    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(sizing.sizes_text(result.design, network_values, Path(arguments.network).as_posix()))

    worst_cases = sorted({item.case for item in result.worst if item.case in result.points} - {"tt_room"})
    print(f"truscale size opamp: the network of {arguments.network}, {len(engine.cases)} cases "
          f"({len(model.corners)} corners with the passives nominal, low and high)\n")
    print("tried, in order:")
    for lengths, gm_id, side, outcome in engine.log:
        print(f"  pair L {lengths['pair']:g}, pfet cascode L {lengths['pfet_cascode']:g}, sources L "
              f"{lengths['source']:g} with {lengths['reference']} fingers for 10 uA, pair gm/ID {gm_id:g}, "
              f"Cc {side:g} um: {outcome}")
    print("\nworst case of each requirement:")
    print(sizing.worst_table(result.worst))
    if beside is not None:
        print(f"\nsignal path beside {arguments.beside}:")
    else:
        print(f"\nsignal path ({arguments.beside} does not exist):")
    print(sizing.device_table(result.design, beside))
    intended = sizing.intended_ratios()
    for key, value in sizing.drawn_ratios(result.design).items():
        if abs(value / intended[key] - 1) > 0.01:
            print(f"note: {key} is {value:.4g} as drawn, against {intended[key]:.4g} intended")
    print("\ndevices at tt_room:")
    print(sizing.gm_table(result.points["tt_room"]))
    print("\npredictions in the g4 network at tt_room and at the worst cases:")
    print(sizing.prediction_table(result.points, result.loops, ["tt_room"] + worst_cases))
    print(f"\nwrote {out}")
    print(f"run time {elapsed:.1f} s ({result.seconds:.1f} s sizing, {result.evaluations} evaluations of every case, "
          f"{engine.workers} {'process' if engine.workers == 1 else 'processes'})")

    if arguments.grid_search:
        engine.model._operating.clear()
        grid = sizing.grid_search(engine)
        found = (f"least supply {grid.supply * 1e3:.3f} mA" if grid.design else "no point meets every requirement")
        print(f"\ngrid search: {grid.points} points, {grid.passed} meet every requirement, {found}, "
              f"{grid.seconds:.1f} s")
        print(f"grid search over engine: {grid.seconds / result.seconds:.1f} times the time, supply "
              + (f"{grid.supply * 1e3:.3f} against {sizing.worst_supply(result.worst):.3f} mA"
                 if grid.design else "none found"))
        if grid.design:
            print(sizing.device_table(grid.design))
    return 0


def predict(arguments) -> int:
    sizes = load(arguments.sizes, opamp.KINDS)
    model = engine_model(arguments.tables)
    design = amplifier.from_sizes(sizes)
    engine = sizing.Engine(model, sizes.network)
    for name in arguments.case:
        point = model.point(design, model.case(name))
        loops = engine.loops(point)
        rows = [("bench network", "beta", "load (fF)", "fc (MHz)", "PM (deg)", "loop gain (dB)", "settling (ns)")]
        for bench, configuration in amplifier.BENCH.items():
            loop = amplifier.loop(point, sizes.network, configuration)
            rows.append((bench, f"{loop.beta:.4f}", f"{loop.load * 1e15:.0f}",
                         f"{loop.crossover / 1e6:.0f}", f"{loop.phase_margin:.1f}", f"{loop.loop_gain_db:.1f}",
                         f"{loop.settling * 1e9:.2f}"))
        print(f"{arguments.sizes} at {name}:")
        print(sizing.table(rows))
        print(sizing.prediction_table({name: point}, {name: loops}, [name]))
        print(sizing.gm_table(point))
        print()
    return 0


def check(arguments) -> int:
    sizes = load(arguments.sizes, opamp.KINDS)
    model = engine_model(arguments.tables)
    design = amplifier.from_sizes(sizes)
    figures, missing = [], []
    for name in arguments.case:
        try:
            found = testamp.check_case(model, design, sizes.network, name, Path(arguments.out) / name)
        except (amplifier.DesignError, testamp.CheckError, tables.TableError) as error:
            print(f"test amplifier at {name}: no comparison, {error}\n")
            missing.append(name)
            continue
        print(testamp.report(name, found))
        print()
        figures += [(name, figure) for figure in found]
    if figures:
        largest = testamp.largest([figure for _, figure in figures])
        where = next(name for name, figure in figures if figure is largest)
        print(f"largest error: {largest.name} at {where}, {100 * largest.error:+.1f} %")
    outside = [figure for _, figure in figures if not figure.met]
    if outside or missing:
        cases = f", and no comparison at {', '.join(missing)}" if missing else ""
        print(f"prediction check: FAIL, {len(outside)} of {len(figures)} figures outside "
              f"{100 * testamp.TOLERANCE:g} %{cases}")
        return 1
    print(f"prediction check: PASS, all {len(figures)} figures within {100 * testamp.TOLERANCE:g} %")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="truscale")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="write a cell's netlist and bench values")
    command.add_argument("cell", choices=sorted(CELLS))
    command.add_argument("--sizes", help="sizes file (default sizes/CELL.toml)")
    command.add_argument("--out-dir", default=".", help="root under which netlist/ and benches/ are written")
    command.set_defaults(run=netlist)

    command = commands.add_parser("tables", help="sweep the devices and write the gm/ID tables")
    command.add_argument("--out", default=str(tables.TABLES_DIR), help="folder of the tables (default build/tables)")
    command.add_argument("--corners", default=str(tables.CORNERS_FILE), help="file whose [[corner]] entries are swept")
    command.add_argument("-j", "--jobs", type=int, help="ngspice runs at once (default: the usable cores)")
    command.add_argument("--device", action="append", help="only this device (repeatable)")
    command.add_argument("--length", action="append", type=float,
                         help="only this L in um, on the standard grid or not (repeatable)")
    command.add_argument("--width", type=float, default=tables.WIDTH,
                         help=f"finger width in um (default {tables.WIDTH:g})")
    command.add_argument("--corner", action="append", help="only this corner (repeatable)")
    command.add_argument("--vds", type=_values, help="VDS values in V, comma-separated, instead of the standard grid")
    command.add_argument("--vsb", type=_values, help="VSB values in V, comma-separated, instead of the standard grid")
    command.add_argument("--force", action="store_true", help="rebuild tables that are up to date")
    command.set_defaults(run=build_tables)

    command = commands.add_parser("proof", help="recompute the paper's power-overhead figures")
    command.add_argument("--cs", type=float, default=500.0, help="sampling capacitor in fF (default 500)")
    command.add_argument("--ci-ratio", type=float, default=2.5, help="CI over Cs (default 2.5)")
    command.set_defaults(run=run_proof)

    command = commands.add_parser("feedback", help="beta and load of the integrator's network in every phase")
    command.add_argument("--sizes", default="sizes/opamp.toml", help="sizes file whose [network] is used")
    command.add_argument("--cin", type=float, required=True, help="op-amp input capacitance in fF, per side")
    command.add_argument("--cpx", type=float, default=0.0, help="parasitic at x in fF (default 0)")
    command.add_argument("--cpa", type=float, default=0.0, help="parasitic at the op-amp input in fF (default 0)")
    command.add_argument("--cpo", type=float, default=0.0, help="parasitic at the output in fF (default 0)")
    command.set_defaults(run=feedback)

    command = commands.add_parser("size", help="size a cell from the device tables")
    command.add_argument("cell", choices=["opamp"])
    command.add_argument("--network", default="sizes/opamp_network.toml",
                         help="file of the [network] capacitors that the op-amp drives")
    command.add_argument("--beside", default="sizes/opamp.toml", help="sizes file printed beside the engine's")
    command.add_argument("--tables", default=str(tables.TABLES_DIR), help="folder of the device and passive tables")
    command.add_argument("--out", default="build/rebuilt/sizes/opamp.toml", help="sizes file to write")
    command.add_argument("--lengths", type=_lengths, help="size with these lengths only: pair L, pfet cascode L, "
                         "sources L and the reference's fingers, for example 0.75,1.5,1,1")
    for name, unit in (("settling-ns", "ns"), ("phase-margin-deg", "deg"), ("loop-gain-db", "dB"), ("supply-ma", "mA")):
        command.add_argument(f"--{name}", type=_positive, help=f"target in {unit} instead of the engine's own")
    command.add_argument("--grid-search", action="store_true",
                         help="afterwards, run a plain grid search over the same tables and requirements")
    command.set_defaults(run=size)

    command = commands.add_parser("predict", help="the engine's predictions for a sizes file")
    command.add_argument("cell", choices=["opamp"])
    command.add_argument("--sizes", default="sizes/opamp.toml", help="sizes file")
    command.add_argument("--tables", default=str(tables.TABLES_DIR), help="folder of the device and passive tables")
    command.add_argument("--case", action="append", required=True, help="corner, or corner with _rlo_clo or _rhi_chi")
    command.set_defaults(run=predict)

    command = commands.add_parser("check", help="hold the predictions against the engine's test amplifier in ngspice")
    command.add_argument("cell", choices=["opamp"])
    command.add_argument("--sizes", default="sizes/opamp.toml", help="sizes file (default the cell's)")
    command.add_argument("--tables", default=str(tables.TABLES_DIR), help="folder of the device and passive tables")
    command.add_argument("--case", action="append", help="case to run (default tt_room and fs_hot)")
    command.add_argument("--out", default="build/engine/check", help="folder of the ngspice runs")
    command.set_defaults(run=check)

    arguments = parser.parse_args(argv)
    if getattr(arguments, "case", None) is None and arguments.command == "check":
        arguments.case = list(CHECK_CASES)
    try:
        return arguments.run(arguments)
    except (SizesError, tables.TableError, EquationError, amplifier.DesignError, sizing.SizingError,
            testamp.CheckError) as error:
        print(f"truscale: {error}", file=sys.stderr)
        return 1
