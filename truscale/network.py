"""The integrator's own network: feedback factor and load in every phase, gain state and update cycle."""

from collections.abc import Mapping
from dataclasses import MISSING, dataclass, fields, replace

from scipy.optimize import brentq

from truscale.equations import EquationError, capacitance, series

# input array and halving dummy, in units of cs
UNITS = {"u1": 1, "u2": 1, "u3": 2}
HALVING = {"h1": 1, "h2": 1}

# units that sample the input at each g1
SELECTION = {1: ("u1",), 2: ("u1", "u2"), 4: ("u1", "u2", "u3")}

WHOLE = ("cia", "cib", "cd1", "cd2")
HALVED = ("cia", "cd1")


@dataclass(frozen=True)
class Configuration:
    """One phase of one side. feedback runs from the output to x (to the op-amp
    input in the hold phase), charged and dummies sit between x and a reference,
    and on_output loads the output besides the feedback network."""

    name: str
    about: str
    feedback: tuple[str, ...]
    charged: tuple[str, ...] = ()
    dummies: tuple[str, ...] = ()
    on_output: tuple[str, ...] = ()

    @property
    def hold(self) -> bool:
        return self.name == "hold"


# Uncharged capacitors that each phi2 puts on x so that beta stays that of
# g1 = 4. Unselected units sampled vcm, and the halving dummy stands in for
# the units that sampled but do not transfer.
DUMMIES = {
    "g1": ("u2", "u3"),
    "g2": ("u3",),
    "halve2": ("u3", "h1"),
    "halve4": ("h1", "h2"),
    "double2_g1": ("u2", "u3"),
    "double2_g2": ("u3",),
}


def configurations(dummies: Mapping[str, tuple[str, ...]] = DUMMIES) -> dict[str, Configuration]:
    def entry(name: str, about: str, feedback, charged=(), on_output=("cnext",)) -> Configuration:
        return Configuration(name, about, feedback, tuple(charged), tuple(dummies.get(name, ())), on_output)

    entries = [entry("hold", "phi1, CIa holds the output and Cos stores the offset", ("cia",), on_output=())]
    for g1 in SELECTION:
        entries.append(entry(f"g{g1}", f"phi2 at g1 = {g1}", WHOLE, SELECTION[g1]))

    # halving: half of the selection transfers
    entries.append(entry("halve2", "halving phi2 from g1 = 2", WHOLE, ("u1",)))
    entries.append(entry("halve4", "halving phi2 from g1 = 4", WHOLE, ("u3",)))

    # First doubling: CIb dumps its charge onto x and the vcm units stay at
    # vcmi, because on x they would only lower beta.
    for g1 in (1, 2):
        entries.append(entry(f"double1_g{g1}", f"first doubling phi2 from g1 = {g1}", HALVED,
                             SELECTION[g1] + ("cib",)))

    # second doubling: CIb recharges from the output
    for g1 in (1, 2):
        entries.append(entry(f"double2_g{g1}", f"second doubling phi2 from g1 = {g1}", HALVED, SELECTION[g1],
                             on_output=("cnext", "cib")))

    unknown = sorted(set(dummies) - {item.name for item in entries})
    if unknown:
        raise EquationError(f"dummies for {', '.join(unknown)}: not a configuration")
    return {item.name: item for item in entries}


CONFIGURATIONS = configurations()

# the state that every other beta is matched to
REFERENCE = "g4"


@dataclass(frozen=True)
class Network:
    """One side's capacitors in fF. cin is the op-amp's input capacitance, and
    cpx, cpa and cpo the parasitics at x, at the op-amp input and at the output."""

    cs: float
    cia: float
    cib: float
    cd: float
    cos: float
    cnext: float
    cin: float = 0.0
    cpx: float = 0.0
    cpa: float = 0.0
    cpo: float = 0.0

    def __post_init__(self):
        for field in fields(self):
            capacitance(field.name, getattr(self, field.name),
                        zero=field.name in ("cnext", "cin", "cpx", "cpa", "cpo"))

    @classmethod
    def from_values(cls, values: Mapping, **extra) -> "Network":
        known = {field.name for field in fields(cls)}
        merged = dict(values) | extra
        unknown = sorted(set(merged) - known)
        if unknown:
            raise EquationError(f"{', '.join(unknown)}: not a capacitor of the network ({', '.join(sorted(known))})")
        for field in fields(cls):
            if field.name not in merged and field.default is MISSING:
                raise EquationError(f"{field.name}: missing")
        return cls(**merged)

    def value(self, name: str) -> float:
        if name in UNITS:
            return UNITS[name] * self.cs
        if name in HALVING:
            return HALVING[name] * self.cs
        if name in ("cd1", "cd2"):
            return self.cd / 2
        if name in ("cia", "cib", "cnext"):
            return getattr(self, name)
        raise EquationError(f"{name}: not a capacitor of the network")

    def _sum(self, names) -> float:
        return sum(self.value(name) for name in names)

    def _at_input(self) -> float:
        return self.cin + self.cpa

    def _at_x(self, configuration: Configuration) -> float:
        """x to ground, with Cos in series with the op-amp input's capacitance."""
        return (self._sum(configuration.charged) + self._sum(configuration.dummies) + self.cpx
                + series(self.cos, self._at_input()))

    def beta(self, configuration: "str | Configuration") -> float:
        configuration = _configuration(configuration)
        feedback = self._sum(configuration.feedback)
        if configuration.hold:
            return feedback / (feedback + self.cos + self._at_input())
        divider = self.cos / (self.cos + self._at_input())
        return feedback / (feedback + self._at_x(configuration)) * divider

    def load(self, configuration: "str | Configuration") -> float:
        configuration = _configuration(configuration)
        feedback = self._sum(configuration.feedback)
        if configuration.hold:
            return self.cpo + series(feedback, self.cos + self._at_input())
        return self.cpo + self._sum(configuration.on_output) + series(feedback, self._at_x(configuration))

    def beta_match(self, configuration: "str | Configuration") -> float:
        """Beta against the g1 = 4 state's, as a fraction."""
        return self.beta(configuration) / self.beta(REFERENCE) - 1

    def with_equal_beta(self) -> "Network":
        """The same network with Cos chosen so that beta in phi1 equals beta in phi2."""

        # beta(phi1) falls and beta(phi2) rises with Cos, so the root is unique
        def difference(cos: float) -> float:
            trial = replace(self, cos=cos)
            return trial.beta("hold") - trial.beta(REFERENCE)

        return replace(self, cos=brentq(difference, 1e-6, 1e7, xtol=1e-9, rtol=1e-12))


def _configuration(configuration: "str | Configuration") -> Configuration:
    if isinstance(configuration, Configuration):
        return configuration
    if configuration not in CONFIGURATIONS:
        raise EquationError(f"{configuration!r} is not a configuration ({', '.join(CONFIGURATIONS)})")
    return CONFIGURATIONS[configuration]


def report(network: Network) -> str:
    rows = [("configuration", "feedback (fF)", "on x (fF)", "beta", "match (%)", "load (fF)")]
    for configuration in CONFIGURATIONS.values():
        on_x = "-" if configuration.hold else f"{network._sum(configuration.charged + configuration.dummies):.1f}"
        rows.append((configuration.name, f"{network._sum(configuration.feedback):.1f}", on_x,
                     f"{network.beta(configuration):.4f}", f"{100 * network.beta_match(configuration):+.2f}",
                     f"{network.load(configuration):.1f}"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = ["  ".join(cell.ljust(width) if column == 0 else cell.rjust(width)
                       for column, (cell, width) in enumerate(zip(row, widths))) for row in rows]
    return "\n".join(lines)
