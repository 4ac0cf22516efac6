import math
from dataclasses import replace

import pytest

import numpy as np

from test_amplifier import DESIGN, NETWORK
from truscale import opamp, sizes as sizes_file, sizing
from truscale.amplifier import Design, Mos, from_sizes
from truscale.cli import main
from truscale.sizing import Requirements, SizingError, Worst, spread, worst_of

# a design that meets the engine's bias-charge, bench loop-gain and low-supply
# requirements (its pfet cascode at L 1): pfet fingers of 8, 12 and 10 um, sources of 10 uA a finger at L 1,
# the pair in fours
SIZED = Design(
    source_l=1.0, reference=1, tail=20, pair=Mos("pfet_01v8_lvt", 0.75, 28, 8.0),
    cascode=Mos("nfet_01v8_lvt", 0.5, 6), load=Mos("nfet_01v8_lvt", 0.5, 4), second=Mos("nfet_01v8_lvt", 0.35, 31),
    second_cascode=Mos("nfet_01v8_lvt", 0.5, 28), pfet_cascode=Mos("pfet_01v8_lvt", 1.0, 51, 12.0),
    second_source=56, nulling=Mos("nfet_03v3_nvt", 0.5, 2), rz_length=3.6, cc_side=13.0, error_share=0.09991,
    replica_ratio=0.1429, source_w=10.0)

# the second trial cell's design: 5 um fingers, sized at 1.5 V only
FIVE_UM = Design(
    source_l=1.0, reference=2, tail=38, pair=Mos("pfet_01v8_lvt", 0.75, 20), cascode=Mos("nfet_01v8_lvt", 0.5, 5),
    load=Mos("nfet_01v8_lvt", 0.5, 3), second=Mos("nfet_01v8_lvt", 0.35, 18),
    second_cascode=Mos("nfet_01v8_lvt", 0.5, 26), pfet_cascode=Mos("pfet_01v8_lvt", 1.0, 125), second_source=102,
    nulling=Mos("nfet_03v3_nvt", 0.5, 1), rz_length=4.52, cc_side=12.0, error_share=0.09991, replica_ratio=0.142737)


LENGTHS = {"pair": 0.75, "pfet_cascode": 1.5, "source": 1.0, "reference": 1, "second": 0.35}


def entry(case, value):
    return Worst("settling", case, value, "ns", 9.5, value <= 9.5)


# picking the worst case

@pytest.mark.parametrize("least", [True, False])
def test_worst_in_both_orders(least):
    low, high = entry("ss_cold", 6.0), entry("fs_hot", 9.0)
    expected = low if least else high
    assert worst_of([low, high], least) is expected
    assert worst_of([high, low], least) is expected


def test_worst_takes_a_missing_value():
    broken = entry("tt_room", math.nan)
    for entries in ([entry("ss_cold", 6.0), broken], [broken, entry("ss_cold", 6.0)]):
        chosen = worst_of(entries, least=False)
        assert chosen.case == "tt_room" and not chosen.met
    with pytest.raises(SizingError, match="no cases"):
        worst_of([], least=True)


def test_spread_in_both_orders():
    resistances = [Worst("nulling resistance", "ff_cold", 600.0, "ohm", 0, True),
                   Worst("nulling resistance", "ss_hot", 805.0, "ohm", 0, True)]
    for order in (resistances, resistances[::-1]):
        found = spread(order, 1.35)
        assert found.value == pytest.approx(805 / 600) and found.case == "ss_hot over ff_cold" and found.met
    assert not spread([replace(resistances[0], value=595.0), resistances[1]], 1.35).met
    assert not spread([replace(resistances[0], value=0.0), resistances[1]], 1.35).met


# checks of a whole design

@pytest.fixture(scope="module")
def engine(model):
    return sizing.Engine(model, NETWORK)


def test_design_meets_the_targets(engine):
    worst = {item.requirement: item for item in engine.check(SIZED)}
    assert set(worst) == {"phase margin", "loop gain", "settling", "supply current", "bias charge", "headroom",
                          "nulling overdrive", "nulling spread"}
    assert all(item.met for item in worst.values()), "\n" + sizing.worst_table(list(worst.values()))
    assert sizing.meets_everything(engine, SIZED) == pytest.approx(worst["supply current"].value * 1e-3)
    # loop gain is held in the op-amp's bench networks
    assert worst["loop gain"].about.startswith("bench ")


def test_earlier_design_misses_the_bias_charge(engine):
    # the design of the first engine run drew 240 source fingers of 2.5 uA at L 1.5
    worst = {item.requirement: item for item in engine.check(DESIGN)}
    assert not worst["bias charge"].met and worst["bias charge"].value > 600
    assert sizing.meets_everything(engine, DESIGN) is None


