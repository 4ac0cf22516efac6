"""The op-amp's signal path as the engine sees it: operating point from the device tables, and predictions."""

import math
from dataclasses import dataclass, field, replace

import numpy as np

from truscale import network as networks
from truscale.passives import Passives
from truscale.tables import WIDTH
from truscale.lookup import LOG_COLUMNS, Tables

PFET = "pfet_01v8_lvt"
NFET = "nfet_01v8_lvt"
NATIVE = "nfet_03v3_nvt"
POLY = "res_high_po_2p85"
MIM = "cap_mim_m3_1"

PASSIVE_CORNERS = ("nominal", "low", "high")

# The specification's low-supply crossings: the four process and temperature
# extremes with the supply 5 % low, each with the passives nominal, low and high.
LOW_SUPPLY = 1.425
LOW_SUPPLY_CORNERS = ("ss_cold", "sf_cold", "ff_hot", "fs_hot")

# bias diodes keep the signed-off cell's geometry and currents (um, um, fingers, A)
VBNC_DIODE = (NFET, 0.6, 2.0, 1, 10e-6)
VBPK_DIODE = (PFET, 0.5, 0.5, 4, 40e-6)
BIAS_DIODES = (VBNC_DIODE, VBPK_DIODE)

# wiring estimates per side, from the extracted cell (45 fF on o1p in all)
WIRING_O1 = 20e-15
WIRING_OUT = 20e-15
WIRING_Z = 5e-15
WIRING_INPUT = 10e-15

# The sense network loads each output with about 150 fF and one sense
# resistor to cmo, which is an AC ground for differential signals.
SENSE_CAPACITANCE = 150e-15
SENSE_KIND = "res_xhigh_po_0p35"
SENSE_LENGTH = 70.0

# currents outside the signal path (A): reference, vbnc branch, vbpk branch and the trim
AUXILIARY_CURRENT = 10e-6 + 10e-6 + 40e-6 + 22.2e-6

# the networks of the op-amp's own loop and settle decks
BENCH = {
    "hold": networks.Configuration("hold", "phi1", ("cia",), on_output=()),
    "int": networks.Configuration("int", "phi2, 4 Cs on x", networks.WHOLE, ("u1", "u2", "u3"), (), ("cnext",)),
    "dbl1": networks.Configuration("dbl1", "first doubling, 2 Cs and CIb on x", networks.HALVED,
                                   ("u1", "u2", "cib"), (), ("cnext",)),
    "dbl2": networks.Configuration("dbl2", "second doubling, 2 Cs on x, CIb on the output", networks.HALVED,
                                   ("u1", "u2"), (), ("cnext", "cib")),
}


SMALL_SIGNAL = ("id", "gm", "gds", "gmb", "vth", "cgg", "cgs", "cgd", "cdb", "csb", "cdg")


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Mos:
    """A transistor in fingers of the tables' width."""

    kind: str
    l: float
    nf: int
    w: float = WIDTH

    @property
    def drains(self) -> int:
        return self.nf // 2 + 1

    @property
    def sources(self) -> int:
        return (self.nf + 1) // 2

    @property
    def area(self) -> float:
        return self.w * self.nf


@dataclass(frozen=True)
class Design:
    """The signal path of one side, with the current sources as fingers of one pfet unit."""

    source_l: float
    reference: int
    tail: int
    pair: Mos
    cascode: Mos
    load: Mos
    second: Mos
    second_cascode: Mos
    pfet_cascode: Mos
    second_source: int
    nulling: Mos
    rz_length: float
    cc_side: float
    error_share: float = 0.1
    replica_ratio: float = 1 / 7
    ibias: float = 10e-6
    vdd: float = 1.5
    vcm: float = 0.75
    vcmi: float = 0.45
    source_w: float = WIDTH

    def devices(self) -> dict[str, Mos]:
        source = lambda fingers: Mos(PFET, self.source_l, fingers, self.source_w)
        return {"xpb": source(self.reference), "xpt": source(self.tail), "xp1": self.pair,
                "xnc1": self.cascode, "xnf1": self.load, "xn2p": self.second,
                "xnk2p": self.second_cascode, "xpk2p": self.pfet_cascode,
                "xp2p": source(self.second_source), "xrp": self.nulling}


