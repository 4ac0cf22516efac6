import math
import subprocess
import os
from dataclasses import replace

import numpy as np
import pytest

from conftest import CASES, ROOT, dump_toml, run_figures
from truscale import amplifier, opamp, sizes as sizes_file
from truscale.amplifier import Design, DesignError, Mos, from_sizes
from truscale.tables import kit_library, library_section

NETWORK = {"cs": 350.0, "cia": 437.5, "cib": 437.5, "cd": 350.0, "cos": 600.0, "cnext": 700.0}

# a design of the engine's kind, in fingers of the tables' width
DESIGN = Design(
    source_l=1.5, reference=4, tail=64, pair=Mos("pfet_01v8_lvt", 0.75, 11), cascode=Mos("nfet_01v8_lvt", 0.5, 4),
    load=Mos("nfet_01v8_lvt", 0.5, 2), second=Mos("nfet_01v8_lvt", 0.35, 17),
    second_cascode=Mos("nfet_01v8_lvt", 0.5, 30), pfet_cascode=Mos("pfet_01v8_lvt", 1.0, 147), second_source=240,
    nulling=Mos("nfet_03v3_nvt", 0.5, 1), rz_length=5.06, cc_side=11.0, error_share=0.2, replica_ratio=5 / 32)


@pytest.fixture(scope="module")
def typical(model):
    return model.point(DESIGN, model.case("tt_room"))


# drawn strips

@pytest.mark.parametrize("fingers, drains, sources", [(1, 1, 1), (2, 2, 1), (3, 2, 2), (12, 7, 6)])
def test_strips(fingers, drains, sources):
    mos = Mos("nfet_01v8_lvt", 0.5, fingers)
    assert (mos.drains, mos.sources) == (drains, sources)


# sizes files

def test_from_sizes_hand():
    # the hand-sized cell's sizes, kept as a test input
    design = from_sizes(sizes_file.load(CASES / "opamp_sizes.toml", opamp.KINDS))
    assert design.pair == Mos("pfet_01v8_lvt", 0.7, 12, 8.0)
    assert (design.reference, design.tail, design.second_source) == (1, 28, 46)
    assert (design.source_w, design.source_l) == (10.0, 1.0)
    assert (design.cc_side, design.rz_length) == (14.5, 2.1)
    assert design.ibias == 10e-6


@pytest.mark.parametrize("edit, message", [
    (lambda data: data["device"]["xp2"].update(nf=11), "xp1 and xp2 differ"),
    (lambda data: data["device"]["xccp"].update(w=14.0), "must be square"),
    (lambda data: data["device"]["xpt"].update(l=2.0), "must share one finger"),
])
def test_from_sizes_refuses(tmp_path, base_sizes, edit, message):
    edit(base_sizes)
    path = tmp_path / "sizes.toml"
    path.write_text(dump_toml(base_sizes))
    with pytest.raises(DesignError, match=message):
        from_sizes(sizes_file.load(path, opamp.KINDS))


# table lookups

def test_vgs_for_inverts_the_table(model):
    mos = Mos("nfet_01v8_lvt", 0.5, 6)
    vgs = model.vgs_for(mos, "tt_room", 120e-6, 0.3, 0.2)
    current = model.device(mos, "tt_room", 0.0, 0.3, 0.2, vgs=vgs).current
    assert current == pytest.approx(120e-6, rel=5e-3)


def test_vgs_for_refuses_a_current_outside_the_sweep(model):
    with pytest.raises(DesignError, match="outside the swept currents"):
        model.vgs_for(Mos("nfet_01v8_lvt", 0.5, 1), "tt_room", 1.0, 0.3, 0.0)
    with pytest.raises(DesignError, match="no current"):
        model.vgs_for(Mos("nfet_01v8_lvt", 0.5, 1), "tt_room", 0.0, 0.3, 0.0)


def test_supply_by_hand(typical):
    devices = typical.devices
    tail = devices["xpt"].current
    expected = tail + 2 * devices["xp2p"].current + tail / 2 * 5 / 32 + amplifier.AUXILIARY_CURRENT
    assert typical.supply == pytest.approx(expected, rel=1e-12)
    assert devices["xp1"].current == pytest.approx(tail / 2, rel=1e-12)


def test_second_pole_by_hand(typical):
    c1, c2, cc, gm2 = 200e-15, 1.5e-12, 400e-15, 6e-3
    point = replace(typical, c1=c1, cc=cc, devices=dict(typical.devices, xn2p=replace(typical.devices["xn2p"], gm=gm2)))
    expected = gm2 * cc / (2 * math.pi * (c1 * c2 + cc * (c1 + c2)))
    assert amplifier.second_pole(point, c2) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(1.0 / (2 * math.pi) * 6e-3 * 0.4 / (0.3 + 0.4 * 1.7) * 1e12, rel=1e-9)


# finger width: the bias diode of vbnc is 0.6 um wide, off the 5 um grid

