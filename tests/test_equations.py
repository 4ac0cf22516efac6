import math

import pytest

from truscale.equations import EquationError, PaperStage, overhead

CS = 500.0
CI = 1250.0


# paper form

@pytest.mark.parametrize("g1_max", [2, 4])
def test_cos_of_equation_6_equalises_the_phases(g1_max):
    stage = PaperStage(CS, CI, g1_max=g1_max)

    assert stage.cos() == (g1_max + 1) * CS / 2
    assert stage.beta_phi1() == pytest.approx(stage.beta_phi2(g1_max), rel=1e-12)


def test_dummies_hold_beta_equal_over_the_gain_states():
    stage = PaperStage(CS, CI, g1_max=4)

    assert [stage.dummy(g1) for g1 in (1, 2, 4)] == [3 * CS, 2 * CS, 0]
    assert [stage.beta_phi2(g1) for g1 in (1, 2, 4)] == pytest.approx([1250 / 3750] * 3, rel=1e-12)

    # without dummies: 1250/2250, 1250/2750, 1250/3750
    bare = [stage.beta_phi2(g1, dummy=0) for g1 in (1, 2, 4)]
    assert bare == pytest.approx([0.5556, 0.4545, 0.3333], abs=1e-4)


def test_a_missing_dummy_moves_only_its_own_state():
    stage = PaperStage(CS, CI, g1_max=4)

    assert stage.beta_phi2(1, dummy=2 * CS) == pytest.approx(1250 / 3250)
    assert stage.beta_phi2(2) == stage.beta_phi2(4)


def test_loads_of_equations_3_and_4_by_hand():
    stage = PaperStage(CS, CI)

    # beta = 1250/2750 = 0.4545 and Cos = 750 fF, so beta*Cos = 340.9 fF
    assert stage.load_phi1(1) == pytest.approx(1250 + 500 + 340.909, abs=1e-3)
    assert stage.load_phi1(2) == pytest.approx(1250 + 1000 + 340.909, abs=1e-3)

    # 500 + 0.4545*(2*500 + 500), in every state because of the dummies
    assert stage.load_phi2(1) == pytest.approx(1181.818, abs=1e-3)
    assert stage.load_phi2(2) == pytest.approx(1181.818, abs=1e-3)


def test_equations_7_and_8_by_hand():
    stage = PaperStage(CS, CI)

    assert stage.beta_plain() == pytest.approx(5 / 9)
    assert stage.load_plain() == pytest.approx(500 + 1000 * 5 / 9)


# power overhead

def test_overhead_with_a_first_stage_share_by_hand():
    result = overhead(PaperStage(CS, CI), first_stage_share=0.2)

    # x^2 = 121/81 and y = 27/11 for CI = 2.5 Cs
    per_opamp = 0.2 * 121 / 81 + 0.8 * 27 / 11
    assert result.per_opamp == pytest.approx(per_opamp)
    assert result.expansion == pytest.approx((5 * per_opamp + 1) / 5)
    assert result.delay == pytest.approx((5 * (0.2 * 121 / 81 + 0.8) + 1 + 5 * 27 / 11) / 5)
    assert result.delay_saving == pytest.approx(16 / result.delay)


def test_overhead_of_a_shorter_ladder_at_6_dB():
    result = overhead(PaperStage(CS, CI), order=3, compression=2)

    assert result.ideal_saving == 4
    assert result.expansion == pytest.approx((3 * 27 / 11 + 1) / 3)


# bad inputs

@pytest.mark.parametrize("arguments, message", [
    ((-500.0, CI), "cs: expected a positive capacitance in fF, got -500.0"),
    ((0.0, CI), "cs: expected a positive capacitance in fF, got 0.0"),
    ((None, CI), "cs: missing"),
    (("500f", CI), "cs: expected a capacitance in fF, got '500f'"),
    ((CS, math.nan), "ci: expected a capacitance in fF, got nan"),
    ((CS, True), "ci: expected a capacitance in fF, got True"),
    ((CS, CI, 3), "g1_max: expected one of 1, 2, 4, got 3"),
])
def test_bad_stage_stops(arguments, message):
    with pytest.raises(EquationError, match=message.replace("(", r"\(").replace(")", r"\)")):
        PaperStage(*arguments)


def test_gain_outside_the_stage_stops():
    stage = PaperStage(CS, CI, g1_max=2)

    with pytest.raises(EquationError, match="g1: expected one of 1, 2, got 4"):
        stage.beta_phi2(4)
    with pytest.raises(EquationError, match="g2: expected one of 1, 2, got 4"):
        stage.load_phi1(4)
    with pytest.raises(EquationError, match="dummy: expected a capacitance of 0 fF or more, got -1.0"):
        stage.beta_phi2(1, dummy=-1.0)


@pytest.mark.parametrize("options, message", [
    ({"order": 0}, "order: expected a positive integer"),
    ({"first_stage_share": 1.5}, "first_stage_share: expected 0 to 1"),
    ({"first_stage_share": math.nan}, "first_stage_share: expected 0 to 1"),
    ({"compression": 3}, "compression: expected 2 or 4"),
])
def test_bad_overhead_options_stop(options, message):
    with pytest.raises(EquationError, match=message):
        overhead(PaperStage(CS, CI), **options)
