"""Waveform measurements shared by the benches' scripts."""

import math
import os
import sys
from pathlib import Path

import numpy as np

SETTLE_WINDOW = 10e-6
BAND = 0.01
FLAT_WINDOW = 50e-6
FLAT_BAND = 0.001


class MeasurementError(Exception):
    pass


def read_waves(path, columns):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        lines = Path(path).read_text().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"can't read {path}: {error}") from None

    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 3:
        raise MeasurementError(f"{path} holds no waveform")
    names = rows[0]
    if missing := [name for name in columns if name not in names]:
        raise MeasurementError(f"{path} has no column {', '.join(missing)}")
    if any(len(row) != len(names) for row in rows[1:]):
        raise MeasurementError(f"{path} has rows of unequal length")
    try:
        data = np.array(rows[1:], dtype=float)
    except ValueError:
        raise MeasurementError(f"{path} holds a value that is not a number") from None

    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, names.index("time")]) <= 0):
        raise MeasurementError(f"time does not rise throughout {path}")
    return {name: data[:, index] for index, name in enumerate(names)}


def rising_time(time, signal, level, after=-math.inf):
    """The first time after `after` at which the signal rises through level, interpolated."""
    above = signal >= level
    edges = np.nonzero(~above[:-1] & above[1:] & (time[1:] > after))[0]
    if not len(edges):
        raise MeasurementError(f"the signal never rises through {level:g} V")
    i = edges[0]
    return time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i])


def crossings(time, signal, level):
    """The times at which the signal rises and falls through level, interpolated, as two lists."""
    above = signal >= level
    times = {True: [], False: []}
    for i in np.nonzero(above[:-1] != above[1:])[0]:
        times[bool(above[i + 1])].append(
            float(time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i]))
        )
    return times[True], times[False]


def value_at(time, signal, when):
    if not time[0] <= when <= time[-1]:
        raise MeasurementError(f"{when:g} s lies outside the run")
    return float(np.interp(when, time, signal))


def settled_value(time, signal, window=SETTLE_WINDOW):
    """Time-weighted mean over the last window of the run."""
    start = time[-1] - window
    if start < time[0]:
        raise MeasurementError(f"the run is shorter than {window:g} s")
    inside = time > start
    span = np.concatenate(([start], time[inside]))
    values = np.concatenate(([value_at(time, signal, start)], signal[inside]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(span)) / 2 / window)


def check_flat(time, signal, final, window=FLAT_WINDOW, band=FLAT_BAND):
    """The run must end flat: over its last window the signal stays within band * final of final."""
    start = time[-1] - window
    if start < time[0]:
        raise MeasurementError(f"the run is shorter than {window:g} s")
    inside = time >= start
    worst = float(np.max(np.abs(signal[inside] - final)))
    if worst > abs(final) * band:
        raise MeasurementError(
            f"the signal moves {worst:g} V from {final:g} V in the last {window:g} s of the run, "
            f"more than {band:.1%}, so the run is too short to settle"
        )


def settling_time(time, signal, final, band=BAND):
    """The last time at which the signal leaves band * final of final, interpolated at the band's edge."""
    low, high = final - abs(final) * band, final + abs(final) * band
    outside = (signal < low) | (signal > high)
    if outside[-1]:
        raise MeasurementError(f"the signal is still outside {final:g} +- {band:.0%} at the end of the run")
    if not outside.any():
        raise MeasurementError(f"the signal never leaves {final:g} +- {band:.0%}")

    i = np.nonzero(outside)[0][-1]
    edge = low if signal[i] < low else high
    return float(time[i] + (edge - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i]))


def overshoot(time, signal, final, after):
    """Largest excursion of the signal above its final value after the time `after`, 0 if none."""
    inside = time >= after
    if not inside.any():
        raise MeasurementError(f"{after:g} s lies outside the run")
    return max(0.0, float(np.max(signal[inside] - final)))


def dip(time, signal, final, after, band=0.05):
    """Largest fall below the final value once the signal has first come within band * final of it, 0 if none.

    A fall is measured from the highest level reached since then, counted no higher than the final value, so a
    rise that is still approaching the final value is no dip.
    """
    near = np.nonzero((time >= after) & (np.abs(signal - final) <= abs(final) * band))[0]
    if not len(near):
        raise MeasurementError(f"the signal never comes within {band:.0%} of {final:g}")
    rest = signal[near[0]:]
    return max(0.0, float(np.max(np.minimum(np.maximum.accumulate(rest), final) - rest)))


def wake_figures(time, vref, start, name):
    """Settled output, time from start to within 1 % of it, and overshoot and dip after start, in V, s and mV.

    name is the edge that starts the wake-up, for the message when the output was already settled before it.
    """
    vref_v = settled_value(time, vref)
    if vref_v <= 0:
        raise MeasurementError(f"vref settles at {vref_v:g} V")
    check_flat(time, vref, vref_v)
    settled = settling_time(time, vref, vref_v)
    if settled < start:
        raise MeasurementError(f"vref was already settled when {name} rose, so the macro never powered down")
    return vref_v, settled - start, overshoot(time, vref, vref_v, start) * 1e3, dip(time, vref, vref_v, start) * 1e3


def supply_of(waves):
    supply = float(np.median(waves["v(vdd)"]))
    if supply <= 0:
        raise MeasurementError(f"the supply reads {supply:g} V")
    return supply


def run(bench, waves_file, columns, measure):
    """Prints the figures that measure() takes from the waves a deck wrote into $SIGNOFF_DIR, or exits non-zero."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit(f"{bench}: SIGNOFF_DIR is not set")
    try:
        figures = measure(read_waves(Path(folder) / waves_file, columns))
    except MeasurementError as error:
        sys.exit(f"{bench}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
