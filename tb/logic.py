"""Failed checks of the sequencer's testbenches in Icarus, summed."""

import re
import subprocess
import sys

BENCHES = ["build/tb/topal_seq_tb.vvp", "build/tb/topal_seq_reset_tb.vvp"]

FAILURES = re.compile(r"failures = (\d+)")


class BenchError(Exception):
    """A bench that did not build, did not run to its end, or did not report its failures."""


def read_failures(output):
    lines = [line.strip() for line in output.splitlines() if line.strip().startswith("failures")]
    if not lines:
        raise BenchError("the bench printed no 'failures = N' line")
    if len(lines) > 1:
        raise BenchError(f"the bench printed {len(lines)} failures lines")
    match = FAILURES.fullmatch(lines[0])
    if match is None:
        raise BenchError(f"unreadable failures line: {lines[0]!r}")
    return int(match.group(1))


def total_failures(outputs):
    return sum(read_failures(output) for output in outputs)


def run(command):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{' '.join(command)} could not start: {error}") from None
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}\n{result.stdout}{result.stderr}")
    return result.stdout


def main():
    try:
        # Rebuilt every time, so a patched copy of the RTL is never judged by an older build.
        run(["make", "-B", *BENCHES])
        outputs = []
        for bench in BENCHES:
            output = run(["vvp", "-n", bench])
            failures = read_failures(output)
            for line in output.splitlines():
                if line.startswith("FAIL"):
                    print(line, file=sys.stderr)
            print(f"{bench}: {failures} failed checks", file=sys.stderr)
            outputs.append(output)
        total = total_failures(outputs)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
