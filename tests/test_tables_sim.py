import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from math import pi

import pytest

from conftest import ROOT
from truscale import tables
from truscale.cli import main
from truscale.lookup import Tables, read_table
from truscale.tables import TableError

LIBRARY = tables.kit_library()

# off the grid in VGS, VDS and VSB, magnitudes for the pfet
POINTS = [
    ("nfet_01v8_lvt", 0.5, "tt_room", 0.555, 0.5, 0.1),
    ("nfet_01v8_lvt", 0.5, "ss_cold", 0.725, 0.35, 0.3),
    ("pfet_01v8_lvt", 1.0, "tt_room", 0.485, 0.4, 0.1),
    ("pfet_01v8_lvt", 1.0, "ff_hot", 0.655, 0.25, 0.3),
    ("nfet_03v3_nvt", 0.6, "tt_room", 0.255, 0.15, 0.1),
    ("nfet_03v3_nvt", 0.6, "sf_cold", 0.405, 0.7, 0.3),
]

# largest difference of the tables from a separate simulation
TOLERANCE = {"gm_id": 0.03, "id_w": 0.03, "ft": 0.03, "gain": 0.05}
VGS_TOLERANCE = 0.01


def run_deck(folder, text: str) -> str:
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    output = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?i)\berror\b", output):
        raise RuntimeError(f"{folder.name}: ngspice failed\n{output[-2000:]}")
    return output


def corner_of(name: str) -> tables.Corner:
    return next(corner for corner in tables.load_corners(ROOT / tables.CORNERS_FILE) if corner.name == name)


def measure(folder, device, length, corner, vgs, vds, vsb) -> dict[str, float]:
    """DC current, and gm, Cgg and gds from small-signal currents at 1 MHz, with the kit's own .lib line."""
    sign = -1 if device.startswith("pfet") else 1
    corner = corner_of(corner)
    deck = f"""* {device} at one point
.lib {LIBRARY} {corner.process}
.temp {corner.temp:g}
vg g 0 {sign * vgs:g} ac 1
vd d 0 {sign * vds:g} ac 0
vb b 0 {-sign * vsb:g}
xm d g 0 b sky130_fd_pr__{device} w=5 l={length:g} nf=1
.control
set numdgt=8
op
let drain = abs(i(vd))
echo "id = $&drain"
ac lin 1 1e6 1e6
let gm = abs(real(i(vd)))
let cgg = abs(imag(i(vg)))/(2*pi*1e6)
echo "gm = $&gm"
echo "cgg = $&cgg"
alter vg acmag=0
alter vd acmag=1
ac lin 1 1e6 1e6
let gds = abs(real(i(vd)))
echo "gds = $&gds"
.endc
.end
"""
    output = run_deck(folder, deck)
    found = {name: re.findall(rf"(?m)^{name} = (\S+)", output) for name in ("id", "gm", "cgg", "gds")}
    if any(len(values) != 1 for values in found.values()):
        raise RuntimeError(f"{folder.name}: a figure is missing\n{output[-2000:]}")
    value = {name: float(values[0]) for name, values in found.items()}
    return {
        "gm_id": value["gm"] / value["id"],
        "id_w": value["id"] / 5.0,
        "ft": value["gm"] / (2 * pi * value["cgg"]),
        "gain": value["gm"] / value["gds"],
    }


def test_tables_match_a_separate_simulation(tmp_path):
    built = Tables(ROOT / tables.TABLES_DIR, ROOT / tables.CORNERS_FILE)
    with ThreadPoolExecutor(max_workers=3) as pool:
        measured = list(pool.map(lambda item: measure(tmp_path / f"point{item[0]}", *item[1]), enumerate(POINTS)))

    worst = {name: 0.0 for name in [*TOLERANCE, "vgs"]}
    for point, simulated in zip(POINTS, measured):
        device, length, corner, vgs, vds, vsb = point
        table = built.table(device, length, corner)
        for name, tolerance in TOLERANCE.items():
            looked_up = table.at(name, vgs=vgs, vds=vds, vsb=vsb)
            error = looked_up / simulated[name] - 1
            worst[name] = max(worst[name], abs(error))
            print(f"{device} L={length:g} {corner} VGS={vgs} {name}: table {looked_up:.5g}, "
                  f"simulated {simulated[name]:.5g}, {100 * error:+.2f} %")
            assert abs(error) < tolerance, f"{device} {corner} {name}"

        # back from the simulated gm/ID to the bias
        found = table.at("vgs", gm_id=simulated["gm_id"], vds=vds, vsb=vsb)
        worst["vgs"] = max(worst["vgs"], abs(found - vgs))
        print(f"{device} L={length:g} {corner} VGS at the simulated gm/ID: {found:.4f} V against {vgs} V")
        assert abs(found - vgs) < VGS_TOLERANCE

    print("largest differences: " + ", ".join(
        f"{name} {100 * value:.2f} %" if name != "vgs" else f"VGS {1000 * value:.1f} mV" for name, value in worst.items()))


