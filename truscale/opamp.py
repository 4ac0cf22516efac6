"""Netlist generator for the op-amp cell `opamp`."""

import io
from pathlib import Path

import hdl21 as h

from truscale import kit
from truscale.sizes import Device, Sizes

NAME = "opamp"

PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "senp", "senn", "vcm", "ibias")

# Terminals are drain gate source body for transistors, r0 r1 sub for
# resistors and top bottom for MIM capacitors.
TOPOLOGY = {
    # bias
    "xpb": ("pfet_01v8_lvt", "ibias ibias vdd vdd"),
    "xpbc": ("pfet_01v8_lvt", "vbnc ibias vdd vdd"),
    "xnbc": ("nfet_01v8_lvt", "vbnc vbnc vss vss"),
    "xpbk": ("pfet_01v8_lvt", "vbpk vbpk vdd vdd"),
    "xnbk": ("nfet_01v8_lvt", "vbpk vbnc vss vss"),

    # replica of one first-stage half, which sets nr for the loads
    "xptr": ("pfet_01v8_lvt", "tailr ibias vdd vdd"),
    "xp1r": ("pfet_01v8_lvt", "nr inp tailr vdd"),
    "xp2r": ("pfet_01v8_lvt", "nr inn tailr vdd"),
    "xncr": ("nfet_01v8_lvt", "nr vbnc br vss"),
    "xnlr": ("nfet_01v8_lvt", "br nr vss vss"),

    # first stage, pfet input with nfet cascodes and loads
    "xpt": ("pfet_01v8_lvt", "tail ibias vdd vdd"),
    "xp1": ("pfet_01v8_lvt", "o1p inp tail vdd"),
    "xp2": ("pfet_01v8_lvt", "o1n inn tail vdd"),
    "xnc1": ("nfet_01v8_lvt", "o1p vbnc bp vss"),
    "xnc2": ("nfet_01v8_lvt", "o1n vbnc bn vss"),
    "xnf1": ("nfet_01v8_lvt", "bp nr vss vss"),
    "xnf2": ("nfet_01v8_lvt", "bn nr vss vss"),

    # second stage, cascoded common source
    "xn2p": ("nfet_01v8_lvt", "cp o1p vss vss"),
    "xn2n": ("nfet_01v8_lvt", "cn o1n vss vss"),
    "xnk2p": ("nfet_01v8_lvt", "outp vbnc cp vss"),
    "xnk2n": ("nfet_01v8_lvt", "outn vbnc cn vss"),
    "xpk2p": ("pfet_01v8_lvt", "outp vbpk dp vdd"),
    "xpk2n": ("pfet_01v8_lvt", "outn vbpk dn vdd"),
    "xp2p": ("pfet_01v8_lvt", "dp ibias vdd vdd"),
    "xp2n": ("pfet_01v8_lvt", "dn ibias vdd vdd"),

    # Miller compensation: Cc in series with a triode native device and a poly resistor
    "xrp": ("nfet_03v3_nvt", "yp vdd o1p vss"),
    "xrn": ("nfet_03v3_nvt", "yn vdd o1n vss"),
    "xrzp": ("res_high_po_2p85", "zp yp vss"),
    "xrzn": ("res_high_po_2p85", "zn yn vss"),
    "xccp": ("cap_mim_m3_1", "zp outp"),
    "xccn": ("cap_mim_m3_1", "zn outn"),

    # common-mode feedback, sinking its correction straight from o1p and o1n
    "xrsp": ("res_xhigh_po_0p35", "senp cmo vss"),
    "xrsn": ("res_xhigh_po_0p35", "senn cmo vss"),
    "xcsp": ("cap_mim_m3_1", "cmo senp"),
    "xcsn": ("cap_mim_m3_1", "cmo senn"),
    # common-mode feedforward from cmo into the cascode sources, which offsets
    # the input pair's tail capacitance in the common-mode loop
    "xcfp": ("cap_mim_m3_1", "cmo bp"),
    "xcfn": ("cap_mim_m3_1", "cmo bn"),
    "xet": ("nfet_01v8_lvt", "etail nr vss vss"),
    "xe1p": ("nfet_01v8_lvt", "o1p vcm etail vss"),
    "xe1n": ("nfet_01v8_lvt", "o1n vcm etail vss"),
    "xe2": ("nfet_01v8_lvt", "ed cmo etail vss"),
    "xpd": ("pfet_01v8_lvt", "ed ed vdd vdd"),

    # slow trim of the loads: an integrator of cmo - vcm on vt steers a bounded
    # current into the replica's load node nr, both sides through mirrors so
    # that the steering pair keeps its headroom at every corner
    "xptb": ("pfet_01v8_lvt", "vbt ibias vdd vdd"),
    "xnbt": ("nfet_01v8_lvt", "vbt vbt vss vss"),
    "xso": ("pfet_01v8_lvt", "sw vbpk vdd vdd"),
    "xpto": ("pfet_01v8_lvt", "vbo ibias sw vdd"),
    "xnbo": ("nfet_01v8_lvt", "vbo vbo vss vss"),
    "xit": ("nfet_01v8_lvt", "itail vbo vss vss"),
    "xi1": ("nfet_01v8_lvt", "ia cmo itail vss"),
    "xi2": ("nfet_01v8_lvt", "vt vcm itail vss"),
    "xil1": ("pfet_01v8_lvt", "ia ia vdd vdd"),
    "xil2": ("pfet_01v8_lvt", "vt ia vdd vdd"),
    "xct": ("cap_mim_m3_1", "vt vbnc"),
    "xs1": ("nfet_01v8_lvt", "ts vt s1 vss"),
    "xs2": ("nfet_01v8_lvt", "tm vbnc s2 vss"),
    "xts1": ("nfet_01v8_lvt", "s1 vbt vss vss"),
    "xts2": ("nfet_01v8_lvt", "s2 vbt vss vss"),
    "xrs": ("res_high_po_0p35", "s1 s2 vss"),
    "xpm1": ("pfet_01v8_lvt", "tm tm vdd vdd"),
    "xpm2": ("pfet_01v8_lvt", "nr tm vdd vdd"),
    "xpm3": ("pfet_01v8_lvt", "ts ts vdd vdd"),
    "xpm4": ("pfet_01v8_lvt", "tn ts vdd vdd"),
    "xnm1": ("nfet_01v8_lvt", "tn tn vss vss"),
    "xnm2": ("nfet_01v8_lvt", "nr tn vss vss"),
}

