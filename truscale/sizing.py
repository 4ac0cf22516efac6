"""Sizing of the op-amp's signal path from the device tables, at the worst case of each requirement."""

import math
import multiprocessing
import os
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

from truscale import amplifier
from truscale.amplifier import NATIVE, NFET, PFET, Design, DesignError, Model, Mos, Point
from truscale.tables import WIDTH
from truscale.network import CONFIGURATIONS

GENERATOR = "truscale size opamp (truscale/sizing.py)"


@dataclass(frozen=True)
class Requirements:
    """Targets of the engine. Against the rows (10 ns, 60 deg, 60 dB, 2.0 mA) they leave room for
    the errors that the engine's predictions showed against the hand-sized cell's extracted
    benches at fs_hot (doc/engine.rst)."""

    settling_ns: float = 9.5
    phase_margin_deg: float = 64.0
    loop_gain_db: float = 62.0
    supply_ma: float = 2.0
    bias_charge_ns: float = 300.0
    headroom_v: float = 0.0
    nulling_overdrive_v: float = 0.15
    nulling_spread: float = 1.35


# settling is held in the normal phi2 states; the update cycles have their own rows
SETTLING = ("g1", "g2", "g4", "halve2", "halve4")

# Lengths and the pfet sources' density, tried in this order: pair, pfet
# cascode, the sources' L and the reference's fingers for its 10 uA. The pfet
# cascode starts at L 1.5: the engine's design with L 1 met every requirement,
# but its output common mode rang from rail to rail through the start-up from a
# 20 ns supply ramp at ss_cold and 1.425 V (schematic), which the engine does not
# model, and the same design with L 1.5 came up (doc/engine.rst).
SECOND_L = 0.35
LENGTH_ORDER = [
    {"pair": pair, "pfet_cascode": cascode, "source": source, "reference": reference, "second": SECOND_L}
    for pair in (0.75, 1.0) for cascode in (1.5, 2.0, 1.0) for source in (0.75, 1.0) for reference in (1, 2)
]

# Finger widths of the pfets, um. The kit's models are binned in W, and at the
# same L and total width wider fingers give the pfets more output resistance:
# at fs_hot and 1.425 V the hand cell's 8 um pair fingers, 12 um cascode fingers
# and 10 um source fingers gave 1.9, 1.4 and 0.9 dB more loop gain than 5 um
# fingers of the same total width. The nfets keep the tables' 5 um.
PAIR_W = 8.0
PFET_CASCODE_W = 12.0
SOURCE_W = 10.0
# The native nulling device in 3 um fingers: in 5 um fingers it came to 28 % of
# the nulling branch where half was asked, and a fourfold shrink of it then left
# the phase margin met, so the miller_shrink fault could not show.
NATIVE_W = 3.0
# the tables that make tables builds for them: (kind, finger width, lengths)
FINGER_TABLES = ((PFET, PAIR_W, (0.75, 1.0)), (PFET, PFET_CASCODE_W, (1.0, 1.5, 2.0)),
                 (PFET, SOURCE_W, (0.75, 1.0)), (NATIVE, NATIVE_W, (0.5,)))
CASCODE_L = 0.5
LOAD_L = 0.5
SOURCE_L = 1.0
REFERENCE = 2
NULLING_L = 0.5

# gm/ID where a class is not chosen by a requirement of its own (S/A)
GM_ID_START = {"cascode": 14.0, "load": 10.0, "second": 12.0,
               "second_cascode": 14.0, "pfet_cascode": 10.0}

# scales tried upwards when one stage is solved for a requirement
SOLVE_SCAN = tuple(0.3 * (4 / 0.3) ** (step / 14) for step in range(15))

# second-stage currents tried, as factors of the present one
SECOND_STAGE_SCAN = (0.4, 0.55, 0.7, 0.85, 1.0, 1.2, 1.5, 2.0, 2.6)

# searched per design: the pair's gm/ID (S/A) and the Miller capacitor's side (um)
GM_ID_PAIR = (8.0, 7.0, 9.0, 10.0)
CC_SIDES = (14.0, 13.0, 12.0, 15.0)

# The width that lifts each device's margin: the pair's drain margin rises
# as o1 falls, so with a wider second stage, and the tail's as the pair's VSG
# falls. A cascode's width trades its own margin against the device below it.
KNOBS = {
    "xpt": ("pair", 1.1), "xp1": ("second", 1.1),
    "xnf1": ("cascode", 1.1), "xnc1": ("cascode", 1 / 1.1),
    "xn2p": ("second_cascode", 1.1), "xnk2p": ("second_cascode", 1 / 1.1),
    "xp2p": ("pfet_cascode", 1.1), "xpk2p": ("pfet_cascode", 1 / 1.1),
}

# widenings of the second stage's input device tried for the loop gain
LOOP_GAIN_STEPS = 12

# the native device's share of the nulling resistance at the typical case
NULLING_SHARE = 0.5


class SizingError(ValueError):
    pass


@dataclass
class Worst:
    requirement: str
    case: str
    value: float
    unit: str
    limit: float
    met: bool
    about: str = ""


@dataclass
class Result:
    design: Design
    worst: list[Worst]
    points: dict[str, Point]
    loops: dict[str, dict[str, amplifier.Loop]]
    seconds: float
    evaluations: int


# the engine that a forked worker of Engine.run sizes with
_ENGINE = None