def test_low_supply_cases_are_required(engine):
    low = [case for case in engine.cases if case.low_supply]
    assert len(low) == 12 and all(case.vdd == 1.425 and case.name.endswith("_vdd_1.425") for case in low)
    # the second trial's design, of 5 um fingers, meets the loop gain at 1.5 V but not at 1.425 V
    worst = {item.requirement: item for item in engine.check(FIVE_UM)}
    assert not worst["loop gain"].met and worst["loop gain"].case.endswith("_vdd_1.425")
    assert worst["loop gain"].value < 60


def test_tighter_bias_charge_fails(model):
    strict = sizing.Engine(model, NETWORK, Requirements(bias_charge_ns=150.0))
    worst = {item.requirement: item for item in strict.check(SIZED)}
    assert not worst["bias charge"].met and worst["bias charge"].case.endswith("_cold")


def test_loop_gain_is_raised_by_the_second_stage(model):
    engine = sizing.Engine(model, NETWORK, Requirements(loop_gain_db=61.0))
    short = replace(SIZED, second=replace(SIZED.second, nf=12))
    assert engine.loop_gain_worst(short)[1] < 61.0
    fixed = engine.fix_loop_gain(short)
    assert fixed.second.nf > 12 and engine.loop_gain_worst(fixed)[1] >= 61.0
    # a loop gain out of reach stops the engine, here where the widening takes the nfet
    # cascode's margin
    strict = sizing.Engine(model, NETWORK, Requirements(loop_gain_db=80.0))
    with pytest.raises(SizingError, match="^(headroom|loop gain): "):
        strict.fix_loop_gain(short)


def test_tighter_targets_fail(model):
    strict = sizing.Engine(model, NETWORK, Requirements(settling_ns=3.0))
    worst = {item.requirement: item for item in strict.check(DESIGN)}
    assert not worst["settling"].met and worst["settling"].case.startswith("fs_hot")
    assert sizing.meets_everything(strict, DESIGN) is None


def test_impossible_requirement_names_it(model):
    strict = sizing.Engine(model, NETWORK, Requirements(settling_ns=2.0))
    with pytest.raises(SizingError, match=r"settling: 2 ns is not reached at [a-z]{2}_(cold|room|hot)"):
        strict.size_for(LENGTHS, 8.0, 11.0)


# the command

def test_size_command_writes_nothing_when_it_fails(tmp_path, capsys, monkeypatch, model):
    monkeypatch.setattr("truscale.cli.engine_model", lambda folder: model)
    out = tmp_path / "engine.toml"
    status = main(["size", "opamp", "--lengths", "0.75,1.5,1,1", "--settling-ns", "2", "--out", str(out)])
    assert status == 1 and not out.exists()
    assert "settling: 2 ns is not reached at" in capsys.readouterr().err


@pytest.mark.parametrize("arguments", [["--settling-ns", "nan"], ["--supply-ma", "-1"], ["--lengths", "0.75,1,1.5"],
                                       ["--lengths", "0.75,1,x,4"], ["--lengths", "0.75,1,1.5,0"]])
def test_size_command_refuses_bad_options(tmp_path, arguments):
    out = tmp_path / "engine.toml"
    with pytest.raises(SystemExit) as stop:
        main(["size", "opamp", "--out", str(out)] + arguments)
    assert stop.value.code == 2 and not out.exists()


@pytest.mark.parametrize("text, message", [
    ("[network]\ncs = \"350f\"\ncia = 437.5\ncib = 437.5\ncd = 350.0\ncos = 600.0\ncnext = 700.0\n", "[network] cs"),
    ("[network]\ncs = -350.0\ncia = 437.5\ncib = 437.5\ncd = 350.0\ncos = 600.0\ncnext = 700.0\n", "[network] cs"),
    ("[network]\ncs = 350.0\ncia = 437.5\ncib = 437.5\ncd = 350.0\ncos = 600.0\n", "[network] cnext: missing"),
    ('kit = "sky130"\n[network]\ncs = 350.0\ncia = 437.5\ncib = 437.5\ncd = 350.0\ncos = 600.0\ncnext = 700.0\n',
     "kit: not a key of a network file"),
    ("[network\n", "not valid TOML"),
])
def test_size_command_refuses_garbled_network(tmp_path, capsys, text, message):
    source = tmp_path / "network.toml"
    source.write_text(text)
    out = tmp_path / "engine.toml"
    assert main(["size", "opamp", "--network", str(source), "--out", str(out)]) == 1
    assert not out.exists() and message in capsys.readouterr().err


def test_size_command_refuses_a_missing_network(tmp_path, capsys):
    out = tmp_path / "engine.toml"
    assert main(["size", "opamp", "--network", str(tmp_path / "none.toml"), "--out", str(out)]) == 1
    assert not out.exists() and "no such file" in capsys.readouterr().err


def test_committed_network_file_reads(root):
    network = sizes_file.load_network(root / "sizes/opamp_network.toml")
    assert network == NETWORK


# the sizes file

