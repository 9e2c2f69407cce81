"""Runs benches through signoff sim and prints every figure that they print as one table."""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(\w+)=({NUMBER})")


def parse_line(line, benches):
    """A run's line 'BENCH CORNER[ NAME=VALUE ...]: ...' as (bench, corner, conditions, body), or None."""
    head, separator, body = line.partition(": ")
    words = head.split()
    if not separator or len(words) < 2 or words[0] not in benches:
        return None
    return words[0], words[1], " ".join(words[2:]), body.strip()


def parse_figures(body):
    """The figures of a run's line, or None where the line reports a failure instead."""
    figures = []
    for item in body.split(", "):
        match = FIGURE.fullmatch(item.strip())
        if not match:
            return None
        figures.append((match[1], match[2]))
    return figures or None


def collect(lines, benches, corners):
    rows, problems = [], []
    seen = set()
    for line in lines:
        parsed = parse_line(line, benches)
        if parsed is None:
            continue
        bench, corner, conditions, body = parsed
        figures = parse_figures(body)
        if figures is None:
            problems.append(f"{bench} at {corner} {conditions}".rstrip() + f" failed: {body}")
            continue
        seen.add((bench, corner))
        rows += [(bench, corner, conditions, name, value) for name, value in figures]

    for bench in benches:
        for corner in corners:
            if (bench, corner) not in seen:
                problems.append(f"{bench} printed no figures at {corner}")
    return rows, problems


def format_table(rows, with_corner):
    header = ["bench"] + (["corner"] if with_corner else []) + ["figure", "value"]
    table = []
    for bench, corner, conditions, name, value in rows:
        figure = f"{name} ({conditions})" if conditions else name
        table.append([bench] + ([corner] if with_corner else []) + [figure, value])
    widths = [max(len(row[i]) for row in [header] + table) for i in range(len(header))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in [header] + table]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--corner", default="tt", help="corners, with commas between them")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/sim")
    parser.add_argument("--signoff", default="signoff")
    arguments = parser.parse_args()

    corners = arguments.corner.split(",")
    out = Path(arguments.out)
    command = [arguments.signoff, "sim", arguments.config, *arguments.benches,
               "--corner", arguments.corner, "--samples", "0",
               "-j", str(arguments.jobs), "--out", str(out)]
    print(" ".join(command), flush=True)
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        sys.exit(f"figure_table: can't run {arguments.signoff}: {error}")
    lines = []
    for line in process.stdout:
        print(line, end="", flush=True)
        lines.append(line.rstrip("\n"))
    status = process.wait()

    rows, problems = collect(lines, arguments.benches, corners)
    rows.sort(key=lambda row: (arguments.benches.index(row[0]), corners.index(row[1]) if row[1] in corners else len(corners)))
    print()
    if rows:
        print(format_table(rows, with_corner=len(corners) > 1))
        out.mkdir(parents=True, exist_ok=True)
        with open(out / "figures.csv", "w", newline="") as file:
            writer = csv.writer(file)
            writer.writerow(["bench", "corner", "conditions", "figure", "value"])
            writer.writerows(rows)

    for problem in problems:
        print(f"figure_table: {problem}", file=sys.stderr)
    if status != 0:
        print(f"figure_table: signoff sim ended with status {status}", file=sys.stderr)
    if problems or status != 0:
        sys.exit(1)


if __name__ == "__main__":
    main()
