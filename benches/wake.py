"""Wake-up figures of the wake bench, from the waveforms that its deck writes."""

import numpy as np

from waves import (
    MeasurementError, check_flat, read_waves as read_columns, rising_time, run, settled_value, settling_time, supply_of,
    value_at, wake_figures,
)

WAVES = "wake.txt"
COLUMNS = ("time", "v(vref)", "v(en)", "v(ready)", "v(vdd)")


def read_waves(path):
    return read_columns(path, COLUMNS)


def measure(waves):
    time, vref = waves["time"], waves["v(vref)"]
    threshold = supply_of(waves) / 2
    en_rise = rising_time(time, waves["v(en)"], threshold)
    ready_rise = rising_time(time, waves["v(ready)"], threshold, after=en_rise)
    vref_v, wake, overshoot_mv, dip_mv = wake_figures(time, vref, en_rise, "en")
    return {
        "vref_v": vref_v,
        "wake_us": wake * 1e6,
        "ready_us": (ready_rise - en_rise) * 1e6,
        "ready_error_pct": abs(value_at(time, vref, ready_rise) - vref_v) / vref_v * 100,
        "overshoot_mv": overshoot_mv,
        "dip_mv": dip_mv,
    }


if __name__ == "__main__":
    run("wake", WAVES, COLUMNS, measure)
