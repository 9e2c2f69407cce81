"""Table of the trimmed temperature coefficient over the trim_tc runs, by corner and supply."""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import trim  # noqa: E402

TC_LIMIT_PPM = 60.0
MOVED_LIMIT_MV = 0.05
SWEEP_C = (-40, -27.5, -15, -2.5, 10, 22.5, 35, 47.5, 60, 72.5, 85)
# Settled curves bend by 0.34 mV at most between neighbouring points 12.5 C apart. A wake can settle on a false
# state of the kit's resistor model inside the deck's 1.1 to 1.3 V window (1.183 V at -40 C on a curve through
# 1.207 V at -27.5 C), which only the bend shows.
BEND_LIMIT_MV = 1.0
# the deck's box TC against the one from its printed points, which carry six digits
TC_AGREEMENT_PPM = 0.5
FIGURES = ("vref_0000_v", "code_first", "error_first_mv", "code", "trimmed_error_mv", "tc_trimmed_ppm", "moved_mv", "rewakes")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
POINT_LINE = re.compile(r"^tc point at (\S+) C, code (\S+): vref (\S+) V")
# ngspice's own failures, after which signoff voids the run even where a later wake printed figures
ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|Timestep too small|simulation\(s\) aborted|interrupted due to error")


class RunError(Exception):
    pass


def read_run(folder):
    """Figures of one run folder, checked against the trim arithmetic of model/trim.py."""
    log = Path(folder) / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise RunError(f"can't read {log}: {error.strerror}") from None

    if errors := [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]:
        raise RunError(f"{log}: {errors[0]}")

    values = {}
    for line in text.splitlines():
        if not (match := FIGURE_LINE.match(line)) or match[1] not in FIGURES:
            continue
        if match[1] in values:
            raise RunError(f"{log} prints {match[1]} twice")
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise RunError(f"{log}: {match[1]} is not a number ({match[2]})") from None
        if not math.isfinite(values[match[1]]):
            raise RunError(f"{log}: {match[1]} is {match[2]}")

    if "moved_mv" in values and values["moved_mv"] > MOVED_LIMIT_MV:
        raise RunError(f"{log}: a point moved {values['moved_mv']:g} mV over its last 10 us")
    if missing := [name for name in FIGURES if name not in values]:
        raise RunError(f"{log} prints no {', '.join(missing)}")

    for name in ("code_first", "code", "rewakes"):
        if values[name] != int(values[name]):
            raise RunError(f"{log}: {name} is not a whole number ({values[name]:g})")
        values[name] = int(values[name])
    expected_first = trim.code_for(values["vref_0000_v"])
    if values["code_first"] != expected_first:
        raise RunError(f"{log}: code {values['code_first']} from {values['vref_0000_v']} V, where the trim arithmetic gives {expected_first}")
    expected = trim.correction(values["code_first"], trim.TARGET_V + values["error_first_mv"] * 1e-3)
    if values["code"] != expected:
        raise RunError(f"{log}: code {values['code']} after the check, where the trim arithmetic gives {expected}")
    check_sweep(log, text, values)
    return values


def check_sweep(log, text, values):
    """The sweep's printed points: all of them, at the trimmed code, on a smooth curve, and giving the deck's TC."""
    points = []
    for line in text.splitlines():
        if match := POINT_LINE.match(line):
            try:
                points.append(tuple(float(word) for word in match.groups()))
            except ValueError:
                raise RunError(f"{log}: a sweep point that is not a number: {line.strip()}") from None
    if [celsius for celsius, _, _ in points] != list(SWEEP_C):
        raise RunError(f"{log} prints sweep points at {', '.join(f'{celsius:g}' for celsius, _, _ in points) or 'no temperature'} C")
    if any(code != values["code"] for _, code, _ in points):
        raise RunError(f"{log}: a sweep point is not at code {values['code']}")

    vref = [level for _, _, level in points]
    for index in range(1, len(vref) - 1):
        bend_mv = (vref[index - 1] - 2 * vref[index] + vref[index + 1]) * 1e3
        if abs(bend_mv) > BEND_LIMIT_MV:
            raise RunError(f"{log}: the curve bends by {bend_mv:+.2f} mV at {SWEEP_C[index]:g} C, so a point is off it")
    tc_ppm = (max(vref) - min(vref)) / (statistics.mean(vref) * (SWEEP_C[-1] - SWEEP_C[0])) * 1e6
    if abs(tc_ppm - values["tc_trimmed_ppm"]) > TC_AGREEMENT_PPM:
        raise RunError(f"{log}: tc_trimmed_ppm is {values['tc_trimmed_ppm']:g}, where its points give {tc_ppm:.2f}")


