"""TOPAL output voltage over temperature, its noise and its yield, from block characteristics."""

from dataclasses import dataclass, field, replace

import numpy as np
from scipy.optimize import brentq

import trim

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c, dtype=float) + KELVIN) / CHARGE


def box_tc_ppm(temps, vref):
    """Box method: the spread of the output over the range, against its mean and the span."""
    temps = np.asarray(temps, dtype=float)
    vref = np.asarray(vref, dtype=float)
    if temps.shape[-1] != vref.shape[-1] or temps.size < 2:
        raise ValueError("box TC needs one output value for each of at least two temperatures")
    span = temps.max() - temps.min()
    spread = vref.max(axis=-1) - vref.min(axis=-1)
    return spread / (vref.mean(axis=-1) * span) * 1e6


def largest_difference(first, second):
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.size == 0:
        raise ValueError("the two curves must have the same points")
    return float(np.max(np.abs(first - second)))


@dataclass
class Corner:
    """One corner's block characteristics, each on a grid at every temperature of `temps`.

    vbe1, vbe2 and vbe3 are the emitter voltages of Q1, of the eight units of Q2 and of the two
    units of Q3 against the core current (Q3 carries twice it). r1 and r2 are the resistors at
    the same currents. i1, i2 and i3 are the currents of M1, M2 and M3a with M3b against the
    gate line, and gate against input difference is the error amplifier's transfer.
    """

    temps: np.ndarray
    core_current: np.ndarray
    vbe1: np.ndarray
    vbe2: np.ndarray
    vbe3: np.ndarray
    r1: np.ndarray
    r2: np.ndarray
    gate: np.ndarray
    i1: np.ndarray
    i2: np.ndarray
    i3: np.ndarray
    input_difference: np.ndarray
    amp_gate: np.ndarray


@dataclass
class Mismatch:
    """Per-part deviations from nominal, at the corner temperature.

    VBE shifts follow the thermal voltage over temperature (an IS error), the others hold.
    """

    vbe1: float = 0.0
    vbe2: float = 0.0
    vbe3: float = 0.0
    r1: float = 0.0
    r2: float = 0.0
    i1: float = 0.0
    i2: float = 0.0
    i3: float = 0.0
    offset: float = 0.0
    names: tuple = field(default=("vbe1", "vbe2", "vbe3", "r1", "r2", "i1", "i2", "i3", "offset"), repr=False)


@dataclass
class Point:
    vref: float
    vbe3: float
    delta_vbe: float
    gain_k: float
    input_difference: float
    core_current: float
    output_current: float
    gate: float


def _log_interp(current, grid, values):
    return np.interp(np.log(current), np.log(grid), values)


def solve_point(corner, index, mismatch=None, resistor_scale=1.0, corner_temp=27.0, r2_ratio=1.0):
    """Closed-loop operating point at one temperature.

    The amplifier holds V(a) - V(b) at the input difference vid that puts its output on the
    gate voltage which the branch sources need, so

        I2 R1 = dVBE - vid,   dVBE = VBE1(I1) - VBE2(I2),   gate = A(vid - offset)
        VREF = VBE3(I3) + K (dVBE - vid),   K = I3 R2 / (I2 R1)

    K is 2 R2 / R1 with the sources' own ratio in it. The amplifier's finite gain and its
    offset both enter through vid, which reaches the output times K plus the shift of VBE3 with
    the current, about 9 here. r2_ratio is R2 at a trim code against R2 at code 0000; the drain
    chains follow R2, so the sources' ratios hold and the trim moves only K.
    """
    m = mismatch or Mismatch()
    temp = corner.temps[index]
    ptat = (temp + KELVIN) / (corner_temp + KELVIN)
    grid = corner.core_current
    gate_grid = corner.gate

    def currents(gate):
        i1 = np.interp(gate, gate_grid, corner.i1[index]) * (1 + m.i1)
        i2 = np.interp(gate, gate_grid, corner.i2[index]) * (1 + m.i2)
        i3 = np.interp(gate, gate_grid, corner.i3[index]) * (1 + m.i3)
        return i1, i2, i3

    def core(gate):
        i1, i2, _ = currents(gate)
        vbe1 = _log_interp(i1, grid, corner.vbe1[index]) + m.vbe1 * ptat
        vbe2 = _log_interp(i2, grid, corner.vbe2[index]) + m.vbe2 * ptat
        r1 = np.interp(i2, grid, corner.r1[index]) * resistor_scale * (1 + m.r1)
        return vbe1 - vbe2, i2 * r1

    def core_difference(gate):
        delta_vbe, drop = core(gate)
        return delta_vbe - drop

    def residual(gate):
        vid = core_difference(gate) - m.offset
        return np.interp(vid, corner.input_difference, corner.amp_gate[index]) - gate

    # only gate voltages that keep the core current inside the characterised range
    i2_grid = corner.i2[index]
    usable = (i2_grid > grid[0]) & (i2_grid < grid[-1])
    candidates = gate_grid[usable]
    if candidates.size < 2:
        raise ValueError(f"no gate voltage puts the core current inside the pnp table at {temp} C")
    values = residual(candidates)
    crossings = np.nonzero(np.sign(values[:-1]) != np.sign(values[1:]))[0]
    if crossings.size != 1:
        raise ValueError(f"{crossings.size} loop solutions at {temp} C, expected one")
    k = crossings[0]
    gate = brentq(residual, candidates[k], candidates[k + 1], xtol=1e-9)

    _, i2, i3 = currents(gate)
    delta_vbe, drop = core(gate)
    vid = delta_vbe - drop
    r2 = np.interp(i3, 2 * grid, corner.r2[index]) * resistor_scale * (1 + m.r2) * r2_ratio
    vbe3 = _log_interp(i3, 2 * grid, corner.vbe3[index]) + m.vbe3 * ptat
    gain_k = i3 * r2 / drop
    return Point(vbe3 + gain_k * (delta_vbe - vid), vbe3, delta_vbe, gain_k, vid, i2, i3, gate)


