"""Tests of the overshoot and dip of a wake-up by pd_n, on signals with known answers."""

import numpy as np
import pytest

import wake_pd
from wake_pd import MeasurementError
from waves import dip
from waves_files import run_script, write_waves

US = 1e-6
FINAL = 1.2


def wake_waves(events=(), supply=1.8, release=5 * US, tau=2 * US, step=0.02 * US):
    """vref rises from release with time constant tau; each event adds a triangle (centre, half width, height)."""
    time = np.arange(0, 160 * US + step / 2, step)
    vref = np.where(time > release, FINAL * (1 - np.exp(-(time - release) / tau)), 0.0)
    for centre, half_width, height in events:
        vref = vref + height * np.clip(1 - np.abs(time - centre) / half_width, 0, None)
    return {
        "time": time,
        "v(vref)": vref,
        "v(pd_n)": np.interp(time, [0, release - 0.05 * US, release + 0.05 * US, 1], [0, 0, supply, supply]),
        "v(vdd)": np.full_like(time, supply),
    }


# known answers

def test_clean_wake_has_no_overshoot_and_no_dip():
    figures = wake_pd.measure(wake_waves())
    assert figures["vref_v"] == pytest.approx(FINAL, abs=1e-9)
    assert figures["overshoot_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["dip_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["wake_us"] == pytest.approx(2 * np.log(100), abs=0.01)


def test_overshoot_then_dip():
    """The shape of a hand-over that fails: 112 mV over the final value, then a fall to 0.75 V."""
    figures = wake_pd.measure(wake_waves(events=((30 * US, 1 * US, 0.112), (45 * US, 5 * US, -0.45))))
    assert figures["overshoot_mv"] == pytest.approx(112, abs=0.1)
    assert figures["dip_mv"] == pytest.approx(450, abs=0.1)
    assert figures["wake_us"] == pytest.approx(45 + 5 * (1 - 0.012 / 0.45) - 5, abs=0.05)


@pytest.mark.parametrize("first, second", [(0.030, 0.010), (0.010, 0.030)])
def test_largest_overshoot_in_both_orders(first, second):
    figures = wake_pd.measure(wake_waves(events=((40 * US, 1 * US, first), (60 * US, 1 * US, second))))
    assert figures["overshoot_mv"] == pytest.approx(30, abs=0.01)


@pytest.mark.parametrize("first, second", [(-0.030, -0.010), (-0.010, -0.030)])
def test_largest_dip_in_both_orders(first, second):
    figures = wake_pd.measure(wake_waves(events=((40 * US, 1 * US, first), (60 * US, 1 * US, second))))
    assert figures["dip_mv"] == pytest.approx(30, abs=0.01)


def test_dip_starts_within_five_percent():
    """The rise itself lies below the final value and is no dip; a fall after the output first reaches 95 % is."""
    slow = wake_pd.measure(wake_waves(tau=10 * US))
    assert slow["dip_mv"] == pytest.approx(0, abs=1e-6)
    early = wake_pd.measure(wake_waves(events=((5.5 * US, 0.2 * US, -0.02),)))
    assert early["dip_mv"] == pytest.approx(0, abs=1e-6)


def test_overshoot_ignores_the_time_before_release():
    waves = wake_waves()
    waves["v(vref)"][waves["time"] < 2 * US] = FINAL + 0.1
    assert wake_pd.measure(waves)["overshoot_mv"] == pytest.approx(0, abs=1e-6)


# wake-ups that can't be measured

def test_pd_n_never_rises():
    waves = wake_waves()
    waves["v(pd_n)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasurementError, match="never rises"):
        wake_pd.measure(waves)


def test_output_never_near_final_fails():
    with pytest.raises(MeasurementError):
        dip(np.arange(5.0), np.zeros(5), 1.2, 0.0)


def test_unsettled_end_fails():
    waves = wake_waves(events=((150 * US, 20 * US, 0.01),))
    with pytest.raises(MeasurementError, match="too short to settle"):
        wake_pd.measure(waves)


def test_script_prints_figures(tmp_path):
    write_waves(tmp_path / "wake_pd.txt", wake_waves(events=((40 * US, 1 * US, 0.05),)))
    result = run_script(wake_pd.__file__, tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["overshoot_mv"]) == pytest.approx(50, abs=0.01)
    assert set(printed) == {"vref_v", "wake_us", "overshoot_mv", "dip_mv"}


def test_script_fails_without_waves(tmp_path):
    result = run_script(wake_pd.__file__, tmp_path)
    assert result.returncode != 0


def test_script_fails_on_garbled_file(tmp_path):
    (tmp_path / "wake_pd.txt").write_text("time v(vref) v(pd_n) v(vdd)\n0 1.2 x 1.8\n1 1.2 0 1.8\n2 1.2 0 1.8\n")
    result = run_script(wake_pd.__file__, tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
