"""Plots of the device tables for doc/tables.rst (run by make plots)."""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from truscale.lookup import GREATEST, LEAST, Tables
from truscale.tables import DEVICES

OUT = Path("doc/tables")
VDS = 0.6
VSB = 0.0

# The corners are ranked by fT at this gm/ID and the device's middle length.
# The native device is already in moderate inversion at VGS = 0, so its
# swept gm/ID stays below 12 at the hot corners.
RANK_GM_ID = {"nfet_01v8_lvt": 12.0, "pfet_01v8_lvt": 12.0, "nfet_03v3_nvt": 5.0}

# column, axis label, lowest value shown (the deep weak-inversion tail is cut)
PANELS = [
    ("id_w", "ID/W (A/um)", 1e-9),
    ("ft", "fT (Hz)", 1e6),
    ("gain", "gm/gds", None),
]


def commit() -> str:
    done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"],
                          capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit("plot_tables: not in a git checkout")
    return done.stdout.strip()


def branch(table, column):
    """The gm/ID branch above its peak at VDS, VSB, with the column on it."""
    vsb = int(np.flatnonzero(np.isclose(table.vsb, VSB))[0])
    vds = int(np.flatnonzero(np.isclose(table.vds, VDS))[0])
    gm_id = table.values["gm_id"][vsb, vds]
    peak = int(np.argmax(gm_id))
    return gm_id[peak:], table.values[column][vsb, vds, peak:]


def plot(tables: Tables, device: str, stamp: str) -> tuple[Path, str, str]:
    lengths = DEVICES[device].lengths
    shown = (lengths[0], lengths[len(lengths) // 2], lengths[-1])
    middle = shown[1]
    rank = {"gm_id": RANK_GM_ID[device], "vds": VDS, "vsb": VSB}
    slow, _ = tables.worst(device, middle, "ft", LEAST, **rank)
    fast, _ = tables.worst(device, middle, "ft", GREATEST, **rank)

    figure, axes = plt.subplots(1, len(PANELS), figsize=(13, 4.2), constrained_layout=True)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for axis, (column, label, lowest) in zip(axes, PANELS):
        for colour, length in zip(colours, shown):
            for corner, style in ((slow, "--"), ("tt_room", "-"), (fast, ":")):
                x, y = branch(tables.table(device, length, corner), column)
                axis.plot(x, y, style, color=colour, label=f"L={length:g} um, {corner}")
        axis.set_xlabel("gm/ID (1/V)")
        axis.set_ylabel(label)
        axis.set_yscale("log")
        if lowest is not None:
            axis.set_ylim(bottom=lowest)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.suptitle(f"{device}, W = 5 um, VDS = {VDS} V, VSB = {VSB:g} V "
                    f"(make plots, doc/plot_tables.py at {stamp})", fontsize=10)

    path = OUT / f"{device}.png"
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return path, slow, fast


def main() -> int:
    stamp = commit()
    OUT.mkdir(parents=True, exist_ok=True)
    tables = Tables()
    for device in DEVICES:
        path, slow, fast = plot(tables, device, stamp)
        print(f"wrote {path}: slowest {slow}, fastest {fast} by fT at gm/ID {RANK_GM_ID[device]:g} 1/V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