def output_curves(corner, mismatch=None, resistor_scale=None, corner_temp=27.0, r2_ratio=None):
    """VREF(T) and its PTAT term K (dVBE - vid), which is the part that R2's trim scales."""
    count = len(corner.temps)
    scale = np.ones(count) if resistor_scale is None else np.asarray(resistor_scale)
    ratio = np.ones(count) if r2_ratio is None else np.broadcast_to(r2_ratio, (count,))
    points = [solve_point(corner, k, mismatch, scale[k], corner_temp, ratio[k]) for k in range(count)]
    return np.array([p.vref for p in points]), np.array([p.vref - p.vbe3 for p in points])


def vref_curve(corner, mismatch=None, resistor_scale=None, corner_temp=27.0, r2_ratio=None):
    return output_curves(corner, mismatch, resistor_scale, corner_temp, r2_ratio)[0]


def output_resistance(corner, index, point, resistor_scale=1.0, r2_ratio=1.0):
    """DC output resistance: R2 in series with Q3's small-signal resistance, M3 an ideal source."""
    grid = 2 * corner.core_current
    r2 = np.interp(point.output_current, grid, corner.r2[index]) * resistor_scale * r2_ratio
    slope = np.gradient(corner.vbe3[index], grid)
    return float(r2 + np.interp(point.output_current, grid, slope))


def segment_switches(code):
    """On state of each trim switch, largest segment first.

    The sign bit shorts the largest segment when high and the other bits short theirs when low,
    so code 0000 keeps only the largest segment in R2.
    """
    sign, *others = trim.bits(code)
    return (sign == 1, *(bit == 0 for bit in others))


def trim_r2_ratio(code, r2_units, weights, switch_units):
    """R2 at a code against R2 at code 0000.

    R2 holds its fixed units, the segments whose switch is off and the switches that are on, all
    in units of R2's unit: R2(c) = 87 + c units plus the on-resistance of the switches that are on.
    switch_units has one entry a switch, largest segment first, a number or an array over temperature.
    """
    if len(weights) != trim.BITS or len(switch_units) != trim.BITS:
        raise ValueError(f"the trim has {trim.BITS} segments and as many switches")

    def total(code):
        on = segment_switches(code)
        units = r2_units - weights[0] + sum(w for w, shorted in zip(weights, on) if not shorted)
        return units + sum(s for s, shorted in zip(switch_units, on) if shorted)

    return total(code) / total(0)


def trim_part(output_at, source_ohm_at, meter_ohm, leakage_a, target_v=trim.TARGET_V, step_v=trim.STEP_V):
    """Code that the production trim leaves on one part.

    output_at(code) and source_ohm_at(code) give the part's settled output and output resistance
    at a code at the trim temperature. The part is read at code 0000, written with the code for
    that reading, read again and moved one step if it still misses the target by the limit.
    """
    def reading(code):
        return trim.meter_reading(output_at(code), source_ohm_at(code), meter_ohm, leakage_a)

    code = trim.code_for(reading(0), target_v, step_v)
    return trim.correction(code, reading(code), target_v)


def trimmed_curves(curves, trimmed_terms, codes, ratios):
    """Each sample's curve with its trimmed term scaled by R2's ratio at the sample's code.

    ratios[code - CODE_MIN] is the ratio over temperature. For R2's trim the trimmed term is the
    PTAT term K (dVBE - vid).
    """
    codes = np.asarray(codes)
    scale = np.asarray(ratios)[codes - trim.CODE_MIN]
    return curves + (scale - 1) * trimmed_terms