def from_sizes(sizes) -> Design:
    """The signal path of a sizes file, for predictions of a cell sized elsewhere."""
    found = sizes.devices

    def mos(name: str) -> Mos:
        device = found[name]
        return Mos(device.kind.kind, device.l, device.nf, device.w)

    sources = [found[name] for name in ("xpb", "xpt", "xp2p")]
    if len({(device.w, device.l) for device in sources}) != 1:
        raise DesignError(f"{sizes.path}: xpb, xpt and xp2p must share one finger, the reference's")
    cc = found["xccp"]
    if cc.w != cc.l:
        raise DesignError(f"{sizes.path}: [device.xccp] must be square, not {cc.w:g} by {cc.l:g} um")
    for left, right in (("xp1", "xp2"), ("xnc1", "xnc2"), ("xnf1", "xnf2"), ("xn2p", "xn2n"),
                        ("xnk2p", "xnk2n"), ("xpk2p", "xpk2n"), ("xp2p", "xp2n"), ("xrp", "xrn"),
                        ("xrzp", "xrzn"), ("xccp", "xccn")):
        if found[left] != replace(found[right], name=left):
            raise DesignError(f"{sizes.path}: {left} and {right} differ, and the engine sees one side")
    ratios = sizes.ratios if hasattr(sizes, "ratios") else {}
    supply = sizes.supply
    return Design(
        source_l=found["xpb"].l, source_w=found["xpb"].w, reference=found["xpb"].nf, tail=found["xpt"].nf,
        pair=mos("xp1"), cascode=mos("xnc1"), load=mos("xnf1"), second=mos("xn2p"),
        second_cascode=mos("xnk2p"), pfet_cascode=mos("xpk2p"), second_source=found["xp2p"].nf,
        nulling=mos("xrp"), rz_length=found["xrzp"].l, cc_side=cc.w,
        error_share=ratios.get("error_pair_to_branch", 0.1), replica_ratio=ratios.get("replica_to_half", 1 / 7),
        ibias=supply.get("ibias_ua", 10.0) / 1e6, vdd=supply.get("vdd", 1.5), vcm=supply.get("vcm", 0.75),
        vcmi=supply.get("vcmi", 0.45))


@dataclass(frozen=True)
class Case:
    """A device corner of the tables with one of the kit's passive corners."""

    corner: str
    passive: str
    temp: float
    vdd: float

    low_supply: bool = False

    @property
    def name(self) -> str:
        name = self.corner
        if self.passive != "nominal":
            name += "_" + {"low": "rlo_clo", "high": "rhi_chi"}[self.passive]
        if self.low_supply:
            name += f"_vdd_{self.vdd:g}"
        return name


@dataclass
class Device:
    """One device at its operating point: currents in A, voltages in V, magnitudes for a pfet."""

    mos: Mos
    current: float
    vgs: float
    vds: float
    vsb: float
    gm: float = 0.0
    gds: float = 0.0
    gmb: float = 0.0
    cgg: float = 0.0
    cgs: float = 0.0
    cgd: float = 0.0
    cdb: float = 0.0
    csb: float = 0.0
    cdg: float = 0.0
    vth: float = 0.0

    @property
    def gm_id(self) -> float:
        return self.gm / self.current

    @property
    def vstar(self) -> float:
        return 2 / self.gm_id

    @property
    def margin(self) -> float:
        """VDS over 2 ID / gm, the usual saturation estimate of the gm/ID method."""
        return self.vds - self.vstar


