#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from buka.snm import CurveError, read_butterfly, static_noise_margin  # noqa: E402

SIZE = (6.4, 4.8)
DPI = 100
SOURCE = "transistor-level run of the macro with the extracted column"


class PlotError(Exception):
    pass


# RUN FOLDERS

def find_run(folders, bench, name):
    """The one file `name` in a nominal run of `bench`, FOLDER/spec/BENCH/CORNER, at or below the folders."""
    found = set()
    for folder in folders:
        for path in [folder / name, *folder.rglob(name)]:
            run = path.resolve().parent
            if path.is_file() and run.parent.name == bench and "_sample_" not in run.name:
                found.add(path.resolve())
    if not found:
        raise PlotError(f"no {name} from the {bench} bench under {' '.join(map(str, folders))}")
    if len(found) > 1:
        raise PlotError(f"more than one {name} from the {bench} bench: " + " ".join(map(str, sorted(found))))
    return found.pop()


def corner(run):
    """Process, supply and temperature of a run, from the header that signoff wrote into it."""
    header = run / "header.spice"
    if not header.is_file():
        header = run / "run.sp"
    try:
        text = header.read_text()
    except OSError:
        raise PlotError(f"{run} holds neither header.spice nor run.sp") from None
    process = re.search(r"^\.lib \S*cornerMOSlv\.lib mos_(\w+)", text, re.M)
    vdd = re.search(r"^\.param vdd=(\S+)", text, re.M)
    temp = re.search(r"^\.temp (\S+)", text, re.M)
    if not (process and vdd and temp):
        raise PlotError(f"{header} does not give the process, supply and temperature")
    return process.group(1), float(vdd.group(1)), float(temp.group(1))


def corner_text(run):
    process, vdd, temp = corner(run)
    return f"{process}, {vdd:g} V, {temp:g} C"


def waves(path):
    """Columns of a wrdata table by vector name, time in ns."""
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
        table = np.array(lines[1:], dtype=float)
    except (OSError, ValueError):
        raise PlotError(f"{path} is not a wrdata table") from None
    names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in lines[0]]
    if names[0] != "time" or table.ndim != 2 or table.shape[1] != len(names) or len(table) < 2:
        raise PlotError(f"{path} is not a wrdata table")
    columns = dict(zip(names, table.T))
    columns["time"] = columns["time"] * 1e9
    return columns


def crossings(time, trace, level, rise=True):
    """Times at which `trace` rises (or falls) through `level`."""
    above = trace >= level
    edges = np.flatnonzero((~above[:-1] & above[1:]) if rise else (above[:-1] & ~above[1:]))
    return time[edges] + (level - trace[edges]) * (time[edges + 1] - time[edges]) / (trace[edges + 1] - trace[edges])


def first(times, what):
    if not len(times):
        raise PlotError(f"no {what} in the waveforms")
    return times[0]


def finish(figure, axes, png):
    axes[-1].set_xlabel("time (ns)")
    figure.supylabel("voltage (V)", fontsize=10)
    for ax in axes:
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5), frameon=False)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


# READ

def plot_read(path, png):
    data = waves(path)
    time = data["time"]
    lines = [name for name in data if name.startswith("xmem.wl")]
    if len(lines) != 1:
        raise PlotError(f"{path} should hold exactly one word line")
    line = lines[0]
    word = line.removeprefix("xmem.wl")
    half = data["clk"].max() / 2

    # the clock edge that opens the plotted word line
    opened = first(crossings(time, data[line], half), f"rise of WL{word}")
    edges = crossings(time, data["clk"], half)
    edge = first(edges[edges < opened][::-1], "clock edge before the word line")
    window = (time >= edge - 1) & (time <= edge + 5)
    t = time[window]
    q = data["q0"][window]
    access = first(crossings(t, q, half, rise=q[-1] > half)[::-1], "Q0 edge after the clock") - edge

    figure, axes = plt.subplots(3, 1, figsize=SIZE, sharex=True, height_ratios=[2, 1.4, 1])
    axes[0].plot(t, data["clk"][window], label="CLK")
    axes[0].plot(t, data[line][window], label=f"WL{word}")
    axes[0].plot(t, data["xmem.sae"][window], label="SAE")
    axes[1].plot(t, data["xmem.bl0"][window], label="BL0")
    axes[1].plot(t, data["xmem.blb0"][window], label="BLB0")
    axes[2].plot(t, q, color="black", label="Q0")
    axes[0].set_title(f"Read of word {word} at {corner_text(path.parent)}, CLK to Q0 {access:.2f} ns\n{SOURCE}",
                      fontsize=9)
    finish(figure, axes, png)


# WAKE