def test_section_gives_the_library_operating_point(tmp_path):
    device = tables.DEVICES["nfet_01v8_lvt"]
    vectors = " ".join(f"@m.xm.msky130_fd_pr__{device.name}[{name}]" for name in tables.SAVED)
    body = f"""vg g 0 0.7
vd d 0 0.6
vb b 0 -0.2
xm d g 0 b sky130_fd_pr__{device.name} w=5 l=0.35 nf=1
.control
set numdgt=10
op
print {vectors}
.endc
.end
"""
    section = "\n".join(tables.library_section(LIBRARY, "ss"))
    through_section = run_deck(tmp_path / "section", f"* section\n{section}\n.temp -20\n{body}")
    through_library = run_deck(tmp_path / "library", f"* library\n.lib {LIBRARY} ss\n.temp -20\n{body}")

    pattern = r"(?m)^@m\S+\[(\w+)\] = (\S+)"
    from_section = dict(re.findall(pattern, through_section))
    from_library = dict(re.findall(pattern, through_library))
    assert set(from_section) == set(tables.SAVED)
    for name in tables.SAVED:
        assert float(from_section[name]) == pytest.approx(float(from_library[name]), rel=1e-9), name


def test_missing_section_fails():
    with pytest.raises(TableError, match="no section nokit"):
        tables.library_section(LIBRARY, "nokit")


# finger widths and junctions, from small tables built here

SMALL_GRID = tables.Grid((0.3, 0.6), (0.0, 0.6))


def build_small(folder, device, length, widths) -> Tables:
    for width in widths:
        status = tables.build(out=folder, corners_file=ROOT / tables.CORNERS_FILE, jobs=1, devices=[device],
                              lengths=[length], corner_names=["tt_room"], grid=SMALL_GRID, width=width)
        assert status == 0
    return Tables(folder, ROOT / tables.CORNERS_FILE)


def section_deck(title: str, body: str) -> str:
    section = "\n".join(tables.library_section(LIBRARY, "tt"))
    return f"* {title}\n{section}\n.temp 27\n{body}"


def figures(output: str, names) -> dict[str, float]:
    found = {name: re.findall(rf"(?m)^{name} = (\S+)", output) for name in names}
    if any(len(values) != 1 for values in found.values()):
        raise RuntimeError(f"a figure is missing\n{output[-2000:]}")
    return {name: float(values[0]) for name, values in found.items()}


# The kit's models are binned in W. Both widths fall in other bins than 5 um,
# so the 5 um table scaled up must miss by more than the tolerance.
@pytest.mark.parametrize("device, length, width", [("nfet_01v8_lvt", 0.15, 8.0), ("pfet_01v8_lvt", 0.75, 1.0)])
def test_current_of_fingers_matches_an_operating_point(tmp_path, device, length, width):
    fingers = 3
    sign = -1 if device.startswith("pfet") else 1
    built = build_small(tmp_path / "tables", device, length, (width, tables.WIDTH))

    body = f"""vg g 0 {0.7 * sign:g}
vd d 0 {0.6 * sign:g}
vb b 0 0
xm d g 0 b sky130_fd_pr__{device} w={fingers * width:g} l={length:g} nf={fingers}
.control
set numdgt=8
op
let drain = abs(i(vd))
echo "id = $&drain"
.endc
.end
"""
    output = run_deck(tmp_path / "op", section_deck(f"{device} of {fingers} fingers", body))
    simulated = figures(output, ["id"])["id"]

    found = built.current(device, "tt_room", length, width, fingers, vgs=0.7, vds=0.6)
    scaled = fingers * width / tables.WIDTH * built.lookup(device, "tt_room", length, "id", vgs=0.7, vds=0.6)
    print(f"{device} L={length:g} {fingers} x {width:g} um: simulated {simulated:.5g} A, "
          f"table {found:.5g} A ({100 * (found / simulated - 1):+.2f} %), "
          f"5 um table scaled {scaled:.5g} A ({100 * (scaled / simulated - 1):+.2f} %)")
    assert abs(found / simulated - 1) < 0.03
    assert abs(scaled / simulated - 1) > 0.03


