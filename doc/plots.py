#!/usr/bin/env python3
"""Datasheet plots, each drawn from a signoff sim run that it starts and records in doc/plots.txt."""

import argparse
import datetime
import shlex
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc"
RECORD = DOC / "plots.txt"
RUNS = "build/plots"
CONFIG = "signoff/topal.toml"
SIGNOFF = "signoff"

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "C0", "ss_cold": "C1", "ff_hot": "C2"}
LOAD_STYLES = {"1p": "-", "10p": "--"}
SIZE = (6, 3.5)
DPI = 100
TO_US = 1e6
TO_MS = 1e3


class PlotError(Exception):
    pass


# data files

def read_columns(path, names):
    """The named columns of a wrdata file written with wr_singlescale and wr_vecnames.

    The first name is the scale (time or frequency), which must rise throughout.
    """
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"can't read {path}: {error}") from None
    if len(rows) < 3:
        raise PlotError(f"{path} holds no data")

    header = rows[0]
    for name in names:
        if header.count(name) != 1:
            raise PlotError(f"{path} has {header.count(name)} columns named {name}, not one")
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise PlotError(f"line {number} of {path} has {len(row)} values, not {len(header)}")

    columns = {}
    for name in names:
        index = header.index(name)
        values = np.empty(len(rows) - 1)
        for number, row in enumerate(rows[1:], start=2):
            try:
                values[number - 2] = float(row[index])
            except ValueError:
                raise PlotError(f"column {name} of {path} holds '{row[index]}' on line {number}") from None
        if not np.all(np.isfinite(values)):
            raise PlotError(f"column {name} of {path} holds a value that is not finite")
        columns[name] = values

    if np.any(np.diff(columns[names[0]]) <= 0):
        raise PlotError(f"{names[0]} does not rise throughout {path}")
    return columns


def load_label(load):
    return f"{load[:-1]} pF"


# signoff runs

@dataclass
class Run:
    bench: str
    corners: tuple
    command: list
    name: str = ""

    @property
    def folder(self):
        return ROOT / RUNS / (self.name or self.bench)

    def data(self, corner, file_name, **params):
        """Path of a data file that the run at this corner and these parameters wrote."""
        name = "_".join([corner] + [f"{key}_{value}" for key, value in params.items()])
        return self.folder / "spec" / self.bench / name / file_name


def simulate(bench, corners, jobs, name="", **params):
    """Runs one bench at the corners and every combination of the parameters, into build/plots/NAME.

    NAME defaults to the bench, and two plots of one bench need names of their own, because
    signoff empties the folder that it runs in.
    """
    command = [SIGNOFF, "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0", "-j", str(jobs)]
    for key, values in params.items():
        command += ["--at", f"{key}={','.join(values)}"]
    command += ["--out", f"{RUNS}/{name or bench}"]

    print("plots:", shlex.join(command), flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT)
    except OSError as error:
        raise PlotError(f"can't run {SIGNOFF}: {error}") from None
    if result.returncode != 0:
        raise PlotError(f"signoff sim of {bench} exited with {result.returncode}")
    return Run(bench, tuple(corners), command, name)


# records

@dataclass
class Entry:
    png: str
    run: Run
    conditions: dict

    def text(self, source, date):
        lines = [self.png, f"bench: {self.run.bench}", f"corners: {', '.join(self.run.corners)}"]
        lines += [f"{key}: {value}" for key, value in self.conditions.items()]
        lines += [f"command: {shlex.join(self.run.command)}", f"commit: {source}", f"date: {date}"]
        return "\n".join(lines)


def git(*arguments):
    try:
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise PlotError(f"can't run git: {error}") from None
    if result.returncode != 0:
        raise PlotError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def revision():
    commit = git("rev-parse", "--short", "HEAD")
    return f"{commit} with local changes" if git("status", "--porcelain") else commit