def sample_folder(out, sample):
    """The one run folder of a sample under a signoff sim output folder."""
    found = sorted(Path(out).glob(f"spec/trim_tc/*_sample_{sample}"))
    if len(found) != 1:
        raise RunError(f"{out} holds {len(found)} run folders of sample {sample}")
    return found[0]


def summary(runs, count):
    """Figures of one corner and supply. runs holds the values of every good run, and count the samples asked for."""
    if count < 1:
        raise ValueError("a corner needs at least one sample")
    row = {"samples": count, "failed": count - len(runs)}
    if not runs:
        return row
    codes = [run["code"] for run in runs]
    errors = [run["trimmed_error_mv"] for run in runs]
    trimmed = [run["tc_trimmed_ppm"] for run in runs]
    row |= {
        "code_min": min(codes),
        "code_max": max(codes),
        "corrected": sum(run["code"] != run["code_first"] for run in runs),
        "rewakes": sum(run["rewakes"] for run in runs),
        "error_min_mv": min(errors),
        "error_max_mv": max(errors),
        "tc_min_ppm": min(trimmed),
        "tc_median_ppm": statistics.median(trimmed),
        "tc_max_ppm": max(trimmed),
        # a failed run counts against the share
        "within_share": sum(tc <= TC_LIMIT_PPM for tc in trimmed) / count,
    }
    return row


def table(rows):
    header = ("Corner", "Supply (V)", "Samples", "Failed", "Rewakes", "Codes", "Corrected", "Trimmed error (mV)",
              "TC min (ppm/C)", "TC median (ppm/C)", "TC max (ppm/C)", "Within 60 ppm/C")
    lines = [header]
    for (corner, supply), row in rows:
        cells = [corner, supply, str(row["samples"]), str(row["failed"])]
        if "code_min" in row:
            cells += [
                str(row["rewakes"]),
                f"{row['code_min']:+d} to {row['code_max']:+d}",
                str(row["corrected"]),
                f"{row['error_min_mv']:+.2f} to {row['error_max_mv']:+.2f}",
                f"{row['tc_min_ppm']:.1f}",
                f"{row['tc_median_ppm']:.1f}",
                f"{row['tc_max_ppm']:.1f}",
                f"{row['within_share'] * 100:.0f} %",
            ]
        else:
            cells += ["-"] * (len(header) - len(cells))
        lines.append(tuple(cells))
    widths = [max(len(line[column]) for line in lines) for column in range(len(header))]
    text = [" | ".join(cell.ljust(width) for cell, width in zip(line, widths)) for line in lines]
    text.insert(1, "-+-".join("-" * width for width in widths))
    return "\n".join(text)


def corner_count(text):
    name, _, count = text.partition(":")
    if not name or not count.isdigit() or int(count) < 1:
        raise argparse.ArgumentTypeError(f"expected CORNER:SAMPLES, got {text!r}")
    return name, int(count)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, help="folder that holds one signoff sim output folder a corner and supply, named CORNER_SUPPLY")
    parser.add_argument("--corner", type=corner_count, action="append", required=True, help="CORNER:SAMPLES")
    parser.add_argument("--supply", action="append", required=True, help="supply in V, as given to --at vdd=")
    arguments = parser.parse_args(argv)

    rows, problems = [], []
    for supply in arguments.supply:
        for corner, count in arguments.corner:
            runs = []
            for sample in range(1, count + 1):
                try:
                    runs.append(read_run(sample_folder(arguments.out / f"{corner}_{supply}", sample)))
                except (RunError, ValueError) as error:
                    problems.append(f"{corner} at {supply} V, sample {sample}: {error}")
            rows.append(((corner, supply), summary(runs, count)))

    print(table(rows))
    for problem in problems:
        print(f"failed: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
