"""Tests of the wake bench's measurement on signals with known answers."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import wake
from wake import MeasurementError
from waves_files import run_script, write_waves

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(wake.__file__)
US = 1e-6


def ramp(time, start, end, low, high):
    """A straight edge from low at start to high at end."""
    return np.interp(time, [start, end], [low, high])


def wake_waves(supply=1.8, final=1.2, tau=5 * US, release=22 * US, ready_at=117.5 * US, step=0.05 * US):
    """en rises at 20.05 us, vref settles exponentially from release, ready rises at ready_at + 50 ns."""
    time = np.arange(0, 300 * US + step / 2, step)
    vref = np.where(time > release, final * (1 - np.exp(-(time - release) / tau)), 0.0)
    return {
        "time": time,
        "v(vref)": vref,
        "v(en)": ramp(time, 20 * US, 20.1 * US, 0, supply),
        "v(ready)": ramp(time, ready_at, ready_at + 0.1 * US, 0, supply),
        "v(pd_n)": ramp(time, 21.5 * US, 21.6 * US, 0, supply),
        "v(vdd)": np.full_like(time, supply),
    }


# known answers

def test_wake_figures():
    figures = wake.measure(wake_waves())
    assert figures["vref_v"] == pytest.approx(1.2, abs=1e-9)
    assert figures["wake_us"] == pytest.approx(22 + 5 * math.log(100) - 20.05, abs=1e-3)
    assert figures["ready_us"] == pytest.approx(97.5, abs=1e-6)
    assert figures["ready_error_pct"] == pytest.approx(0, abs=1e-6)


def test_wake_follows_time_constant():
    fast = wake.measure(wake_waves(tau=2 * US))
    slow = wake.measure(wake_waves(tau=4 * US))
    assert slow["wake_us"] - fast["wake_us"] == pytest.approx(2 * math.log(100), abs=1e-3)


def test_ready_early_reads_error():
    figures = wake.measure(wake_waves(ready_at=31.95 * US))
    assert figures["ready_us"] == pytest.approx(11.95, abs=1e-6)
    assert figures["ready_error_pct"] == pytest.approx(100 * math.exp(-2), rel=1e-4)


def test_threshold_is_half_the_supply():
    for supply in (1.62, 1.98):
        waves = wake_waves(supply=supply)
        waves["v(en)"] = ramp(waves["time"], 20 * US, 22 * US, 0, supply)
        assert wake.measure(waves)["ready_us"] == pytest.approx(117.55 - 21, abs=1e-6)


def test_settled_value_weights_time():
    time = np.concatenate((np.linspace(0, 5, 501), [6, 7, 8, 9, 10])) * US
    signal = np.where(time > 5 * US, 2.0, 1.0)
    assert wake.settled_value(time, signal, window=8 * US) == pytest.approx((3 * 1.0 + 5 * 2.0 - 0.5 * 1.0) / 8, rel=1e-6)


def test_settled_value_is_the_last_ten_us():
    waves = wake_waves()
    waves["v(vref)"] = waves["v(vref)"] + ramp(waves["time"], 280 * US, 300 * US, 0, 0.001)
    assert wake.measure(waves)["vref_v"] == pytest.approx(1.2 + 0.001 * 0.75, abs=1e-6)


def test_settled_value_needs_the_window():
    time = np.linspace(0, 5 * US, 11)
    with pytest.raises(MeasurementError):
        wake.settled_value(time, np.ones_like(time), window=10 * US)


# the last 50 us must be flat

def test_flat_end_passes_small_drift():
    waves = wake_waves()
    waves["v(vref)"] = waves["v(vref)"] + ramp(waves["time"], 250 * US, 300 * US, 0, 0.0008)
    assert wake.measure(waves)["vref_v"] == pytest.approx(1.2 + 0.0008 * 0.9, abs=1e-6)


@pytest.mark.parametrize("drift", [0.005, -0.005])
def test_flat_end_fails_drift(drift):
    waves = wake_waves()
    waves["v(vref)"] = waves["v(vref)"] + ramp(waves["time"], 250 * US, 300 * US, 0, drift)
    with pytest.raises(MeasurementError, match="too short to settle"):
        wake.measure(waves)


def test_flat_end_band_is_a_tenth_of_a_percent():
    time = np.linspace(0, 100 * US, 1001)
    signal = np.ones_like(time)
    signal[time > 60 * US] = 1.0015
    with pytest.raises(MeasurementError):
        wake.check_flat(time, signal, 1.0)
    signal[time > 60 * US] = 0.9993
    wake.check_flat(time, signal, 1.0)


def test_flat_end_ignores_what_comes_before_the_window():
    time = np.linspace(0, 100 * US, 1001)
    signal = np.where((time > 40 * US) & (time < 49 * US), 1.5, 1.0)
    wake.check_flat(time, signal, 1.0)
    signal = np.where((time > 40 * US) & (time < 51 * US), 1.5, 1.0)
    with pytest.raises(MeasurementError):
        wake.check_flat(time, signal, 1.0)


def test_flat_end_needs_the_window():
    time = np.linspace(0, 40 * US, 41)
    with pytest.raises(MeasurementError):
        wake.check_flat(time, np.ones_like(time), 1.0)


# edges

def test_rising_time_skips_a_falling_edge():
    time = np.array([0, 1, 2, 3, 4, 5]) * US
    signal = np.array([1.8, 1.8, 0.0, 0.0, 1.8, 1.8])
    assert wake.rising_time(time, signal, 0.9) == pytest.approx(3.5 * US)


def test_rising_time_takes_the_first_after():
    time = np.arange(10) * US
    signal = np.array([0, 1.8, 1.8, 0, 0, 0, 1.8, 1.8, 1.8, 1.8])
    assert wake.rising_time(time, signal, 0.9) == pytest.approx(0.5 * US)
    assert wake.rising_time(time, signal, 0.9, after=2 * US) == pytest.approx(5.5 * US)


def test_rising_time_never():
    time = np.arange(5) * US
    with pytest.raises(MeasurementError):
        wake.rising_time(time, np.array([1.8, 1.0, 0.5, 0.2, 0.0]), 0.9)


# last excursion from the band

def excursions(first, second):
    """Final 1.0 with an excursion of `first` at 10-12 us and of `second` at 30-32 us."""
    time = np.arange(0, 50.5, 0.5) * US
    signal = np.ones_like(time)
    signal[(time >= 10 * US) & (time <= 12 * US)] += first
    signal[(time >= 30 * US) & (time <= 32 * US)] += second
    return time, signal


@pytest.mark.parametrize("first, second", [(0.05, -0.02), (-0.05, 0.02), (-0.02, 0.05), (0.02, -0.05)])
def test_settling_time_takes_the_last_excursion(first, second):
    time, signal = excursions(first, second)
    edge = 1 + math.copysign(0.01, second)
    expected = 32 + 0.5 * (edge - (1 + second)) / (1 - (1 + second))
    assert wake.settling_time(time, signal, 1.0) == pytest.approx(expected * US, abs=1e-12)


def test_settling_time_band_is_one_percent():
    time, signal = excursions(0.05, 0.015)
    assert wake.settling_time(time, signal, 1.0) > 30 * US
    time, signal = excursions(0.05, 0.009)
    assert wake.settling_time(time, signal, 1.0) < 13 * US


def test_settling_time_still_outside():
    time, signal = excursions(0.05, 0.02)
    signal[-1] = 1.03
    with pytest.raises(MeasurementError):
        wake.settling_time(time, signal, 1.0)


def test_settling_time_never_outside():
    time, signal = excursions(0.005, -0.005)
    with pytest.raises(MeasurementError):
        wake.settling_time(time, signal, 1.0)


@pytest.mark.parametrize("offset, expected", [(0.03, 3.0), (-0.02, 2.0)])
def test_ready_error_is_magnitude(offset, expected):
    waves = wake_waves(ready_at=149.95 * US)
    time = waves["time"]
    waves["v(vref)"] = waves["v(vref)"] + ramp(time, 149 * US, 150 * US, 0, 1.2 * offset) - ramp(time, 150 * US, 151 * US, 0, 1.2 * offset)
    assert wake.measure(waves)["ready_error_pct"] == pytest.approx(expected, rel=1e-3)


# wake-ups that can't be measured

def test_en_never_rises():
    waves = wake_waves()
    waves["v(en)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasurementError):
        wake.measure(waves)


def test_ready_never_rises():
    waves = wake_waves()
    waves["v(ready)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasurementError):
        wake.measure(waves)


def test_ready_high_before_en():
    waves = wake_waves(ready_at=5 * US)
    with pytest.raises(MeasurementError):
        wake.measure(waves)


def test_vref_not_settled_at_the_end():
    waves = wake_waves()
    waves["v(vref)"] = waves["v(vref)"] + ramp(waves["time"], 295 * US, 300 * US, 0, 0.1)
    with pytest.raises(MeasurementError):
        wake.measure(waves)


def test_vref_never_powered_down():
    waves = wake_waves()
    waves["v(vref)"] = np.full_like(waves["time"], 1.2)
    with pytest.raises(MeasurementError):
        wake.measure(waves)


# files

def test_file_round_trip(tmp_path):
    waves = wake_waves()
    write_waves(tmp_path / wake.WAVES, waves)
    assert wake.measure(wake.read_waves(tmp_path / wake.WAVES)) == pytest.approx(wake.measure(waves), rel=1e-9, abs=1e-6)


@pytest.mark.parametrize("case", sorted(path.name for path in CASES.glob("wake_*.txt")))
def test_garbled_file(case):
    with pytest.raises(MeasurementError):
        wake.read_waves(CASES / case)


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        wake.read_waves(tmp_path / wake.WAVES)


def test_script_prints_figures(tmp_path):
    write_waves(tmp_path / wake.WAVES, wake_waves())
    done = run_script(SCRIPT, tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.split("\n")[:-1]
    assert [line.split(" = ")[0] for line in lines] == ["vref_v", "wake_us", "ready_us", "ready_error_pct", "overshoot_mv", "dip_mv"]
    assert float(lines[2].split(" = ")[1]) == pytest.approx(97.5, abs=1e-4)


@pytest.mark.parametrize("case", ["wake_not_a_number.txt", "wake_empty.txt", None])
def test_script_fails_on_bad_input(tmp_path, case):
    if case:
        (tmp_path / wake.WAVES).write_bytes((CASES / case).read_bytes())
    done = run_script(SCRIPT, tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_script_needs_its_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert "=" not in done.stdout