@dataclass
class Point:
    case: Case
    nodes: dict[str, float]
    devices: dict[str, Device]
    cc: float
    rz: float
    supply: float
    c1: float
    cz: float
    c2_own: float
    cin: float
    rsense: float
    notes: list[str] = field(default_factory=list)

    @property
    def gm1(self) -> float:
        return self.devices["xp1"].gm

    @property
    def gm2(self) -> float:
        return self.devices["xn2p"].gm

    @property
    def r1(self) -> float:
        pair, cascode, load = (self.devices[name] for name in ("xp1", "xnc1", "xnf1"))
        down = cascode_resistance(cascode, load)
        return 1 / (pair.gds + 1 / down)

    @property
    def r2(self) -> float:
        down = cascode_resistance(self.devices["xnk2p"], self.devices["xn2p"])
        up = cascode_resistance(self.devices["xpk2p"], self.devices["xp2p"])
        return 1 / (1 / down + 1 / up + 1 / self.rsense)

    @property
    def gain(self) -> float:
        return self.gm1 * self.r1 * self.gm2 * self.r2

    def headroom(self) -> dict[str, float]:
        return {name: device.margin for name, device in self.devices.items()
                if name not in ("xpb", "xrp")}

    @property
    def nulling_overdrive(self) -> float:
        native = self.devices["xrp"]
        return native.vgs - native.vth


def fixed(update, start: float, what: str, corner: str, steps: int = 60) -> float:
    """A node voltage by fixed-point iteration, to 1 uV."""
    value = start
    for _ in range(steps):
        new = update(value)
        if abs(new - value) < 1e-6:
            return new
        value = new
    raise DesignError(f"operating point: {what} does not settle at {corner} in {steps} steps")


def cascode_resistance(cascode: Device, bottom: Device) -> float:
    ro_c, ro_b = 1 / cascode.gds, 1 / bottom.gds
    return ro_c + ro_b + (cascode.gm + cascode.gmb) * ro_c * ro_b


# operating point

