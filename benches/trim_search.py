"""Trimmed error and code of one part, from the production procedure's log, checked against the trim arithmetic."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import trim  # noqa: E402

LOG = "run.log"
SOURCE_OHM = 0.52e6
METER_OHM = 1e9
METER_LEAKAGE_A = 0.5e-9
NAMES = (
    "target_v", "step_v", "target_reading_v", "ready_0000_v", "reading_0000_v", "code_written",
    "ready_trimmed_v", "reading_trimmed_v", "code_final", "reading_final_v", "ready_final_v",
)
LINE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$")


class ProcedureError(Exception):
    pass


def read_log(text):
    """The procedure's values, each printed exactly once."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match is None or match.group(1) not in NAMES:
            continue
        name, word = match.groups()
        if name in values:
            raise ProcedureError(f"{name} is printed twice")
        try:
            value = float(word)
        except ValueError:
            raise ProcedureError(f"{name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise ProcedureError(f"{name} is not finite: {word!r}")
        values[name] = value
    if missing := [name for name in NAMES if name not in values]:
        raise ProcedureError(f"the log has no {', '.join(missing)}")
    return values


def as_code(value, name):
    if value != int(value):
        raise ProcedureError(f"{name} is not a whole code: {value}")
    return int(value)


def figures(values, supply_v):
    """error_mv and code, once every step of the procedure agrees with the trim arithmetic."""
    if abs(values["target_v"] - trim.TARGET_V) > 1e-9 or abs(values["step_v"] - trim.STEP_V) > 1e-12:
        raise ProcedureError("the deck's target or step differs from the trim arithmetic's")
    target_reading = trim.meter_reading(trim.TARGET_V, SOURCE_OHM, METER_OHM, METER_LEAKAGE_A)
    if abs(values["target_reading_v"] - target_reading) > 1e-6:
        raise ProcedureError(f"the deck reads the target as {values['target_reading_v']} V, not {target_reading:.6f} V")
    for name in ("ready_0000_v", "ready_trimmed_v", "ready_final_v"):
        if values[name] < supply_v / 2:
            raise ProcedureError(f"READY was low at the reading ({name} = {values[name]} V)")

    written = as_code(values["code_written"], "code_written")
    final = as_code(values["code_final"], "code_final")
    expected = trim.code_for(values["reading_0000_v"], target_reading)
    if written != expected:
        raise ProcedureError(f"the deck wrote code {written}, the arithmetic gives {expected}")
    expected = trim.correction(written, values["reading_trimmed_v"], target_reading)
    if final != expected:
        raise ProcedureError(f"the deck's final code is {final}, the arithmetic gives {expected}")
    return {"error_mv": (values["reading_final_v"] - target_reading) * 1e3, "code": final}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    supply = os.environ.get("SIGNOFF_VDD")
    if not folder or not supply:
        sys.exit("trim_search: SIGNOFF_DIR or SIGNOFF_VDD is not set")
    try:
        text = (Path(folder) / LOG).read_text()
        result = figures(read_log(text), float(supply))
    except (OSError, ValueError, ProcedureError) as error:
        sys.exit(f"trim_search: {error}")
    print(f"error_mv = {result['error_mv']:.6g}")
    print(f"code = {result['code']}")


if __name__ == "__main__":
    main()