def ac_capacitance(tmp_path, device: str, length: float, driven: str, read: str, frequency: float) -> float:
    """|Im I| / (2 pi f) at the read terminal of one 5 um finger at VGS 0.7 V and VDS 0.6 V, with
    an AC source on the driven terminal and one 0.29 um strip on each side (in um and um2)."""
    sign = -1 if device.startswith("pfet") else 1
    source = {"g": f"vg g 0 dc {0.7 * sign:g}", "d": f"vd d 0 dc {0.6 * sign:g}", "b": "vb b 0 dc 0"}
    source[driven] += " ac 1"
    body = "\n".join([*source.values(), f"xm d g 0 b sky130_fd_pr__{device} w=5 l={length:g} nf=1",
                      "+ ad=1.45 as=1.45 pd=10.58 ps=10.58", ".control", "set numdgt=8",
                      f"ac lin 1 {frequency:g} {frequency:g}",
                      f"let capacitance = abs(imag(i(v{read})))/(2*pi*{frequency:g})",
                      'echo "capacitance = $&capacitance"', ".endc", ".end", ""])
    output = run_deck(tmp_path / "ac", section_deck(f"{device} {driven} driven", body))
    return figures(output, ["capacitance"])["capacitance"]


# Driving the drain and reading the bulk current gives the junction plus the
# intrinsic drain-bulk term, which is 1 % of it or less in saturation.
CDB_TOLERANCE = 0.03


@pytest.mark.parametrize("device, length", [("nfet_01v8_lvt", 0.5), ("pfet_01v8_lvt", 1.0)])
def test_junction_capacitance_matches_an_ac_simulation(tmp_path, device, length):
    built = build_small(tmp_path / "tables", device, length, (tables.WIDTH,))
    simulated = ac_capacitance(tmp_path, device, length, "d", "b", 1e6)

    table = built.table(device, length, "tt_room")
    cdb = table.at("cdb", vgs=0.7, vds=0.6)
    error = cdb / simulated - 1
    print(f"{device} L={length:g}: cdb table {cdb:.4g} F, AC {simulated:.4g} F, {100 * error:+.2f} %")
    assert abs(error) < CDB_TOLERANCE

    # the source junction at the same reverse bias, with the same strip
    csb = table.at("csb", vgs=0.7, vds=0.3, vsb=0.6)
    print(f"{device} L={length:g}: csb at VSB 0.6 V {csb:.4g} F against cdb at VDS 0.6 V")
    assert csb == pytest.approx(cdb, rel=0.01)


# Driving the gate and holding the drain, the drain current's quadrature part is
# the transcapacitance plus the gate-drain capacitance.
CDG_TOLERANCE = 0.02


@pytest.mark.parametrize("device, length", [("nfet_01v8_lvt", 0.5), ("pfet_01v8_lvt", 0.75)])
def test_transcapacitance_matches_an_ac_simulation(tmp_path, device, length):
    built = build_small(tmp_path / "tables", device, length, (tables.WIDTH,))
    simulated = ac_capacitance(tmp_path, device, length, "g", "d", 1e7)

    table = built.table(device, length, "tt_room")
    cdg, cgd = table.at("cdg", vgs=0.7, vds=0.6), table.at("cgd", vgs=0.7, vds=0.6)
    print(f"{device} L={length:g}: cdg + cgd table {(cdg + cgd):.4g} F, AC {simulated:.4g} F")
    assert (cdg + cgd) / simulated - 1 == pytest.approx(0, abs=CDG_TOLERANCE)
    assert abs(cgd / simulated - 1) > CDG_TOLERANCE


# the builder

def build(tmp_path, *extra) -> int:
    return main(["tables", "--out", str(tmp_path / "tables"), "--corners", str(tmp_path / "corners.toml"),
                 "--device", "pfet_01v8_lvt", "--length", "0.35", "--vds", "0.2,0.6", "--vsb", "0,0.2", *extra])


def test_build_writes_skips_and_rebuilds(tmp_path, capsys):
    corners = tmp_path / "corners.toml"
    corners.write_text('[[corner]]\nname = "tt_room"\nprocess = "tt"\nvdd = 1.5\ntemp = 27\n'
                       '[[corner]]\nname = "ff_hot"\nprocess = "ff"\nvdd = 1.5\ntemp = 85\n')

    assert build(tmp_path) == 0
    printed = capsys.readouterr().out
    assert re.search(r"(?m)^\[  \d/2\] pfet_01v8_lvt L=0.35 um ff_hot: \d+\.\d s$", printed)
    assert re.search(r"(?m)^tables: 2 built, 0 already built, 0 failed in \d+\.\d s", printed)
    hot = read_table(tmp_path / "tables" / "pfet_01v8_lvt_l0.35_ff_hot.csv.gz", "pfet_01v8_lvt", 0.35, "ff_hot")
    assert hot.meta["temp"] == "85" and hot.meta["process"] == "ff"
    assert list(hot.vds) == [0.2, 0.6]

    assert build(tmp_path) == 0
    assert "tables: 0 built, 2 already built" in capsys.readouterr().out

    # a newer corners file makes every table out of date
    stamp = (tmp_path / "tables" / "pfet_01v8_lvt_l0.35_ff_hot.csv.gz").stat().st_mtime
    os.utime(corners, (stamp + 10, stamp + 10))
    assert build(tmp_path, "--corner", "ff_hot") == 0
    assert "tables: 1 built, 0 already built" in capsys.readouterr().out

    # so does another grid
    assert build(tmp_path, "--vsb", "0,0.3") == 0
    assert "tables: 2 built, 0 already built" in capsys.readouterr().out
    assert list(read_table(tmp_path / "tables" / "pfet_01v8_lvt_l0.35_tt_room.csv.gz").vsb) == [0.0, 0.3]


