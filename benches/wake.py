"""Wake-up figures of the wake bench, from the waveforms that its deck writes."""

import numpy as np

from waves import (
    MeasurementError, check_flat, dip, overshoot, read_waves as read_columns, rising_time, run, settled_value, settling_time,
    value_at,
)

WAVES = "wake.txt"
COLUMNS = ("time", "v(vref)", "v(en)", "v(ready)", "v(vdd)")


def read_waves(path):
    return read_columns(path, COLUMNS)


def measure(waves):
    time, vref = waves["time"], waves["v(vref)"]
    supply = float(np.median(waves["v(vdd)"]))
    if supply <= 0:
        raise MeasurementError(f"the supply reads {supply:g} V")
    threshold = supply / 2

    en_rise = rising_time(time, waves["v(en)"], threshold)
    ready_rise = rising_time(time, waves["v(ready)"], threshold, after=en_rise)
    vref_v = settled_value(time, vref)
    if vref_v <= 0:
        raise MeasurementError(f"vref settles at {vref_v:g} V")
    check_flat(time, vref, vref_v)
    settled = settling_time(time, vref, vref_v)
    if settled < en_rise:
        raise MeasurementError("vref was already settled when en rose, so the macro never powered down")

    return {
        "vref_v": vref_v,
        "wake_us": (settled - en_rise) * 1e6,
        "ready_us": (ready_rise - en_rise) * 1e6,
        "ready_error_pct": abs(value_at(time, vref, ready_rise) - vref_v) / vref_v * 100,
        "overshoot_mv": overshoot(time, vref, vref_v, en_rise) * 1e3,
        "dip_mv": dip(time, vref, vref_v, en_rise) * 1e3,
    }


if __name__ == "__main__":
    run("wake", WAVES, COLUMNS, measure)