class Model:
    """Device tables and passives, read once for many designs and cases."""

    def __init__(self, tables: Tables, passives: Passives, corners: list | None = None):
        self.tables = tables
        self.passives = passives
        from truscale.tables import load_corners
        self.corners = {corner.name: corner for corner in (corners or load_corners())}
        self._operating = {}
        self._log_currents = {}
        self._tables = {}
        self._stacks = {}

    def cases(self, passives=PASSIVE_CORNERS) -> list[Case]:
        """Every corner of the tables with each passive corner, then the low-supply crossings."""
        found = [Case(corner.name, passive, corner.temp, corner.vdd)
                 for corner in self.corners.values() for passive in passives]
        found += [Case(corner.name, passive, corner.temp, LOW_SUPPLY, low_supply=True)
                  for corner in self.corners.values() if corner.name in LOW_SUPPLY_CORNERS
                  for passive in passives]
        return found

    def case(self, name: str) -> Case:
        for case in self.cases():
            if case.name == name:
                return case
        raise DesignError(f"{name!r} is not a corner or passive corner of the tables")

    # device lookups

    def _table(self, mos: Mos, corner: str):
        key = (mos.kind, mos.l, mos.w, corner)
        if key not in self._tables:
            self._tables[key] = self.tables.table(mos.kind, mos.l, corner, width=mos.w)
        return self._tables[key]

    def preload(self, design: Design, cases) -> None:
        """Reads the tables of every device of a design at the cases' corners."""
        kinds = list(design.devices().values())
        for kind, width, length, fingers, _ in BIAS_DIODES:
            kinds.append(Mos(kind, length, fingers, width))
        for case in cases:
            for mos in kinds:
                table = self._table(mos, case.corner)
                self._curves(table)
                self._values(table, table.vds[0], table.vsb[0], table.vgs[0])

    def _values(self, table, vds: float, vsb: float, vgs: float) -> dict[str, float]:
        """Every small-signal column at one point, trilinear as Table.at, in log for currents and conductances."""
        key = id(table)
        if key not in self._stacks:
            stack = np.stack([np.log(table.values[name]) if name in LOG_COLUMNS else table.values[name]
                              for name in SMALL_SIGNAL])
            self._stacks[key] = (table, stack)
        stack = self._stacks[key][1]
        weights = []
        for value, grid in ((vsb, table.vsb), (vds, table.vds), (vgs, table.vgs)):
            value = min(max(value, grid[0]), grid[-1])
            index = min(int(np.searchsorted(grid, value, side="right")) - 1, len(grid) - 2)
            weights.append((index, (value - grid[index]) / (grid[index + 1] - grid[index])))
        (i, a), (j, b), (k, c) = weights
        cube = stack[:, i:i + 2, j:j + 2, k:k + 2]
        plane = cube[:, 0] * (1 - a) + cube[:, 1] * a
        line = plane[:, 0] * (1 - b) + plane[:, 1] * b
        values = line[:, 0] * (1 - c) + line[:, 1] * c
        return {name: math.exp(value) if name in LOG_COLUMNS else float(value)
                for name, value in zip(SMALL_SIGNAL, values)}

    def _curves(self, table):
        key = id(table)
        if key not in self._log_currents:
            self._log_currents[key] = (table, np.log(table.values["id"]))
        return self._log_currents[key][1]

    def vgs_for(self, mos: Mos, corner: str, current: float, vds: float, vsb: float, diode: bool = False) -> float:
        """VGS at which nf fingers carry a current, at a VDS (or VDS = VGS for a diode)."""
        table = self._table(mos, corner)
        per_finger = current / mos.nf
        if not per_finger > 0:
            raise DesignError(f"{mos.kind} L={mos.l:g}: no current to carry ({current:g} A)")
        grid = table.vgs
        logs = self._curves(table)

        # bilinear in VSB and VDS over the whole VGS sweep, in log(ID)
        vsb = min(max(vsb, table.vsb[0]), table.vsb[-1])
        i = min(int(np.searchsorted(table.vsb, vsb, side="right")) - 1, len(table.vsb) - 2)
        a = (vsb - table.vsb[i]) / (table.vsb[i + 1] - table.vsb[i])
        by_vds = (1 - a) * logs[i] + a * logs[i + 1]
        if diode:
            points = np.clip(grid, table.vds[0], table.vds[-1])
            j = np.clip(np.searchsorted(table.vds, points, side="right") - 1, 0, len(table.vds) - 2)
            b = (points - table.vds[j]) / (table.vds[j + 1] - table.vds[j])
            columns = np.arange(len(grid))
            values = (1 - b) * by_vds[j, columns] + b * by_vds[j + 1, columns]
        else:
            vds = min(max(vds, table.vds[0]), table.vds[-1])
            j = min(int(np.searchsorted(table.vds, vds, side="right")) - 1, len(table.vds) - 2)
            b = (vds - table.vds[j]) / (table.vds[j + 1] - table.vds[j])
            values = (1 - b) * by_vds[j] + b * by_vds[j + 1]

        target = math.log(per_finger)
        if target > values[-1] or target < values[0]:
            raise DesignError(f"{table.label}: {per_finger * 1e6:.3g} uA a finger is outside the swept currents "
                              f"at VDS {vds:.3f} V, VSB {vsb:.3f} V")
        rising = np.maximum.accumulate(values)
        index = int(np.searchsorted(rising, target))
        low, high = max(index - 1, 0), min(index, len(grid) - 1)
        if high == low or rising[high] == rising[low]:
            return float(grid[high])
        fraction = (target - rising[low]) / (rising[high] - rising[low])
        return float(grid[low] + fraction * (grid[high] - grid[low]))

    def device(self, mos: Mos, corner: str, current: float, vds: float, vsb: float,
               vgs: float | None = None) -> Device:
        table = self._table(mos, corner)
        vds_c = min(max(vds, table.vds[0]), table.vds[-1])
        vsb_c = min(max(vsb, table.vsb[0]), table.vsb[-1])
        if vgs is None:
            vgs = self.vgs_for(mos, corner, current, vds_c, vsb_c)
        values = self._values(table, vds_c, vsb_c, vgs)
        scale = mos.nf
        device = Device(mos, current, vgs, vds, vsb)
        device.gm = values["gm"] * scale
        device.gds = values["gds"] * scale
        device.gmb = values["gmb"] * scale
        device.cgg = values["cgg"] * scale
        device.cgs = values["cgs"] * scale
        device.cgd = values["cgd"] * scale
        device.vth = values["vth"]
        device.cdb = values["cdb"] * mos.drains
        device.csb = values["csb"] * mos.sources
        device.cdg = values["cdg"] * scale
        if current <= 0:
            device.current = values["id"] * scale
        return device

    def mirrored(self, mos: Mos, corner: str, vsg: float, vds: float) -> float:
        """Drain current of a pfet source whose gate sits at the reference diode's VSG."""
        table = self._table(mos, corner)
        return self._values(table, vds, 0.0, vsg)["id"] * mos.nf

    # the whole path at one case

    def point(self, design: Design, case: Case) -> Point:
        key = (design, case.corner, case.vdd)
        if key not in self._operating:
            if len(self._operating) > 4000:
                self._operating.clear()
            self._operating[key] = self.operating(design, case.corner, case.vdd)
        nodes, found = self._operating[key]

        native = found["xrp"]
        rz = 1 / native.gds + self.passives.resistor(POLY, design.rz_length, case.passive, case.temp)
        cc = self.passives.mim(design.cc_side, design.cc_side, case.passive, case.temp)
        rsense = self.passives.resistor(SENSE_KIND, SENSE_LENGTH, case.passive, case.temp)

        # node capacitances per side
        pair, cascode, second = found["xp1"], found["xnc1"], found["xn2p"]
        c1 = (second.cgs + second.cgd + pair.cgd + pair.cdb + cascode.cgd + cascode.cdb
              + native.cgs + native.csb + WIRING_O1)
        cz = native.cgd + native.cdb + WIRING_Z
        c2 = (found["xnk2p"].cdb + found["xnk2p"].cgd + found["xpk2p"].cdb + found["xpk2p"].cgd
              + SENSE_CAPACITANCE + WIRING_OUT)

        tail_current = found["xpt"].current
        replica = tail_current / 2 * design.replica_ratio
        supply = tail_current + 2 * found["xp2p"].current + replica + AUXILIARY_CURRENT
        return Point(case, dict(nodes), dict(found), cc, rz, supply, c1, cz, c2, pair.cgg, rsense)

    def operating(self, design: Design, corner: str, vdd: float):
        """Node voltages and devices of one side at a device corner."""
        devices = design.devices()
        found: dict[str, Device] = {}

        # reference and bias diodes
        reference = devices["xpb"]
        vsg = self.vgs_for(reference, corner, design.ibias, 0.0, 0.0, diode=True)
        kind, w, l, nf, current = VBNC_DIODE
        vbnc = self.vgs_for(Mos(kind, l, nf, w), corner, current, 0.0, 0.0, diode=True)
        kind, w, l, nf, current = VBPK_DIODE
        diode = Mos(kind, l, nf, w)
        vsg_k = self.vgs_for(diode, corner, current, 0.0, 0.0, diode=True)
        vbpk = vdd - vsg_k

        # second stage from the output down and up, which sets o1
        out = design.vcm
        source_current = lambda dp: self.mirrored(devices["xp2p"], corner, vsg, vdd - dp)
        dp = fixed(lambda dp: vbpk + self.vgs_for(design.pfet_cascode, corner, source_current(dp),
                                                  max(dp - out, 0.025), vdd - dp),
                   vbpk + 0.5, "the pfet cascode's source", corner)
        second_current = source_current(dp)
        cp = fixed(lambda cp: max(vbnc - self.vgs_for(design.second_cascode, corner, second_current,
                                                      max(out - cp, 0.025), cp), 0.0),
                   0.2, "the nfet cascode's source", corner)
        o1 = self.vgs_for(design.second, corner, second_current, max(cp, 0.025), 0.0)

        # first stage: the tail's current follows its VDS, which the pair's VSG sets
        tail_at = lambda node: self.mirrored(devices["xpt"], corner, vsg, vdd - node)
        tail_node = fixed(lambda node: design.vcmi + self.vgs_for(design.pair, corner, tail_at(node) / 2,
                                                                  max(node - o1, 0.025), vdd - node),
                          design.vcmi + 0.7, "the tail node", corner)
        tail_current = tail_at(tail_node)
        branch = tail_current / 2

        # cascode and load share the branch less the error pair's part
        load_current = branch * (1 - design.error_share)
        bp = fixed(lambda bp: max(vbnc - self.vgs_for(design.cascode, corner, load_current, max(o1 - bp, 0.025), bp),
                                  0.0),
                   0.2, "the first stage's cascode source", corner)

        found["xpb"] = self.device(reference, corner, design.ibias, vsg, 0.0, vgs=vsg)
        found["xpt"] = self.device(devices["xpt"], corner, tail_current, vdd - tail_node, 0.0, vgs=vsg)
        found["xp1"] = self.device(design.pair, corner, branch, tail_node - o1, vdd - tail_node)
        found["xnc1"] = self.device(design.cascode, corner, load_current, o1 - bp, bp)
        found["xnf1"] = self.device(design.load, corner, load_current, bp, 0.0)
        found["xn2p"] = self.device(design.second, corner, second_current, cp, 0.0)
        found["xnk2p"] = self.device(design.second_cascode, corner, second_current, out - cp, cp)
        found["xpk2p"] = self.device(design.pfet_cascode, corner, second_current, dp - out, vdd - dp)
        found["xp2p"] = self.device(devices["xp2p"], corner, second_current, vdd - dp, 0.0, vgs=vsg)

        # the native nulling device, in triode with its source at o1 and its gate at vdd
        native = self.device(design.nulling, corner, 0.0, 0.025, o1, vgs=vdd - o1)
        native.current = 0.0
        found["xrp"] = native

        nodes = {"tail": tail_node, "o1": o1, "bp": bp, "cp": cp, "dp": dp, "out": out,
                 "vbnc": vbnc, "vbpk": vbpk, "vsg_ref": vsg}
        return nodes, found


