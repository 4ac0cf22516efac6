"""Device tables: one ngspice sweep per device, L and corner, stored as compressed CSV."""

import gzip
import io
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from truscale import kit

GENERATOR = "truscale tables (truscale/tables.py)"

CORNERS_FILE = Path("signoff/integrator.release.limits.toml")
TABLES_DIR = Path("build/tables")
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

WIDTH = 5.0

# Diffusion beyond the gate on each side of a finger, in um. The swept finger
# gets one strip as drain and one as source, and a device of nf fingers has
# nf // 2 + 1 drain and (nf + 1) // 2 source strips (drains on the even
# contacts, as layout/parts.tcl places them).
DIFFUSION = 0.29

VGS_STEP = 0.01
VDS = (0.025, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.75, 1.0, 1.25, 1.5)
VSB = (0.0, 0.15, 0.3, 0.45, 0.6, 0.75)

# values ngspice gives for the model instance, in the order of the sweep files
SAVED = ("id", "gm", "gds", "gmbs", "vth", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo", "capbd", "capbs", "cdg")

COLUMNS = ("vsb", "vds", "vgs", "id", "gm", "gds", "gmb", "vth", "cgg", "cgs", "cgd", "cdb", "csb", "cdg",
           "gm_id", "id_w", "ft", "gain")

HEADER_KEYS = ("kit", "device", "l", "w", "nf", "corner", "process", "temp", "vdd", "vds", "vsb")

RUN_TIMEOUT = 300


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    lengths: tuple[float, ...]
    length_range: tuple[float, float] = (0.0, math.inf)
    width_range: tuple[float, float] = (0.0, math.inf)


# L and W ranges of the kit's model bins, in um. The native device's models
# end at L = 0.908 um.
DEVICES = {
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", "n", (0.15, 0.25, 0.35, 0.5, 1.0, 2.0), (0.15, 20.2), (0.42, 1010)),
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", "p", (0.35, 0.5, 0.75, 1.0, 1.5, 2.0), (0.35, 20.2), (0.42, 1010)),
    "nfet_03v3_nvt": Device("nfet_03v3_nvt", "n", (0.5, 0.55, 0.6, 0.7, 0.8, 0.9), (0.5, 0.908), (0.42, 101)),
}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


@dataclass(frozen=True)
class Grid:
    vds: tuple[float, ...] = VDS
    vsb: tuple[float, ...] = VSB


def load_corners(path: Path = CORNERS_FILE) -> list[Corner]:
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise TableError(f"{path}: no such corners file") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: not TOML ({error})") from None

    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise TableError(f"{path}: no [[corner]] entries")

    corners = []
    for number, entry in enumerate(entries, 1):
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["temp"]), float(entry["vdd"]))
        except (KeyError, TypeError, ValueError):
            raise TableError(f"{path}: corner {number} needs name, process, temp and vdd") from None
        if corner.process not in ("tt", "ss", "ff", "sf", "fs"):
            raise TableError(f"{path}: corner {corner.name}: process {corner.process!r} is not a section of the kit")
        corners.append(corner)
    return corners


def table_name(device: str, length: float, corner: str, width: float = WIDTH) -> str:
    if math.isclose(width, WIDTH):
        return f"{device}_l{length:g}_{corner}.csv.gz"
    return f"{device}_l{length:g}_w{width:g}_{corner}.csv.gz"


def diffusion_strip(width: float) -> dict[str, float]:
    """Area (um2) and perimeter (um) of one diffusion strip beside a finger, as the kit's subcircuits take them."""
    return {"area": width * DIFFUSION, "perimeter": 2 * (width + DIFFUSION)}


def kit_library() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    library = Path(root) / LIBRARY
    if not library.is_file():
        raise TableError(f"no {kit.NAME} models at {library} (PDK_ROOT={root})")
    return library