def test_build_without_the_kit_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "corners.toml").write_text('[[corner]]\nname = "tt_room"\nprocess = "tt"\nvdd = 1.5\ntemp = 27\n')
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert build(tmp_path) == 1
    assert f"no sky130 models at {tmp_path}/nokit/" in capsys.readouterr().err


def test_build_of_an_unknown_device_fails(tmp_path, capsys):
    (tmp_path / "corners.toml").write_text('[[corner]]\nname = "tt_room"\nprocess = "tt"\nvdd = 1.5\ntemp = 27\n')
    assert main(["tables", "--out", str(tmp_path), "--corners", str(tmp_path / "corners.toml"),
                 "--device", "nfet_nokit"]) == 1
    assert "'nfet_nokit' is not a device of the tables" in capsys.readouterr().err


def test_failed_run_fails_the_build(tmp_path, monkeypatch, capsys):
    # the native device has no model at L = 1 um, so ngspice stops
    monkeypatch.setitem(tables.DEVICES, "nfet_03v3_nvt", tables.Device("nfet_03v3_nvt", "n", (1.0,)))
    (tmp_path / "corners.toml").write_text('[[corner]]\nname = "tt_room"\nprocess = "tt"\nvdd = 1.5\ntemp = 27\n')
    status = tables.build(out=tmp_path / "tables", corners_file=tmp_path / "corners.toml",
                          devices=["nfet_03v3_nvt"], grid=tables.Grid((0.6,), (0.0,)))
    captured = capsys.readouterr()
    assert status == 1
    assert "tables: 0 built, 0 already built, 1 failed" in captured.out
    assert "nfet_03v3_nvt L=1 um tt_room" in captured.err and "ngspice reported an error" in captured.err
    assert not (tmp_path / "tables" / "nfet_03v3_nvt_l1_tt_room.csv.gz").exists()


@pytest.mark.parametrize("extra, message", [
    (["--device", "nfet_03v3_nvt", "--length", "1.0"], "L=1 um is outside the models of the chosen devices"),
    (["--device", "pfet_01v8_lvt", "--length", "0.15"], "L=0.15 um is outside the models"),
    (["--device", "nfet_01v8_lvt", "--width", "0.2"], "nfet_01v8_lvt: W=0.2 um is outside its models"),
    (["--device", "nfet_03v3_nvt", "--width", "nan"], "nfet_03v3_nvt: W=nan um is outside its models"),
])
def test_build_outside_the_models_fails(tmp_path, capsys, extra, message):
    (tmp_path / "corners.toml").write_text('[[corner]]\nname = "tt_room"\nprocess = "tt"\nvdd = 1.5\ntemp = 27\n')
    assert main(["tables", "--out", str(tmp_path / "tables"), "--corners", str(tmp_path / "corners.toml"),
                 *extra]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "tables").exists()


def test_build_of_another_width_and_length(tmp_path, capsys):
    (tmp_path / "corners.toml").write_text('[[corner]]\nname = "tt_room"\nprocess = "tt"\nvdd = 1.5\ntemp = 27\n')
    assert main(["tables", "--out", str(tmp_path / "tables"), "--corners", str(tmp_path / "corners.toml"),
                 "--device", "nfet_03v3_nvt", "--length", "0.65", "--width", "8", "--vds", "0.2,0.6",
                 "--vsb", "0,0.2"]) == 0
    assert "nfet_03v3_nvt L=0.65 um W=8 um tt_room" in capsys.readouterr().out
    found = Tables(tmp_path / "tables", tmp_path / "corners.toml").table("nfet_03v3_nvt", 0.65, "tt_room", 8)
    assert found.path.name == "nfet_03v3_nvt_l0.65_w8_tt_room.csv.gz"
    assert found.meta["w"] == "8"
    deck = tmp_path / "tables" / "runs" / "nfet_03v3_nvt_l0.65_w8_tt_room" / "sweep.sp"
    assert "w=8 l=0.65 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58" in deck.read_text()
    assert found.values["id_w"] == pytest.approx(found.values["id"] / 8, rel=1e-6)