def plot_wake(path, png):
    data = waves(path)
    time = data["time"]
    half = data["clk"].max() / 2
    release = first(crossings(time, data["sleep_req"], half, rise=False), "fall of SLEEP_REQ")
    valid = first(crossings(time, data["q0"], half)[::-1], "rise of Q0")
    window = time >= release - 10
    t = time[window]

    figure, axes = plt.subplots(4, 1, figsize=(6.4, 5.2), sharex=True)
    axes[0].plot(t, data["sleep_req"][window], linestyle="--", label="SLEEP_REQ")
    axes[0].plot(t, data["sleep"][window], label="SLEEP")
    axes[1].plot(t, data["iso"][window], label="ISO")
    axes[1].plot(t, data["ready"][window], label="READY")
    axes[2].plot(t, data["xmem.vddp"][window], label="VDDP")
    axes[2].plot(t, data["xmem.vdda"][window], label="VDDA")
    axes[3].plot(t, data["clk"][window], color="grey", label="CLK")
    axes[3].plot(t, data["q0"][window], color="black", label="Q0")
    axes[0].set_title(f"Wake at {corner_text(path.parent)}, SLEEP_REQ release to Q0 of the first read "
                      f"{valid - release:.1f} ns\n{SOURCE}", fontsize=9)
    finish(figure, axes, png)


# BUTTERFLIES

def butterfly_panel(ax, path, supply, title):
    try:
        u, v1, v2 = read_butterfly(path)
        snm = static_noise_margin(u, v1, v2)
    except CurveError as error:
        raise PlotError(f"{path}: {error}") from None
    root2 = 2 ** 0.5
    ax.plot((u + v1) / root2, (v1 - u) / root2, label="QB = F(Q)")
    ax.plot((u + v2) / root2, (v2 - u) / root2, label="Q = F(QB)")

    # In the rotated axes the widest gap of a lobe is the diagonal of its square.
    for gap in (np.where(u < 0, v1 - v2, -np.inf), np.where(u > 0, v2 - v1, -np.inf)):
        i = np.argmax(gap)
        low = min(v1[i], v2[i])
        side = gap[i] / root2
        ax.add_patch(Rectangle(((u[i] + low) / root2, (low - u[i]) / root2), side, side,
                               fill=False, color="grey", linestyle=":"))

    # The rotated sweep drives each half past its rail; only the rail-to-rail square is shown.
    margin = 0.03 * supply
    ax.set_xlim(-margin, supply + margin)
    ax.set_ylim(-margin, supply + margin)
    ax.set_xlabel("Q (V)")
    ax.set_ylabel("QB (V)")
    ax.set_aspect("equal")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="upper right")
    ax.set_title(f"{title}\nSNM {snm * 1000:.0f} mV", fontsize=9)


def retention_voltage(run):
    log = run / "command.log"
    match = re.search(r"^vdda_v = (\S+)", log.read_text(), re.M) if log.is_file() else None
    if not match:
        raise PlotError(f"{run / 'command.log'} does not give vdda_v")
    return float(match.group(1))


def plot_butterflies(read_path, hold_path, png):
    process, vdd, temp = corner(read_path.parent)
    hold_process, hold_vdd, hold_temp = corner(hold_path.parent)
    if (process, vdd, temp) != (hold_process, hold_vdd, hold_temp):
        raise PlotError(f"snm_read and snm_hold ran at different corners: {read_path.parent} {hold_path.parent}")
    vdda = retention_voltage(hold_path.parent)

    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.8))
    butterfly_panel(axes[0], read_path, vdd, f"Read, word line and bitlines at {vdd:g} V")
    butterfly_panel(axes[1], hold_path, vdda, f"Hold on the clamp, VDDA {vdda:.3f} V")
    figure.suptitle(f"Bitcell butterflies at {process}, {vdd:g} V, {temp:g} C, no mismatch\n"
                    "transistor-level DC sweep of the bitcell schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+", type=Path, help="run folders, or a folder above them")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()

    try:
        missing = [str(folder) for folder in args.folders if not folder.is_dir()]
        if missing:
            raise PlotError(f"not a folder: {' '.join(missing)}")
        read = find_run(args.folders, "read", "read_waves.txt")
        wake = find_run(args.folders, "wake", "wake_waves.txt")
        snm_read = find_run(args.folders, "snm_read", "butterfly.txt")
        snm_hold = find_run(args.folders, "snm_hold", "butterfly.txt")
        args.out.mkdir(parents=True, exist_ok=True)
        plot_read(read, args.out / "read_timing.png")
        plot_wake(wake, args.out / "wake_timing.png")
        plot_butterflies(snm_read, snm_hold, args.out / "butterflies.png")
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
