"""The engine's own test amplifier: one side of its op-amp in ngspice, held against the predictions."""

import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from truscale import amplifier
from truscale.amplifier import Design, Mos, Point
from truscale.tables import DIFFUSION, TableError, kit_library, library_section, run_ngspice

TOLERANCE = 0.25
RUN_TIMEOUT = 120

# the one-pole region of the open loop, where |A| f is the gain-bandwidth product
GBW_FREQUENCY = 10e6

# AC sweep for the pole fit, points a decade
SWEEP = (10.0, 1e9)
SWEEP_POINTS = 20

# the fit must describe the sweep to within this, in natural log of the response
FIT_RESIDUAL = 0.1


class CheckError(ValueError):
    pass


@dataclass(frozen=True)
class Figure:
    name: str
    predicted: float
    simulated: float
    unit: str
    tolerance: float = TOLERANCE

    @property
    def error(self) -> float:
        if not (math.isfinite(self.predicted) and math.isfinite(self.simulated)) or self.simulated == 0:
            return math.nan
        return self.predicted / self.simulated - 1

    @property
    def met(self) -> bool:
        return math.isfinite(self.error) and abs(self.error) <= self.tolerance


# instances of the deck: name, terminals and the design's device
def instances(design: Design) -> list[tuple[str, str, Mos]]:
    devices = design.devices()
    half_tail = Mos(amplifier.PFET, design.source_l, design.tail // 2, design.source_w)
    return [
        ("xpb", "ref ref vdd vdd", devices["xpb"]),
        ("xpt", "tail ref vdd vdd", half_tail),
        ("xp1", "o1 in tail vdd", devices["xp1"]),
        ("xnc1", "o1 vbnc bp 0", devices["xnc1"]),
        ("xnf1", "bp nr 0 0", devices["xnf1"]),
        ("xn2p", "cp o1 0 0", devices["xn2p"]),
        ("xnk2p", "out vbnc cp 0", devices["xnk2p"]),
        ("xpk2p", "out vbpk dp vdd", devices["xpk2p"]),
        ("xp2p", "dp ref vdd vdd", devices["xp2p"]),
        ("xrp", "z vdd o1 0", devices["xrp"]),
    ]


def mos_line(name: str, terminals: str, mos: Mos) -> str:
    """Each finger is one unit of m, with its share of the drawn device's shared diffusion."""
    drain = mos.drains / mos.nf * mos.w * DIFFUSION
    source = mos.sources / mos.nf * mos.w * DIFFUSION
    drain_edge = mos.drains / mos.nf * 2 * (mos.w + DIFFUSION)
    source_edge = mos.sources / mos.nf * 2 * (mos.w + DIFFUSION)
    return (f"{name} {terminals} sky130_fd_pr__{mos.kind} w={mos.w:g} l={mos.l:g} nf=1 "
            f"ad={drain:.6g} as={source:.6g} pd={drain_edge:.6g} ps={source_edge:.6g} m={mos.nf}")


def deck(design: Design, point: Point, load: float, process: str, miller: bool = False) -> str:
    """One side at the point's case: the tail node held by a bench capacitor, which makes it the
    differential half circuit, and the output held at vcm by a bench loop on the loads' gate that
    is open above a nanohertz. With miller, Cc runs straight from o1 to the output, the form that
    the second-pole expression describes, and the sweep drives o1 with a current, so that the
    pair's own transcapacitance, which lags near its fT, stays out of the fit."""
    case = point.case
    kind, w, l, nf, current = amplifier.VBNC_DIODE
    vbnc_diode = Mos(kind, l, nf, w)
    kind, w, l, nf, vbpk_current = amplifier.VBPK_DIODE
    vbpk_diode = Mos(kind, l, nf, w)
    error = point.devices["xp1"].current * design.error_share
    start = point.devices["xnf1"].vgs

    lines = [
        f"* truscale test amplifier at {case.name}, written by truscale check opamp",
        *library_section(kit_library(), process),
        *passive_lines(case.passive),
        f".temp {case.temp:g}",
        f"vdd vdd 0 {case.vdd:g}",
        f"vcm vcm 0 {design.vcm:g}",
        f"vin in 0 dc {design.vcmi:g}" + ("" if miller else " ac 1"),
        *(["iinject o1 0 dc 0 ac 1"] if miller else []),
        "",
        "* bias diodes and the reference",
        f"iref ref 0 {design.ibias:g}",
        f"ibnc vdd vbnc {current:g}",
        mos_line("xnbc", "vbnc vbnc 0 0", vbnc_diode),
        f"ibpk vbpk 0 {vbpk_current:g}",
        mos_line("xpbk", "vbpk vbpk vdd vdd", vbpk_diode),
        "",
        "* signal path",
        *(mos_line(name, terminals, mos) for name, terminals, mos in instances(design)
          if not (miller and name == "xrp")),
        *([f"xcc o1 out sky130_fd_pr__{amplifier.MIM} w={design.cc_side:g} l={design.cc_side:g}"] if miller else
          [f"xrz zc z 0 sky130_fd_pr__{amplifier.POLY} l={design.rz_length:g}",
           f"xcc zc out sky130_fd_pr__{amplifier.MIM} w={design.cc_side:g} l={design.cc_side:g}",
           f"cwz z 0 {amplifier.WIRING_Z:g}"]),
        f"xrs out vcm 0 sky130_fd_pr__{amplifier.SENSE_KIND} l={amplifier.SENSE_LENGTH:g}",
        "",
        "* bench parts: wiring, sense and network load, the error pair's share and the DC loop",
        f"cwo1 o1 0 {amplifier.WIRING_O1:g}",
        f"cout out 0 {amplifier.WIRING_OUT + amplifier.SENSE_CAPACITANCE + load:g}",
        f"ierr o1 0 {error:g}",
        "ctail tail vdd 1",
        "* the bias nodes are shared by both halves, so they carry no differential signal",
        "cref ref vdd 1",
        "cvbnc vbnc 0 1",
        "cvbpk vbpk vdd 1",
        f"bloop nrc 0 v = {start:.6g} + 100*(v(vcm) - v(out))",
        "rloop nrc nr 1e9",
        "cloop nr 0 1",
        f".nodeset v(nr)={start:.6g} v(out)={design.vcm:g}",
        "",
        ".control",
        "op",
        *(f"print @m.{name}.msky130_fd_pr__{mos.kind}[gm]" for name, _, mos in instances(design)
          if name != "xrp"),
        "print v(out) v(o1)",
        f"ac lin 1 {GBW_FREQUENCY:g} {GBW_FREQUENCY:g}",
        f"let gbw_hz = abs(v(out)) * {GBW_FREQUENCY:g}",
        "print gbw_hz",
        f"ac dec {SWEEP_POINTS} {SWEEP[0]:g} {SWEEP[1]:g}",
        "wrdata response.txt v(out)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def passive_lines(passive: str) -> list[str]:
    if passive == "nominal":
        return []
    root = kit_library().parent / "continuous"
    return [f".include {root / f'parameters_res_{passive}.spice'}",
            f".include {root / f'parameters_cap_{passive}.spice'}"]


def run(folder: Path, text: str) -> str:
    try:
        return run_ngspice(folder, "testamp.sp", text, RUN_TIMEOUT)
    except TableError as error:
        raise CheckError(str(error)) from None


NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def parse(output: str, names: list[str]) -> dict[str, float]:
    """gm of each device and gbw_hz, as the amplifier run prints them."""
    figures = {}
    for name in names:
        pattern = rf"(?m)^@m\.{name}\.msky130_fd_pr__\w+\[gm\] = {NUMBER}\s*$"
        found = re.findall(pattern, output)
        if len(found) != 1:
            raise CheckError(f"ngspice printed {len(found)} values of gm for {name}, not one")
        figures[f"gm {name}"] = float(found[0])
    found = re.findall(rf"(?m)^gbw_hz = {NUMBER}\s*$", output)
    if len(found) != 1:
        raise CheckError(f"ngspice printed {len(found)} values of gbw_hz, not one")
    figures["gbw"] = float(found[0])
    for name, value in figures.items():
        if not math.isfinite(value) or value <= 0:
            raise CheckError(f"ngspice gave {name} = {value}")
    return figures


def read_response(path: Path) -> tuple[np.ndarray, np.ndarray]:
    if not path.is_file():
        raise CheckError(f"{path}: ngspice wrote no response")
    try:
        values = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CheckError(f"{path}: unreadable ({error})") from None
    if values.shape[1] < 3 or values.shape[0] < 20 or not np.all(np.isfinite(values)):
        raise CheckError(f"{path}: expected rows of frequency, real and imaginary part")
    return values[:, 0], values[:, 1] + 1j * values[:, 2]


def model(parameters: np.ndarray, frequencies: np.ndarray) -> np.ndarray:
    gain, first, second, zero, third = np.exp(parameters)
    s = 1j * frequencies
    return gain * (1 - s / zero) / ((1 + s / first) * (1 + s / second) * (1 + s / third))


def fit_poles(frequencies: np.ndarray, response: np.ndarray, guess: dict[str, float]) -> dict[str, float]:
    """Poles and the right-half-plane zero of the Miller form, in Hz, fitted to the whole sweep."""
    start = np.log([guess["gain"], guess["p1"], guess["p2"], guess["zero"], guess["p3"]])

    def residual(parameters):
        difference = np.log(model(parameters, frequencies)) - np.log(response)
        difference = difference.real + 1j * np.angle(np.exp(1j * difference.imag))
        return np.concatenate([difference.real, difference.imag])

    found = least_squares(residual, start, method="lm", max_nfev=2000)
    worst = float(np.max(np.abs(residual(found.x))))
    if not found.success or worst > FIT_RESIDUAL:
        raise CheckError(f"the pole fit does not describe the sweep (largest residual {worst:.3g})")
    gain, first, second, zero, third = np.exp(found.x)
    if not first < second < third:
        raise CheckError(f"the fitted poles are out of order ({first:.4g}, {second:.4g}, {third:.4g} Hz)")
    return {"gain": gain, "p1": first, "p2": second, "zero": zero, "p3": third, "residual": worst}


def compare(point: Point, load: float, simulated: dict[str, float], names: list[str],
            tolerance: float = TOLERANCE) -> list[Figure]:
    c2 = point.c2_own + load
    figures = [Figure(f"gm {name}", point.devices[name].gm, simulated[f"gm {name}"], "S", tolerance)
               for name in names]
    figures.append(Figure("gbw", point.gm1 / (2 * math.pi * point.cc), simulated["gbw"], "Hz", tolerance))
    figures.append(Figure("p2", amplifier.second_pole(point, c2), simulated["p2"], "Hz", tolerance))
    return figures


def largest(figures: list[Figure]) -> Figure:
    if not figures:
        raise CheckError("no figures to compare")
    chosen = figures[0]
    for figure in figures[1:]:
        if not math.isfinite(figure.error) or abs(figure.error) > abs(chosen.error):
            chosen = figure
    return chosen


def report(case: str, figures: list[Figure]) -> str:
    rows = [("figure", "predicted", "ngspice", "error", "")]
    for figure in figures:
        scale, unit = (1e3, "mS") if figure.unit == "S" else (1e-6, "MHz")
        rows.append((figure.name, f"{figure.predicted * scale:.4g} {unit}", f"{figure.simulated * scale:.4g} {unit}",
                     f"{100 * figure.error:+.1f} %", "" if figure.met else "outside"))
    widths = [max(len(row[column]) for row in rows) for column in range(5)]
    lines = [f"test amplifier at {case}, tolerance {100 * TOLERANCE:g} %"]
    lines += ["  ".join(cell.ljust(width) if column == 0 else cell.rjust(width)
                        for column, (cell, width) in enumerate(zip(row, widths))).rstrip() for row in rows]
    return "\n".join(lines)


# the check at one case

CHECKED = ("xp1", "xnc1", "xnf1", "xn2p", "xnk2p", "xpk2p", "xp2p")


def check_case(model: amplifier.Model, design: Design, network: dict, case_name: str, folder: Path,
               configuration: str = "g4") -> list[Figure]:
    case = model.case(case_name)
    point = model.point(design, case)
    load = amplifier.network_for(network, point).load(configuration) * 1e-15
    process = model.corners[case.corner].process

    output = run(folder / "amplifier", deck(design, point, load, process))
    simulated = parse(output, list(CHECKED))
    run(folder / "miller", deck(design, point, load, process, miller=True))
    frequencies, response = read_response(folder / "miller" / "response.txt")

    # the Miller form has no native device on o1
    native = point.devices["xrp"]
    miller = replace(point, c1=point.c1 - native.cgs - native.csb)
    c2 = point.c2_own + load
    predicted = amplifier.second_pole(miller, c2)
    gbw = point.gm1 / (2 * math.pi * point.cc)
    guess = {"gain": point.r1 * point.gm2 * point.r2, "p1": gbw / point.gain, "p2": predicted, "zero": point.gm2 / (2 * math.pi * point.cc),
             "p3": 5 * predicted}
    simulated["p2"] = fit_poles(frequencies, response, guess)["p2"]
    return compare(miller, load, simulated, list(CHECKED))