def write_record(entries, source, date):
    """Rewrites doc/plots.txt with the new entries, keeping those of the plots not made this time."""
    blocks = {}
    if RECORD.is_file():
        for block in RECORD.read_text().split("\n\n")[1:]:
            if block.strip():
                blocks[block.split("\n", 1)[0]] = block.strip("\n")
    for entry in entries:
        blocks[entry.png] = entry.text(source, date)

    order = [f"plot_{name}.png" for name in PLOTS]
    kept = [blocks[png] for png in order if png in blocks]
    header = "Generated by doc/plots.py (make plots). Edit the script, not this file."
    RECORD.write_text("\n\n".join([header] + kept) + "\n")


def save(figure, png, bottom=0):
    figure.tight_layout(rect=(0, bottom, 1, 1))
    path = DOC / png
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote doc/{png}, {path.stat().st_size / 1e3:.0f} kB", flush=True)


# plots

def plot_wake(jobs):
    load = "10p"
    run = simulate("wake", CORNERS, jobs, cload=(load,))
    signals = ("v(en)", "v(pd_n)", "v(ready)", "v(vref)")
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=SIZE, gridspec_kw={"height_ratios": (1, 1, 1, 3)})

    for corner in CORNERS:
        waves = read_columns(run.data(corner, "wake.txt", cload=load), ("time",) + signals)
        for axis, signal in zip(axes, signals):
            axis.plot(waves["time"] * TO_US, waves[signal], color=COLOURS[corner], label=f"{corner}, {load_label(load)}")

    for axis, signal in zip(axes, signals):
        axis.set_ylabel(f"{signal[2:-1]} (V)")
    for axis in axes[:3]:
        axis.set_ylim(-0.2, 2.2)
        axis.set_yticks([0, 2])
    axes[3].set_xlim(0, 150)
    axes[3].set_xlabel("time (us)")
    axes[3].legend(loc="lower right")
    save(figure, "plot_wake.png")
    return Entry("plot_wake.png", run, {"loads": load_label(load)})


def plot_loop(jobs):
    loads = ("1p", "10p")
    run = simulate("loop", CORNERS, jobs, cload=loads)
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=SIZE)

    for corner in CORNERS:
        for load in loads:
            curve = read_columns(run.data(corner, "loop.txt", cload=load), ("frequency", "tdb", "tdeg"))
            style = {"color": COLOURS[corner], "linestyle": LOAD_STYLES[load], "label": f"{corner}, {load_label(load)}"}
            gain.semilogx(curve["frequency"], curve["tdb"], **style)
            phase.semilogx(curve["frequency"], curve["tdeg"], **style)

    gain.axhline(0, color="black", linewidth=0.5)
    phase.axhline(-180, color="black", linewidth=0.5)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(loc="lower left", fontsize="small", ncol=2)
    save(figure, "plot_loop.png")
    return Entry("plot_loop.png", run, {"loads": ", ".join(load_label(load) for load in loads)})


def plot_psrr(jobs):
    run = simulate("psrr", CORNERS, jobs)
    figure, axis = plt.subplots(figsize=SIZE)

    # psrr.sp holds its own 10 pF load and takes no cload parameter
    for corner in CORNERS:
        curve = read_columns(run.data(corner, "psrr.txt"), ("frequency", "rej"))
        axis.semilogx(curve["frequency"], curve["rej"], color=COLOURS[corner], label=f"{corner}, 10 pF")

    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.legend()
    save(figure, "plot_psrr.png")
    return Entry("plot_psrr.png", run, {"loads": "10 pF, fixed in the deck"})


