#!/usr/bin/env python3
"""Trim range and largest step from the 128 output voltages that trim_dac.sp writes.

The file is trim_codes.txt in $SIGNOFF_DIR, or the path given as the first argument.
Each line holds a code and the buffer output in volts, codes 0 to 127 in order. Lines
that start with # are comments. The buffer has unity gain, so output steps are the
input-referred steps. step_max_code is the code at the top of the largest step.
"""

import math
import os
import pathlib
import sys

CODES = 128
MID = 64


def fail(message):
    sys.exit(f"trim_steps.py: {message}")


def read(path):
    if not path.is_file():
        fail(f"{path} is missing")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 2:
            fail(f"{path}:{number}: expected a code and a voltage, got '{text}'")
        try:
            code = int(fields[0])
            value = float(fields[1])
        except ValueError:
            fail(f"{path}:{number}: cannot read '{text}'")
        if not math.isfinite(value):
            fail(f"{path}:{number}: voltage is not a number: '{text}'")
        if code != len(values):
            fail(f"{path}:{number}: code {code} where {len(values)} was expected")
        values.append(value)
    if len(values) != CODES:
        fail(f"{path} holds {len(values)} codes, not {CODES}")
    return values


def figures(values):
    steps = [values[code + 1] - values[code] for code in range(CODES - 1)]
    worst = max(range(CODES - 1), key=lambda code: abs(steps[code]))
    return {
        "trim_down_mv": (values[MID] - values[0]) * 1e3,
        "trim_up_mv": (values[CODES - 1] - values[MID]) * 1e3,
        "step_max_mv": abs(steps[worst]) * 1e3,
        "step_max_code": worst + 1,
        "step_min_mv": min(steps) * 1e3,
        "step_msb_mv": steps[MID - 1] * 1e3,
    }


def main():
    if len(sys.argv) > 1:
        path = pathlib.Path(sys.argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        path = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "trim_codes.txt"
    else:
        fail("no input: give a path or set SIGNOFF_DIR")
    for name, value in figures(read(path)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
