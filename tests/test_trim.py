import itertools
import math

import pytest

import trim

TARGET = trim.TARGET_V
STEP = trim.STEP_V


# two's-complement mapping

@pytest.mark.parametrize("code, word", [(-8, (1, 0, 0, 0)), (-1, (1, 1, 1, 1)), (0, (0, 0, 0, 0)),
                                        (1, (0, 0, 0, 1)), (7, (0, 1, 1, 1)), (-5, (1, 0, 1, 1))])
def test_known_bits(code, word):
    assert trim.bits(code) == word
    assert trim.code_of(word) == code


def test_every_code_both_ways():
    codes = range(trim.CODE_MIN, trim.CODE_MAX + 1)
    assert [trim.code_of(trim.bits(code)) for code in codes] == list(codes)
    words = list(itertools.product((0, 1), repeat=4))
    assert sorted(trim.code_of(word) for word in words) == list(codes)
    for word in words:
        assert trim.bits(trim.code_of(word)) == word


@pytest.mark.parametrize("code", [-9, 8, 2.5, 3.0, True, "3", None])
def test_bits_of_a_bad_code_fails(code):
    with pytest.raises(ValueError):
        trim.bits(code)


@pytest.mark.parametrize("word", [(1, 0, 0), (0, 0, 0, 0, 1), (0, 2, 0, 0), (0, -1, 0, 0), "1000", None,
                                  (True, False, False, False)])
def test_code_of_bad_bits_fails(word):
    with pytest.raises(ValueError):
        trim.code_of(word)


# code from a reading at code 0000

def test_reading_on_target_keeps_code_0000():
    assert trim.code_for(TARGET) == 0


def test_low_reading_raises_the_code():
    # 11.2 mV low is two steps: a doubled step would give 1, a swapped sign -2
    assert trim.code_for(TARGET - 11.2e-3) == 2
    assert trim.code_for(TARGET + 16.8e-3) == -3


@pytest.mark.parametrize("steps, code", [(0.49, 0), (0.51, 1), (-0.49, 0), (-0.51, -1),
                                         (2.49, 2), (2.51, 3), (-2.49, -2), (-2.51, -3)])
def test_rounding_at_half_a_step(steps, code):
    assert trim.code_for(TARGET - steps * STEP) == code


def test_exact_half_step_rounds_away_from_zero_both_ways():
    # binary fractions, so the quotient is exactly one half
    assert trim.code_for(1.21875, target_v=1.25, step_v=0.0625) == 1
    assert trim.code_for(1.28125, target_v=1.25, step_v=0.0625) == -1


def test_clamp_at_both_ends():
    assert trim.code_for(TARGET - 7 * STEP) == 7
    assert trim.code_for(TARGET - 7.6 * STEP) == 7
    assert trim.code_for(TARGET - 60e-3) == 7
    assert trim.code_for(TARGET + 8 * STEP) == -8
    assert trim.code_for(TARGET + 8.6 * STEP) == -8
    assert trim.code_for(TARGET + 80e-3) == -8


def test_other_target_and_step():
    assert trim.code_for(1.2, target_v=1.21, step_v=2.5e-3) == 4
    assert trim.code_for(1.2, target_v=1.19, step_v=5e-3) == -2


@pytest.mark.parametrize("reading", [math.nan, math.inf, -math.inf, None, "1.2125", 0.0, 5.0, -TARGET, 1.05, 1.35,
                                     True])
def test_garbled_reading_fails(reading):
    with pytest.raises(ValueError):
        trim.code_for(reading)
    with pytest.raises(ValueError):
        trim.correction(0, reading)


@pytest.mark.parametrize("step", [0.0, -STEP, math.nan])
def test_bad_step_fails(step):
    with pytest.raises(ValueError):
        trim.code_for(TARGET, step_v=step)


# correction after the trimmed reading

def test_correction_within_the_limit_keeps_the_code():
    assert trim.correction(3, TARGET + 5.9e-3) == 3
    assert trim.correction(3, TARGET - 5.9e-3) == 3
    assert trim.correction(-2, TARGET) == -2


def test_correction_steps_towards_the_target():
    assert trim.correction(3, TARGET + 6.5e-3) == 2
    assert trim.correction(3, TARGET - 6.5e-3) == 4
    assert trim.correction(-2, TARGET + 20e-3) == -3


def test_correction_at_the_clamp():
    assert trim.correction(7, TARGET - 10e-3) == 7
    assert trim.correction(-8, TARGET + 10e-3) == -8
    assert trim.correction(7, TARGET + 10e-3) == 6
    assert trim.correction(-8, TARGET - 10e-3) == -7


@pytest.mark.parametrize("code", [8, -9, 1.5, None, "0"])
def test_correction_of_a_bad_code_fails(code):
    with pytest.raises(ValueError):
        trim.correction(code, TARGET)


# meter loading

def test_ideal_meter_reads_the_output():
    assert trim.meter_reading(TARGET, 0.52e6, 1e15, 0.0) == pytest.approx(TARGET, abs=1e-9)
    assert trim.meter_reading(TARGET, 0.0, 1e6, 1e-9) == TARGET


def test_10_megohm_meter_reads_60_mv_low():
    # 1.2125 V times 0.52 / 10.52
    error = trim.meter_reading(TARGET, 0.52e6, 10e6, 0.0) - TARGET
    assert error == pytest.approx(-59.93e-3, abs=0.02e-3)


def test_1_gigohm_meter_with_leakage():
    # the divider takes 0.630 mV, the leakage through the source's 0.52 MOhm another 0.260 mV
    drawn = trim.meter_reading(TARGET, 0.52e6, 1e9, 0.5e-9) - TARGET
    assert drawn == pytest.approx(-0.890e-3, abs=0.005e-3)
    sourced = trim.meter_reading(TARGET, 0.52e6, 1e9, -0.5e-9) - TARGET
    assert sourced == pytest.approx(-0.370e-3, abs=0.005e-3)


@pytest.mark.parametrize("arguments", [(math.nan, 0.52e6, 1e9, 0.0), (TARGET, -1.0, 1e9, 0.0), (TARGET, 0.52e6, 0.0, 0.0),
                                       (TARGET, 0.52e6, 1e9, math.nan), (None, 0.52e6, 1e9, 0.0),
                                       (TARGET, math.inf, 1e9, 0.0), (TARGET, 0.52e6, "1e9", 0.0)])
def test_meter_with_bad_values_fails(arguments):
    with pytest.raises(ValueError):
        trim.meter_reading(*arguments)
