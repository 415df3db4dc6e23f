import argparse
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.collections import LineCollection
from PIL import Image

from pam4.detector import degenerated_law, fit_degenerated, window_means
from pam4.eye import measure_file, read_waveform
from pam4.prbs import prbs_symbols, read_header

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STIMULUS = os.path.join(ROOT, "build", "stimulus", "eye.inc")
LEAD_IN = 8  # symbols that the eye bench leaves out
CORNERS = ("tt", "ss_hot")
LEVELS_MV = (10, 24.5, 33.2, 40)
STAIR = 1.5e-9  # length of each level of the measured staircase, s
DPI = 100


def run_folder(root, bench, corner):
    """A run's folder in an --out tree of signoff sim, or in a build/signoff tree of signoff run."""
    for candidate in (os.path.join(root, bench, "spec", bench, corner), os.path.join(root, "spec", bench, corner)):
        if os.path.isdir(candidate):
            return candidate
    raise FileNotFoundError(f"no {bench} run at {corner} under {root}")


def printed(path, name):
    with open(path) as file:
        match = re.search(rf"^{name} = (\S+)\s*$", file.read(), re.M)
    if not match:
        raise ValueError(f"{path}: {name} was not printed")
    return float(match.group(1))


def view(folder):
    """Whether the drawn cells of a run were extracted, from the cells file that signoff wrote."""
    with open(os.path.join(folder, "cells.spice")) as file:
        return "extracted core" if "extracted by Magic" in file.read() else "schematic"


def temperature(folder):
    with open(os.path.join(folder, "header.spice")) as file:
        match = re.search(r"^\.temp\s+(\S+)", file.read(), re.M)
    if not match:
        raise ValueError(f"{folder}: no .temp in header.spice")
    return float(match.group(1))


