"""Supply-step figures of the line bench, from the waveforms that its deck writes."""

import numpy as np

from waves import MeasurementError, check_flat, run, settled_value

WAVES = "line.txt"
COLUMNS = ("time", "v(vref)", "v(vdd)")
MOVING = 1e3
BAND = 0.01
FLAT_WINDOW = 20e-6

# name, step size, edge time, each with the tolerance that tells the kinds apart
EDGES = (
    ("10us", 0.36, 10e-6),
    ("1us", 0.36, 1e-6),
    ("100mv", 0.10, 1e-6),
)
SIZE_TOLERANCE = 0.2
TIME_TOLERANCE = 0.5


def find_edges(time, supply):
    """Start, end and change of each stretch of the run over which the supply moves."""
    slope = np.abs(np.diff(supply) / np.diff(time))
    moving = np.concatenate(([False], slope > MOVING, [False]))
    starts = np.nonzero(~moving[:-1] & moving[1:])[0]
    ends = np.nonzero(moving[:-1] & ~moving[1:])[0]
    return [(time[start], time[end], supply[end] - supply[start]) for start, end in zip(starts, ends)]


def kind_of(duration, change):
    for name, size, edge_time in EDGES:
        if abs(abs(change) - size) <= size * SIZE_TOLERANCE and abs(duration - edge_time) <= edge_time * TIME_TOLERANCE:
            return f"{name}_{'rise' if change > 0 else 'fall'}"
    raise MeasurementError(f"a supply edge of {change * 1e3:+.0f} mV in {duration * 1e6:.2f} us is not one of the bench's")


def edge_figures(time, vref, start):
    """Largest deviation from the value that the output settles to after an edge, and the time back within BAND."""
    final = settled_value(time, vref)
    check_flat(time, vref, final, window=FLAT_WINDOW)
    error = vref - final
    deviation = float(np.max(np.abs(error)))
    outside = np.nonzero(np.abs(error) > abs(final) * BAND)[0]
    recovery = 0.0 if not len(outside) else float(time[min(outside[-1] + 1, len(time) - 1)] - start)
    return final, deviation, recovery


def measure(waves):
    time, vref, supply = waves["time"], waves["v(vref)"], waves["v(vdd)"]
    edges = find_edges(time, supply)
    wanted = {f"{name}_{sense}" for name, _, _ in EDGES for sense in ("rise", "fall")}
    if len(edges) != len(wanted):
        raise MeasurementError(f"the run holds {len(edges)} supply edges, not {len(wanted)}")

    figures = {}
    stops = [start for start, _, _ in edges[1:]] + [time[-1]]
    for (start, end, change), stop in zip(edges, stops):
        kind = kind_of(end - start, change)
        if kind in figures:
            raise MeasurementError(f"the run holds two {kind} edges")
        inside = (time >= start) & (time <= stop)
        figures[kind] = edge_figures(time[inside], vref[inside], start) + (change,)

    result = {}
    for name, _, _ in EDGES:
        rise, fall = figures[f"{name}_rise"], figures[f"{name}_fall"]
        result[f"deviation_{name}_rise_mv"] = rise[1] * 1e3
        result[f"deviation_{name}_fall_mv"] = fall[1] * 1e3
        result[f"recovery_{name}_us"] = max(rise[2], fall[2]) * 1e6
    result["deviation_mv"] = max(result["deviation_10us_rise_mv"], result["deviation_10us_fall_mv"])
    result["deviation_1us_mv"] = max(result["deviation_1us_rise_mv"], result["deviation_1us_fall_mv"])
    result["deviation_100mv_mv"] = max(result["deviation_100mv_rise_mv"], result["deviation_100mv_fall_mv"])

    high, low, step = figures["10us_rise"][0], figures["10us_fall"][0], figures["10us_rise"][3]
    result["line_mv_per_v"] = (high - low) / step * 1e3
    result["dc_shift_mv"] = (high - low) * 1e3
    return result


if __name__ == "__main__":
    run("line", WAVES, COLUMNS, measure)
