"""Reader for the sizes files (sizes/*.toml)."""

import math
import tomllib
from collections.abc import Mapping
from dataclasses import dataclass, field
from pathlib import Path

from truscale import kit

NETWORK_KEYS = ("cs", "cia", "cib", "cd", "cos", "cnext")

DEVICE_KEYS = {
    kit.MOS: ("kind", "w", "l", "nf"),
    kit.RESISTOR: ("kind", "l"),
    kit.CAPACITOR: ("kind", "w", "l"),
}


class SizesError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: kit.KitDevice
    w: float | None
    l: float
    nf: int | None


@dataclass(frozen=True)
class Sizes:
    path: Path
    kit: str
    supply: dict[str, float]
    network: dict[str, float]
    devices: dict[str, Device]
    ratios: dict[str, float] = field(default_factory=dict)


def _is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _positive(table: str, key: str, value, errors: list[str]) -> float | None:
    if not _is_number(value) or value <= 0:
        errors.append(f"[{table}] {key}: expected a positive number, got {value!r}")
        return None
    return value


def _fingers(table: str, key: str, value, errors: list[str]) -> int | None:
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        errors.append(f"[{table}] {key}: expected a positive integer, got {value!r}")
        return None
    return value


def _device(name: str, entry, expected: kit.KitDevice, errors: list[str]) -> Device | None:
    table = f"device.{name}"
    if not isinstance(entry, dict):
        errors.append(f"[{table}]: expected a table")
        return None

    # kind first, because it decides the other keys
    if "kind" not in entry:
        errors.append(f"[{table}] kind: missing")
        return None
    kind = kit.DEVICES.get(entry["kind"]) if isinstance(entry["kind"], str) else None
    if kind is None:
        errors.append(f"[{table}] kind: {entry['kind']!r} is not a device of the {kit.NAME} kit")
        return None
    if kind.family != expected.family or kind.polarity != expected.polarity:
        errors.append(
            f"[{table}] kind: {kind.kind} does not fit the topology, which has a {expected.kind} here"
        )
        return None

    allowed = DEVICE_KEYS[kind.family]
    for key in entry:
        if key not in allowed:
            errors.append(f"[{table}] {key}: not a key of a {kind.family} (keys: {', '.join(allowed)})")
    missing = [key for key in allowed if key not in entry]
    for key in missing:
        errors.append(f"[{table}] {key}: missing")
    if missing:
        return None

    count = len(errors)
    w = _positive(table, "w", entry["w"], errors) if "w" in allowed else None
    l = _positive(table, "l", entry["l"], errors)
    nf = _fingers(table, "nf", entry["nf"], errors) if "nf" in allowed else None
    if len(errors) > count:
        return None
    return Device(name, kind, w, l, nf)


def _network(data: dict, errors: list[str]) -> dict[str, float]:
    network = {}
    entries = data.get("network")
    if not isinstance(entries, dict):
        errors.append("[network]: missing table")
        return network
    for key in entries:
        if key not in NETWORK_KEYS:
            errors.append(f"[network] {key}: not a network capacitor ({', '.join(NETWORK_KEYS)})")
    for key in NETWORK_KEYS:
        if key not in entries:
            errors.append(f"[network] {key}: missing")
        else:
            network[key] = _positive("network", key, entries[key], errors)
    return network


def _read(path: Path) -> dict:
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizesError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: not valid TOML ({error})") from None


def load_network(path: str | Path) -> dict[str, float]:
    """Read and check a file that holds only the [network] table, the engine's input."""
    path = Path(path)
    data = _read(path)
    errors: list[str] = []
    network = _network(data, errors)
    for key in data:
        if key != "network":
            errors.append(f"{key}: not a key of a network file, which holds [network] only")
    if errors:
        raise SizesError("\n".join(f"{path}: {error}" for error in errors))
    return network


def load(path: str | Path, topology: Mapping[str, str]) -> Sizes:
    """Read and check a sizes file against a topology (instance name to kit device kind)."""
    path = Path(path)
    data = _read(path)

    # kit
    if "kit" not in data:
        raise SizesError(f'{path}: kit: missing (expected kit = "{kit.NAME}")')
    if data["kit"] != kit.NAME:
        raise SizesError(f"{path}: kit: {data['kit']!r} is not supported, only {kit.NAME!r}")

    errors: list[str] = []

    # supply
    supply = data.get("supply", {})
    if not isinstance(supply, dict):
        errors.append("[supply]: expected a table")
        supply = {}
    for key, value in supply.items():
        if not _is_number(value):
            errors.append(f"[supply] {key}: expected a number, got {value!r}")

    network = _network(data, errors)

    # devices
    devices = {}
    entries = data.get("device")
    if not isinstance(entries, dict):
        errors.append("[device.*]: no device tables")
        entries = {}
    for name in entries:
        if name not in topology:
            errors.append(f"[device.{name}]: not a device of the topology")
    for name, kind in topology.items():
        if name not in entries:
            errors.append(f"[device.{name}]: missing")
            continue
        device = _device(name, entries[name], kit.DEVICES[kind], errors)
        if device is not None:
            devices[name] = device

    # ratios of the auxiliary circuits, written by the engine
    ratios = data.get("ratios", {})
    if not isinstance(ratios, dict):
        errors.append("[ratios]: expected a table")
        ratios = {}
    for key, value in ratios.items():
        _positive("ratios", key, value, errors)

    if errors:
        raise SizesError("\n".join(f"{path}: {error}" for error in errors))
    return Sizes(path, data["kit"], dict(supply), network, devices, dict(ratios))
