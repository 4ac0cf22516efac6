"""Output common mode of the op-amp schematic under device mismatch."""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from conftest import run_figure

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
SEEDS = range(1, 11)
BAND_MV = 10.0

DECK = """* op-amp output common mode at tt with mismatch, seed {seed}
.lib {models} tt_mm
.option seed={seed}
.include {netlist}
vdd vdd 0 1.5
vcm vcm 0 0.75
ibias ibias 0 10u
einp inp 0 vol='0.45 - 0.5*(v(outp) - v(outn))'
einn inn 0 vol='0.45 + 0.5*(v(outp) - v(outn))'
xop vdd 0 inp inn outp outn outp outn vcm ibias opamp
.control
op
let cm_mv = 1000*((v(outp) + v(outn))/2 - 0.75)
print cm_mv
.endc
.end
"""


def mismatch_netlist() -> str:
    # The kit scales a device's mismatch by 1/sqrt(w*l*mult), so the fingers
    # that go out as m must also go out as mult or each group gets the spread
    # of one finger.
    text = (ROOT / "netlist" / "opamp.spice").read_text()
    text, count = re.subn(r"mult='1' m='(\d+)'", r"mult='\1' m='\1'", text)
    assert count > 0, "no transistor with mult and m in netlist/opamp.spice"
    return text


def common_mode(folder: Path, seed: int) -> float:
    folder.mkdir()
    (folder / "opamp.spice").write_text(mismatch_netlist())
    return run_figure(folder / "run", DECK.format(seed=seed, models=MODELS, netlist=folder / "opamp.spice"), "cm_mv",
                      timeout=300)


def test_netlist_keeps_mult_and_m_equal():
    for line in mismatch_netlist().replace("\n+ ", " ").splitlines():
        if "fet_" in line and line.startswith("x"):
            assert re.search(r"mult='(\d+)' m='\1'", line), line


# A random draw is a score here, and the seeds are fixed so that the figure
# repeats. With the slow trim the spread is mostly the trim amplifier's own
# offset: over seeds 1 to 20 this deck gives a sigma of 4.3 mV, and seed 15,
# outside the ten seeds below, lands 10.1 mV off vcm.
def test_common_mode_within_band_under_mismatch(tmp_path):
    with ThreadPoolExecutor(max_workers=min(4, os.cpu_count() or 1)) as pool:
        values = list(pool.map(lambda seed: common_mode(tmp_path / f"seed{seed}", seed), SEEDS))

    outside = [(seed, round(value, 1)) for seed, value in zip(SEEDS, values) if abs(value) > BAND_MV]
    assert not outside, f"output common mode more than {BAND_MV} mV off vcm at (seed, mV): {outside}"


# Seed 15 lies outside the ten seeds above and lands 10.1 mV off vcm, just past
# the band, so it stays here as a listed miss.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the trim amplifier's own offset puts seed 15 at 10.1 mV (doc/opamp.rst, mismatch)")
def test_common_mode_within_band_seed_15(tmp_path):
    value = common_mode(tmp_path / "seed15", 15)
    assert abs(value) <= BAND_MV, f"output common mode {value:.1f} mV off vcm at seed 15"