def test_sizes_file_round_trip(tmp_path):
    path = tmp_path / "opamp.toml"
    path.write_text(sizing.sizes_text(DESIGN, NETWORK, "sizes/opamp.toml"))
    assert path.read_text().startswith("# generated by truscale size opamp (truscale/sizing.py)")
    loaded = sizes_file.load(path, opamp.KINDS)
    assert from_sizes(loaded) == DESIGN
    assert loaded.network == NETWORK
    texts = opamp.outputs(loaded, path.as_posix())
    assert "xxp1" in texts["netlist/opamp.spice"]


def test_auxiliary_ratios():
    entries = sizing.devices(DESIGN)
    # 32 tail fingers of 5 um over 7 is 22.86 um: 5 fingers of 4.57 um
    assert entries["xptr"] == ("pfet_01v8_lvt", 4.57, 1.5, 5)
    # two load fingers of 5 um at 2 x 0.2 / 0.8: one whole finger of 5 um
    assert entries["xet"] == ("nfet_01v8_lvt", 5.0, 0.5, 1)
    # the replica's load carries a seventh of a half, the loads the half less the error share
    assert entries["xnlr"] == ("nfet_01v8_lvt", round(10 / 7 / 0.8, 2), 0.5, 1)
    assert entries["xncr"] == ("nfet_01v8_lvt", round(20 / 7 / 0.8, 2), 0.5, 1)
    intended = sizing.intended_ratios()
    for key, value in sizing.drawn_ratios(DESIGN).items():
        assert value == pytest.approx(intended[key], rel=0.01), key

    realised = sizing.drawn(DESIGN)
    assert realised.error_share == pytest.approx(0.2, rel=0.01)
    assert realised.replica_ratio == pytest.approx(1 / 7, rel=0.01)
    assert entries["xpbc"] == entries["xpb"] == ("pfet_01v8_lvt", 5.0, 1.5, 4)
    assert entries["xnbc"] == ("nfet_01v8_lvt", 0.6, 2.0, 1)


def test_copy_in_whole_or_narrowed_fingers():
    # 10 fingers at 0.3: three whole fingers
    assert sizing.copy_of("nfet_01v8_lvt", 5.0, 0.5, 10, 0.3) == ("nfet_01v8_lvt", 5.0, 0.5, 3)
    # 10 fingers at 0.305 is 15.25 um, 1.7 % off three fingers: three of 5.08 um
    assert sizing.copy_of("nfet_01v8_lvt", 5.0, 0.5, 10, 0.305) == ("nfet_01v8_lvt", 5.08, 0.5, 3)
    # 10 fingers at 0.3009 is 0.3 % off three fingers, which stand
    assert sizing.copy_of("nfet_01v8_lvt", 5.0, 0.5, 10, 0.3009)[1:] == (5.0, 0.5, 3)
    assert sizing.copy_of("nfet_01v8_lvt", 5.0, 0.5, 1, 0.1)[1:] == (0.5, 0.5, 1)
    with pytest.raises(SizingError, match="under the 0.5 um"):
        sizing.copy_of("nfet_01v8_lvt", 5.0, 0.5, 1, 0.098)


@pytest.mark.parametrize("count, drawn", [(1, 4), (4, 4), (4.01, 8), (11, 12), (12, 12), (13, 16)])
def test_pair_in_fours(count, drawn):
    assert sizing.pair_fingers(count) == drawn


def test_sized_pair_is_drawable():
    assert SIZED.pair.nf % 4 == 0 and FIVE_UM.pair.nf % 4 == 0


# the bias line's charge

class FlatTable:
    """A table whose cgg is a constant, for a charge that a hand calculation gives."""
    label = "flat"
    width = 5.0

    def __init__(self, cgg):
        self.vgs = np.linspace(0.0, 1.8, 37)
        self.vds = np.array([0.1, 0.3, 0.5])
        self.values = {"cgg": np.full((2, 3, 37), cgg)}


def test_gate_charge_by_hand():
    # 10 fF over 0.62 V is 6.2 fC; a rising cgg gives its trapezoid
    assert sizing.gate_charge(FlatTable(10e-15), 0.62) == pytest.approx(6.2e-15)
    table = FlatTable(0.0)
    table.values["cgg"][:, :, :] = 10e-15 + 20e-15 * table.vgs
    assert sizing.gate_charge(table, 1.0) == pytest.approx(10e-15 + 10e-15)
    with pytest.raises(SizingError, match="not on the table's grid"):
        sizing.gate_charge(table, 0.5, vds=0.25)
    with pytest.raises(SizingError, match="outside the swept range"):
        sizing.gate_charge(table, 1.9)
    with pytest.raises(SizingError, match="outside the swept range"):
        sizing.gate_charge(table, -0.1)


def test_bias_charge_follows_the_sources(model):
    # half the second-stage fingers take about half the charge
    full = sizing.bias_charge_time(model, SIZED, "ss_cold")
    half = sizing.bias_charge_time(model, replace(SIZED, second_source=28), "ss_cold")
    assert 0.5 * full < half < 0.75 * full
    assert sizing.bias_charge_time(model, SIZED, "ss_cold") > sizing.bias_charge_time(model, SIZED, "ff_hot")
