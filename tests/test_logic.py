"""Tests of the logic bench's reading of the testbenches' output."""

import importlib.util
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).parents[1] / "tb" / "logic.py"

spec = importlib.util.spec_from_file_location("logic", SCRIPT)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def case(name):
    return (CASES / name).read_text()


# known answers

def test_reads_failures():
    assert logic.read_failures(case("logic_three.txt")) == 3
    assert logic.read_failures(case("logic_zero.txt")) == 0


def test_two_benches_summed():
    assert logic.total_failures([case("logic_three.txt"), case("logic_five.txt")]) == 8
    assert logic.total_failures([case("logic_five.txt"), case("logic_three.txt")]) == 8
    assert logic.total_failures([case("logic_zero.txt"), case("logic_five.txt")]) == 5


# missing or garbled output

@pytest.mark.parametrize("name", [
    "logic_cut_short.txt", "logic_garbled.txt", "logic_negative.txt", "logic_twice.txt",
])
def test_bad_output_fails(name):
    with pytest.raises(logic.BenchError):
        logic.read_failures(case(name))


def test_one_bad_bench_fails_the_sum():
    with pytest.raises(logic.BenchError):
        logic.total_failures([case("logic_zero.txt"), case("logic_cut_short.txt")])


# simulator that fails or is missing

def test_failed_command_fails():
    with pytest.raises(logic.BenchError, match="exited with 3"):
        logic.run([sys.executable, "-c", "print('failures = 0'); raise SystemExit(3)"])


def test_missing_command_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="could not start"):
        logic.run([str(tmp_path / "vvp")])

