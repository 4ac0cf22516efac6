import subprocess
import sys

import pytest

from conftest import CASES, dump_toml
from truscale import opamp
from truscale.cli import main
from truscale.sizes import SizesError, load

DROP = object()

# table ("" for the top level), key, new value or DROP, expected message
FAULTS = [
    ("device.xp1", "w", DROP, "[device.xp1] w: missing"),
    ("device.xp1", "w", "abc", "[device.xp1] w: expected a positive number, got 'abc'"),
    ("device.xp1", "nf", 2.5, "[device.xp1] nf: expected a positive integer, got 2.5"),
    ("device.xp1", "nf", 2.0, "[device.xp1] nf: expected a positive integer, got 2.0"),
    ("device.xp1", "nf", 0, "[device.xp1] nf: expected a positive integer, got 0"),
    ("device.xp1", "l", -0.35, "[device.xp1] l: expected a positive number, got -0.35"),
    ("device.xrsp", "l", 0.0, "[device.xrsp] l: expected a positive number, got 0.0"),
    ("device.xccp", "w", float("nan"), "[device.xccp] w: expected a positive number, got nan"),
    ("device.xrsp", "w", 0.35, "[device.xrsp] w: not a key of a resistor"),
    ("device.xn2p", "kind", "nfet_nokit", "[device.xn2p] kind: 'nfet_nokit' is not a device of the sky130 kit"),
    ("device.xn2p", "kind", "pfet_01v8_lvt", "[device.xn2p] kind: pfet_01v8_lvt does not fit the topology"),
    ("device.xccp", "kind", "res_xhigh_po_0p35", "[device.xccp] kind: res_xhigh_po_0p35 does not fit the topology"),
    ("device", "xe2", DROP, "[device.xe2]: missing"),
    ("device", "xspare", {"kind": "nfet_01v8_lvt", "w": 1.0, "l": 1.0, "nf": 1}, "[device.xspare]: not a device of the topology"),
    ("network", "cos", DROP, "[network] cos: missing"),
    ("network", "cs", 0, "[network] cs: expected a positive number, got 0"),
    ("network", "cs", "350f", "[network] cs: expected a positive number, got '350f'"),
    ("", "kit", "nokit", "kit: 'nokit' is not supported, only 'sky130'"),
    ("", "kit", DROP, 'kit: missing (expected kit = "sky130")'),
]


def patched(data: dict, table: str, key: str, value) -> dict:
    target = data
    for part in filter(None, table.split(".")):
        target = target[part]
    if value is DROP:
        del target[key]
    else:
        target[key] = value
    return data


def run_netlist(sizes, out_dir) -> int:
    return main(["netlist", "opamp", "--sizes", str(sizes), "--out-dir", str(out_dir)])


def test_base_case_loads(base_sizes, tmp_path):
    sizes = load(CASES / "opamp_sizes.toml", opamp.KINDS)

    assert set(sizes.devices) == set(opamp.TOPOLOGY)
    assert sizes.devices["xp1"].nf == 12
    assert sizes.devices["xrsp"].w is None
    assert sizes.network["cnext"] == 700.0


def case_id(fault) -> str:
    table, key, value, _ = fault
    return f"{table or 'top'}.{key}=" + ("dropped" if value is DROP else repr(value))


@pytest.mark.parametrize("table, key, value, message", FAULTS, ids=[case_id(fault) for fault in FAULTS])
def test_fault_stops_and_writes_nothing(base_sizes, tmp_path, capsys, table, key, value, message):
    case = tmp_path / "sizes.toml"
    case.write_text(dump_toml(patched(base_sizes, table, key, value)))
    out_dir = tmp_path / "out"

    assert run_netlist(case, out_dir) == 1

    assert message in capsys.readouterr().err
    assert not out_dir.exists()


def test_unparsable_file_names_the_line(tmp_path, capsys):
    case = tmp_path / "sizes.toml"
    text = (CASES / "opamp_sizes.toml").read_text()
    case.write_text(text.replace("w = 8.0\n", "w = 8.0.0\n", 1))
    out_dir = tmp_path / "out"

    assert run_netlist(case, out_dir) == 1

    error = capsys.readouterr().err
    assert "not valid TOML" in error and "line" in error
    assert not out_dir.exists()


def test_missing_file(tmp_path):
    with pytest.raises(SizesError, match="no such file"):
        load(tmp_path / "absent.toml", opamp.KINDS)


def test_module_entry_point_fails_on_wrong_kit(base_sizes, root, tmp_path):
    case = tmp_path / "sizes.toml"
    case.write_text(dump_toml(patched(base_sizes, "", "kit", "nokit")))
    out_dir = tmp_path / "out"

    command = [sys.executable, "-m", "truscale", "netlist", "opamp", "--sizes", str(case), "--out-dir", str(out_dir)]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=120)

    assert result.returncode == 1
    assert "kit: 'nokit' is not supported" in result.stderr
    assert not out_dir.exists()