KINDS = {name: kind for name, (kind, _) in TOPOLOGY.items()}


def device_params(device: Device) -> dict:
    """Kit parameters of one instance, in microns."""
    if device.kind.family == kit.MOS:
        # Fingers go out as m on the per-finger width. LVS against the
        # extracted layout decides this form, so change it here if LVS asks.
        return {"w": device.w, "l": device.l, "m": device.nf}
    if device.kind.family == kit.RESISTOR:
        return {"l": device.l}
    return {"w": device.w, "l": device.l}


def build(sizes: Sizes) -> h.Module:
    module = h.Module(name=NAME)
    nets = {}
    for port in PORTS:
        nets[port] = module.add(h.Port(name=port))

    for _, terminals in TOPOLOGY.values():
        for net in terminals.split():
            if net not in nets:
                nets[net] = module.add(h.Signal(name=net))

    for name, (_, terminals) in TOPOLOGY.items():
        device = sizes.devices[name]
        primitive = device.kind.module
        pins = [port.name for port in primitive.port_list]
        connections = {pin: nets[net] for pin, net in zip(pins, terminals.split(), strict=True)}
        module.add(primitive(**device_params(device))(**connections), name=name)

    return module


def netlist(sizes: Sizes, header: str) -> str:
    """SPICE text of the cell, with the netlister's own banner replaced by `header`."""
    buffer = io.StringIO()
    h.netlist(build(sizes), buffer, fmt="spice")
    lines = [line.rstrip() for line in buffer.getvalue().splitlines()]
    while lines and (lines[0].startswith("*") or not lines[0].strip()):
        lines.pop(0)
    return "\n".join([header, ""] + lines) + "\n"


# ngspice takes cos in an expression for the cosine function, so Cos goes
# to the benches as coffset.
BENCH_NAMES = {"cos": "coffset"}


def network_include(sizes: Sizes, header: str) -> str:
    """Bench capacitor values as .param lines in farads, and the length in um
    of the trim's steering resistor, which the mismatch bench copies to read
    the trim's full-scale drop."""
    lines = [header]
    for key, femtofarads in sizes.network.items():
        lines.append(f".param {BENCH_NAMES.get(key, key)}={femtofarads!r}e-15")
    lines.append(f".param trim_l={sizes.devices['xrs'].l!r}")
    return "\n".join(lines) + "\n"


def outputs(sizes: Sizes, source: str) -> dict[str, str]:
    header = f"* Generated by truscale netlist opamp from {source}; do not edit"
    return {
        "netlist/opamp.spice": netlist(sizes, header),
        "benches/opamp_network.inc": network_include(sizes, header),
    }


def write(sizes: Sizes, source: str, root: Path) -> list[Path]:
    texts = outputs(sizes, source)
    written = []
    for relative, text in texts.items():
        path = root / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    return written