# predictions

@dataclass(frozen=True)
class Loop:
    """Small-signal figures of one side in one network configuration."""

    configuration: str
    beta: float
    load: float
    gbw: float
    p2: float
    zero: float
    crossover: float
    phase_margin: float
    loop_gain_db: float
    settling: float


def network_for(values: dict, point: Point) -> networks.Network:
    return networks.Network.from_values(values, cin=point.cin * 1e15, cpa=WIRING_INPUT * 1e15)


OUT = 2


def matrices(point: Point, c2: float):
    """C dv/dt + G v = B vin + D dvin/dt for the nodes o1, z, out and cp (the second stage's
    cascode source) of one side. D is the pair's transcapacitance, which delays its drain
    current near its fT."""
    devices = point.devices
    second, cascode = devices["xn2p"], devices["xnk2p"]
    up = cascode_resistance(devices["xpk2p"], devices["xp2p"])
    g1 = 1 / point.r1
    gout = 1 / up + 1 / point.rsense
    gz = 1 / point.rz
    gc = cascode.gm + cascode.gmb + cascode.gds
    cc, miller = point.cc, second.cgd
    ccp = cascode.cgs + cascode.csb + second.cdb
    capacitance = np.array([
        [point.c1, 0, 0, -miller],
        [0, point.cz + cc, -cc, 0],
        [0, -cc, c2 + cc, 0],
        [-miller, 0, 0, ccp + miller],
    ])
    conductance = np.array([
        [g1 + gz, -gz, 0, 0],
        [-gz, gz, 0, 0],
        [0, 0, gout + cascode.gds, -gc],
        [point.gm2, 0, -cascode.gds, gc + second.gds],
    ])
    drive = np.array([-point.gm1, 0.0, 0.0, 0.0])
    delay = np.array([devices["xp1"].cdg, 0.0, 0.0, 0.0])
    return capacitance, conductance, drive, delay


