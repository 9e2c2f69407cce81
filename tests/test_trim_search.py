"""Tests of the production trim bench's reading of its log."""

from pathlib import Path

import pytest

import trim
import trim_search
from trim_search import ProcedureError

CASES = Path(__file__).parent / "cases"
LOG = (CASES / "trim_search_code_1.log").read_text()
TARGET_READING = trim.meter_reading(trim.TARGET_V, 0.52e6, 1e9, 0.5e-9)


def with_line(text, name, value):
    """The log with one value replaced."""
    lines = [f"{name} = {value}" if line.startswith(f"{name} =") else line for line in text.splitlines()]
    return "\n".join(lines) + "\n"


def figures(text, supply=1.8):
    return trim_search.figures(trim_search.read_log(text), supply)


# known answer

def test_code_1_part():
    result = figures(LOG)
    assert result["code"] == 1
    assert result["error_mv"] == pytest.approx((1.21014 - TARGET_READING) * 1e3, abs=1e-9)
    assert result["error_mv"] == pytest.approx(-1.470, abs=0.001)


def test_meter_target_reading():
    assert TARGET_READING == pytest.approx(1.21161, abs=1e-5)


def test_correction_step_down():
    # 1.2190 V misses the target reading by +7.4 mV, so one step down, to code 0
    text = with_line(LOG, "reading_trimmed_v", "1.2190")
    text = with_line(text, "code_final", "0")
    text = with_line(text, "reading_final_v", "1.2135")
    result = figures(text)
    assert result["code"] == 0
    assert result["error_mv"] == pytest.approx((1.2135 - TARGET_READING) * 1e3)


def test_correction_step_up():
    text = with_line(LOG, "reading_trimmed_v", "1.2040")
    text = with_line(text, "code_final", "2")
    text = with_line(text, "reading_final_v", "1.2095")
    assert figures(text)["code"] == 2


# the deck against the arithmetic

@pytest.mark.parametrize("name, value", [
    ("code_written", "2"),
    ("code_written", "-1"),
    ("code_final", "0"),
    ("code_written", "1.5"),
])
def test_wrong_code_fails(name, value):
    with pytest.raises(ProcedureError):
        figures(with_line(LOG, name, value))


def test_missed_correction_fails():
    # 1.2190 V asks for one step down, and the deck kept code 1
    with pytest.raises(ProcedureError):
        figures(with_line(LOG, "reading_trimmed_v", "1.2190"))


def test_ready_low_fails():
    with pytest.raises(ProcedureError, match="READY"):
        figures(with_line(LOG, "ready_trimmed_v", "0.0"))


def test_other_target_fails():
    with pytest.raises(ProcedureError):
        figures(with_line(LOG, "step_v", "2.8e-3"))
    with pytest.raises(ProcedureError):
        figures(with_line(LOG, "target_reading_v", "1.2125"))


# missing and garbled logs

def test_missing_value_fails():
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith("reading_final_v"))
    with pytest.raises(ProcedureError, match="reading_final_v"):
        trim_search.read_log(text)


@pytest.mark.parametrize("value", ["1.2x", "nan", "inf", ""])
def test_garbled_value_fails(value):
    with pytest.raises(ProcedureError):
        figures(with_line(LOG, "reading_0000_v", value))


def test_value_twice_fails():
    with pytest.raises(ProcedureError, match="twice"):
        trim_search.read_log(LOG + "code_final = 1\n")


def test_reading_of_a_dead_part_fails():
    # a part that never started reads near zero, and must stop the trim, not take code +7
    with pytest.raises((ProcedureError, ValueError)):
        figures(with_line(LOG, "reading_0000_v", "0.0021"))
