"""Tests of the line bench's measurement on signals with known answers."""

from pathlib import Path

import numpy as np
import pytest

import line
from line import MeasurementError
from waves_files import run_script, write_waves

SCRIPT = Path(line.__file__)
US = 1e-6
STEP = 0.01 * US
BASE = 1.2
SLOPE = 0.0139  # static line regulation, V/V

# the deck's supply: start, edge time, level after the edge
SCHEDULE = ((120, 10, 1.98), (250, 10, 1.62), (380, 1, 1.98), (500, 1, 1.62), (620, 1, 1.72), (740, 1, 1.62))
BUMPS = {"10us_rise": 0.030, "10us_fall": -0.040, "1us_rise": 0.050, "1us_fall": -0.020, "100mv_rise": 0.008, "100mv_fall": -0.006}
KINDS = list(BUMPS)
RISE, FALL = 1 * US, 4 * US


def supply_of(time, schedule=SCHEDULE, end=860):
    points_t, points_v = [0.0], [1.62]
    for start, edge, level in schedule:
        points_t += [start * US, (start + edge) * US]
        points_v += [points_v[-1], level]
    points_t.append(end * US)
    points_v.append(points_v[-1])
    return np.interp(time, points_t, points_v)


def bump(time, start, height):
    """A triangle of the given height that rises over RISE from start and falls back over FALL."""
    rising = np.clip((time - start) / RISE, 0, 1)
    falling = np.clip((time - start - RISE) / FALL, 0, 1)
    return height * (rising - falling)


def line_waves(bumps=BUMPS, schedule=SCHEDULE, end=860):
    time = np.arange(0, end * US + STEP / 2, STEP)
    supply = supply_of(time, schedule, end)
    vref = BASE + SLOPE * (supply - 1.62)
    for (start, edge, _), kind in zip(schedule, KINDS):
        vref = vref + bump(time, (start + edge) * US, bumps[kind])
    return {"time": time, "v(vref)": vref, "v(vdd)": supply}


def recovery_us(height, final):
    """Time from the edge's start to the bump's exit from the 1 % band, for the bump after an edge."""
    band = abs(final) * line.BAND
    if abs(height) <= band:
        return 0.0
    return (RISE + FALL * (1 - band / abs(height))) / US


# known answers

def test_line_figures():
    figures = line.measure(line_waves())
    for (start, edge, level), kind in zip(SCHEDULE, KINDS):
        assert figures[f"deviation_{kind}_mv"] == pytest.approx(abs(BUMPS[kind]) * 1e3, abs=0.01)
    low_final = BASE
    high_final = BASE + SLOPE * 0.36
    assert figures["recovery_10us_us"] == pytest.approx(10 + recovery_us(-0.040, low_final), abs=0.05)
    assert figures["recovery_1us_us"] == pytest.approx(1 + recovery_us(0.050, high_final), abs=0.05)
    assert figures["recovery_100mv_us"] == 0.0
    assert figures["deviation_mv"] == pytest.approx(40, abs=0.01)
    assert figures["deviation_1us_mv"] == pytest.approx(50, abs=0.01)
    assert figures["deviation_100mv_mv"] == pytest.approx(8, abs=0.01)
    assert figures["line_mv_per_v"] == pytest.approx(SLOPE * 1e3, rel=1e-3)


def test_static_step_counts_when_no_bump():
    """With no bump the deviation is the static change across the edge, 13.9 mV/V times the step."""
    figures = line.measure(line_waves(bumps={kind: 0.0 for kind in KINDS}))
    assert figures["deviation_10us_rise_mv"] == pytest.approx(SLOPE * 360, abs=0.01)
    assert figures["deviation_100mv_fall_mv"] == pytest.approx(SLOPE * 100, abs=0.01)
    assert figures["recovery_10us_us"] == 0.0


@pytest.mark.parametrize("rise, fall", [(0.030, -0.045), (0.045, -0.030)])
def test_worst_edge_in_both_orders(rise, fall):
    figures = line.measure(line_waves(bumps=dict(BUMPS, **{"10us_rise": rise, "10us_fall": fall})))
    assert figures["deviation_mv"] == pytest.approx(45, abs=0.01)


@pytest.mark.parametrize("rise, fall", [(0.050, -0.020), (0.020, -0.050)])
def test_worst_recovery_in_both_orders(rise, fall):
    figures = line.measure(line_waves(bumps=dict(BUMPS, **{"1us_rise": rise, "1us_fall": fall})))
    final = BASE if fall == -0.050 else BASE + SLOPE * 0.36
    assert figures["recovery_1us_us"] == pytest.approx(1 + recovery_us(0.050, final), abs=0.05)


# edges the bench does not make

def test_missing_edge_fails():
    with pytest.raises(MeasurementError, match="5 supply edges"):
        line.measure(line_waves(schedule=SCHEDULE[:5], end=860))


def test_unknown_edge_fails():
    schedule = SCHEDULE[:4] + ((620, 1, 1.82), (740, 1, 1.62))
    with pytest.raises(MeasurementError, match="not one of the bench's"):
        line.measure(line_waves(schedule=schedule))


def test_repeated_edge_fails():
    schedule = SCHEDULE[:4] + ((620, 10, 1.98), (740, 10, 1.62))
    with pytest.raises(MeasurementError, match="two 10us_rise edges"):
        line.measure(line_waves(schedule=schedule))


def test_unsettled_window_fails():
    waves = line_waves()
    drifting = (waves["time"] > 200 * US) & (waves["time"] < 250 * US)
    waves["v(vref)"] = waves["v(vref)"] + np.where(drifting, (waves["time"] - 200 * US) * 100, 0.0)
    with pytest.raises(MeasurementError, match="too short to settle"):
        line.measure(waves)


# the script on files

def test_script_prints_figures(tmp_path):
    waves = line_waves()
    keep = slice(None, None, 20)
    write_waves(tmp_path / line.WAVES, {name: values[keep] for name, values in waves.items()})
    result = run_script(SCRIPT, tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(row.split(" = ") for row in result.stdout.splitlines())
    assert float(printed["deviation_mv"]) == pytest.approx(40, abs=0.1)


def test_script_fails_without_waves(tmp_path):
    result = run_script(SCRIPT, tmp_path)
    assert result.returncode != 0
    assert "can't read" in result.stderr


def test_script_fails_on_missing_column(tmp_path):
    waves = line_waves()
    del waves["v(vdd)"]
    write_waves(tmp_path / line.WAVES, {name: values[::50] for name, values in waves.items()})
    result = run_script(SCRIPT, tmp_path)
    assert result.returncode != 0
    assert "no column v(vdd)" in result.stderr


def test_script_fails_on_garbled_file(tmp_path):
    (tmp_path / line.WAVES).write_text("time v(vref) v(vdd)\n0 1.2 1.62\n1e-6 nan 1.62\n2e-6 1.2 x\n")
    result = run_script(SCRIPT, tmp_path)
    assert result.returncode != 0


# settled shift across the supply range

@pytest.mark.parametrize("slope", [0.0139, -0.0052])
def test_dc_shift_is_high_minus_low(slope):
    """The settled output at 1.98 V minus that at 1.62 V, with its sign, for either sign of the slope."""
    waves = line_waves()
    waves["v(vref)"] = waves["v(vref)"] + (slope - SLOPE) * (waves["v(vdd)"] - 1.62)
    assert line.measure(waves)["dc_shift_mv"] == pytest.approx(slope * 360, abs=0.01)