def read_columns(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[1] != columns or len(data) < 2:
        raise ValueError(f"{path}: expected {columns} columns and at least 2 rows, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: value not finite")
    return data


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    # A palette of 64 colours keeps the eye and layout pictures well under 100 kB.
    Image.open(path).convert("RGB").quantize(64).save(path, optimize=True)
    print(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


# EYE

def plot_eye(root, target):
    stimulus = read_header(STIMULUS)
    period = stimulus["period"]
    symbols = prbs_symbols(stimulus["symbols"], stimulus["seed"], stimulus["order"])
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(7.5, 3.2), sharey=True, layout="constrained")
    for axis, corner in zip(axes, CORNERS):
        folder = run_folder(root, "eye", corner)
        path = os.path.join(folder, "eye.txt")
        eye = measure_file(path, stimulus["seed"], stimulus["symbols"], period, order=stimulus["order"],
                           skip=LEAD_IN)
        time, value = read_waveform(path)
        offsets = np.linspace(-period, period, 201)
        traces = []
        for index in range(LEAD_IN, len(symbols)):
            instants = eye.latency + index * period + offsets
            if instants[0] >= time[0] and instants[-1] <= time[-1]:
                traces.append(np.column_stack((offsets * 1e12, np.interp(instants, time, value) * 1e3)))
        axis.add_collection(LineCollection(traces, linewidths=0.6, colors="tab:blue", alpha=0.35))
        axis.plot(np.zeros(4), eye.levels * 1e3, "k_", markersize=12)
        axis.set_xlim(-period * 1e12, period * 1e12)
        step = printed(os.path.join(folder, "command.log"), "step_min_mv")
        axis.set_title(f"{corner}, {view(folder)}, smallest step {step:.1f} mV", fontsize=9)
        axis.set_xlabel("time from the sampling instant (ps)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("outp - outn (mV)")
    axes[0].autoscale(axis="y")
    save(figure, target)


# FREQUENCY RESPONSE

def plot_response(root, target):
    figure, axis = plt.subplots(figsize=(6, 3.4), layout="constrained")
    for corner in CORNERS:
        folder = run_folder(root, "ac", corner)
        data = read_columns(os.path.join(folder, "ac_response.txt"), 3)
        frequency = data[:, 0]
        gain = 20 * np.log10(np.hypot(data[:, 1], data[:, 2]))
        bandwidth = printed(os.path.join(folder, "run.log"), "bw_ghz") * 1e9
        line, = axis.semilogx(frequency, gain, label=f"{corner}, {view(folder)}, {bandwidth / 1e9:.2f} GHz")
        axis.plot(bandwidth, np.interp(np.log10(bandwidth), np.log10(frequency), gain), "o", color=line.get_color())
    axis.set_xlim(1e6, 1e11)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("transimpedance (dB ohm)")
    axis.set_title("Collector node to differential output", fontsize=9)
    axis.grid(which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, target)


# SUPPLY REJECTION

def plot_psrr(root, target):
    figure, axis = plt.subplots(figsize=(6, 3.4), layout="constrained")
    for corner in CORNERS:
        folder = run_folder(root, "psrr", corner)
        data = read_columns(os.path.join(folder, "psrr_response.txt"), 6)
        worst = printed(os.path.join(folder, "command.log"), "psrr_db")
        for offset, label, style in ((0, "no carrier", "-"), (3, "top level", "--")):
            response = 20 * np.log10(np.hypot(data[:, offset + 1], data[:, offset + 2]))
            axis.semilogx(data[:, offset], response, style,
                          label=f"{corner}, {label}, {view(folder)}, worst {worst:.1f} dB" if offset == 0
                          else f"{corner}, {label}")
    axis.axhline(-20, color="k", linewidth=0.8)
    axis.set_xlim(1e6, 1e9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("outp - outn per volt of vdd (dB)")
    axis.set_title("Supply ripple to the differential output", fontsize=9)
    axis.grid(which="both", alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, target)


# ACQUISITION

ACQUIRE_CORNERS = ("tt", "ss_cold")
PREAMBLE_PERIOD = 400e-12


def moving_mean(time, value, width, spacing=1e-12):
    """Centred mean over a window of the given width, on a uniform grid."""
    grid = np.arange(time[0], time[-1], spacing)
    samples = int(round(width / spacing))
    if len(grid) <= samples:
        raise ValueError("waveform shorter than the averaging window")
    cumulative = np.concatenate(([0.0], np.cumsum(np.interp(grid, time, value))))
    means = (cumulative[samples:] - cumulative[:-samples]) / samples
    return grid[:len(means)] + width / 2, means


def plot_acquire(root, target):
    figure, axis = plt.subplots(figsize=(6, 3.4), layout="constrained")
    for corner in ACQUIRE_CORNERS:
        folder = run_folder(root, "acquire", corner)
        data = read_columns(os.path.join(folder, "burst_0ps.txt"), 6)
        time, tout, ref, acquire = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
        step = printed(os.path.join(folder, "command.log"), "step_mv") * 1e-3
        error = printed(os.path.join(folder, "command.log"), "error_steps")
        start = time[np.argmax(acquire > acquire.max() / 2)] + 0.5e-9
        centres, mean_tout = moving_mean(time, tout, PREAMBLE_PERIOD)
        _, mean_ref = moving_mean(time, ref, PREAMBLE_PERIOD)
        line, = axis.plot((centres - start) * 1e9, (mean_ref - mean_tout) / step,
                          label=f"{corner}, {view(folder)}, worst phase {error:.3f} step")
        released = time[len(acquire) - 1 - np.argmax(acquire[::-1] > acquire.max() / 2)]
        axis.axvline((released - start) * 1e9, color=line.get_color(), linewidth=0.8, linestyle=":")
    axis.axhspan(-0.1, 0.1, color="0.9")
    axis.set_ylim(-2, 1)
    axis.set_xlabel("time from the carrier's start (ns)")
    axis.set_ylabel("reference less TIA output (step)")
    axis.set_title("Reference during the preamble, means over 400 ps, acquire falls at the dotted line", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, target)


# NOISE

def plot_noise(root, target):
    figure, axis = plt.subplots(figsize=(6, 3.4), layout="constrained")
    for corner in CORNERS:
        folder = run_folder(root, "eye", corner)
        data = read_columns(os.path.join(folder, "noise_spectrum.txt"), 2)
        total = printed(os.path.join(folder, "command.log"), "noise_uv")
        label = f"{corner}, {view(folder)}, {total:.0f} uV rms, 10 MHz to 10 GHz"
        axis.semilogx(data[:, 0], data[:, 1] * 1e9, label=label)
    axis.set_xlim(1e7, 1e10)
    axis.set_ylim(bottom=0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz))")
    axis.set_title("Differential output noise with no carrier, from .noise", fontsize=9)
    axis.grid(which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, target)


# OFFSET

def read_offsets(root):
    folders = sorted(glob.glob(os.path.join(root, "trim", "spec", "trim", "ss_cold_sample_*")))
    if not folders:
        folders = sorted(glob.glob(os.path.join(root, "spec", "trim", "ss_cold_sample_*")))
    if not folders:
        raise FileNotFoundError(f"no trim samples at ss_cold under {root}")
    before = [printed(os.path.join(folder, "run.log"), "offset_before_mv") for folder in folders]
    after = [printed(os.path.join(folder, "run.log"), "offset_after_mv") for folder in folders]
    return np.array(before), np.array(after), view(folders[0])


def plot_offset(root, target):
    before, after, netlist = read_offsets(root)
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3), layout="constrained")
    axes[0].hist(before, bins=np.arange(-30, 30.1, 2.5), color="tab:gray", edgecolor="k", linewidth=0.5)
    axes[0].set_title("before the search", fontsize=9)
    axes[1].hist(after, bins=np.arange(-5, 5.01, 0.5), color="tab:blue", edgecolor="k", linewidth=0.5)
    axes[1].axvline(-4, color="tab:red", linestyle="--", linewidth=1, label="specification's limit")
    axes[1].axvline(4, color="tab:red", linestyle="--", linewidth=1)
    axes[1].set_title("after the search", fontsize=9)
    axes[1].legend(fontsize=8, loc="upper right")
    for axis in axes:
        axis.set_xlabel("output offset (mV)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel(f"seeds of {len(after)}")
    figure.suptitle(f"ss_cold, {netlist}", fontsize=9)
    save(figure, target)


# MODEL AGAINST TRANSISTORS

def model_folders(root):
    """Folders under the model runs that hold both staircases, by corner name."""
    folders = sorted({os.path.dirname(path) for path in
                      glob.glob(os.path.join(root, "model", "**", "staircase_*.txt"), recursive=True)})
    for folder in folders:
        for name in ("staircase_model.txt", "staircase_transistor.txt"):
            if not os.path.isfile(os.path.join(folder, name)):
                raise FileNotFoundError(f"{folder}: no {name}")
    return folders


def plot_staircase(folders, target):
    figure, axes = plt.subplots(1, len(folders), figsize=(3.2 * len(folders) + 0.6, 3), squeeze=False,
                                layout="constrained")
    for axis, folder in zip(axes[0], folders):
        for name, label, style in (("transistor", "transistors", "-"), ("model", "model", "--")):
            time, value = read_waveform(os.path.join(folder, f"staircase_{name}.txt"))
            axis.plot(time * 1e9, value * 1e3, style, label=label)
        axis.set_title(f"{os.path.basename(folder)}, model against transistors", fontsize=9)
        axis.set_xlabel("time (ns)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("outp - outn (mV)")
    axes[0][0].legend(fontsize=8)
    save(figure, target)


# LAYOUT

def plot_layout(target):
    pictures = [(plt.imread(os.path.join(ROOT, "layout", f"{cell}.png")), title) for cell, title in
                (("detector", "detector, 99.1 x 18.8 um"), ("tia", "tia, 19.7 x 46.3 um"))]
    # The detector is long and the TIA tall, so each gets a fixed share of the width.
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), width_ratios=[3, 1], layout="constrained")
    for axis, (image, title) in zip(axes, pictures):
        axis.imshow(image, interpolation="antialiased")
        axis.set_title(title, fontsize=9)
        axis.axis("off")
    save(figure, target)