def resistor_scale(temps, body_share, tc1, tc2, tnom):
    """Silicon resistance against the ngspice value, with the body coefficients put back.

    ngspice keeps the heads' coefficients but holds the body at its tnom value, so only the
    body's share of each unit moves: R = R_ngspice (1 + share (tc1 dT + tc2 dT^2)).
    """
    delta = np.asarray(temps, dtype=float) - tnom
    return 1 + body_share * (tc1 * delta + tc2 * delta**2)


def sensitivities(corner, corner_temp, steps):
    """d VREF(T) / d parameter and the same for the PTAT term, for each mismatch parameter.

    Central differences with steps near two sigma of each parameter make each slope a secant
    over the bulk of the spread.
    """
    slopes, ptat_slopes = {}, {}
    for name in Mismatch().names:
        step = steps[name]
        plus = output_curves(corner, replace(Mismatch(), **{name: step}), corner_temp=corner_temp)
        minus = output_curves(corner, replace(Mismatch(), **{name: -step}), corner_temp=corner_temp)
        slopes[name] = (plus[0] - minus[0]) / (2 * step)
        ptat_slopes[name] = (plus[1] - minus[1]) / (2 * step)
    return slopes, ptat_slopes


def sample_sigmas(spread, r1_units, r2_units):
    """One sigma of each mismatch parameter, as draw_samples builds it."""
    return {
        "vbe1": spread.pnp_vbe, "vbe2": spread.pnp_vbe / np.sqrt(8), "vbe3": spread.pnp_vbe / np.sqrt(2),
        "r1": spread.resistor / np.sqrt(r1_units), "r2": spread.resistor / np.sqrt(r2_units),
        "i1": spread.source, "i2": spread.source, "i3": spread.source / np.sqrt(2), "offset": spread.offset,
    }


def group_vbe_shift(unit_shifts, temp_c):
    """VBE shift of parallel units from each unit's own shift at the same current density."""
    vt = thermal_voltage(temp_c)
    return -vt * np.log(np.mean(np.exp(-np.asarray(unit_shifts) / vt), axis=-1))


@dataclass
class UnitSpread:
    """One-sigma deviations of single units, at the corner temperature."""

    pnp_vbe: float
    resistor: float
    source: float
    offset: float


def draw_samples(spread, count, seed, r1_units, r2_units, corner_temp):
    """Mismatch of every part of the core, built from unit draws."""
    rng = np.random.default_rng(seed)
    q2 = rng.normal(0, spread.pnp_vbe, (count, 8))
    q3 = rng.normal(0, spread.pnp_vbe, (count, 2))
    r1 = rng.normal(0, spread.resistor, (count, r1_units)).mean(axis=1)
    r2 = rng.normal(0, spread.resistor, (count, r2_units)).mean(axis=1)
    sources = rng.normal(0, spread.source, (count, 4))
    return {
        "vbe1": rng.normal(0, spread.pnp_vbe, count),
        "vbe2": group_vbe_shift(q2, corner_temp),
        "vbe3": group_vbe_shift(q3, corner_temp),
        "r1": r1,
        "r2": r2,
        "i1": sources[:, 0],
        "i2": sources[:, 1],
        "i3": sources[:, 2:].mean(axis=1),
        "offset": rng.normal(0, spread.offset, count),
    }


def sample_curves(nominal, slopes, samples):
    """VREF(T) of every sample, to first order in its deviations."""
    curves = np.tile(nominal, (len(next(iter(samples.values()))), 1))
    for name, values in samples.items():
        curves += np.outer(values, slopes[name])
    return curves


def yield_figures(temps, curves, vref_window, tc_limit, at_temp=27.0):
    vref = np.array([np.interp(at_temp, temps, curve) for curve in curves])
    tc = box_tc_ppm(temps, curves)
    inside_window = (vref >= vref_window[0]) & (vref <= vref_window[1])
    inside_tc = tc <= tc_limit
    return {
        "vref_mean": float(vref.mean()),
        "vref_sigma": float(vref.std(ddof=1)),
        "tc_mean": float(tc.mean()),
        "tc_worst": float(tc.max()),
        "share_window": float(inside_window.mean()),
        "share_tc": float(inside_tc.mean()),
        "share_both": float((inside_window & inside_tc).mean()),
    }


def integrated_noise(freq, density, low, high):
    """RMS of a voltage density over [low, high], trapezoids in log frequency."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != density.shape or freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise ValueError("noise density needs rising frequencies, one value each")
    if low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9):
        raise ValueError(f"band {low} to {high} Hz lies outside the density's {freq[0]} to {freq[-1]} Hz")
    band = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    f = freq[band]
    power = density[band] ** 2
    return float(np.sqrt(np.trapezoid(power * f, np.log(f))))


def resistor_noise(temp_c, body_ohms, transfer):
    """Output density of a resistor body's thermal noise current through its transfer in V/A."""
    current = 4 * BOLTZMANN * (temp_c + KELVIN) / body_ohms
    return np.sqrt(current) * np.asarray(transfer, dtype=float)