def test_bias_diode_current_at_its_width(tmp_path, model):
    kind, width, length, fingers, current = amplifier.VBNC_DIODE
    diode = Mos(kind, length, fingers, width)
    vgs = model.vgs_for(diode, "tt_room", current, 0.0, 0.0, diode=True)
    deck = "\n".join([
        "* vbnc diode at the engine's VGS",
        *library_section(kit_library(), "tt"),
        ".temp 27",
        f"vg g 0 {vgs:.6f}",
        "xm g g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.6 l=2 nf=1",
        ".control", "op", "let id_ua = -i(vg)*1e6", "print id_ua", ".endc", ".end", ""])
    simulated = run_figures(tmp_path / "diode", deck, ["id_ua"])["id_ua"] * 1e-6
    assert simulated == pytest.approx(current, rel=0.03)

    # the 5 um table scaled to 0.6 um is off by more than the bins allow
    wide = Mos(kind, length, 1)
    scaled = model.device(wide, "tt_room", 0.0, vgs, 0.0, vgs=vgs).current * width / 5.0
    assert abs(scaled / simulated - 1) > 0.03


# the model's equations against a second simulation of the same small-signal circuit

def linear_deck(point, c2, beta=None):
    devices = point.devices
    second, cascode = devices["xn2p"], devices["xnk2p"]
    up = amplifier.cascode_resistance(devices["xpk2p"], devices["xp2p"])
    gout = 1 / up + 1 / point.rsense
    lines = [
        "* the engine's small-signal model of one side",
        "vu u 0 dc 0 ac 1 pulse(0 1m 1n 1p 1p 1 2)",
        "bin in 0 v = v(u)" + (f" - {beta!r}*v(out)" if beta is not None else ""),
        f"gpair o1 0 in 0 {point.gm1!r}",
        f"cdg in x {devices['xp1'].cdg!r}",
        "vx x 0 0",
        "fdg 0 o1 vx 1",
        f"r1 o1 0 {point.r1!r}",
        f"c1 o1 0 {point.c1 - second.cgd!r}",
        f"cmiller o1 cp {second.cgd!r}",
        f"rz o1 z {point.rz!r}",
        f"cz z 0 {point.cz!r}",
        f"cc z out {point.cc!r}",
        f"cout out 0 {c2!r}",
        f"rout out 0 {1 / gout!r}",
        f"g2 cp 0 o1 0 {point.gm2!r}",
        f"r2 cp 0 {1 / second.gds!r}",
        f"ccp cp 0 {cascode.cgs + cascode.csb + second.cdb!r}",
        f"gk cp out cp 0 {cascode.gm + cascode.gmb!r}",
        f"rk out cp {1 / cascode.gds!r}",
    ]
    return lines


def test_open_loop_against_ngspice(tmp_path, typical):
    c2 = typical.c2_own + 1.4e-12
    frequencies = [1e5, 1e7, 1e8, 3e8]
    lines = linear_deck(typical, c2) + [".control"]
    for index, frequency in enumerate(frequencies):
        lines += [f"ac lin 1 {frequency:g} {frequency:g}", f"let m{index} = abs(v(out))",
                  f"let p{index} = 180/pi*cph(v(out))", f"print m{index} p{index}"]
    lines += [".endc", ".end", ""]
    names = [f"{kind}{index}" for index in range(len(frequencies)) for kind in "mp"]
    simulated = run_figures(tmp_path / "linear", "\n".join(lines), names)
    engine = amplifier.open_loop(typical, c2, np.array(frequencies))
    for index, value in enumerate(engine):
        assert abs(value) == pytest.approx(simulated[f"m{index}"], rel=2e-3)
        assert math.degrees(np.angle(value)) == pytest.approx(simulated[f"p{index}"], abs=0.2)


def test_settling_against_ngspice(tmp_path, typical):
    c2 = typical.c2_own + 1.4e-12
    beta = 0.3
    lines = linear_deck(typical, c2, beta) + [
        ".control", "tran 2p 41n 0 2p",
        "let final = v(out)[length(v(out)) - 1]",
        "let error = abs(v(out)/final - 1)",
        "meas tran settled when error=1e-3 fall=last",
        "let settling_ns = (settled - 1n)*1e9",
        "print settling_ns", ".endc", ".end", ""]
    simulated = run_figures(tmp_path / "step", "\n".join(lines), ["settling_ns"])["settling_ns"]
    linear = amplifier.linear_settling(typical, beta, c2) * 1e9
    assert linear == pytest.approx(simulated, abs=0.05)


def test_phase_margin_two_ways(typical):
    c2 = typical.c2_own + 1.4e-12
    beta = 0.3
    crossover, margin, _ = amplifier.phase_margin(typical, beta, c2)
    loop = beta * amplifier.open_loop(typical, c2, np.array([crossover]))[0]
    assert abs(loop) == pytest.approx(1.0, rel=2e-3)
    assert 180 + math.degrees(np.angle(loop)) == pytest.approx(margin, abs=0.1)
