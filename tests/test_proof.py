import math
from dataclasses import replace

import pytest

from truscale import proof
from truscale.cli import main

PAPER_VALUES = [1.5, 2.5, 2.5, 2.7, 5.9, 3.7, 4.3]


def test_every_figure_is_within_its_tolerance():
    _, table = proof.figures()

    assert [figure.paper for figure in table] == PAPER_VALUES
    assert proof.failures(table) == []


def test_x2_by_hand():
    _, table = proof.figures()

    # equation 7: 1250/(1250 + 2*500) = 5/9
    # equation 2 at g1 = 2: 1250/(1250 + 500 + 2*500) = 5/11
    x = (5 / 9) / (5 / 11)
    assert table[0].value == pytest.approx(x * x, rel=1e-12)
    assert x * x == pytest.approx(1.4938, abs=1e-4)


def test_other_figures_by_hand():
    _, table = proof.figures()

    # y = (1250 + 2*500 + 5/11*750)/(500 + 5/9*1000) = 27/11
    y = 27 / 11
    expansion = (5 * y + 1) / 5
    delay = (5 + 1 + 5 * y) / 5
    assert [figure.value for figure in table] == pytest.approx(
        [121 / 81, y, y, expansion, 16 / expansion, delay, 16 / delay], rel=1e-12)
    assert [round(figure.value, 3) for figure in table[3:]] == [2.655, 6.027, 3.655, 4.378]


@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("index", range(len(PAPER_VALUES)))
def test_a_figure_just_outside_its_tolerance_fails(index, side):
    _, table = proof.figures()
    figure = table[index]

    outside = replace(figure, value=figure.paper * (1 + side * (figure.tolerance + 0.001)))
    inside = replace(figure, value=figure.paper * (1 + side * (figure.tolerance - 0.001)))

    assert proof.failures(table[:index] + [outside] + table[index + 1:]) == [outside]
    assert proof.failures(table[:index] + [inside] + table[index + 1:]) == []


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_a_figure_that_is_not_a_number_fails(value):
    _, table = proof.figures()

    broken = replace(table[0], value=value)
    assert proof.failures([broken] + table[1:]) == [broken]


def test_command_prints_the_table(capsys):
    assert main(["proof"]) == 0

    out = capsys.readouterr().out
    assert "Cs = 500 fF, CI = 1250 fF" in out
    assert "x^2, first-stage current               1.494    1.5" in out
    assert "saving with delay elements             4.378    4.3" in out
    assert out.rstrip().endswith("proof: PASS, all 7 figures within tolerance")


def test_command_fails_at_another_ratio(capsys):
    # CI = 2 Cs gives x^2 = (0.5/0.4)^2 = 1.5625, 4.2 % over the paper's
    assert main(["proof", "--ci-ratio", "2"]) == 1

    last = capsys.readouterr().out.rstrip().splitlines()[-1]
    assert last.startswith("proof: FAIL, outside tolerance: x^2, first-stage current")


@pytest.mark.parametrize("option, value, message", [
    ("--cs", "-500", "truscale: cs: expected a positive capacitance in fF, got -500.0"),
    ("--cs", "0", "truscale: cs: expected a positive capacitance in fF, got 0.0"),
    ("--cs", "nan", "truscale: cs: expected a capacitance in fF, got nan"),
    ("--ci-ratio", "-2.5", "truscale: ci: expected a positive capacitance in fF, got -1250.0"),
])
def test_command_stops_on_a_bad_capacitor(capsys, option, value, message):
    assert main(["proof", option, value]) == 1

    captured = capsys.readouterr()
    assert message in captured.err
    assert captured.out == ""


def test_command_refuses_a_garbled_value(capsys):
    with pytest.raises(SystemExit) as stop:
        main(["proof", "--cs", "500f"])

    assert stop.value.code == 2
    assert "invalid float value: '500f'" in capsys.readouterr().err
