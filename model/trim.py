"""Output trim arithmetic: the code from a measurement, its bits, and the meter's reading."""

import math
import numbers

CODE_MIN = -8
CODE_MAX = 7
BITS = 4

# code-0000 output at tt, 27 C, 1.8 V, and the nominal step; the datasheet states both
TARGET_V = 1.2125
STEP_V = 5.6e-3
ERROR_LIMIT_V = 6e-3

# A reading outside the macro's untrimmed range at every corner, widened by 40 mV, is a failed part or a
# bad contact, so it must stop the trim and never be clamped to a code.
READING_MIN_V = 1.1
READING_MAX_V = 1.3


def _reading(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"no output reading: {value!r}")
    if not READING_MIN_V <= value <= READING_MAX_V:
        raise ValueError(f"output reading {value!r} V lies outside {READING_MIN_V} to {READING_MAX_V} V")
    return float(value)


def _code(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not CODE_MIN <= code <= CODE_MAX:
        raise ValueError(f"code {code!r} outside {CODE_MIN} to {CODE_MAX}")
    return int(code)


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number: {value!r}")
    return float(value)


def clamp(code):
    return max(CODE_MIN, min(CODE_MAX, code))


def code_for(measured_v, target_v=TARGET_V, step_v=STEP_V):
    """Code that brings a part measured at code 0000 to the target.

    Half a step rounds away from zero, so both signs see the same rule.
    """
    measured_v = _reading(measured_v)
    if _finite("step", step_v) <= 0:
        raise ValueError(f"step must be positive: {step_v!r}")
    steps = (_finite("target", target_v) - measured_v) / step_v
    return clamp(int(math.copysign(math.floor(abs(steps) + 0.5), steps)))


def correction(code, trimmed_v, target_v=TARGET_V, limit_v=ERROR_LIMIT_V):
    """One step towards the target when the trimmed output still misses it by more than the limit."""
    code = _code(code)
    error = _reading(trimmed_v) - _finite("target", target_v)
    if abs(error) <= limit_v:
        return code
    return clamp(code - 1 if error > 0 else code + 1)


def bits(code):
    """trim[3:0] for a code, most significant first, two's complement."""
    word = _code(code) & ((1 << BITS) - 1)
    return tuple((word >> bit) & 1 for bit in reversed(range(BITS)))


def code_of(bit_values):
    """Code for trim[3:0], most significant first."""
    try:
        values = tuple(bit_values)
    except TypeError:
        raise ValueError(f"trim[3:0] must be four bits: {bit_values!r}") from None
    if len(values) != BITS or any(isinstance(bit, bool) or bit not in (0, 1) for bit in values):
        raise ValueError(f"trim[3:0] must be four bits: {bit_values!r}")
    word = 0
    for bit in values:
        word = (word << 1) | int(bit)
    return word - (1 << BITS) if values[0] else word


def meter_reading(vref_v, source_ohm, meter_ohm, leakage_a):
    """Settled reading of a meter of resistance meter_ohm on an output of source_ohm.

    leakage_a is the meter's input current, positive when drawn from the output, so it lowers the reading.
    """
    vref_v = _finite("output", vref_v)
    leakage_a = _finite("leakage", leakage_a)
    if _finite("source resistance", source_ohm) < 0 or _finite("meter resistance", meter_ohm) <= 0:
        raise ValueError("the source resistance must not be negative and the meter's must be positive")
    divider = meter_ohm / (meter_ohm + source_ohm)
    parallel = source_ohm * meter_ohm / (source_ohm + meter_ohm)
    return vref_v * divider - leakage_a * parallel
