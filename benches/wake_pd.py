"""Overshoot and dip of a wake-up by pd_n, from the waveforms that the wake_pd deck writes."""

from waves import MeasurementError, rising_time, run, supply_of, wake_figures

WAVES = "wake_pd.txt"
COLUMNS = ("time", "v(vref)", "v(pd_n)", "v(vdd)")


def measure(waves):
    time, vref = waves["time"], waves["v(vref)"]
    release = rising_time(time, waves["v(pd_n)"], supply_of(waves) / 2)
    vref_v, wake, overshoot_mv, dip_mv = wake_figures(time, vref, release, "pd_n")
    return {"vref_v": vref_v, "wake_us": wake * 1e6, "overshoot_mv": overshoot_mv, "dip_mv": dip_mv}


if __name__ == "__main__":
    run("wake_pd", WAVES, COLUMNS, measure)
