from dataclasses import replace

import pytest

from conftest import CASES, run_figures
from truscale.cli import main
from truscale.equations import EquationError
from truscale.network import CONFIGURATIONS, DUMMIES, Network, configurations

# the plan's network: Cs = 350 fF, CI = 2.5 Cs, Cd = Cs, next stage 2 Cs
PLAN = dict(cs=350.0, cia=437.5, cib=437.5, cd=350.0, cos=690.0, cnext=700.0, cin=250.0)


@pytest.fixture
def network() -> Network:
    return Network(**PLAN)


def test_beta_of_the_plan(network):
    expected = {"g4": 0.32, "double1_g1": 0.28, "double1_g2": 0.23, "double2_g1": 0.20, "double2_g2": 0.20}

    assert {name: round(network.beta(name), 2) for name in expected} == expected


def test_beta_is_equal_in_every_gain_state_and_halving(network):
    for name in ("g1", "g2", "halve2", "halve4"):
        assert network.beta_match(name) == pytest.approx(0, abs=1e-12)


def test_beta_in_phi1_is_of_equation_1_form(network):
    # 437.5/(437.5 + 690 + 250)
    assert network.beta("hold") == pytest.approx(0.31760, abs=1e-5)


ROLES = [(name, unit) for name, units in DUMMIES.items() for unit in units]


@pytest.mark.parametrize("state, unit", ROLES, ids=[f"{state}-{unit}" for state, unit in ROLES])
def test_removing_one_dummy_role_moves_only_its_state(network, state, unit):
    dummies = dict(DUMMIES)
    dummies[state] = tuple(name for name in dummies[state] if name != unit)
    changed = configurations(dummies)

    moved = {name for name in CONFIGURATIONS
             if network.beta(changed[name]) != pytest.approx(network.beta(CONFIGURATIONS[name]), rel=1e-12)}
    assert moved == {state}

    # fewer capacitors on x, so beta rises by several per cent
    assert network.beta(changed[state]) / network.beta(CONFIGURATIONS[state]) > 1.05


def test_the_second_halving_dummy_serves_only_halving_from_g1_4(network):
    dummies = {name: tuple(unit for unit in units if unit != "h2") for name, units in DUMMIES.items()}
    changed = configurations(dummies)

    moved = [name for name in CONFIGURATIONS if network.beta(changed[name]) != network.beta(CONFIGURATIONS[name])]
    assert moved == ["halve4"]

    # 1225/(1225 + 1050 + 183.5) against 1225/(1225 + 1400 + 183.5)
    assert network.beta_match(changed["halve4"]) == pytest.approx(0.1424, abs=1e-4)


@pytest.mark.parametrize("g2", [1, 2])
def test_loads_by_hand(g2):
    network = Network(**(PLAN | {"cnext": g2 * 350.0}))

    # phi1: CIa (437.5) in series with Cos + Cin (940)
    assert network.load("hold") == pytest.approx(298.548, abs=1e-3)

    # Phi2: the next stage (g2*350) and 1225 in series with the array (1400)
    # and Cos in series with Cin (183.511).
    assert network.load("g4") == pytest.approx(g2 * 350 + 690.687, abs=1e-3)
    assert network.load("halve4") == network.load("g4")

    # second doubling: 612.5 in series with 1583.511, and CIb on the output
    assert network.load("double2_g2") == pytest.approx(g2 * 350 + 437.5 + 441.664, abs=1e-3)


def test_cos_for_equal_beta_by_hand():
    # Without Cin, beta(phi1) = CIa/(CIa + Cos) and beta(phi2) = 1225/(1225 + 1400),
    # so Cos = 437.5*1400/1225.
    network = Network(**(PLAN | {"cin": 0.0})).with_equal_beta()

    assert network.cos == pytest.approx(500.0, rel=1e-9)


def test_cos_for_equal_beta_with_input_and_parasitics(network):
    for trial in (network, replace(network, cpx=20.0, cpa=10.0, cpo=30.0)):
        equal = trial.with_equal_beta()

        assert equal.beta("hold") == pytest.approx(equal.beta("g4"), rel=1e-9)
        assert 600 < equal.cos < 800


def test_ngspice_ac_of_the_same_network(tmp_path):
    # Unequal CIa and CIb and every parasitic, so that a swapped or dropped
    # capacitor shows.
    values = dict(cs=350.0, cia=437.5, cib=400.0, cd=350.0, cos=690.0, cnext=700.0, cin=250.0,
                  cpx=20.0, cpa=10.0, cpo=30.0)
    network = Network(**values)
    include = "".join(f".param {'coffset' if name == 'cos' else name}={value}e-15\n" for name, value in values.items())

    names = ["beta_hold", "load_hold_ff", "beta_normal", "load_normal_ff", "beta_double", "load_double_ff"]
    simulated = run_figures(tmp_path / "ac", (CASES / "network_ac.sp").read_text(), names, timeout=120,
                            files={"network_ac.inc": include})

    engine = {
        "beta_hold": network.beta("hold"), "load_hold_ff": network.load("hold"),
        "beta_normal": network.beta("g2"), "load_normal_ff": network.load("g2"),
        "beta_double": network.beta("double1_g2"), "load_double_ff": network.load("double1_g2"),
    }
    for name in names:
        assert simulated[name] == pytest.approx(engine[name], rel=1e-4), name


# bad inputs

@pytest.mark.parametrize("change, message", [
    ({"cs": -350.0}, "cs: expected a positive capacitance in fF, got -350.0"),
    ({"cos": 0.0}, "cos: expected a positive capacitance in fF, got 0.0"),
    ({"cos": "abc"}, "cos: expected a capacitance in fF, got 'abc'"),
    ({"cin": -1.0}, "cin: expected a capacitance of 0 fF or more, got -1.0"),
    ({"cd": None}, "cd: missing"),
    ({"cfoo": 1.0}, "cfoo: not a capacitor of the network"),
])
def test_bad_capacitor_stops(change, message):
    with pytest.raises(EquationError, match=message):
        Network.from_values(PLAN | change)


def test_missing_capacitor_stops():
    values = dict(PLAN)
    del values["cia"]

    with pytest.raises(EquationError, match="cia: missing"):
        Network.from_values(values)


def test_unknown_configuration_or_dummy_stops(network):
    with pytest.raises(EquationError, match="'g3' is not a configuration"):
        network.beta("g3")
    with pytest.raises(EquationError, match="dummies for g3: not a configuration"):
        configurations({"g3": ("u2",)})
    with pytest.raises(EquationError, match="u9: not a capacitor of the network"):
        network.beta(configurations({"g1": ("u9",)})["g1"])


# command

def test_feedback_command(capsys, root, monkeypatch):
    monkeypatch.chdir(root)

    assert main(["feedback", "--cin", "250"]) == 0

    out = capsys.readouterr().out
    assert "double1_g2" in out
    assert "Cos for equal beta in phi1 and phi2: 682.6 fF" in out


def test_feedback_command_stops_on_a_bad_capacitor(capsys, root, monkeypatch):
    monkeypatch.chdir(root)

    assert main(["feedback", "--cin", "-250"]) == 1

    captured = capsys.readouterr()
    assert "truscale: cin: expected a capacitance of 0 fF or more, got -250.0" in captured.err
    assert captured.out == ""