def open_loop(point: Point, c2: float, frequencies: np.ndarray) -> np.ndarray:
    capacitance, conductance, drive, delay = matrices(point, c2)
    size = len(drive)
    s = 2j * math.pi * np.asarray(frequencies)[:, None, None]
    admittance = conductance[None, :, :] + s * capacitance[None, :, :]
    right = drive[None, :, None] + s[:, :, :1] * delay[None, :, None]
    return np.linalg.solve(admittance, right.reshape(len(frequencies), size, 1))[:, OUT, 0]


def phase_margin(point: Point, beta: float, c2: float) -> tuple[float, float, float]:
    """Crossover in Hz, phase margin in degrees and DC loop gain in dB."""
    frequencies = np.logspace(3, 10.5, 751)
    loop = beta * open_loop(point, c2, frequencies)
    magnitude = np.abs(loop)
    dc = 20 * math.log10(beta * point.gain)
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise DesignError(f"phase margin: the loop gain does not cross unity between 1 kHz and 30 GHz at {point.case.name}")
    k = below[0]
    fraction = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossover = frequencies[k - 1] * (frequencies[k] / frequencies[k - 1]) ** fraction
    phase = np.unwrap(np.angle(loop))
    at = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return crossover, 180 + math.degrees(at), dc


def step_response(point: Point, beta: float, c2: float, times: np.ndarray) -> np.ndarray:
    """Output of the closed loop for a unit input step, normalised to its final value. The
    transcapacitance makes the step an impulse too, which sets the state just after t = 0."""
    capacitance, conductance, drive, delay = matrices(point, c2)
    sense = np.zeros(len(drive))
    sense[OUT] = beta
    inverse = np.linalg.inv(capacitance + np.outer(delay, sense))
    closed = -inverse @ (conductance + np.outer(drive, sense))
    source = inverse @ drive
    start = inverse @ delay
    poles, vectors = np.linalg.eig(closed)
    if np.any(poles.real >= 0):
        raise DesignError(f"settling: the closed loop is unstable at {point.case.name}")
    offset = np.linalg.solve(closed, source)
    weights = np.linalg.solve(vectors, (start + offset).astype(complex))
    output = (vectors[OUT, :] * weights) @ np.exp(np.outer(poles, times)) - offset[OUT]
    return output.real / -offset[OUT]


