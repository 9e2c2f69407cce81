#!/usr/bin/env python3
"""Trim alternatives on the samples of model bench runs (each folder holds the trim.npz of one corner)."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "circuits"))

import bench  # noqa: E402
import topal_model as model  # noqa: E402
import trim  # noqa: E402

TARGET_SHIFTS_MV = np.arange(-16, 7)
HALF_OFFSET = 0.5


def load(folder):
    path = Path(folder) / "trim.npz"
    if not path.is_file():
        raise bench.BenchError(f"{path} does not exist; run the model bench first")
    with np.load(path) as data:
        return {name: data[name] for name in data.files}


def sample_curves(data, world, offset_scale):
    """Sample curves and their PTAT terms, with each sample's amplifier offset scaled."""
    names = model.Mismatch().names
    samples = {name: data[f"sample_{name}"] * (offset_scale if name == "offset" else 1.0) for name in names}
    nominal = data["modelled" if world == "ngspice" else "silicon"]
    ptat = data["modelled_ptat" if world == "ngspice" else "silicon_ptat"]
    slopes = {name: data[f"slope_{name}"] for name in names}
    ptat_slopes = {name: data[f"ptat_slope_{name}"] for name in names}
    return model.sample_curves(nominal, slopes, samples), model.sample_curves(ptat, ptat_slopes, samples)


def trimmed_figures(data, world, output_trim=False, offset_scale=1.0, target_v=trim.TARGET_V):
    temps = data["temps"]
    curves, ptat = sample_curves(data, world, offset_scale)
    if output_trim:
        # A trimmed gain stage behind the core scales the whole output by a ratio of like resistors with the
        # same nominal step, and its output is low impedance, so the meter reads it without loading.
        terms = curves
        ratios = np.array([np.full(len(temps), 1 + code * trim.STEP_V / trim.TARGET_V)
                           for code in range(trim.CODE_MIN, trim.CODE_MAX + 1)])
        source_ohm = np.zeros(len(ratios))
    else:
        terms = ptat
        ratios = data["ratios" if world == "ngspice" else "silicon_ratios"]
        source_ohm = data["source_ohm" if world == "ngspice" else "silicon_source_ohm"]
    codes = bench.production_trim(temps, curves, terms, ratios, source_ohm, target_v)
    return bench.trim_figures(temps, model.trimmed_curves(curves, terms, codes, ratios), codes, target_v)


def row(label, data):
    ngspice = trimmed_figures(data, "ngspice", **label[1])
    silicon = trimmed_figures(data, "silicon", **label[1])
    return (f"  {label[0]:<24} {ngspice['window'] * 100:8.2f} {ngspice['tc'] * 100:8.2f} {silicon['tc'] * 100:8.2f}"
            f" {silicon['tc_p99']:8.1f} {silicon['tc_worst']:8.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="run folders of the model bench, one a corner")
    folders = parser.parse_args().folders
    runs = {Path(folder).name: load(folder) for folder in folders}

    # the target whose worst corner keeps most parts within the TC limit with the coefficient restored
    shifts = {}
    for shift in TARGET_SHIFTS_MV:
        target = trim.TARGET_V + shift * 1e-3
        shifts[shift] = min(trimmed_figures(data, "silicon", target_v=target)["tc"] for data in runs.values())
    best = max(shifts, key=shifts.get)

    attempts = [
        ("R2 trim (as built)", {}),
        ("whole-output trim", {"output_trim": True}),
        ("offset halved", {"offset_scale": HALF_OFFSET}),
        (f"target {best:+d} mV", {"target_v": trim.TARGET_V + best * 1e-3}),
    ]
    print("shares in %, TC in ppm/C: window and TC share in ngspice terms, then TC share, 99th percentile and worst"
          " with the coefficient restored")
    for corner, data in runs.items():
        print(corner)
        for label in attempts:
            print(row(label, data))
    print("worst corner's TC share with the coefficient restored against the target shift")
    for shift, share in shifts.items():
        print(f"  {shift:+3d} mV {share * 100:8.2f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, ValueError, OSError) as error:
        print(f"trim study: {error}", file=sys.stderr)
        sys.exit(1)
