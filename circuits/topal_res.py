#!/usr/bin/env python3
"""Writes topal_res.spice, the split R1 and R2 of the bandgap core."""

import sys

R1_UNITS = 20
R2_UNITS = 87  # K = 2 R2 / R1 = 8.7, where the worse of the ngspice and silicon tc curves is lowest
UNIT_LENGTH_UM = 3.8
UNIT = "sky130_fd_pr__res_xhigh_po_1p41"


def chain(name, start, end, count):
    lines = []
    nets = [start] + [f"{name}_{index}" for index in range(1, count)] + [end]
    for index in range(count):
        lines.append(f"X{name}_{index + 1:02d} {nets[index]} {nets[index + 1]} vss {UNIT} l={UNIT_LENGTH_UM}")
    return lines


def netlist():
    out = [
        "* topal_res: R1 and R2 of the bandgap core as equal res_xhigh_po units",
        "* Written by circuits/topal_res.py; edit the script, not this file.",
        "",
        ".subckt topal_res b e2 vref e3 vss",
        "",
        f"* R1, {R1_UNITS} units of {UNIT_LENGTH_UM} um (5.63 kOhm each at tt) for 0.5 uA from 56 mV",
    ]
    out += chain("r1", "b", "e2", R1_UNITS)
    out += ["", f"* R2, {R2_UNITS} units, K = 2 R2 / R1 = {2 * R2_UNITS / R1_UNITS:.2f}"]
    out += chain("r2", "vref", "e3", R2_UNITS)
    out += [
        "",
        "* end dummies",
        f"Xdummy_1 vss vss vss {UNIT} l={UNIT_LENGTH_UM}",
        f"Xdummy_2 vss vss vss {UNIT} l={UNIT_LENGTH_UM}",
        "",
        ".ends topal_res",
    ]
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "circuits/topal_res.spice"
    with open(target, "w") as handle:
        handle.write(netlist())
