import json
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def toml_value(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    return repr(value)


def dump_toml(data: dict, prefix: str = "") -> str:
    lines = []
    for key, value in data.items():
        if not isinstance(value, dict):
            lines.append(f"{key} = {toml_value(value)}")
    for key, value in data.items():
        if isinstance(value, dict):
            name = f"{prefix}.{key}" if prefix else key
            if any(not isinstance(item, dict) for item in value.values()):
                lines += ["", f"[{name}]"]
            lines.append(dump_toml(value, name))
    return "\n".join(lines)


@pytest.fixture(scope="session")
def model():
    """The engine's model on the built tables, read once for every test that sizes or predicts."""
    from truscale.amplifier import Model
    from truscale.lookup import Tables
    from truscale.passives import Passives
    return Model(Tables(ROOT / "build" / "tables"), Passives(ROOT / "build" / "tables"))


@pytest.fixture
def base_sizes() -> dict:
    return tomllib.loads((CASES / "opamp_sizes.toml").read_text())


@pytest.fixture
def root() -> Path:
    return ROOT


def run_figures(folder: Path, deck: str, figures: list[str], timeout: int = 600,
                files: dict[str, str] | None = None) -> dict[str, float]:
    """Runs a deck in its own folder with one ngspice thread and returns the figures it prints, each once."""
    folder.mkdir()
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)}, timeout=timeout)
    values = {}
    for figure in figures:
        found = re.findall(rf"(?m)^{figure} = (\S+)", done.stdout)
        if done.returncode != 0 or len(found) != 1:
            raise RuntimeError(f"{folder.name}: ngspice gave no {figure}\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        values[figure] = float(found[0])
    return values


def run_figure(folder: Path, deck: str, figure: str, timeout: int = 600) -> float:
    return run_figures(folder, deck, [figure], timeout)[figure]