def plot_line(jobs):
    corner, load = "ss_cold", "1p"
    run = simulate("line", (corner,), jobs, cload=(load,))
    waves = read_columns(run.data(corner, "line.txt", cload=load), ("time", "v(vref)", "v(vdd)"))
    figure, (supply, output) = plt.subplots(2, 1, sharex=True, figsize=SIZE, gridspec_kw={"height_ratios": (1, 2)})

    label = f"{corner}, {load_label(load)}"
    supply.plot(waves["time"] * TO_US, waves["v(vdd)"], color=COLOURS[corner], label=label)
    output.plot(waves["time"] * TO_US, waves["v(vref)"], color=COLOURS[corner], label=label)

    # the output wakes from power-down at 2 us, so the view starts once it has settled
    output.set_xlim(100, waves["time"][-1] * TO_US)
    settled = waves["time"] >= 100 / TO_US
    low, high = waves["v(vref)"][settled].min(), waves["v(vref)"][settled].max()
    output.set_ylim(low - 0.1 * (high - low), high + 0.1 * (high - low))
    for start, text in ((120, "10 us edges"), (380, "1 us edges"), (620, "100 mV, 1 us")):
        supply.annotate(text, (start + 15, 1.77), fontsize="small")
    supply.set_ylim(1.55, 2.05)
    supply.set_ylabel("vdd (V)")
    output.set_ylabel("vref (V)")
    output.set_xlabel("time (us)")
    output.legend(loc="lower right")
    save(figure, "plot_line.png")
    return Entry("plot_line.png", run, {"loads": load_label(load)})


def plot_startup(jobs):
    corners, load, ramps = ("tt", "ff_hot"), "1p", ("10u", "100u", "1m")
    run = simulate("startup", corners, jobs, cload=(load,), ramp=ramps)
    figure, axes = plt.subplots(1, 3, sharey=True, figsize=SIZE)

    # each run goes on 400 us past its ramp, which would squeeze the short ramps
    views = {"10u": (50, TO_US, "us"), "100u": (200, TO_US, "us"), "1m": (1.4, TO_MS, "ms")}
    for axis, ramp in zip(axes, ramps):
        end, scale, unit = views[ramp]
        axis.set_xlim(0, end)
        for corner in corners:
            waves = read_columns(run.data(corner, "startup.txt", cload=load, ramp=ramp), ("time", "v(vref)", "v(vdd)"))
            time = waves["time"] * scale
            axis.plot(time, waves["v(vdd)"], color=COLOURS[corner], linestyle=":", label=f"vdd, {corner}")
            axis.plot(time, waves["v(vref)"], color=COLOURS[corner], label=f"vref, {corner}, {load_label(load)}")
        axis.set_title(f"{ramp[:-1]} {unit} ramp", fontsize="medium")
        axis.set_xlabel(f"time ({unit})")

    axes[0].set_ylabel("voltage (V)")
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=4, fontsize="small")
    save(figure, "plot_startup.png", bottom=0.07)
    return Entry("plot_startup.png", run, {"loads": load_label(load), "ramps": "10 us, 100 us, 1 ms"})


