"""Tests of the trimmed-TC table on run logs with known answers."""

import pytest

import trim_tc_table
from trim_tc_table import RunError, read_run, summary

# 1.20916 V at code 0000 asks for code +1 (0.60 steps), and 2.42 mV left after it needs no correction
GOOD = {
    "vref_0000_v": "1.20916",
    "code_first": "1",
    "error_first_mv": "2.42",
    "code": "1",
    "trimmed_error_mv": "2.42",
    "tc_trimmed_ppm": "43.2",
    "moved_mv": "0.0004",
    "rewakes": "0",
}


def straight(tc_ppm, mean=1.2125):
    """A straight sweep falling with temperature whose box TC is tc_ppm."""
    span = tc_ppm * 1e-6 * mean * 125
    return [mean + span * (0.5 - index / 10) for index in range(11)]


def write_run(folder, values=GOOD, extra="", points=None):
    folder.mkdir(parents=True, exist_ok=True)
    if points is None:
        try:
            points = straight(float(values["tc_trimmed_ppm"]))
        except (KeyError, ValueError):
            points = straight(float(GOOD["tc_trimmed_ppm"]))
    code = values.get("code", "0")
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "trim at 27 C, code 0: vref 1.20916 V"]
    lines += [f"tc point at {celsius:g} C, code {code}: vref {level:.6g} V, moved 1E-07 mV over the last 10 us"
              for celsius, level in zip(trim_tc_table.SWEEP_C, points)]
    lines += [f"{name} = {value}" for name, value in values.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n" + extra)
    return folder


def changed(**values):
    return GOOD | {name: str(value) for name, value in values.items()}


def run_values(tc, error_mv, code=1):
    return {"code": code, "code_first": code, "trimmed_error_mv": error_mv, "tc_trimmed_ppm": tc, "rewakes": 1}


# known answers

def test_good_run(tmp_path):
    values = read_run(write_run(tmp_path))
    assert values["code"] == 1
    assert values["tc_trimmed_ppm"] == pytest.approx(43.2)
    assert values["trimmed_error_mv"] == pytest.approx(2.42)


def test_high_part_takes_a_negative_code(tmp_path):
    # 1.2255 V is 2.32 steps high, so -2, and 2.3 mV high after it
    values = read_run(write_run(tmp_path, changed(vref_0000_v=1.2255, code_first=-2, error_first_mv=2.3, code=-2)))
    assert values["code"] == -2


def test_correction_step(tmp_path):
    # 6.5 mV high after the first code, so one step down
    values = read_run(write_run(tmp_path, changed(error_first_mv=6.5, code=0, trimmed_error_mv=0.9)))
    assert (values["code_first"], values["code"]) == (1, 0)


def test_summary():
    runs = [run_values(20, -1.5, -2), run_values(40, 2.5), run_values(70, 0.5, 3), run_values(30, -0.2), run_values(50, 1.0)]
    row = summary(runs, 6)
    assert row["failed"] == 1
    assert row["rewakes"] == 5
    assert (row["code_min"], row["code_max"]) == (-2, 3)
    assert (row["error_min_mv"], row["error_max_mv"]) == (-1.5, 2.5)
    assert (row["tc_min_ppm"], row["tc_median_ppm"], row["tc_max_ppm"]) == (20, 40, 70)
    # the failed run counts against the share
    assert row["within_share"] == pytest.approx(4 / 6)


def test_summary_of_no_runs():
    assert summary([], 3) == {"samples": 3, "failed": 3}


def test_table_end_to_end(tmp_path, capsys):
    for sample, tc in ((1, 43.2), (2, 75.0)):
        write_run(tmp_path / "tt_1.8" / "spec" / "trim_tc" / f"tt_vdd_1.8_sample_{sample}", changed(tc_trimmed_ppm=tc))
    status = trim_tc_table.main([str(tmp_path), "--corner", "tt:2", "--supply", "1.8"])
    text = capsys.readouterr().out
    assert status == 0
    assert "59.1" in text and "50 %" in text and "+1 to +1" in text


# failures

def test_missing_sample_fails(tmp_path, capsys):
    write_run(tmp_path / "tt_1.8" / "spec" / "trim_tc" / "tt_vdd_1.8_sample_1")
    status = trim_tc_table.main([str(tmp_path), "--corner", "tt:2", "--supply", "1.8"])
    text = capsys.readouterr().out
    assert status == 1
    assert "sample 2" in text and "50 %" in text


def test_missing_log_fails(tmp_path):
    with pytest.raises(RunError, match="can't read"):
        read_run(tmp_path)


@pytest.mark.parametrize(
    "values, extra, message",
    [
        (GOOD, "Error: Transient op failed, timestep too small\n", "Transient op failed"),
        (GOOD, 'doAnalyses: TRAN:  Timestep too small; time = 1.3e-09: trouble with node "etrim3#branch"\n', "Timestep too small"),
        (GOOD, "tran simulation(s) aborted\n", "aborted"),
        ({name: value for name, value in GOOD.items() if name != "tc_trimmed_ppm"}, "", "prints no tc_trimmed_ppm"),
        (changed(tc_trimmed_ppm="4x.2"), "", "not a number"),
        (changed(tc_trimmed_ppm="nan"), "", "is nan"),
        (GOOD, "tc_trimmed_ppm = 12.0\n", "twice"),
        (changed(moved_mv=0.08), "", "moved"),
        (changed(code_first=2, code=2), "", "trim arithmetic gives 1"),
        (changed(error_first_mv=-6.5), "", "trim arithmetic gives 2"),
        (changed(code=1.5), "", "not a whole number"),
    ],
)
def test_bad_run_fails(tmp_path, values, extra, message):
    with pytest.raises(RunError, match=message):
        read_run(write_run(tmp_path, values, extra))


def test_point_off_the_curve_fails(tmp_path):
    points = straight(43.2)
    points[0] -= 0.003
    with pytest.raises(RunError, match=r"bends by -3\.0\d mV at -27\.5 C"):
        read_run(write_run(tmp_path, points=points))


def test_bent_but_smooth_curve_passes(tmp_path):
    # a parabola through 1.2125 V at 10 C that falls 4 mV by -40 C bends by 0.25 mV a step
    points = [1.2125 - 4e-3 * ((celsius - 10) / 50) ** 2 for celsius in trim_tc_table.SWEEP_C]
    tc_ppm = (max(points) - min(points)) / (sum(points) / 11 * 125) * 1e6
    read_run(write_run(tmp_path, changed(tc_trimmed_ppm=round(tc_ppm, 3)), points=points))


def test_missing_point_fails(tmp_path):
    folder = write_run(tmp_path)
    log = folder / "run.log"
    log.write_text("\n".join(line for line in log.read_text().split("\n") if not line.startswith("tc point at 85 C")))
    with pytest.raises(RunError, match="prints sweep points at -40, .*, 72.5 C"):
        read_run(folder)


def test_tc_against_points_fails(tmp_path):
    with pytest.raises(RunError, match=r"where its points give 50\.0"):
        read_run(write_run(tmp_path, points=straight(50)))


def test_point_at_another_code_fails(tmp_path):
    log = write_run(tmp_path) / "run.log"
    log.write_text(log.read_text().replace("tc point at 85 C, code 1", "tc point at 85 C, code 0"))
    with pytest.raises(RunError, match="not at code 1"):
        read_run(tmp_path)


def test_no_reading_fails(tmp_path):
    with pytest.raises(ValueError, match="output reading 0.0 V lies outside"):
        read_run(write_run(tmp_path, changed(vref_0000_v=0)))


def test_bad_corner_argument():
    with pytest.raises(SystemExit):
        trim_tc_table.main(["out", "--corner", "tt", "--supply", "1.8"])
