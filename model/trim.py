"""Output trim arithmetic: the code from a measurement, its bits, and the meter's reading."""

import math

CODE_MIN = -8
CODE_MAX = 7
BITS = 4

# code-0000 output at tt, 27 C, 1.8 V, and the nominal step; the datasheet states both
TARGET_V = 1.2125
STEP_V = 5.6e-3
ERROR_LIMIT_V = 6e-3


def clamp(code):
    return max(CODE_MIN, min(CODE_MAX, code))


def code_for(measured_v, target_v=TARGET_V, step_v=STEP_V):
    """Code that brings a part measured at code 0000 to the target."""
    if not math.isfinite(measured_v) or not 0.5 < measured_v < 2.0:
        raise ValueError(f"no output reading: {measured_v!r}")
    steps = (target_v - measured_v) / step_v
    return clamp(int(math.floor(steps + 0.5)))


def correction(code, trimmed_v, target_v=TARGET_V, limit_v=ERROR_LIMIT_V):
    """One step towards the target when the trimmed output still misses it by more than the limit."""
    if not math.isfinite(trimmed_v) or not 0.5 < trimmed_v < 2.0:
        raise ValueError(f"no output reading: {trimmed_v!r}")
    error = trimmed_v - target_v
    if abs(error) <= limit_v:
        return code
    return clamp(code - 1 if error > 0 else code + 1)


def bits(code):
    """trim[3:0] for a code, most significant first, two's complement."""
    if not CODE_MIN <= code <= CODE_MAX or code != int(code):
        raise ValueError(f"code {code!r} outside {CODE_MIN} to {CODE_MAX}")
    word = int(code) & ((1 << BITS) - 1)
    return tuple((word >> bit) & 1 for bit in reversed(range(BITS)))


def code_of(bit_values):
    """Code for trim[3:0], most significant first."""
    if len(bit_values) != BITS or any(bit not in (0, 1) for bit in bit_values):
        raise ValueError(f"trim[3:0] must be four bits: {bit_values!r}")
    word = 0
    for bit in bit_values:
        word = (word << 1) | bit
    return word - (1 << BITS) if bit_values[0] else word


def meter_reading(vref_v, source_ohm, meter_ohm, leakage_a):
    """Settled reading of a meter of resistance meter_ohm and leakage leakage_a on an output of source_ohm."""
    if source_ohm < 0 or meter_ohm <= 0:
        raise ValueError("resistances must be positive")
    divider = meter_ohm / (meter_ohm + source_ohm)
    parallel = source_ohm * meter_ohm / (source_ohm + meter_ohm)
    return vref_v * divider - leakage_a * parallel