STEP_TIMES = np.linspace(0, 40e-9, 8001)


def _settled(point: Point, output: np.ndarray, band: float) -> float:
    outside = np.nonzero(np.abs(output - 1) > band)[0]
    if len(outside) and outside[-1] == len(STEP_TIMES) - 1:
        raise DesignError(f"settling: the step does not settle within 40 ns at {point.case.name}")
    return STEP_TIMES[outside[-1] + 1] if len(outside) else 0.0


def linear_settling(point: Point, beta: float, c2: float, band: float = 1e-3) -> float:
    """Time for a small step to stay within the band of its final value."""
    return _settled(point, step_response(point, beta, c2, STEP_TIMES), band)


def settling_time(point: Point, beta: float, c2: float, step: float = 0.4, band: float = 1e-3) -> float:
    """0.1 % settling of a differential step: the linear response plus the slewing that the currents force."""
    times = STEP_TIMES
    output = step_response(point, beta, c2, times)
    linear = _settled(point, output, band)

    # Slewing per side: the pair steers at most one branch current into Cc,
    # and the second stage pulls up with its source current alone.
    swing = step / 2
    rate = np.max(np.abs(np.diff(output))) / (times[1] - times[0]) * swing
    slew = min(point.devices["xp1"].current / point.cc, point.devices["xp2p"].current / (c2 + point.cc))
    extra = swing * (1 / slew - 1 / rate) if rate > slew else 0.0
    return linear + extra


def loop(point: Point, values: dict, configuration) -> Loop:
    """configuration is a name of the block's configurations or a Configuration of its own."""
    side = network_for(values, point)
    beta = side.beta(configuration)
    load = side.load(configuration) * 1e-15
    c2 = point.c2_own + load
    crossover, margin, dc = phase_margin(point, beta, c2)
    gbw = point.gm1 / (2 * math.pi * point.cc)
    p2 = second_pole(point, c2)
    zero = nulling_zero(point)
    settling = settling_time(point, beta, c2)
    name = getattr(configuration, "name", configuration)
    return Loop(name, beta, load, gbw, p2, zero, crossover, margin, dc, settling)


def second_pole(point: Point, c2: float) -> float:
    c1, cc = point.c1, point.cc
    return point.gm2 * cc / (2 * math.pi * (c1 * c2 + cc * (c1 + c2)))


def nulling_zero(point: Point) -> float:
    """Zero of the Miller branch in Hz; negative in the left half plane."""
    difference = 1 / point.gm2 - point.rz
    if difference == 0:
        return math.inf
    return 1 / (2 * math.pi * point.cc * difference)