def read_csv(path, names):
    """The named columns of a comma-separated file with one header line, as the model bench writes them."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise PlotError(f"{path} holds no data")
    header = lines[0].split(",")
    for name in names:
        if header.count(name) != 1:
            raise PlotError(f"{path} has {header.count(name)} columns named {name}, not one")
    columns = {name: np.empty(len(lines) - 1) for name in names}
    for number, line in enumerate(lines[1:], start=2):
        row = line.split(",")
        if len(row) != len(header):
            raise PlotError(f"line {number} of {path} has {len(row)} values, not {len(header)}")
        for name in names:
            try:
                columns[name][number - 2] = float(row[header.index(name)])
            except ValueError:
                raise PlotError(f"column {name} of {path} holds '{row[header.index(name)]}' on line {number}") from None
    for name in names:
        if not np.all(np.isfinite(columns[name])):
            raise PlotError(f"column {name} of {path} holds a value that is not finite")
    if np.any(np.diff(columns[names[0]]) <= 0):
        raise PlotError(f"{names[0]} does not rise throughout {path}")
    return columns


def plot_tc(jobs):
    run = simulate("model", CORNERS, jobs, name="model_tc")
    figure, axis = plt.subplots(figsize=SIZE)
    names = ("temp_c", "vref_transistors_v", "vref_model_v", "vref_silicon_v")

    for corner in CORNERS:
        curve = read_csv(run.data(corner, "model_vref.csv"), names)
        colour = COLOURS[corner]
        axis.plot(curve["temp_c"], curve["vref_transistors_v"], color=colour, label=f"{corner}, transistors")
        axis.plot(curve["temp_c"], curve["vref_model_v"], color=colour, linestyle="--", label=f"{corner}, model")
        axis.plot(curve["temp_c"], curve["vref_silicon_v"], color=colour, linestyle=":",
                  label=f"{corner}, model with the resistor TC")

    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("vref (V)")
    handles, labels = axis.get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=3, fontsize="small")
    save(figure, "plot_tc.png", bottom=0.2)
    return Entry("plot_tc.png", run, {"loads": "10 pF, fixed in the decks"})


def plot_noise(jobs):
    corner = "tt"
    run = simulate("model", (corner,), jobs, name="model_noise")
    curve = read_csv(run.data(corner, "model_noise.csv"), ("freq_hz", "with_bodies_v_per_rthz"))
    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(curve["freq_hz"], curve["with_bodies_v_per_rthz"] * 1e9, color=COLOURS[corner], label=f"{corner}, 10 pF")
    axis.axvspan(0.1, 10, color="0.9")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.legend()
    save(figure, "plot_noise.png")
    return Entry("plot_noise.png", run, {"loads": "10 pF, fixed in the deck", "estimate": "from .noise"})


def plot_trim(jobs):
    corners = ("tt", "ss_cold", "ff_hot")
    run = simulate("trim", corners, jobs)
    figure, (output, steps) = plt.subplots(2, 1, sharex=True, figsize=SIZE, gridspec_kw={"height_ratios": (2, 1)})

    # each code holds for 40 us from 120 us, and its level is the mean of its last 5 us
    codes = np.arange(-8, 8)
    for corner in corners:
        folders = sorted((run.folder / "spec" / "trim").glob(f"{corner}_*"))
        if len(folders) != 1:
            raise PlotError(f"expected one trim run at {corner}, found {len(folders)}")
        waves = read_columns(folders[0] / "trim.txt", ("time", "v(vref)"))
        levels = []
        for index in range(len(codes)):
            end = (160 + 40 * index) / TO_US
            window = (waves["time"] > end - 5 / TO_US) & (waves["time"] <= end)
            levels.append(waves["v(vref)"][window].mean())
        levels = np.array(levels)
        output.plot(codes, levels, marker="o", markersize=3, color=COLOURS[corner], label=f"{corner} process")
        steps.plot(codes[1:] - 0.5, np.diff(levels) * 1e3, marker="o", markersize=3, color=COLOURS[corner])

    output.set_ylabel("vref (V)")
    output.set_title("27 C, 1.8 V, 1 pF", fontsize="medium")
    output.legend(loc="upper left")
    steps.set_ylabel("step (mV)")
    steps.set_xticks(codes)
    steps.set_xlabel("trim code (two's complement, 0 = 0000)")
    for axis in (output, steps):
        axis.grid(alpha=0.3)
    save(figure, "plot_trim.png")
    return Entry("plot_trim.png", run, {"loads": "1 pF, fixed in the deck", "conditions": "27 C, 1.8 V"})


PLOTS = {
    "tc": plot_tc,
    "noise": plot_noise,
    "wake": plot_wake,
    "loop": plot_loop,
    "psrr": plot_psrr,
    "line": plot_line,
    "startup": plot_startup,
    "trim": plot_trim,
}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from fresh signoff sim runs.")
    parser.add_argument("names", nargs="*", metavar="NAME", help=f"plots to draw, of {', '.join(PLOTS)} (default all)")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="cores for each signoff sim run")
    options = parser.parse_args(arguments)
    if unknown := [name for name in options.names if name not in PLOTS]:
        parser.error(f"no plot named {', '.join(unknown)}")

    plt.rcParams["font.size"] = 8
    entries = []
    try:
        # taken before any plot is written, so the new plots don't count as local changes
        made_at = revision()
        date = datetime.date.today().isoformat()
        for name in options.names or PLOTS:
            entries.append(PLOTS[name](options.jobs))
    except PlotError as error:
        sys.exit(f"plots: {error}")
    finally:
        if entries:
            write_record(entries, made_at, date)


if __name__ == "__main__":
    main()