def _attempt(trial: tuple) -> tuple:
    return _ENGINE.attempt(*trial)


def fingers(value: float) -> int:
    return max(1, math.ceil(value - 1e-9))


class Engine:
    def __init__(self, model: Model, network: dict, requirements: Requirements = Requirements()):
        self.model = model
        self.network = network
        self.requirements = requirements
        # every corner and passive corner, and the low-supply crossings
        self.cases = model.cases()
        self.typical = model.case("tt_room")
        self.evaluations = 0

    # evaluation

    def loops(self, point: Point, configurations=None) -> dict[str, amplifier.Loop]:
        """Loops of the configurations, each distinct beta and load computed once."""
        side = amplifier.network_for(self.network, point)
        found, done = {}, {}
        for name in configurations or CONFIGURATIONS:
            key = (round(side.beta(name), 9), round(side.load(name), 6))
            if key not in done:
                done[key] = amplifier.loop(point, self.network, name)
            found[name] = replace(done[key], configuration=name)
        return found

    def evaluate(self, design: Design, cases=None) -> dict[str, tuple[Point, dict]]:
        self.evaluations += 1
        found = {}
        for case in cases or self.cases:
            point = self.model.point(design, case)
            found[case.name] = (point, self.loops(point))
        return found

    def bench_loops(self, point: Point) -> dict[str, amplifier.Loop]:
        """Loops of the op-amp's own bench networks, in which its loop gain rows are measured."""
        return {name: amplifier.loop(point, self.network, configuration)
                for name, configuration in amplifier.BENCH.items()}

    def settling(self, design: Design, case) -> float:
        point = self.model.point(design, case)
        return max(loop.settling for loop in self.loops(point, SETTLING).values())

    def margin(self, design: Design, case) -> float:
        point = self.model.point(design, case)
        return min(loop.phase_margin for loop in self.loops(point).values())

    @property
    def fet_cases(self):
        return [case for case in self.cases if case.passive == "nominal"]

    # sizing steps

    def width_for(self, mos: Mos, current: float, gm_id: float, vds: float, vsb: float) -> Mos:
        table = self.model.tables.table(mos.kind, mos.l, self.typical.corner, width=mos.w)
        density = table.at("id", vds=vds, vsb=vsb, gm_id=gm_id)
        return replace(mos, nf=fingers(current / density))

    def start(self, lengths: dict[str, float], gm_id_pair: float, cc_side: float,
              branch: float = 120e-6, second: float = 400e-6) -> Design:
        """A first design at the typical case from the starting gm/ID of each class."""
        reference = lengths.get("reference", REFERENCE)
        unit = 10e-6 / reference
        pair = self.width_for(Mos(PFET, lengths["pair"], 1, PAIR_W), branch, gm_id_pair, 0.4, 0.35)
        pair = replace(pair, nf=pair_fingers(pair.nf))
        cascode = self.width_for(Mos(NFET, CASCODE_L, 1), branch * 0.9, GM_ID_START["cascode"], 0.3, 0.2)
        load = self.width_for(Mos(NFET, LOAD_L, 1), branch * 0.9, GM_ID_START["load"], 0.2, 0.0)
        stage = self.width_for(Mos(NFET, lengths["second"], 1), second, GM_ID_START["second"], 0.2, 0.0)
        stage_cascode = self.width_for(Mos(NFET, CASCODE_L, 1), second, GM_ID_START["second_cascode"], 0.5, 0.2)
        pfet_cascode = self.width_for(Mos(PFET, lengths["pfet_cascode"], 1, PFET_CASCODE_W), second,
                                      GM_ID_START["pfet_cascode"], 0.3, 0.3)
        return Design(source_l=lengths.get("source", SOURCE_L), reference=reference, source_w=SOURCE_W,
                      tail=2 * fingers(branch / unit), pair=pair, cascode=cascode, load=load, second=stage, second_cascode=stage_cascode,
                      pfet_cascode=pfet_cascode, second_source=fingers(second / unit),
                      nulling=Mos(NATIVE, NULLING_L, 2, NATIVE_W), rz_length=2.0, cc_side=cc_side)

    def headroom_worst(self, design: Design) -> tuple[str, str, float]:
        worst = None
        for case in self.fet_cases:
            point = self.model.point(design, case)
            for device, margin in point.headroom().items():
                if worst is None or margin < worst[2]:
                    worst = (case.name, device, margin)
        return worst

    def fix_headroom(self, design: Design) -> Design:
        """Step the width that moves the least margin, at its worst case, until every margin is met.
        Each width trades the margins of two devices, so a width that must move both ways has none
        that suits both, and the engine stops there."""
        moves = []
        for _ in range(80):
            case, device, margin = self.headroom_worst(design)
            if margin >= self.requirements.headroom_v:
                return design
            if device not in KNOBS:
                raise SizingError(f"headroom: {device} has {margin * 1e3:.0f} mV over 2 ID/gm at {case}, "
                                  f"and the engine does not size it")
            field, step = KNOBS[device]
            if (field, 1 / step) in moves[-6:]:
                raise SizingError(f"headroom: {device} has {margin * 1e3:.0f} mV over 2 ID/gm at {case}, and "
                                  f"the width of {field} that would help it takes the margin of another device")
            moves.append((field, step))
            mos = getattr(design, field)
            count = max(1, round(mos.nf * step)) if step < 1 else fingers(mos.nf * step)
            if count == mos.nf:
                count = mos.nf + (1 if step > 1 else -1)
            if field == "pair":
                # whole groups of four, up or down
                count = pair_fingers(count) if count > mos.nf else 4 * (count // 4)
            if count < 1:
                raise SizingError(f"headroom: {device} has {margin * 1e3:.0f} mV over 2 ID/gm at {case} "
                                  f"with one finger of {field}")
            design = replace(design, **{field: replace(mos, nf=count)})
        raise SizingError(f"headroom: {device} has {margin * 1e3:.0f} mV over 2 ID/gm at {case} after 80 steps")

    def loop_gain_worst(self, design: Design) -> tuple[str, float]:
        worst = None
        for case in self.cases:
            for loop in self.bench_loops(self.model.point(design, case)).values():
                if worst is None or loop.loop_gain_db < worst[1]:
                    worst = (case.name, loop.loop_gain_db)
        return worst

    def fix_loop_gain(self, design: Design) -> Design:
        """Widen the second stage's input device until the loop gain holds at its worst case. The
        first stage's gain is held down by the pair's output resistance where its VDS is short, and
        a wider device lowers o1 and so lifts the pair's VDS."""
        for _ in range(LOOP_GAIN_STEPS):
            case, gain = self.loop_gain_worst(design)
            if gain >= self.requirements.loop_gain_db:
                return design
            second = design.second
            design = self.fix_headroom(replace(design, second=replace(second, nf=fingers(second.nf * 1.1))))
        case, gain = self.loop_gain_worst(design)
        if gain < self.requirements.loop_gain_db:
            raise SizingError(f"loop gain: {gain:.1f} dB at {case} with the second stage widened "
                              f"{LOOP_GAIN_STEPS} times")
        return design

    def scale_first_stage(self, design: Design, factor: float) -> Design:
        """Tail, pair, cascodes and loads scaled together, so that each keeps its current density."""
        tail = 2 * fingers(design.tail * factor / 2)
        ratio = tail / design.tail
        scaled = lambda mos: replace(mos, nf=fingers(mos.nf * ratio))
        return replace(design, tail=tail, pair=replace(design.pair, nf=pair_fingers(design.pair.nf * ratio)),
                       cascode=scaled(design.cascode),
                       load=scaled(design.load))

    def scale_second_stage(self, design: Design, factor: float) -> Design:
        source = fingers(design.second_source * factor)
        ratio = source / design.second_source
        scaled = lambda mos: replace(mos, nf=fingers(mos.nf * ratio))
        return replace(design, second_source=source, second=scaled(design.second),
                       second_cascode=scaled(design.second_cascode), pfet_cascode=scaled(design.pfet_cascode))

    def set_nulling(self, design: Design) -> Design:
        """Rz for a zero on the second pole at the typical case and the heaviest load, part of it native."""
        point = self.model.point(design, self.typical)
        side = amplifier.network_for(self.network, point)
        c2 = point.c2_own + max(side.load(name) for name in CONFIGURATIONS) * 1e-15
        target = (1 + c2 / point.cc) / point.gm2

        native = replace(design.nulling, nf=1)
        for _ in range(60):
            share = 1 / self.model.point(replace(design, nulling=native), self.typical).devices["xrp"].gds
            if share <= NULLING_SHARE * target:
                break
            native = replace(native, nf=native.nf + 1)
        passives = self.model.passives
        temp = self.typical.temp
        per_um = passives.resistor(amplifier.POLY, 2.0, "nominal", temp) - passives.resistor(amplifier.POLY, 1.0, "nominal", temp)
        fixed = passives.resistor(amplifier.POLY, 1.0, "nominal", temp) - per_um
        length = max((target - share - fixed) / per_um, 1.0)
        return replace(design, nulling=native, rz_length=round(length, 2))

    def solve(self, scale, design: Design, figure, case, target: float, rising: bool) -> Design | None:
        """The least scale from 0.3 to 4 whose figure meets the target at one case. The figure need
        not be monotonic (settling gets worse again once the margin falls), so the range is scanned
        upwards and the first crossing refined, then stepped past the rounding of the fingers."""
        meets = lambda factor: (figure(scale(design, factor), case) - target) * (1 if rising else -1)
        previous = None
        for factor in SOLVE_SCAN:
            value = meets(factor)
            if value >= 0:
                break
            previous = factor
        else:
            return None
        if previous is not None:
            factor = brentq(meets, previous, factor, xtol=0.005)
        for _ in range(40):
            if meets(factor) >= 0:
                return scale(design, factor)
            factor *= 1.02
        return None

    def size_for(self, lengths: dict[str, float], gm_id_pair: float, cc_side: float) -> Design:
        """For each second-stage current on a scan, the least first stage that settles at the slowest
        case; of those whose phase margin holds at the case of least margin, the one of least current."""
        requirements = self.requirements
        design = drawn(self.set_nulling(self.fix_headroom(self.start(lengths, gm_id_pair, cc_side))))
        settled = None
        for _ in range(4):
            evaluation = self.evaluate(design)
            slow = max(self.cases, key=lambda case: max(evaluation[case.name][1][name].settling for name in SETTLING))
            weak = min(self.cases, key=lambda case: min(loop.phase_margin for loop in evaluation[case.name][1].values()))

            best, reasons = None, []
            for factor in SECOND_STAGE_SCAN:
                trial = self.set_nulling(self.scale_second_stage(design, factor))
                trial = self.solve(self.scale_first_stage, trial, self.settling, slow,
                                   requirements.settling_ns * 1e-9, rising=False)
                if trial is None:
                    reasons.append(f"settling: {requirements.settling_ns:g} ns is not reached at {slow.name}")
                    continue
                trial = self.set_nulling(trial)
                margin = self.margin(trial, weak)
                if margin < requirements.phase_margin_deg:
                    reasons.append(f"phase margin: {margin:.1f} deg at {weak.name}, "
                                   f"short of {requirements.phase_margin_deg:g} deg")
                    continue
                supply = self.model.point(trial, self.typical).supply
                if best is None or supply < best[0]:
                    best = (supply, trial)
            if best is None:
                raise SizingError(f"no second-stage current from {SECOND_STAGE_SCAN[0]:g} to "
                                  f"{SECOND_STAGE_SCAN[-1]:g} times the first guess works; {reasons[-1]}")
            design = drawn(self.set_nulling(self.fix_loop_gain(self.fix_headroom(best[1]))))
            if design == settled:
                break
            settled = design
        return design

    # verification over every case

    def check(self, design: Design) -> list[Worst]:
        """The worst case of every requirement over every case and configuration."""
        requirements = self.requirements
        found: dict[str, list[Worst]] = {}

        def add(name, case, value, unit, limit, about=""):
            least = name not in MAXIMA
            met = value >= limit if least else value <= limit
            found.setdefault(name, []).append(Worst(name, case, value, unit, limit, met, about))

        resistances = []
        for name, (point, loops) in self.evaluate(design).items():
            for loop in loops.values():
                add("phase margin", name, loop.phase_margin, "deg", requirements.phase_margin_deg, loop.configuration)
            for bench, loop in self.bench_loops(point).items():
                add("loop gain", name, loop.loop_gain_db, "dB", requirements.loop_gain_db, f"bench {bench}")
            for configuration in SETTLING:
                add("settling", name, loops[configuration].settling * 1e9, "ns", requirements.settling_ns,
                    configuration)
            add("supply current", name, point.supply * 1e3, "mA", requirements.supply_ma)
            if point.case.passive == "nominal" and not point.case.low_supply:
                add("bias charge", name, bias_charge_time(self.model, design, point.case.corner) * 1e9, "ns",
                    requirements.bias_charge_ns)
            margins = point.headroom()
            device = min(margins, key=margins.get)
            add("headroom", name, margins[device], "V", requirements.headroom_v, device)
            add("nulling overdrive", name, point.nulling_overdrive, "V", requirements.nulling_overdrive_v)
            if point.case.passive == "nominal" and not point.case.low_supply:
                resistances.append(Worst("nulling resistance", name, point.rz, "ohm", 0.0, True))

        worst = [worst_of(entries, entries[0].requirement not in MAXIMA) for entries in found.values()]
        worst.append(spread(resistances, requirements.nulling_spread))
        return worst

    def attempt(self, lengths: dict, gm_id_pair: float, cc_side: float) -> tuple:
        """One sizing and its check over every case: the log line, the number of evaluations, and
        (supply at the worst case, design, checks) when every requirement is met, else None."""
        before = self.evaluations
        entry = (lengths, gm_id_pair, cc_side)
        try:
            design = self.size_for(lengths, gm_id_pair, cc_side)
        except (SizingError, DesignError) as error:
            return entry + (str(error),), self.evaluations - before, None
        checks = self.check(design)
        failed = [item for item in checks if not item.met]
        line = entry + ("; ".join(describe(item) for item in failed) or "met",)
        if failed:
            return line, self.evaluations - before, None
        supply = next(item.value for item in checks if item.requirement == "supply current")
        return line, self.evaluations - before, (supply, design, checks)

    def attempts(self, pool, trials: list[tuple]) -> list:
        """Attempts in the order given, side by side when a pool is open; the log keeps that order."""
        if pool is None:
            found = [self.attempt(*trial) for trial in trials]
        else:
            found = list(pool.map(_attempt, trials))
        for line, evaluations, _ in found:
            self.log.append(line)
            self.evaluations += evaluations if pool is not None else 0
        return [outcome for _, _, outcome in found]

    def run(self, lengths: dict | None = None, workers: int | None = None) -> Result:
        """Lengths first, shortest first, until every requirement holds at its worst case; then the
        Miller capacitor and the pair's gm/ID, one at a time, for the least supply current. The
        attempts of each step run side by side on the usable cores, and the outcome is the one that
        a run in order gives."""
        start = time.monotonic()
        self.log = []
        workers = self.workers = workers or len(os.sched_getaffinity(0))
        order = [lengths] if lengths else LENGTH_ORDER
        if workers > 1:
            # read every table the attempts can need before the workers fork, so they share them
            for item in order:
                self.model.preload(self.start(item, GM_ID_PAIR[0], CC_SIDES[0]), self.fet_cases)
        global _ENGINE
        _ENGINE = self
        pool = ProcessPoolExecutor(workers, mp_context=multiprocessing.get_context("fork")) if workers > 1 else None
        try:
            chosen = None
            for first in range(0, len(order), workers):
                batch = order[first:first + workers]
                outcomes = self.attempts(pool, [(item, GM_ID_PAIR[0], CC_SIDES[0]) for item in batch])
                found = next(((item, outcome) for item, outcome in zip(batch, outcomes) if outcome), None)
                if found:
                    lengths, chosen = found
                    # the log keeps the attempts up to the first that met every requirement
                    del self.log[len(self.log) - len(batch) + batch.index(lengths) + 1:]
                    break
            if chosen is None:
                raise SizingError(f"no lengths meet every requirement; the last tried gave: {self.log[-1][3]}")
            best = (chosen, GM_ID_PAIR[0], CC_SIDES[0])

            outcomes = self.attempts(pool, [(lengths, best[1], side) for side in CC_SIDES[1:]])
            for side, found in zip(CC_SIDES[1:], outcomes):
                if found is not None and found[0] < best[0][0]:
                    best = (found, best[1], side)
            outcomes = self.attempts(pool, [(lengths, gm_id, best[2]) for gm_id in GM_ID_PAIR[1:]])
            for gm_id, found in zip(GM_ID_PAIR[1:], outcomes):
                if found is not None and found[0] < best[0][0]:
                    best = (found, gm_id, best[2])
        finally:
            if pool is not None:
                pool.shutdown()
            _ENGINE = None
        return self.result(best[0][1], best[0][2], start)

    def result(self, design: Design, checks: list[Worst], start: float) -> Result:
        evaluation = self.evaluate(design)
        points = {name: point for name, (point, _) in evaluation.items()}
        loops = {name: loops for name, (_, loops) in evaluation.items()}
        return Result(design, checks, points, loops, time.monotonic() - start, self.evaluations)


# requirements whose worst case is the greatest value
MAXIMA = ("settling", "supply current", "nulling spread", "bias charge")


# Gates on the ibias line. At start-up the 10 uA reference alone pulls this
# line from the supply down to its working point, and the rest of the cell
# waits for it: the time is the gates' charge from VSG = 0 to the reference's
# VSG over 10 uA.
ON_IBIAS = ("xpb", "xpbc", "xptb", "xpt", "xptr", "xp2p", "xp2n", "xpto")
# VDS at which the gates' capacitance is read, about the sources' working VDS
BIAS_CHARGE_VDS = 0.3


def gate_charge(table, vgs: float, vds: float = BIAS_CHARGE_VDS) -> float:
    """Gate charge of one finger of a table from VGS = 0 to vgs at VSB = 0: cgg integrated over
    the table's VGS grid, linear between its points."""
    j = int(np.argmin(np.abs(table.vds - vds)))
    if abs(table.vds[j] - vds) > 1e-9:
        raise SizingError(f"{table.label}: VDS {vds:g} V is not on the table's grid")
    if not 0 <= vgs <= table.vgs[-1]:
        raise SizingError(f"{table.label}: VGS {vgs:g} V is outside the swept range")
    grid = table.vgs
    cgg = table.values["cgg"][0, j]
    inside = grid < vgs
    points = np.append(grid[inside], vgs)
    values = np.append(cgg[inside], np.interp(vgs, grid, cgg))
    return float(np.trapezoid(values, points))


def bias_charge_time(model: Model, design: Design, corner: str) -> float:
    """Seconds for the reference current to charge the gates on the ibias line to its working
    point. Copies of other widths are counted by width in fingers of the tables' width."""
    reference = design.devices()["xpb"]
    vsg = model.vgs_for(reference, corner, design.ibias, 0.0, 0.0, diode=True)
    entries = devices(design)
    charge = 0.0
    for name in ON_IBIAS:
        kind, w, l, nf = entries[name]
        swept = any(kind == swept_kind and w == finger and l in lengths for swept_kind, finger, lengths in FINGER_TABLES)
        width = w if swept else WIDTH
        table = model.tables.table(kind, l, corner, width=width)
        charge += gate_charge(table, vsg) * w * nf / table.width
    return charge / design.ibias


def worst_of(entries: list[Worst], least: bool) -> Worst:
    """The entry of least value, or of greatest; the first of equal values. A value that is not a
    number is the worst of all."""
    if not entries:
        raise SizingError("no cases to choose a worst from")
    chosen = entries[0]
    for entry in entries[1:]:
        if not math.isfinite(chosen.value):
            break
        if not math.isfinite(entry.value) or (entry.value < chosen.value if least else entry.value > chosen.value):
            chosen = entry
    if not math.isfinite(chosen.value):
        return replace(chosen, met=False)
    return chosen


def spread(resistances: list[Worst], limit: float) -> Worst:
    """Greatest over least nulling resistance, over the device corners."""
    high, low = worst_of(resistances, least=False), worst_of(resistances, least=True)
    if not (low.value > 0 and math.isfinite(high.value)):
        return Worst("nulling spread", f"{high.case} over {low.case}", math.nan, "", limit, False)
    ratio = high.value / low.value
    return Worst("nulling spread", f"{high.case} over {low.case}", ratio, "", limit, ratio <= limit)


def worst_supply(worst: list[Worst]) -> float:
    return next(item.value for item in worst if item.requirement == "supply current")


def describe(item: Worst) -> str:
    sense = "at least" if item.requirement not in MAXIMA else "at most"
    return f"{item.requirement} {item.value:.4g} {item.unit} at {item.case} ({sense} {item.limit:g})".replace("  ", " ")


# sizes file

# Devices outside the signal path keep the signed-off cell's geometry, except
# the ibias-gated sources and the copies of the loads and the half circuit,
# which follow in fingers of the tables' width so that they keep its current
# density.
KEPT = {
    "xnbc": ("nfet_01v8_lvt", 0.6, 2.0, 1), "xpbk": ("pfet_01v8_lvt", 0.5, 0.5, 4),
    "xnbk": ("nfet_01v8_lvt", 0.6, 2.0, 4),
    "xe1p": ("nfet_01v8_lvt", 8.0, 1.0, 2), "xe1n": ("nfet_01v8_lvt", 8.0, 1.0, 2),
    "xe2": ("nfet_01v8_lvt", 8.0, 1.0, 4), "xpd": ("pfet_01v8_lvt", 2.0, 0.5, 1),
    "xnbt": ("nfet_01v8_lvt", 2.0, 0.5, 4), "xso": ("pfet_01v8_lvt", 2.0, 0.5, 1),
    "xpto": ("pfet_01v8_lvt", 2.0, 1.0, 1), "xnbo": ("nfet_01v8_lvt", 2.0, 0.5, 1),
    "xit": ("nfet_01v8_lvt", 0.42, 1.0, 1), "xi1": ("nfet_01v8_lvt", 2.0, 4.0, 1),
    "xi2": ("nfet_01v8_lvt", 2.0, 4.0, 1), "xil1": ("pfet_01v8_lvt", 0.6, 4.0, 1),
    "xil2": ("pfet_01v8_lvt", 0.6, 4.0, 1), "xs1": ("nfet_01v8_lvt", 4.0, 0.5, 2),
    "xs2": ("nfet_01v8_lvt", 4.0, 0.5, 2), "xts1": ("nfet_01v8_lvt", 2.0, 0.5, 2),
    "xts2": ("nfet_01v8_lvt", 2.0, 0.5, 2), "xpm1": ("pfet_01v8_lvt", 5.0, 1.0, 4),
    "xpm2": ("pfet_01v8_lvt", 5.0, 1.0, 4), "xpm3": ("pfet_01v8_lvt", 5.0, 1.0, 4),
    "xpm4": ("pfet_01v8_lvt", 5.0, 1.0, 4), "xnm1": ("nfet_01v8_lvt", 2.0, 0.5, 2),
    "xnm2": ("nfet_01v8_lvt", 2.0, 0.5, 2),
}
KEPT_PASSIVES = {
    "xrsp": ("res_xhigh_po_0p35", 70.0), "xrsn": ("res_xhigh_po_0p35", 70.0), "xrs": ("res_high_po_0p35", 30.0),
    "xcsp": ("cap_mim_m3_1", 8.5, 8.5), "xcsn": ("cap_mim_m3_1", 8.5, 8.5),
    "xcfp": ("cap_mim_m3_1", 4.3, 4.3), "xcfn": ("cap_mim_m3_1", 4.3, 4.3), "xct": ("cap_mim_m3_1", 22.0, 22.0),
}


# The copies' intended ratios. The replica is a seventh of one half, as in the
# hand-sized cell. The error pair sinks a fifth of each branch where the hand
# cell sinks a tenth: the engine's second stage puts about 1.5 times the hand
# cell's gate on o1, and with a tenth the output common mode rang from rail to
# rail through the start-up from a 20 ns ramp at ss_cold and 1.425 V. With 15 %
# it came up in the schematic but not in the extracted cell, and with a fifth in
# both (doc/engine.rst).
REPLICA_RATIO = 1 / 7
ERROR_SHARE = 0.2


# narrowest finger that a copy is drawn with, um
COPY_MIN_W = 0.5


def copy_of(kind: str, w: float, l: float, nf: int, ratio: float) -> tuple:
    """A copy of a device at ratio of its width, as (kind, w, l, nf): whole fingers of the
    device's width where they give the ratio within 1 %, else the nearest finger count with
    the finger narrowed to 10 nm, so that the copy keeps the device's current density."""
    total = w * nf * ratio
    count = max(1, round(total / w))
    if abs(count * w / total - 1) <= 0.01:
        return (kind, w, l, count)
    width = round(total / count, 2)
    if width < COPY_MIN_W:
        raise SizingError(f"a copy of {nf} x {w:g} um at {ratio:.4g} needs fingers of {width:g} um, "
                          f"under the {COPY_MIN_W:g} um that the copies are drawn with")
    return (kind, width, l, count)


def pair_fingers(count: float) -> int:
    """The pair is drawn A B B A with a dummy at each end and groups of even fingers, so each side
    has a multiple of four fingers."""
    return 4 * max(1, math.ceil(count / 4 - 1e-9))


def devices(design: Design) -> dict[str, tuple]:
    """Every instance of the cell as (kind, w, l, nf) or a passive's (kind, l) and (kind, w, l)."""
    unit = lambda count: (PFET, design.source_w, design.source_l, count)
    mos = lambda item: (item.kind, item.w, item.l, item.nf)
    replica = REPLICA_RATIO
    share = ERROR_SHARE
    copy = lambda item, ratio: copy_of(item.kind, item.w, item.l, item.nf, ratio)
    found = {
        "xpb": unit(design.reference), "xpbc": unit(design.reference), "xptb": unit(design.reference),
        "xptr": copy_of(PFET, design.source_w, design.source_l, design.tail // 2, replica),
        "xp1r": copy(design.pair, replica / 2), "xp2r": copy(design.pair, replica / 2),
        # the loads carry the branch less the error pair's share, so the replica's
        # cascode and load are wider by 1 / (1 - share) to keep their current density
        "xncr": copy(design.cascode, replica / (1 - share)), "xnlr": copy(design.load, replica / (1 - share)),
        "xpt": unit(design.tail),
        "xp1": mos(design.pair), "xp2": mos(design.pair),
        "xnc1": mos(design.cascode), "xnc2": mos(design.cascode),
        "xnf1": mos(design.load), "xnf2": mos(design.load),
        "xet": copy(design.load, 2 * share / (1 - share)),
        "xn2p": mos(design.second), "xn2n": mos(design.second),
        "xnk2p": mos(design.second_cascode), "xnk2n": mos(design.second_cascode),
        "xpk2p": mos(design.pfet_cascode), "xpk2n": mos(design.pfet_cascode),
        "xp2p": unit(design.second_source), "xp2n": unit(design.second_source),
        "xrp": mos(design.nulling), "xrn": mos(design.nulling),
        "xrzp": (amplifier.POLY, design.rz_length), "xrzn": (amplifier.POLY, design.rz_length),
        "xccp": (amplifier.MIM, design.cc_side, design.cc_side), "xccn": (amplifier.MIM, design.cc_side, design.cc_side),
    }
    found |= KEPT | KEPT_PASSIVES
    return found


def drawn(design: Design) -> Design:
    """The design with the error pair's share and the replica's current that its whole fingers give.
    The error-pair tail copies the loads, so it sinks nf_et / nf_load of a load's current, half
    from each side."""
    entries = devices(design)
    copy = _width(entries["xet"]) / (design.load.w * design.load.nf) / 2
    return replace(design, error_share=copy / (1 + copy),
                   replica_ratio=_width(entries["xptr"]) / (design.source_w * (design.tail // 2)))


def _width(entry: tuple) -> float:
    return entry[1] * entry[3]


def intended_ratios() -> dict[str, float]:
    """The ratios of drawn_ratios that the copies are meant to have."""
    share = ERROR_SHARE
    return {"replica_pair_to_pair": REPLICA_RATIO, "replica_cascode_to_cascode": REPLICA_RATIO / (1 - share),
            "replica_load_to_load": REPLICA_RATIO / (1 - share), "replica_tail_to_tail": REPLICA_RATIO / 2,
            "error_tail_to_load": 2 * share / (1 - share)}


def drawn_ratios(design: Design) -> dict[str, float]:
    """The copies' widths over those of the devices they copy, as drawn after rounding."""
    entries = devices(design)
    return {
        "replica_pair_to_pair": 2 * _width(entries["xp1r"]) / (design.pair.w * design.pair.nf),
        "replica_cascode_to_cascode": _width(entries["xncr"]) / (design.cascode.w * design.cascode.nf),
        "replica_load_to_load": _width(entries["xnlr"]) / (design.load.w * design.load.nf),
        "replica_tail_to_tail": _width(entries["xptr"]) / (design.source_w * design.tail),
        "error_tail_to_load": _width(entries["xet"]) / (design.load.w * design.load.nf),
    }


def sizes_text(design: Design, network: dict, source: str) -> str:
    from truscale.opamp import TOPOLOGY
    lines = [f"# generated by {GENERATOR} from {source}; do not edit",
             'kit = "sky130"', "",
             "# Units: um for w and l, fF for capacitors. nf is the number of parallel fingers, each w wide.", "",
             "[supply]", f"vdd = {design.vdd!r}", f"vcm = {design.vcm!r}", f"vcmi = {design.vcmi!r}",
             f"ibias_ua = {design.ibias * 1e6:.6g}", "", "[network]"]
    lines += [f"{key} = {value!r}" for key, value in network.items()]
    lines += ["", "# Currents that the auxiliary circuits copy or correct, as their drawn widths give",
              "# them (intended a seventh of one half and a tenth of each branch), and the",
              "# copies' widths over those of the devices they copy",
              "[ratios]", f"replica_to_half = {design.replica_ratio:.6g}",
              f"error_pair_to_branch = {design.error_share:.6g}"]
    lines += [f"{key} = {value:.6g}" for key, value in drawn_ratios(design).items()]
    lines.append("")
    entries = devices(design)
    for name in TOPOLOGY:
        entry = entries[name]
        lines.append(f"[device.{name}]")
        lines.append(f'kind = "{entry[0]}"')
        if len(entry) == 4:
            lines += [f"w = {float(entry[1])!r}", f"l = {float(entry[2])!r}", f"nf = {entry[3]}"]
        elif len(entry) == 3:
            lines += [f"w = {float(entry[1])!r}", f"l = {float(entry[2])!r}"]
        else:
            lines.append(f"l = {float(entry[1])!r}")
        lines.append("")
    return "\n".join(lines)


# report

def table(rows: list[tuple]) -> str:
    widths = [max(len(str(row[column])) for row in rows) for column in range(len(rows[0]))]
    return "\n".join("  ".join(str(cell).ljust(width) if column == 0 else str(cell).rjust(width)
                               for column, (cell, width) in enumerate(zip(row, widths))).rstrip()
                     for row in rows)


def worst_table(worst: list[Worst]) -> str:
    rows = [("requirement", "worst case", "value", "limit", "where")]
    for item in worst:
        sense = "min" if item.requirement not in MAXIMA else "max"
        rows.append((item.requirement, item.case, f"{item.value:.4g} {item.unit}".strip(),
                     f"{sense} {item.limit:g}", item.about + ("" if item.met else "  MISSED")))
    return table(rows)


def device_table(design: Design, beside=None) -> str:
    rows = [("device", "kind", "W x fingers", "L (um)") + (("beside: W x fingers", "L") if beside else ())]
    entries = devices(design)
    for name in ("xpb", "xpt", "xp1", "xnc1", "xnf1", "xn2p", "xnk2p", "xpk2p", "xp2p", "xrp", "xrzp", "xccp"):
        entry = entries[name]
        if len(entry) == 4:
            size, length = f"{entry[1]:g} x {entry[3]}", f"{entry[2]:g}"
        elif len(entry) == 3:
            size, length = f"{entry[1]:g} (MIM)", f"{entry[2]:g}"
        else:
            size, length = "-", f"{entry[1]:g}"
        row = (name, entry[0], size, length)
        if beside:
            device = beside.devices[name]
            if device.nf is not None:
                row += (f"{device.w:g} x {device.nf}", f"{device.l:g}")
            elif device.w is not None:
                row += (f"{device.w:g} (MIM)", f"{device.l:g}")
            else:
                row += ("-", f"{device.l:g}")
        rows.append(row)
    return table(rows)


def prediction_table(points: dict, loops: dict, cases: list[str], configuration: str = "g4") -> str:
    rows = [("case", "gm1 (mS)", "gm2 (mS)", "Cc (fF)", "Rz (ohm)", "GBW (MHz)", "p2 (MHz)", "zero (MHz)",
             "fc (MHz)", "PM (deg)", "settling (ns)", "loop gain (dB)", "supply (mA)")]
    for name in cases:
        point, loop = points[name], loops[name][configuration]
        rows.append((name, f"{point.gm1 * 1e3:.3f}", f"{point.gm2 * 1e3:.3f}", f"{point.cc * 1e15:.0f}",
                     f"{point.rz:.0f}", f"{loop.gbw / 1e6:.0f}", f"{loop.p2 / 1e6:.0f}", f"{loop.zero / 1e6:.0f}",
                     f"{loop.crossover / 1e6:.0f}", f"{loop.phase_margin:.1f}", f"{loop.settling * 1e9:.2f}",
                     f"{loop.loop_gain_db:.1f}", f"{point.supply * 1e3:.3f}"))
    return table(rows)


def gm_table(point: Point) -> str:
    rows = [("device", "ID (uA)", "gm (mS)", "gm/ID (S/A)", "VDS (V)", "VDS - 2 ID/gm (V)")]
    for name, device in point.devices.items():
        if device.current > 0:
            rows.append((name, f"{device.current * 1e6:.1f}", f"{device.gm * 1e3:.3f}", f"{device.gm_id:.1f}",
                         f"{device.vds:.3f}", f"{device.margin:.3f}"))
    return table(rows)


# plain grid search, for the benchmark

GRID_BRANCH = tuple(value * 1e-6 for value in range(60, 201, 20))
GRID_SECOND = tuple(value * 1e-6 for value in range(200, 701, 50))


@dataclass
class GridResult:
    design: Design | None
    supply: float | None
    points: int
    passed: int
    seconds: float


def meets_everything(engine: Engine, design: Design) -> float | None:
    """The worst supply current when every requirement holds at every case, in the cases' own
    order and stopping at the first miss; None otherwise."""
    requirements = engine.requirements
    worst = 0.0
    resistances = []
    for case in engine.cases:
        point = engine.model.point(design, case)
        if min(point.headroom().values()) < requirements.headroom_v:
            return None
        if point.nulling_overdrive < requirements.nulling_overdrive_v:
            return None
        if point.supply * 1e3 > requirements.supply_ma:
            return None
        loops = engine.loops(point)
        if any(loops[name].settling * 1e9 > requirements.settling_ns for name in SETTLING):
            return None
        if any(loop.phase_margin < requirements.phase_margin_deg for loop in loops.values()):
            return None
        if any(loop.loop_gain_db < requirements.loop_gain_db for loop in engine.bench_loops(point).values()):
            return None
        if case.passive == "nominal" and not case.low_supply:
            if bias_charge_time(engine.model, design, case.corner) * 1e9 > requirements.bias_charge_ns:
                return None
            resistances.append(point.rz)
        worst = max(worst, point.supply)
    if max(resistances) / min(resistances) > requirements.nulling_spread:
        return None
    return worst


def grid_search(engine: Engine) -> GridResult:
    """Every length set, pair gm/ID, Miller capacitor and pair of stage currents on a fixed grid,
    each point checked in full, keeping the least supply current."""
    start = time.monotonic()
    best, count, passed = None, 0, 0
    for lengths in LENGTH_ORDER:
        for gm_id in GM_ID_PAIR:
            for side in CC_SIDES:
                for branch in GRID_BRANCH:
                    for second in GRID_SECOND:
                        count += 1
                        try:
                            design = engine.set_nulling(engine.start(lengths, gm_id, side, branch, second))
                            supply = meets_everything(engine, design)
                        except (SizingError, DesignError):
                            continue
                        if supply is None:
                            continue
                        passed += 1
                        if best is None or supply < best[0]:
                            best = (supply, design)
    return GridResult(best[1] if best else None, best[0] if best else None, count, passed,
                      time.monotonic() - start)
