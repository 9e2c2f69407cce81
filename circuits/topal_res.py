#!/usr/bin/env python3
"""Writes topal_res.spice, the split R1 and R2 of the bandgap core with R2's trim segments."""

import sys

R1_UNITS = 20
R2_UNITS = 87  # K = 2 R2 / R1 = 8.7 at code 0000, where the worse of the ngspice and silicon tc curves is lowest
UNIT_LENGTH_UM = 3.8
UNIT = "sky130_fd_pr__res_xhigh_po_1p41"

# Trim segments at the e3 end, largest first from the fixed part down, each ending on its tap.
# Code 0000 keeps the 8-unit segment in and shorts the others, so R2 reads 87 units untrimmed.
TRIM_WEIGHTS = (8, 4, 2, 1)
R2_FIXED_UNITS = R2_UNITS - TRIM_WEIGHTS[0]


def tap(weight):
    return f"t{weight}"


def chain(name, nets, first_index=1):
    return [
        f"X{name}_{first_index + index:02d} {nets[index]} {nets[index + 1]} vss {UNIT} l={UNIT_LENGTH_UM}"
        for index in range(len(nets) - 1)
    ]


def r2_nets():
    """Nets of the R2 chain from vref to e3, one entry a unit boundary."""
    nets = ["vref"] + [f"r2_{index}" for index in range(1, R2_FIXED_UNITS)] + [tap(TRIM_WEIGHTS[0])]
    count = R2_FIXED_UNITS
    for position, weight in enumerate(TRIM_WEIGHTS):
        end = tap(TRIM_WEIGHTS[position + 1]) if position + 1 < len(TRIM_WEIGHTS) else "e3"
        for step in range(1, weight):
            count += 1
            nets.append(f"r2_{count}")
        count += 1
        nets.append(end)
    return nets


def netlist():
    taps = " ".join(tap(weight) for weight in TRIM_WEIGHTS)
    r1_nets = ["b"] + [f"r1_{index}" for index in range(1, R1_UNITS)] + ["e2"]
    r2 = r2_nets()
    out = [
        "* topal_res: R1 and R2 of the bandgap core as equal res_xhigh_po units",
        "* Written by circuits/topal_res.py; edit the script, not this file.",
        "",
        f".subckt topal_res b e2 vref {taps} e3 vss",
        "",
        f"* R1, {R1_UNITS} units of {UNIT_LENGTH_UM} um (5.63 kOhm each at tt) for 0.5 uA from 56 mV",
    ]
    out += chain("r1", r1_nets)
    out += ["", f"* R2, {R2_FIXED_UNITS} fixed units"]
    out += chain("r2", r2[: R2_FIXED_UNITS + 1])
    index = R2_FIXED_UNITS
    for weight in TRIM_WEIGHTS:
        out += ["", f"* trim segment of {weight}, shorted by topal_trim from {tap(weight)}"]
        out += chain("r2", r2[index : index + weight + 1], index + 1)
        index += weight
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
