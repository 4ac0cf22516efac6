"""The companding integrator's equations in the paper's form, and the power overhead they imply."""

import math
from dataclasses import dataclass

# g1 and g2 take 1, 2 or 4 (0, 6 or 12 dB)
GAINS = (1, 2, 4)


class EquationError(ValueError):
    pass


def capacitance(name: str, value, *, zero: bool = False) -> float:
    """A capacitor value in fF, or an error naming it. Only parasitics may be zero."""
    if value is None:
        raise EquationError(f"{name}: missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise EquationError(f"{name}: expected a capacitance in fF, got {value!r}")
    if value < 0 or (value == 0 and not zero):
        kind = "a capacitance of 0 fF or more" if zero else "a positive capacitance in fF"
        raise EquationError(f"{name}: expected {kind}, got {value!r}")
    return float(value)


def series(first: float, second: float) -> float:
    total = first + second
    return first * second / total if total > 0 else 0.0


def _gain(name: str, value, largest: int) -> int:
    if value not in GAINS or value > largest:
        allowed = ", ".join(str(gain) for gain in GAINS if gain <= largest)
        raise EquationError(f"{name}: expected one of {allowed}, got {value!r}")
    return value


@dataclass(frozen=True)
class PaperStage:
    """A ladder stage as the syllabic companding filter paper draws it (section III).

    Every sampling capacitor is cs and the integrating capacitor ci. g1_max is 2
    for an intermediate stage and 4 for the input stage, g2_max is the next
    stage's largest gain. Unless told otherwise, dummies bring the summing node
    to g1_max units in every gain state, which is what holds beta equal.
    """

    cs: float
    ci: float
    g1_max: int = 2
    g2_max: int = 2

    def __post_init__(self):
        capacitance("cs", self.cs)
        capacitance("ci", self.ci)
        _gain("g1_max", self.g1_max, max(GAINS))
        _gain("g2_max", self.g2_max, max(GAINS))

    def dummy(self, g1: int) -> float:
        """Dummy capacitance on the summing node in state g1."""
        return (self.g1_max - _gain("g1", g1, self.g1_max)) * self.cs

    def _array(self, g1: int, dummy: float | None) -> float:
        dummy = self.dummy(g1) if dummy is None else capacitance("dummy", dummy, zero=True)
        return g1 * self.cs + dummy

    # equation 6, at the largest g1 because the dummies fill the smaller ones
    def cos(self) -> float:
        return (self.g1_max * self.cs + self.cs) / 2

    # equation 1
    def beta_phi1(self, cos: float | None = None) -> float:
        cos = self.cos() if cos is None else capacitance("cos", cos)
        return (self.ci / 2) / (self.ci / 2 + cos)

    # equation 2, with the dummy of the state in the array
    def beta_phi2(self, g1: int, dummy: float | None = None) -> float:
        return self.ci / (self.ci + self.cs + self._array(g1, dummy))

    # equation 3
    def load_phi1(self, g2: int) -> float:
        g2 = _gain("g2", g2, self.g2_max)
        return self.ci + g2 * self.cs + self.beta_phi2(self.g1_max) * self.cos()

    # equation 4
    def load_phi2(self, g1: int, dummy: float | None = None) -> float:
        return self.cs + self.beta_phi2(g1, dummy) * (self._array(g1, dummy) + self.cs)

    # equations 7 and 8, the same stage without companding
    def beta_plain(self) -> float:
        return self.ci / (self.ci + 2 * self.cs)

    def load_plain(self) -> float:
        return self.cs + self.beta_plain() * 2 * self.cs


@dataclass(frozen=True)
class Overhead:
    x2: float
    y: float
    per_opamp: float
    expansion: float
    expansion_saving: float
    delay: float
    delay_saving: float
    ideal_saving: float


def overhead(stage: PaperStage, *, order: int = 5, first_stage_share: float = 0.0,
             compression: int = 4) -> Overhead:
    """Power of a companding ladder over the plain one designed for the same noise.

    The first stage's current goes up by x^2 when beta falls by x, the second
    stage's by y when the load rises by y. first_stage_share is P1/(P1 + P2) of
    the plain op-amp. The paper takes P2 as dominant, which is a share of 0.
    """
    if not isinstance(order, int) or isinstance(order, bool) or order < 1:
        raise EquationError(f"order: expected a positive integer, got {order!r}")
    if not 0 <= first_stage_share <= 1:
        raise EquationError(f"first_stage_share: expected 0 to 1, got {first_stage_share!r}")
    if compression not in GAINS[1:]:
        raise EquationError(f"compression: expected 2 or 4, got {compression!r}")

    x2 = (stage.beta_plain() / stage.beta_phi2(stage.g1_max)) ** 2
    y = stage.load_phi1(stage.g2_max) / stage.load_plain()

    def scaled(first: float, second: float) -> float:
        return first_stage_share * first + (1 - first_stage_share) * second

    per_opamp = scaled(x2, y)
    ideal = float(compression ** 2)

    # section III: every integrator pays x^2 and y, the expansion op-amp is a plain one
    expansion = (order * per_opamp + 1) / order

    # Section IV: a delay element per integrator drives the phi1 load of
    # equation 3, so it takes the factor y and the integrators lose theirs.
    delay = (order * scaled(x2, 1.0) + 1 + order * y) / order

    return Overhead(x2, y, per_opamp, expansion, ideal / expansion, delay, ideal / delay, ideal)