def library_section(library: Path, process: str) -> list[str]:
    """The lines of one corner section of the kit's library, with the include paths made absolute.

    ngspice reads every section of the combined library for a .lib line, which
    took 4 s a run here against 0.2 s for the section's own lines.
    tests/test_tables_sim.py holds both forms to the same operating point.
    """
    lines = library.read_text().splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.split()[:2] == [".lib", process])
        end = next(i for i in range(start, len(lines)) if lines[i].split()[:2] == [".endl", process])
    except StopIteration:
        raise TableError(f"{library}: no section {process}") from None

    section = []
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0].lower() == ".include":
            path = Path(words[1].strip("'\""))
            if not path.is_absolute():
                path = library.parent / path
            section.append(f".include {path}")
        elif words and words[0].lower() == ".lib":
            raise TableError(f"{library}: section {process} has a nested .lib line, which is not expanded")
        else:
            section.append(line)
    return section


def _instance(device: Device) -> str:
    return f"m.xm.msky130_fd_pr__{device.name}"


def sweep_deck(device: Device, length: float, corner: Corner, section: list[str], grid: Grid,
               width: float = WIDTH) -> str:
    sign = -1 if device.polarity == "p" else 1
    vectors = " ".join(f"@{_instance(device)}[{name}]" for name in SAVED)

    # the kit's .option scale=1u makes these um and um2
    strip = diffusion_strip(width)
    geometry = (f"w={width:g} l={length:g} nf=1 ad={strip['area']:.6g} as={strip['area']:.6g} "
                f"pd={strip['perimeter']:.6g} ps={strip['perimeter']:.6g}")

    lines = [
        f"* {device.name} L={length:g} um W={width:g} um at {corner.name}, written by {GENERATOR}",
        *section,
        f".temp {corner.temp:g}",
        "vg g 0 0",
        "vd d 0 0",
        "vb b 0 0",
        f"xm d g 0 b sky130_fd_pr__{device.name} {geometry}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
        f"save {vectors}",
    ]
    for i, vsb in enumerate(grid.vsb):
        for j, vds in enumerate(grid.vds):
            lines += [
                f"alter vd dc={sign * vds:g}",
                f"alter vb dc={-sign * vsb:g}",
                f"dc vg 0 {sign * corner.vdd:g} {sign * VGS_STEP:g}",
                f"wrdata sweep_{i}_{j}.txt {vectors}",
                "destroy all",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def vgs_grid(vdd: float) -> np.ndarray:
    return np.round(np.arange(round(vdd / VGS_STEP) + 1) * VGS_STEP, 6)


def _read_sweep(path: Path, expected: np.ndarray) -> np.ndarray:
    if not path.is_file():
        raise TableError(f"{path}: ngspice wrote no sweep file")
    try:
        values = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise TableError(f"{path}: unreadable ({error})") from None
    if values.shape != (len(expected), 1 + len(SAVED)):
        raise TableError(f"{path}: expected {len(expected)} rows of {1 + len(SAVED)} values, got {values.shape}")
    if not np.all(np.isfinite(values)):
        raise TableError(f"{path}: a value is not finite")
    if np.max(np.abs(np.abs(values[:, 0]) - expected)) > 1e-6:
        raise TableError(f"{path}: the sweep points are not the VGS grid")
    return values[:, 1:]


def collect(folder: Path, corner: Corner, grid: Grid, width: float = WIDTH) -> dict[str, np.ndarray]:
    """Reads a finished run folder into the table's columns, one row per (vsb, vds, vgs)."""
    vgs = vgs_grid(corner.vdd)
    rows = {name: [] for name in COLUMNS}
    for i, vsb in enumerate(grid.vsb):
        for j, vds in enumerate(grid.vds):
            saved = dict(zip(SAVED, _read_sweep(folder / f"sweep_{i}_{j}.txt", vgs).T))
            rows["vsb"].append(np.full(len(vgs), vsb))
            rows["vds"].append(np.full(len(vgs), vds))
            rows["vgs"].append(vgs)
            rows["id"].append(saved["id"])
            rows["gm"].append(saved["gm"])
            rows["gds"].append(saved["gds"])
            rows["gmb"].append(saved["gmbs"])
            rows["vth"].append(saved["vth"])

            # ngspice gives the intrinsic charge derivatives and the overlaps apart
            rows["cgg"].append(saved["cgg"] + saved["cgso"] + saved["cgdo"] + saved["cgbo"])
            rows["cgs"].append(-saved["cgs"] + saved["cgso"])
            rows["cgd"].append(-saved["cgd"] + saved["cgdo"])

            # junctions only, the intrinsic bulk charge is not in these
            rows["cdb"].append(np.abs(saved["capbd"]))
            rows["csb"].append(np.abs(saved["capbs"]))

            # The drain charge's gate derivative, which delays the drain current near fT.
            # It is negative in ngspice's sign and kept as a magnitude like the others.
            rows["cdg"].append(-saved["cdg"])

    columns = {name: np.concatenate(parts) for name, parts in rows.items() if parts}
    for name in ("id", "gm", "gds", "gmb", "cgg", "cdb", "csb"):
        if np.any(columns[name] <= 0):
            raise TableError(f"{folder}: a value of {name} is not positive")
    columns["gm_id"] = columns["gm"] / columns["id"]
    columns["id_w"] = columns["id"] / width
    columns["ft"] = columns["gm"] / (2 * math.pi * columns["cgg"])
    columns["gain"] = columns["gm"] / columns["gds"]
    return columns


def header_line(meta: dict[str, str]) -> str:
    return f"# generated by {GENERATOR}: " + " ".join(f"{key}={meta[key]}" for key in HEADER_KEYS)


def write_table(path: Path, meta: dict[str, str], columns: dict[str, np.ndarray]) -> None:
    text = io.StringIO()
    text.write(header_line(meta) + "\n")
    text.write(",".join(COLUMNS) + "\n")
    np.savetxt(text, np.column_stack([columns[name] for name in COLUMNS]), fmt="%.7g", delimiter=",")

    # written beside and renamed, so an interrupted run leaves no half table
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as raw, gzip.GzipFile(fileobj=raw, mode="wb", mtime=0) as packed:
        packed.write(text.getvalue().encode())
    partial.replace(path)


def table_meta(device: Device, length: float, corner: Corner, grid: Grid, width: float = WIDTH) -> dict[str, str]:
    return {
        "kit": kit.NAME, "device": device.name, "l": f"{length:g}", "w": f"{width:g}", "nf": "1",
        "corner": corner.name, "process": corner.process, "temp": f"{corner.temp:g}", "vdd": f"{corner.vdd:g}",
        "vds": ",".join(f"{value:g}" for value in grid.vds), "vsb": ",".join(f"{value:g}" for value in grid.vsb),
    }


def up_to_date(path: Path, meta: dict[str, str], newest: float) -> bool:
    """A table is kept when it is newer than its inputs and was made for the same device, corner and grid."""
    if not path.is_file() or path.stat().st_mtime <= newest:
        return False
    try:
        with gzip.open(path, "rt") as stream:
            return stream.readline().rstrip("\n") == header_line(meta)
    except (OSError, EOFError, UnicodeDecodeError):
        return False


@dataclass(frozen=True)
class Job:
    device: Device
    length: float
    corner: Corner
    width: float = WIDTH

    @property
    def label(self) -> str:
        if math.isclose(self.width, WIDTH):
            return f"{self.device.name} L={self.length:g} um {self.corner.name}"
        return f"{self.device.name} L={self.length:g} um W={self.width:g} um {self.corner.name}"

    @property
    def stem(self) -> str:
        return table_name(self.device.name, self.length, self.corner.name, self.width).removesuffix(".csv.gz")

    def meta(self, grid: Grid) -> dict[str, str]:
        return table_meta(self.device, self.length, self.corner, grid, self.width)


def run_ngspice(folder: Path, name: str, text: str, timeout: int) -> str:
    """One batch run of a deck in its own folder with one thread; its output, or an error when
    ngspice is missing, runs past the timeout, fails or reports an error."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder.resolve())}, timeout=timeout)
    except FileNotFoundError:
        raise TableError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise TableError(f"{folder}: ngspice ran past {timeout} s") from None
    output = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(output)
    if done.returncode != 0 or re.search(r"(?i)\berror\b", output):
        raise TableError(f"{folder}: ngspice reported an error (see ngspice.log)")
    return output


def run_job(job: Job, out: Path, library: Path, grid: Grid) -> float:
    start = time.monotonic()
    folder = out / "runs" / job.stem
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("sweep_*.txt"):
        old.unlink()

    section = library_section(library, job.corner.process)
    run_ngspice(folder, "sweep.sp", sweep_deck(job.device, job.length, job.corner, section, grid, job.width),
                RUN_TIMEOUT)

    columns = collect(folder, job.corner, grid, job.width)
    write_table(out / f"{job.stem}.csv.gz", job.meta(grid), columns)
    for sweep in folder.glob("sweep_*.txt"):
        sweep.unlink()
    return time.monotonic() - start


def _inside(value: float, limits: tuple[float, float]) -> bool:
    return limits[0] - 1e-9 <= value <= limits[1] + 1e-9


def _lengths_of(device: Device, lengths) -> list[float]:
    """The standard grid, or the given lengths that the device's models cover."""
    if not lengths:
        return list(device.lengths)
    chosen = []
    for length in lengths:
        length = next((value for value in device.lengths if math.isclose(value, length)), length)
        if _inside(length, device.length_range) and not any(math.isclose(length, value) for value in chosen):
            chosen.append(length)
    return chosen


def jobs_for(corners: list[Corner], devices=None, lengths=None, corner_names=None, width: float = WIDTH) -> list[Job]:
    chosen = []
    for device in DEVICES.values():
        if devices and device.name not in devices:
            continue
        for length in _lengths_of(device, lengths):
            for corner in corners:
                if corner_names and corner.name not in corner_names:
                    continue
                chosen.append(Job(device, length, corner, width))
    return chosen


def build(out: Path = TABLES_DIR, corners_file: Path = CORNERS_FILE, jobs: int | None = None,
          devices=None, lengths=None, corner_names=None, grid: Grid = Grid(), force: bool = False,
          width: float = WIDTH) -> int:
    start = time.monotonic()
    library = kit_library()
    corners = load_corners(corners_file)

    for name in devices or ():
        if name not in DEVICES:
            raise TableError(f"{name!r} is not a device of the tables ({', '.join(DEVICES)})")
    for name in corner_names or ():
        if name not in {corner.name for corner in corners}:
            raise TableError(f"{name!r} is not a corner of {corners_file}")

    # the kit's models stop at their outermost bins, so check L and W before any run
    chosen = [device for device in DEVICES.values() if not devices or device.name in devices]
    for device in chosen:
        if not _inside(width, device.width_range):
            low, high = device.width_range
            raise TableError(f"{device.name}: W={width:g} um is outside its models ({low:g} to {high:g} um)")
    for length in lengths or ():
        if not any(_inside(length, device.length_range) for device in chosen):
            ranges = ", ".join(f"{device.name} {device.length_range[0]:g} to {device.length_range[1]:g} um"
                               for device in chosen)
            raise TableError(f"L={length:g} um is outside the models of the chosen devices ({ranges})")
    todo = jobs_for(corners, devices, lengths, corner_names, width)
    if not todo:
        raise TableError("no table matches the chosen devices, lengths and corners")

    # a table is rebuilt when its generator, the corners or the kit's models are newer
    inputs = [Path(__file__), Path(corners_file), library, library.parent / "continuous" / "models_fet.spice"]
    newest = max(path.stat().st_mtime for path in inputs)
    pending = [job for job in todo if force or not up_to_date(out / f"{job.stem}.csv.gz", job.meta(grid), newest)]
    skipped = len(todo) - len(pending)

    workers = jobs or len(os.sched_getaffinity(0))
    failures = []
    busy = 0.0
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_job, job, out, library, grid): job for job in pending}
        for count, future in enumerate(as_completed(futures), 1):
            job = futures[future]
            try:
                seconds = future.result()
            except TableError as error:
                failures.append(f"{job.label}: {error}")
                print(f"[{count:3d}/{len(pending)}] {job.label}: failed", flush=True)
                continue
            busy += seconds
            print(f"[{count:3d}/{len(pending)}] {job.label}: {seconds:.1f} s", flush=True)

    total = time.monotonic() - start
    print(f"tables: {len(pending) - len(failures)} built, {skipped} already built, {len(failures)} failed "
          f"in {total:.1f} s on {workers} workers (runs {busy:.1f} s together)")
    for failure in failures:
        print(f"tables: {failure}", file=sys.stderr)
    return 1 if failures else 0

