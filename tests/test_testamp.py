import math

import numpy as np
import pytest

from test_amplifier import DESIGN, NETWORK
from truscale import sizing, testamp
from truscale.cli import main
from truscale.testamp import CheckError, Figure

NAMES = ["xp1", "xn2p"]

PRINTED = """\
@m.xp1.msky130_fd_pr__pfet_01v8_lvt[gm] = 7.610000e-04
@m.xn2p.msky130_fd_pr__nfet_01v8_lvt[gm] = 7.545000e-03
gbw_hz = 4.704000e+08
"""


# tolerance

@pytest.mark.parametrize("ratio, met", [(1.249, True), (1.251, False), (0.751, True), (0.749, False)])
def test_tolerance_edges(ratio, met):
    assert Figure("gbw", ratio * 4e8, 4e8, "Hz").met is met


@pytest.mark.parametrize("predicted, simulated", [(math.nan, 1.0), (1.0, math.nan), (math.inf, 1.0), (1.0, 0.0)])
def test_not_a_number_fails(predicted, simulated):
    figure = Figure("gbw", predicted, simulated, "Hz")
    assert math.isnan(figure.error) and not figure.met


def test_largest_in_both_orders():
    small, large = Figure("gm xp1", 1.05, 1.0, "S"), Figure("p2", 0.8, 1.0, "Hz")
    assert testamp.largest([small, large]) is large
    assert testamp.largest([large, small]) is large


def test_largest_takes_a_missing_value():
    broken = Figure("gbw", math.nan, 1.0, "Hz")
    assert testamp.largest([Figure("p2", 1.2, 1.0, "Hz"), broken]) is broken
    assert testamp.largest([broken, Figure("p2", 1.2, 1.0, "Hz")]) is broken
    with pytest.raises(CheckError, match="no figures"):
        testamp.largest([])


# the printed figures

def test_parse():
    figures = testamp.parse(PRINTED, NAMES)
    assert figures == {"gm xp1": 7.61e-4, "gm xn2p": 7.545e-3, "gbw": 4.704e8}


@pytest.mark.parametrize("text, message", [
    (PRINTED.replace("@m.xn2p", "@m.xn2n"), "0 values of gm for xn2p"),
    (PRINTED.replace("7.545000e-03", "7.5.45e-03"), "0 values of gm for xn2p"),
    (PRINTED + PRINTED.splitlines()[0] + "\n", "2 values of gm for xp1"),
    (PRINTED.replace("gbw_hz = 4.704000e+08\n", ""), "0 values of gbw_hz"),
    (PRINTED.replace("4.704000e+08", "0"), "gbw = 0"),
    (PRINTED.replace("7.610000e-04", "-7.610000e-04"), "gm xp1 = -0.000761"),
])
def test_parse_refuses(text, message):
    with pytest.raises(CheckError, match=message):
        testamp.parse(text, NAMES)


def test_response_refused(tmp_path):
    with pytest.raises(CheckError, match="wrote no response"):
        testamp.read_response(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2 x\n" * 30)
    with pytest.raises(CheckError, match="unreadable"):
        testamp.read_response(garbled)
    short = tmp_path / "short.txt"
    short.write_text("1 2 3\n" * 5)
    with pytest.raises(CheckError, match="expected rows"):
        testamp.read_response(short)


# the pole fit

TRUE = {"gain": 5e7, "p1": 2e4, "p2": 3e8, "zero": 4e9, "p3": 2e9}


def synthetic(frequencies):
    return testamp.model(np.log([TRUE[name] for name in ("gain", "p1", "p2", "zero", "p3")]), frequencies)


def test_fit_recovers_the_poles():
    frequencies = np.logspace(1, 9, 161)
    guess = {name: value * 1.3 for name, value in TRUE.items()}
    found = testamp.fit_poles(frequencies, synthetic(frequencies), guess)
    for name in ("p1", "p2"):
        assert found[name] == pytest.approx(TRUE[name], rel=1e-4)


def test_fit_refuses_a_response_it_cannot_describe():
    frequencies = np.logspace(1, 9, 161)
    response = synthetic(frequencies) * (1 + 0.5 * np.sin(np.arange(len(frequencies))))
    with pytest.raises(CheckError, match="does not describe the sweep"):
        testamp.fit_poles(frequencies, response, TRUE)


# the whole check in ngspice

def test_check_case(tmp_path, model):
    figures = testamp.check_case(model, DESIGN, NETWORK, "tt_room", tmp_path)
    assert [figure.name for figure in figures] == [f"gm {name}" for name in testamp.CHECKED] + ["gbw", "p2"]
    assert all(figure.met for figure in figures), testamp.report("tt_room", figures)


def test_check_command(tmp_path, capsys):
    path = tmp_path / "opamp.toml"
    path.write_text(sizing.sizes_text(DESIGN, NETWORK, "tests"))
    assert main(["check", "opamp", "--sizes", str(path), "--case", "tt_room", "--out", str(tmp_path / "runs")]) == 0
    assert "prediction check: PASS, all 9 figures within 25 %" in capsys.readouterr().out

    # a case that the engine cannot predict is a failure, not a skip
    assert main(["check", "opamp", "--sizes", str(path), "--case", "tt_room", "--case", "nokit_room",
                 "--out", str(tmp_path / "runs")]) == 1
    out = capsys.readouterr().out
    assert "no comparison" in out and "prediction check: FAIL" in out


def test_check_command_refuses_garbled_sizes(tmp_path, capsys):
    path = tmp_path / "opamp.toml"
    path.write_text(sizing.sizes_text(DESIGN, NETWORK, "tests").replace('w = 5.0', 'w = "abc"', 1))
    assert main(["check", "opamp", "--sizes", str(path), "--out", str(tmp_path / "runs")]) == 1
    assert "expected a positive number" in capsys.readouterr().err
