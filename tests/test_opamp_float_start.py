"""Start-up of the op-amp schematic with its inputs floating on the hold network's capacitors."""

import os
from pathlib import Path

import pytest
from conftest import run_figure

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
BAND_MV = 10.0

DECK = """* op-amp start-up with floating inputs, ss, -20 C, 1.425 V
.lib {models} ss
.temp -20
.include {netlist}
.include {network}
vdd vdd 0 pwl(0 0 1u 1.425)
vcm vcm 0 0.75
vcmi vcmi 0 0.45
bbias ibias 0 i=10u*(1 - exp(-max(v(ibias), 0)/50m))
xop vdd 0 inp inn outp outn outp outn vcm ibias opamp
cia_p outp inn {{cia}}
coffset_p inn vcmi {{coffset}}
cia_n outn inp {{cia}}
coffset_n inp vcmi {{coffset}}
.control
tran 2n 10u 0 2n uic
meas tran outp_high max v(outp) from=9.8u to=10u
meas tran outp_low min v(outp) from=9.8u to=10u
meas tran outn_high max v(outn) from=9.8u to=10u
meas tran outn_low min v(outn) from=9.8u to=10u
let worst_mv = 1000*max(max(outp_high - 0.75, 0.75 - outp_low), max(outn_high - 0.75, 0.75 - outn_low))
print worst_mv
.endc
.end
"""


def worst_output(folder: Path) -> float:
    deck = DECK.format(models=MODELS, netlist=ROOT / "netlist" / "opamp.spice",
                       network=ROOT / "benches" / "opamp_network.inc")
    return run_figure(folder, deck, "worst_mv")


# With no DC path on the inputs, a high output common mode couples the inputs
# up through cia, the input pair and its replica starve, and the fast loop
# latches; with the slow trim it cycles between the rails instead.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="with floating inputs at ss, -20 C, 1.425 V the output common mode cycles between "
                          "the rails (design review K1); the integrator must reset its op-amp inputs")
def test_starts_with_floating_inputs(tmp_path):
    worst = worst_output(tmp_path / "float")
    assert worst <= BAND_MV, f"an output ends {worst:.1f} mV from vcm 10 us after the ramp"
