"""Settled output, wake time, overshoot and dip of the wake-ups after 300 ns and after 5 us of power-down."""

from waves import MeasurementError, crossings, run, supply_of, wake_figures

WAVES = "reenable.txt"
COLUMNS = ("time", "v(vref)", "v(pd_n)", "v(vdd)")

# power-downs in the order of the deck, with the name each one's figures carry
SLEEPS = (("300n", 300e-9), ("5u", 5e-6))
SLEEP_TOLERANCE = 0.05


def measure(waves):
    time, vref = waves["time"], waves["v(vref)"]
    rises, falls = crossings(time, waves["v(pd_n)"], supply_of(waves) / 2)
    if len(rises) != len(SLEEPS) + 1 or len(falls) != len(SLEEPS):
        raise MeasurementError(
            f"pd_n rises {len(rises)} and falls {len(falls)} times, where the deck wakes the macro "
            f"{len(SLEEPS) + 1} times after {len(SLEEPS)} power-downs"
        )
    if not rises[0] < falls[0] < rises[1] < falls[1] < rises[2]:
        raise MeasurementError("pd_n does not alternate, rising first")

    figures = {}
    for k, (name, length) in enumerate(SLEEPS):
        sleep_start, release = falls[k], rises[k + 1]
        if abs(release - sleep_start - length) > length * SLEEP_TOLERANCE:
            raise MeasurementError(
                f"power-down {k + 1} lasts {(release - sleep_start) * 1e6:.3f} us, not {length * 1e6:g} us"
            )
        end = falls[k + 1] if k + 1 < len(falls) else time[-1]
        inside = (time >= sleep_start) & (time <= end)
        vref_v, wake, overshoot_mv, dip_mv = wake_figures(time[inside], vref[inside], release, "pd_n")
        figures[f"vref_{name}_v"] = vref_v
        figures[f"wake_{name}_us"] = wake * 1e6
        figures[f"overshoot_{name}_mv"] = overshoot_mv
        figures[f"dip_{name}_mv"] = dip_mv
    return figures


if __name__ == "__main__":
    run("reenable", WAVES, COLUMNS, measure)
