"""The first proof: the syllabic companding filter paper's overhead figures, recomputed."""

import math
from dataclasses import dataclass

from truscale.equations import PaperStage, overhead

PAPER = "Syllabic companding switched-capacitor baseband filter for WLAN 802.11a/g"

# The paper quotes two digits and carries y rounded to 2.5 into its overheads,
# so unrounded savings land about 2 % above its 5.9 and 4.3.
TOLERANCE = 0.03


@dataclass(frozen=True)
class Figure:
    name: str
    value: float
    paper: float
    source: str
    tolerance: float = TOLERANCE

    @property
    def difference(self) -> float:
        return self.value / self.paper - 1

    @property
    def within(self) -> bool:
        return math.isfinite(self.value) and abs(self.difference) <= self.tolerance


def figures(cs: float = 500.0, ci_ratio: float = 2.5) -> tuple[PaperStage, list[Figure]]:
    stage = PaperStage(cs=cs, ci=ci_ratio * cs)
    result = overhead(stage)
    return stage, [
        Figure("x^2, first-stage current", result.x2, 1.5, "section III"),
        Figure("y, second-stage current", result.y, 2.5, "section III"),
        Figure("overhead of one op-amp", result.per_opamp, 2.5, "section III"),
        Figure("overhead with the expansion op-amp", result.expansion, 2.7, "section III"),
        Figure("saving with the expansion op-amp", result.expansion_saving, 5.9, "section III"),
        Figure("overhead with delay elements", result.delay, 3.7, "section IV"),
        Figure("saving with delay elements", result.delay_saving, 4.3, "section IV"),
    ]


def failures(table: list[Figure]) -> list[Figure]:
    return [figure for figure in table if not figure.within]


def report(stage: PaperStage, table: list[Figure]) -> str:
    inputs = [
        ("beta without companding (eq. 7)", f"{stage.beta_plain():.4f}"),
        ("beta with companding (eq. 2)", f"{stage.beta_phi2(stage.g1_max):.4f}"),
        ("beta in phi1 (eq. 1)", f"{stage.beta_phi1():.4f}"),
        ("Cos (eq. 6)", f"{stage.cos():.1f} fF"),
        ("load without companding (eq. 8)", f"{stage.load_plain():.1f} fF"),
        (f"load in phi1 (eq. 3, g2 = {stage.g2_max})", f"{stage.load_phi1(stage.g2_max):.1f} fF"),
    ]
    width = max(len(label) for label, _ in inputs)
    lines = [
        f"Proof: {PAPER}, sections III and IV",
        f"intermediate stage, Cs = {stage.cs:g} fF, CI = {stage.ci:g} fF, g1 and g2 up to {stage.g1_max}",
        "",
        *(f"  {label.ljust(width)}   {value}" for label, value in inputs),
        "",
    ]
    rows = [("figure", "truscale", "paper", "difference", "tolerance", "source", "")]
    for figure in table:
        rows.append((figure.name, f"{figure.value:.3f}", f"{figure.paper:g}", f"{100 * figure.difference:+.1f} %",
                     f"{100 * figure.tolerance:g} %", figure.source, "" if figure.within else "outside"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    for row in rows:
        cells = [cell.ljust(width) if column in (0, 5, 6) else cell.rjust(width)
                 for column, (cell, width) in enumerate(zip(row, widths))]
        lines.append("  ".join(cells).rstrip())

    missed = failures(table)
    lines.append("")
    if missed:
        lines.append("proof: FAIL, outside tolerance: " + ", ".join(figure.name for figure in missed))
    else:
        lines.append(f"proof: PASS, all {len(table)} figures within tolerance")
    return "\n".join(lines)
