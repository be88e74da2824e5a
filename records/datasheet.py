"""Draw the datasheet's curves (doc/*.png) from recorded runs and print the sensitivity at each corner.

Run by `make datasheet`, which makes any missing run first.
"""

import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
TARGET_V = 1.6
LOAD = 10e-6
TRANSISTOR_WAKE_US = 46.7    # make wake at tt, design notes (Wake from an empty store)
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class RecordError(Exception):
    """A recorded run is missing or did not print what a curve needs."""


def figures(run):
    """name = number lines from a run's deck log and post log."""
    found = {}
    for name in ("run.log", "post.log"):
        path = os.path.join(run, name)
        if not os.path.isfile(path):
            continue
        with open(path, errors="replace") as handle:
            for line in handle:
                match = FIGURE.match(line.strip())
                if match:
                    try:
                        found[match.group(1)] = float(match.group(2))
                    except ValueError:
                        pass
    return found


def table(path, scale):
    """Columns of a wrdata file whose first column is named scale."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [[float(word) for word in line.split()] for line in handle if line.strip()]
    if not header or header[0] != scale or len(rows) < 2:
        raise RecordError(f"{path}: not a {scale} table")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(header)}


def only_run(folder, bench):
    runs = glob.glob(os.path.join(folder, "spec", bench, "tt*"))
    if len(runs) != 1:
        raise RecordError(f"{folder}: expected one {bench} run at tt, found {len(runs)}")
    return runs[0]


def finish(fig, axes, path):
    for axis in axes:
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


# RECTIFIER SWEEP

def sweep(folders):
    """{corner: [(pav_dbm, vout or None, starved)]} from every rect run under the folders."""
    runs = []
    for folder in folders:
        found = glob.glob(os.path.join(folder, "spec", "rect", "*_pav_dbm_*"))
        if not found:
            raise RecordError(f"{folder}: no rect runs; run make sensitivity")
        runs += found
    points = {corner: [] for corner in CORNERS}
    for run in runs:
        corner, power = re.match(r"(.+)_pav_dbm_(\S+)$", os.path.basename(run)).groups()
        if corner in points:
            points[corner].append((float(power), figures(run).get("vout"), below_lowest_level(run)))
    for corner in CORNERS:
        if not points[corner]:
            raise RecordError(f"no rect runs at {corner}")
        points[corner].sort()
    return points


def below_lowest_level(run):
    """True where rect found under 10 uA even at its lowest held level, 1.4 V."""
    path = os.path.join(run, "run.log")
    with open(path, errors="replace") as handle:
        return "the held levels do not bracket 10 uA" in handle.read()


def sensitivity(points):
    """The available power for TARGET_V into 10 uA, as text.

    Interpolated between two runs that bracket it, else bounded by the highest run without a
    figure and the lowest run above TARGET_V.
    """
    measured = [(power, vout) for power, vout, _ in points if vout is not None]
    for (p_low, v_low), (p_high, v_high) in zip(measured, measured[1:]):
        if v_low < TARGET_V <= v_high:
            edge = p_low + (TARGET_V - v_low) * (p_high - p_low) / (v_high - v_low)
            return f"{edge:.2f} dBm", edge
    above = [power for power, vout in measured if vout >= TARGET_V]
    if not above:
        return "no run reached 1.6 V", None
    lowest = min(above)
    starved = [power for power, _, low in points if low and power < lowest]
    if starved:
        return f"between {max(starved):g} and {lowest:g} dBm", None
    return f"below {lowest:g} dBm; the runs under it gave no figure", None


def plot_sweep(points, path):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.2), sharex=True)
    for corner in CORNERS:
        power = [p for p, v, _ in points[corner] if v is not None]
        vout = [v for _, v, _ in points[corner] if v is not None]
        top.plot(power, vout, "o-", color=COLOURS[corner], label=corner, markersize=3)
        efficiency = [100 * v * LOAD / (1e-3 * 10 ** (p / 10)) for p, v in zip(power, vout)]
        bottom.plot(power, efficiency, "o-", color=COLOURS[corner], label=corner, markersize=3)
        _, edge = sensitivity(points[corner])
        if edge is not None:
            top.plot([edge], [TARGET_V], "x", color=COLOURS[corner], markersize=8)
    top.axhline(TARGET_V, color="grey", linestyle="--", linewidth=0.8)
    top.set_ylabel("vrec into 10 uA (V)")
    top.legend(loc="upper left", fontsize=8)
    bottom.set_ylabel("10 uA x vrec / available (%)")
    bottom.set_xlabel("available power (dBm)")
    finish(fig, (top, bottom), path)


# REGULATOR LOOP

def plot_loop(folder, path):
    runs = sorted(glob.glob(os.path.join(folder, "spec", "ldo_loop", "tt_iload_*")))
    if not runs:
        raise RecordError(f"{folder}: no ldo_loop runs at tt")
    fig, (gain, phase) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for run in runs:
        load = os.path.basename(run).split("_iload_")[1]
        loop = table(os.path.join(run, "loop.txt"), "frequency")
        margin = figures(run).get("pm_deg")
        label = f"{load}A" if margin is None else f"{load}A, margin {margin:.0f} deg"
        gain.semilogx(loop["frequency"], loop["loop_db"], label=label)
        phase.semilogx(loop["frequency"], loop["loop_deg"], label=label)
    gain.axhline(0, color="grey", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    gain.legend(fontsize=8)
    phase.axhline(-180, color="grey", linewidth=0.8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    finish(fig, (gain, phase), path)


# READER FRAME

def plot_frame(folder, path):
    slow = table(os.path.join(only_run(folder, "frontend"), "slow.txt"), "time")
    time = slow["time"] * 1e6
    fig, axes = plt.subplots(3, 1, figsize=(6, 5.5), sharex=True)
    axes[0].plot(time, slow["venv"], label="venv")
    axes[0].plot(time, slow["vdref"], label="vdref")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=8, loc="lower right")
    axes[1].plot(time, slow["rx"], label="rx")
    axes[1].plot(time, slow["tx"], label="tx")
    axes[1].set_ylabel("V")
    axes[1].legend(fontsize=8, loc="lower right")
    axes[2].plot(time, slow["vreg"], label="vreg")
    axes[2].plot(time, slow["vrec"] - 0.45, label="vrec - 0.45 V")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(fontsize=8, loc="lower right")
    finish(fig, axes, path)


# WAKE

def plot_wake(path_trace, path, transistor_us):
    """The model's wake at tt, with the transistors' wake time from make wake marked."""
    wake = table(path_trace, "time")
    fig, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(wake["time"] * 1e6, wake["vrec"], label="vrec, model")
    axis.plot(wake["time"] * 1e6, wake["vreg"], label="vreg, model")
    axis.axvline(transistor_us, color="grey", linestyle="--", linewidth=0.8,
                 label=f"vreg in range on transistors, {transistor_us:g} us")
    axis.axhspan(1.35, 1.45, color="grey", alpha=0.15)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("tt, -8 dBm, 1 uA on vreg, from an empty store", fontsize=9)
    axis.legend(fontsize=8, loc="lower right")
    finish(fig, (axis,), path)


def main(records, out):
    points = sweep([os.path.join(records, "sensitivity"), os.path.join(records, "sensitivity_edge")])
    plot_sweep(points, os.path.join(out, "rect_power.png"))
    plot_loop(os.path.join(records, "ldo_loop"), os.path.join(out, "ldo_loop.png"))
    plot_frame(os.path.join(records, "frame"), os.path.join(out, "frame.png"))
    plot_wake(os.path.join("build", "model_records", "wake_trace.txt"), os.path.join(out, "wake.png"),
              TRANSISTOR_WAKE_US)
    print("corner    sensitivity, 1.6 V into 10 uA")
    for corner in CORNERS:
        print(f"{corner:9} {sensitivity(points[corner])[0]}")

if __name__ == "__main__":
    try:
        main(sys.argv[1], sys.argv[2])
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
