"""Tests of the re-enable bench's measurement on signals with known answers."""

import math
from pathlib import Path

import numpy as np
import pytest

import reenable
from reenable import MeasurementError
from waves import crossings
from waves_files import run_script, write_waves

CASES = Path(__file__).parent / "cases"
US = 1e-6
FINAL = 1.2

# pd_n edges as in the deck: wakes at 5, 125.3 and 250.3 us after 300 ns and 5 us of power-down
RISES = (5 * US, 125.3 * US, 250.3 * US)
FALLS = (125 * US, 245.3 * US)
END = 370.3 * US


def reenable_waves(events=(), supply=1.8, rises=RISES, falls=FALLS, tau=(2 * US, 2 * US, 2 * US), step=0.02 * US):
    """vref rises from each pd_n rise with its own time constant and is cleared at each fall.

    Each event adds a triangle (centre, half width, height) to vref.
    """
    time = np.arange(0, END + step / 2, step)
    vref = np.zeros_like(time)
    for k, rise in enumerate(rises):
        end = falls[k] if k < len(falls) else math.inf
        inside = (time > rise) & (time <= end)
        vref[inside] = FINAL * (1 - np.exp(-(time[inside] - rise) / tau[k]))
    for centre, half_width, height in events:
        vref = vref + height * np.clip(1 - np.abs(time - centre) / half_width, 0, None)

    edges = sorted([(rise, 0, supply) for rise in rises] + [(fall, supply, 0) for fall in falls])
    knots, levels = [0], [0]
    for when, before, after in edges:
        knots += [when - 5e-9, when + 5e-9]
        levels += [before, after]
    pd_n = np.interp(time, knots + [END], levels + [levels[-1]])
    return {"time": time, "v(vref)": vref, "v(pd_n)": pd_n, "v(vdd)": np.full_like(time, supply)}


# known answers

def test_clean_wakes():
    figures = reenable.measure(reenable_waves(tau=(2 * US, 3 * US, 5 * US)))
    assert set(figures) == {
        f"{figure}_{sleep}_{unit}"
        for sleep in ("300n", "5u")
        for figure, unit in (("vref", "v"), ("wake", "us"), ("overshoot", "mv"), ("dip", "mv"))
    }
    assert figures["vref_300n_v"] == pytest.approx(FINAL, abs=1e-9)
    assert figures["vref_5u_v"] == pytest.approx(FINAL, abs=1e-9)
    assert figures["wake_300n_us"] == pytest.approx(3 * math.log(100), abs=0.02)
    assert figures["wake_5u_us"] == pytest.approx(5 * math.log(100), abs=0.02)
    for sleep in ("300n", "5u"):
        assert figures[f"overshoot_{sleep}_mv"] == pytest.approx(0, abs=1e-6)
        assert figures[f"dip_{sleep}_mv"] == pytest.approx(0, abs=1e-6)


def test_first_wake_is_not_judged():
    figures = reenable.measure(reenable_waves(events=((20 * US, 1 * US, 0.1),), tau=(20 * US, 2 * US, 2 * US)))
    assert figures["overshoot_300n_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["overshoot_5u_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("shorter, longer", [(0.030, 0.012), (0.012, 0.030)])
def test_each_sleep_keeps_its_own_overshoot(shorter, longer):
    events = ((160 * US, 1 * US, shorter), (285 * US, 1 * US, longer))
    figures = reenable.measure(reenable_waves(events=events))
    assert figures["overshoot_300n_mv"] == pytest.approx(shorter * 1e3, abs=0.01)
    assert figures["overshoot_5u_mv"] == pytest.approx(longer * 1e3, abs=0.01)


@pytest.mark.parametrize("first, second", [(-0.030, -0.010), (-0.010, -0.030)])
def test_largest_dip_in_both_orders(first, second):
    events = ((160 * US, 1 * US, first), (180 * US, 1 * US, second))
    figures = reenable.measure(reenable_waves(events=events))
    assert figures["dip_300n_mv"] == pytest.approx(30, abs=0.01)
    assert figures["dip_5u_mv"] == pytest.approx(0, abs=1e-6)


def test_late_excursion_sets_the_wake_time():
    """A 50 mV fall centred 40 us after the 5 us sleep holds the output outside 1 % until 0.76 us after its centre."""
    figures = reenable.measure(reenable_waves(events=((290.3 * US, 1 * US, -0.05),)))
    assert figures["wake_5u_us"] == pytest.approx(40 + 1 - 0.012 / 0.05, abs=0.01)
    assert figures["wake_300n_us"] == pytest.approx(2 * math.log(100), abs=0.02)


def test_threshold_is_half_the_supply():
    for supply in (1.62, 1.98):
        figures = reenable.measure(reenable_waves(supply=supply))
        assert figures["wake_300n_us"] == pytest.approx(2 * math.log(100), abs=0.02)


def test_crossings():
    time = np.arange(8.0)
    signal = np.array([0, 0, 2, 2, 0, 2, 2, 0])
    rises, falls = crossings(time, signal, 1.0)
    assert rises == pytest.approx([1.5, 4.5])
    assert falls == pytest.approx([3.5, 6.5])


# re-enables that can't be measured

def test_missing_wake_fails():
    waves = reenable_waves(rises=RISES[:2], falls=FALLS[:1])
    with pytest.raises(MeasurementError, match="rises 2 and falls 1 times"):
        reenable.measure(waves)


@pytest.mark.parametrize("index", [0, 1])
def test_wrong_sleep_length_fails(index):
    rises = list(RISES)
    rises[index + 1] += 1 * US
    with pytest.raises(MeasurementError, match=f"power-down {index + 1} lasts"):
        reenable.measure(reenable_waves(rises=rises))


def test_unsettled_wake_fails():
    """A drift over the 50 us before the 5 us power-down means the 300 ns wake had not settled."""
    waves = reenable_waves()
    time = waves["time"]
    drift = np.interp(time, [195 * US, 245 * US], [0, 0.005])
    waves["v(vref)"] = waves["v(vref)"] + np.where(time < 245.3 * US, drift, 0)
    with pytest.raises(MeasurementError, match="too short to settle"):
        reenable.measure(waves)


def test_output_that_never_rises_fails():
    waves = reenable_waves()
    waves["v(vref)"][waves["time"] > 250 * US] = 0.0
    with pytest.raises(MeasurementError, match="settles at 0 V"):
        reenable.measure(waves)


# the script

def test_script_prints_figures(tmp_path):
    write_waves(tmp_path / "reenable.txt", reenable_waves(events=((160 * US, 1 * US, 0.05),)))
    result = run_script(reenable.__file__, tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["overshoot_300n_mv"]) == pytest.approx(50, abs=0.01)
    assert float(printed["overshoot_5u_mv"]) == pytest.approx(0, abs=1e-6)
    assert len(printed) == 8


def test_script_fails_without_waves(tmp_path):
    result = run_script(reenable.__file__, tmp_path)
    assert result.returncode != 0
    assert "can't read" in result.stderr


@pytest.mark.parametrize("case, says", [
    ("reenable_stopped.txt", "rises 2 and falls 1 times"),
    ("reenable_garbled.txt", "not a number"),
])
def test_script_fails_on_case(tmp_path, case, says):
    (tmp_path / "reenable.txt").write_text((CASES / case).read_text())
    result = run_script(reenable.__file__, tmp_path)
    assert result.returncode != 0
    assert says in result.stderr
