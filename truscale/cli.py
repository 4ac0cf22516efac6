"""Command line of truscale."""

import argparse
import sys
from pathlib import Path

from truscale import network, opamp, proof, tables
from truscale.equations import EquationError
from truscale.sizes import SizesError, load

CELLS = {"opamp": opamp}


def netlist(arguments) -> int:
    cell = CELLS[arguments.cell]
    source = arguments.sizes or f"sizes/{arguments.cell}.toml"
    sizes = load(source, cell.KINDS)
    for path in cell.write(sizes, Path(source).as_posix(), Path(arguments.out_dir)):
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


def build_tables(arguments) -> int:
    return tables.build(
        out=Path(arguments.out), corners_file=Path(arguments.corners), jobs=arguments.jobs,
        devices=arguments.device, lengths=arguments.length, corner_names=arguments.corner,
        grid=tables.Grid(tuple(arguments.vds or tables.VDS), tuple(arguments.vsb or tables.VSB)),
        force=arguments.force,
    )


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
    command.add_argument("--length", action="append", type=float, help="only this L in um (repeatable)")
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

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (SizesError, tables.TableError, EquationError) as error:
        print(f"truscale: {error}", file=sys.stderr)
        return 1
