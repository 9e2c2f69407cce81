"""Overshoot and dip of a wake-up by pd_n, from the waveforms that the wake_pd deck writes."""

import numpy as np

from waves import MeasurementError, check_flat, dip, overshoot, rising_time, run, settled_value, settling_time

WAVES = "wake_pd.txt"
COLUMNS = ("time", "v(vref)", "v(pd_n)", "v(vdd)")


def measure(waves):
    time, vref = waves["time"], waves["v(vref)"]
    supply = float(np.median(waves["v(vdd)"]))
    if supply <= 0:
        raise MeasurementError(f"the supply reads {supply:g} V")

    release = rising_time(time, waves["v(pd_n)"], supply / 2)
    vref_v = settled_value(time, vref)
    if vref_v <= 0:
        raise MeasurementError(f"vref settles at {vref_v:g} V")
    check_flat(time, vref, vref_v)
    settled = settling_time(time, vref, vref_v)
    if settled < release:
        raise MeasurementError("vref was already settled when pd_n rose, so the macro never powered down")

    return {
        "vref_v": vref_v,
        "wake_us": (settled - release) * 1e6,
        "overshoot_mv": overshoot(time, vref, vref_v, release) * 1e3,
        "dip_mv": dip(time, vref, vref_v, release) * 1e3,
    }


if __name__ == "__main__":
    run("wake_pd", WAVES, COLUMNS, measure)
