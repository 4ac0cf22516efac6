"""The op-amp benches run on a behavioural op-amp and agree with circuit analysis."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy import linalg

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NETWORKS = ("hold", "int", "dbl1", "dbl2")

# behavioural op-amp, as in tests/cases/opamp_model.inc
MODEL = dict(a0=1000.0, f1=200e3, f2=400e6, ro=1e3, cin=100e-15, rsense=100e3, acm0=100.0, fc1=1e6, fc2=400e6)
RDC = 1e12


def network_values():
    text = (ROOT / "benches" / "opamp_network.inc").read_text()
    lines = re.findall(r"(?m)^\.param\s+(.*)$", text)
    values = {name: float(value) for line in lines for name, value in re.findall(r"(\w+)\s*=\s*([^\s=]+)", line)}
    missing = {"cs", "cia", "cib", "cd", "coffset", "cnext", "trim_l"} - values.keys()
    assert not missing, f"opamp_network.inc lacks {sorted(missing)}"
    return values


def settle_window_ns():
    found = re.search(r"(?m)^\.param .*\btwindow=(\d+(?:\.\d+)?)n\b", (ROOT / "benches" / "opamp_settle.sp").read_text())
    assert found, "benches/opamp_settle.sp sets no twindow in ns"
    return float(found.group(1))


def simulate(tmp_path, bench, params=""):
    deck = tmp_path / f"{bench}.sp"
    deck.write_text(f"* {bench} bench on the behavioural op-amp\n.param vdd=1.5\n"
                    f".include {CASES / 'opamp_model.inc'}\n{params}\n"
                    f".include {ROOT / 'benches' / f'opamp_{bench}.sp'}\n.end\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)}, timeout=600)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?im)^\s*error|^warning", log), log[-3000:]
    values = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", log):
        values.setdefault(name, []).append(float(value))
    return values


# nodal analysis of one side of each network

def side(values, network, s, differential):
    """v(g)/v(out) and the admittance at out, with out driven."""
    cia, cib, cd, cs = values["cia"], values["cib"], values["cd"], values["cs"]
    coffset, cnext, cin = values["coffset"], values["cnext"], MODEL["cin"]
    if network == "hold":
        beta = s * cia / (s * cia + s * coffset + 1 / RDC + s * cin)
        load = s * cia * (1 - beta)
    else:
        feedback, array, output = {"int": (cia + cib + cd, 4 * cs, cnext),
                                   "dbl1": (cia + cd / 2, 2 * cs + cib, cnext),
                                   "dbl2": (cia + cd / 2, 2 * cs, cnext + cib)}[network]
        nodes = np.array([[s * (feedback + array + coffset) + 1 / RDC, -s * coffset],
                          [-s * coffset, s * (coffset + cin) + 1 / RDC]])
        x, beta = np.linalg.solve(nodes, np.array([s * feedback, 0]))
        load = s * feedback * (1 - x) + s * output
    if differential:
        load += 1 / MODEL["rsense"]
    return beta, load


def loop_gain(values, network, frequency, differential):
    s = 2j * math.pi * frequency
    beta, load = side(values, network, s, differential)
    output = 1 / (1 + MODEL["ro"] * load)
    if differential:
        return MODEL["a0"] / ((1 + s / (2 * math.pi * MODEL["f1"])) * (1 + s / (2 * math.pi * MODEL["f2"]))) * beta * output
    return MODEL["acm0"] / ((1 + s / (2 * math.pi * MODEL["fc1"])) * (1 + s / (2 * math.pi * MODEL["fc2"]))) * output


def phase_margin(values, network, differential):
    low, high = 1e3, 1e10
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop_gain(values, network, middle, differential)) > 1 else (low, middle)
    return 180 + math.degrees(np.angle(loop_gain(values, network, low, differential)))


def test_loop_bench_matches_nodal_analysis(tmp_path):
    values = network_values()
    printed = simulate(tmp_path, "loop")
    expected_gain = [20 * math.log10(abs(loop_gain(values, network, 10.0, True))) for network in NETWORKS]
    expected_margin = [phase_margin(values, network, True) for network in NETWORKS]
    expected_cm = [phase_margin(values, network, False) for network in NETWORKS]
    assert printed["loop_gain_db"] == pytest.approx(expected_gain, abs=0.01)
    assert printed["phase_margin_deg"] == pytest.approx(expected_margin, abs=0.05)
    assert printed["phase_margin_cm_deg"] == pytest.approx(expected_cm, abs=0.05)
    assert printed["supply_current_ma"] == pytest.approx([0.01], rel=1e-3)


def test_loop_bench_shows_positive_feedback_as_negative_margin(tmp_path):
    printed = simulate(tmp_path, "loop", ".param model_cm_sign=-1")
    assert len(printed["phase_margin_cm_deg"]) == 4
    assert max(printed["phase_margin_cm_deg"]) < 0
    assert min(printed["phase_margin_deg"]) > 0


# step response of the integration network, differential half circuit

def settling_ns(values, sign, tstep=2e-9, trise=20e-12):
    cia, cib, cd, cs = values["cia"], values["cib"], values["cd"], values["cs"]
    feedback, array, coffset, cnext = cia + cib + cd, 4 * cs, values["coffset"], values["cnext"]
    drive = 0.2 * feedback / array
    gm, c1 = 1e-3, 1e-3 / (2 * math.pi * MODEL["f1"] * MODEL["a0"])
    r1, c2 = MODEL["a0"] / gm, 1 / (2 * math.pi * MODEL["f2"] * 1e3)
    ro, rs, cin = MODEL["ro"], MODEL["rsense"], MODEL["cin"]

    # states d1, d2, out, x, g; input is the far plate's slope
    # The differential input is -2 v(g), and the output source is d2/2.
    capacitance = np.zeros((5, 5))
    capacitance[0, 0], capacitance[1, 1] = c1, c2
    capacitance[2:, 2:] = [[feedback + cnext, -feedback, 0],
                           [-feedback, feedback + array + coffset, -coffset],
                           [0, -coffset, coffset + cin]]
    conductance = np.zeros((5, 5))
    conductance[0, 0], conductance[0, 4] = -1 / r1, -2 * gm
    conductance[1, 0], conductance[1, 1] = gm, -1e-3
    conductance[2, 1], conductance[2, 2] = 0.5 / ro, -1 / ro - 1 / rs
    conductance[3, 3], conductance[4, 4] = -1 / RDC, -1 / RDC
    slope = np.zeros(5)
    slope[3] = array
    system = np.linalg.solve(capacitance, conductance)
    drive_vector = np.linalg.solve(capacitance, slope) * (-sign * drive / trise)

    def advance(state, duration, driven):
        if not driven:
            return linalg.expm(system * duration) @ state
        forced = np.linalg.solve(system, drive_vector)
        return linalg.expm(system * duration) @ (state + forced) - forced

    step = 1e-12
    state = advance(np.zeros(5), trise, True)
    times, outputs = [tstep + trise], [2 * state[2]]
    propagate = linalg.expm(system * step)
    while times[-1] < tstep + settle_window_ns() * 1e-9:
        state = propagate @ state
        times.append(times[-1] + step)
        outputs.append(2 * state[2])
    final = 2 * advance(state, 2e-6 - times[-1], False)[2]
    band = 1e-3 * abs(final)
    outside = [t for t, v in zip(times, outputs) if abs(v - final) > band]
    return (outside[-1] - tstep) * 1e9


def test_settle_bench_matches_linear_response(tmp_path):
    values = network_values()
    printed = simulate(tmp_path, "settle")
    expected = [settling_ns(values, 1), settling_ns(values, -1)]
    assert printed["settling_ns"] == pytest.approx(expected, abs=0.05)


def test_settle_bench_reports_the_window_when_unsettled(tmp_path):
    printed = simulate(tmp_path, "settle", ".param model_f1=2k")
    assert printed["settling_ns"] == [settle_window_ns()] * 2


@pytest.mark.parametrize("offset, started", [(9.9e-3, 1.0), (10.2e-3, 0.0), (-9.9e-3, 1.0), (-10.2e-3, 0.0)])
def test_startup_bench_band_around_vcm(tmp_path, offset, started):
    # the output common mode lands at offset*acm0/(1 + acm0) from vcm
    printed = simulate(tmp_path, "startup", f".param model_cm_offset={offset}")
    assert printed["started"] == [started]


def test_cmswing_bench_zero_on_matched_sense(tmp_path):
    printed = simulate(tmp_path, "cmswing")
    # feedback of 0.3 around a gain of a0
    assert printed["spread_v"] == pytest.approx([0.4 * 300 / 301], rel=1e-4)
    assert abs(printed["cm_shift_mv"][0]) < 1e-3


@pytest.mark.parametrize("ratio", [1.1, 1 / 1.1])
def test_cmswing_bench_follows_sense_mismatch(tmp_path, ratio):
    # Unequal sense resistors move the sensed mid-point by half the spread times
    # (rn - rp)/(rn + rp); the loop of gain acm0 leaves acm0/(1 + acm0) of that
    # on the outputs, with the opposite sign.
    printed = simulate(tmp_path, "cmswing", f".param model_rsense_n={MODEL['rsense'] * ratio}")
    spread = printed["spread_v"][0]
    sensed = spread / 2 * (ratio - 1) / (ratio + 1)
    expected = -MODEL["acm0"] / (1 + MODEL["acm0"]) * sensed * 1000
    assert printed["cm_shift_mv"] == pytest.approx([expected], rel=1e-2)
    assert abs(expected) > 9


@pytest.mark.parametrize("bench, figure", [("cmswing", "cm_shift_mv"), ("mismatch", "cm_mv")])
def test_bench_fails_without_a_cell(tmp_path, bench, figure):
    deck = tmp_path / "broken.sp"
    deck.write_text(f"* {bench} with no opamp\n.param vdd=1.5\n.include {ROOT / 'benches' / f'opamp_{bench}.sp'}\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode != 0 or re.search(r"(?im)^\s*error", log)
    assert f"{figure} =" not in log


@pytest.mark.parametrize("offset, alive", [(49.6e-3, 1.0), (50.6e-3, 0.0), (-49.6e-3, 1.0), (-50.6e-3, 0.0)])
def test_mismatch_bench_window_around_vcm(tmp_path, offset, alive):
    # the output common mode lands at offset*acm0/(1 + acm0) from vcm, 49.1 mV
    # and 50.1 mV for the two sizes
    printed = simulate(tmp_path, "mismatch", f".param model_cm_offset={offset}")
    expected = offset * MODEL["acm0"] / (1 + MODEL["acm0"]) * 1000
    assert printed["cm_mv"] == pytest.approx([expected], abs=0.05)
    assert printed["alive"] == [alive]
    assert printed["offset_mv"] == pytest.approx([0.0], abs=1e-3)


@pytest.mark.parametrize("share", [0.499, 0.501, -0.499, -0.501])
def test_mismatch_bench_range_share(tmp_path, share):
    # The stand-in kit resistor is 1 kohm per um, so the bench's copy of the
    # steering resistor drops trim_l x 1 kohm x 5 uA; a drop of 0.499 or 0.501
    # of that lies either side of the rows' 50 %.
    full = network_values()["trim_l"] * 1e3 * 5e-6
    printed = simulate(tmp_path, "mismatch", f".param model_trim_drop={share * full}")
    assert printed["range_pct"] == pytest.approx([100 * share], abs=1e-3)