# DETECTOR

def detector_figures(root):
    """Ic0, the collector current at each level of the eye staircase, its steps, and eta and R of the model's law."""
    for corner in CORNERS:
        folder = run_folder(root, "eye", corner)
        log = os.path.join(folder, "levels.log")
        ic0 = printed(log, "ic0_ua") * 1e-6
        amplitudes = np.array([printed(log, f"base_level_{level}_mv") for level in range(4)]) * 1e-3
        time, current = read_waveform(os.path.join(folder, "detector_current.txt"))
        windows = [((level + 1) * STAIR - 0.6e-9, (level + 1) * STAIR) for level in range(4)]
        currents = window_means(time, current, windows)
        eta, resistance = fit_degenerated(amplitudes, currents, ic0, temperature(folder))
        law = degenerated_law(amplitudes, ic0, eta, resistance, temperature(folder))
        print(f"detector {corner} ({view(folder)}): Ic0 {ic0 * 1e6:.1f} uA, eta {eta:.3f}, R {resistance:.1f} ohm")
        for level in range(4):
            print(f"  {LEVELS_MV[level]:4} mV: {currents[level] * 1e6:7.1f} uA, law {law[level] * 1e6:7.1f} uA")
        print("  steps " + ", ".join(f"{step * 1e6:.1f}" for step in np.diff(currents)) + " uA")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/plots.py", description="datasheet plots from signoff run folders")
    parser.add_argument("runs", nargs="?", default="build/records/datasheet",
                        help="folder of the eye, ac, psrr, acquire, trim and model runs")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)

    try:
        plot_eye(args.runs, os.path.join(args.out, "eye.png"))
        plot_response(args.runs, os.path.join(args.out, "response.png"))
        plot_psrr(args.runs, os.path.join(args.out, "psrr.png"))
        plot_acquire(args.runs, os.path.join(args.out, "acquire.png"))
        plot_noise(args.runs, os.path.join(args.out, "noise.png"))
        plot_offset(args.runs, os.path.join(args.out, "offset.png"))
        plot_layout(os.path.join(args.out, "layout.png"))
        detector_figures(args.runs)
        folders = model_folders(args.runs)
        if folders:
            plot_staircase(folders, os.path.join(args.out, "staircase.png"))
        else:
            print(f"no model run under {args.runs}, so staircase.png was not drawn")
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
