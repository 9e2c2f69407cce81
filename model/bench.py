#!/usr/bin/env python3
"""Command bench of the TOPAL model: block runs in ngspice, then the model against the macro."""

import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "circuits"))

import topal_model as model  # noqa: E402
import topal_res  # noqa: E402
import trim  # noqa: E402

DECKS = ROOT / "model" / "decks"

# temperature and current grids of the block runs
T_START, T_STOP, T_STEP = -40, 85, 5
I_START, I_STOP, I_STEP = 0.1e-6, 1.5e-6, 0.01e-6
# The model interpolates linearly between grid points. Against steps of 1 mV and 10 uV, these moved its
# curve at tt by 2 uV at most and the loop's input difference by 0.05 uV.
GATE_STEP = 5e-3
VID_START, VID_STOP, VID_STEP = -4e-3, 4e-3, 20e-6
GATE_TOLERANCE = 1e-3
F_START, F_STOP = 0.1, 1e5
NOISE_BAND = (0.1, 10.0)

# mismatch copies and the yield run
COPIES = 200
YIELD_SAMPLES = 10000
YIELD_SEED = 1
FULL_CHECKS = 100
VREF_WINDOW = (1.176, 1.224)
TC_LIMIT = 60.0

# production trim at 27 C, read by a 1 GOhm meter that draws 0.5 nA, and its window
TRIM_TEMP = 27.0
METER_OHM = 1e9
METER_LEAKAGE = 0.5e-9
TRIM_WINDOW = 0.005
SWITCH_CURRENT = 1e-6
# a tenth of a resistor unit
SWITCH_LIMIT = 560.0

# movement allowed over the last 10 us of each point of the macro's sweep
SETTLE_LIMIT = 0.05e-3

RESISTOR_UNIT = "sky130_fd_pr__res_xhigh_po_1p41"
PNP_UNIT = "sky130_fd_pr__pnp_05v5_W0p68L0p68"
SOURCE_UNIT = "sky130_fd_pr__pfet_01v8 w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58"


class BenchError(Exception):
    pass


def environment():
    try:
        env = {name: os.environ[f"SIGNOFF_{name}"] for name in ("DIR", "HEADER", "NETLIST", "TEMP", "VDD", "CORNER")}
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; the bench runs under signoff") from None
    for name in ("HEADER", "NETLIST"):
        if not Path(env[name]).is_file():
            raise BenchError(f"{env[name]} does not exist")
    return env


def write_deck(name, folder, tokens):
    text = (DECKS / f"{name}.sp").read_text()
    for key, value in tokens.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"deck {name}: no value for {', '.join(sorted(set(left)))}")
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    return path


def run_ngspice(deck, folder):
    log = Path(folder) / f"{deck.stem}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error\b", text, re.MULTILINE):
        raise BenchError(f"ngspice failed on {deck.name}, see {log}")
    return text


def read_columns(path, columns):
    """A wrdata file with vector names: the sweep column, then `columns` vectors."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if len(header) != columns + 1:
        raise BenchError(f"{path}: expected {columns + 1} columns, header has {len(header)}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != columns + 1 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: rows are short or not finite")
    return data


def by_temperature(data, temps, inner):
    """Split a nested sweep (inner sweep, then temperature) into [temperature, inner point]."""
    if data.shape[0] != len(temps) * inner:
        raise BenchError(f"sweep has {data.shape[0]} rows, expected {len(temps)} by {inner}")
    return data.reshape(len(temps), inner, data.shape[1])


def grid(start, stop, step):
    return np.round(np.arange(start, stop + step / 2, step), 12)


def pwl(temps, values):
    return ", ".join(f"{t:g}, {v:.6f}" for t, v in zip(temps, values))


def characterise(env, folder):
    temps = grid(T_START, T_STOP, T_STEP)
    currents = grid(I_START, I_STOP, I_STEP)
    base = {"HEADER": env["HEADER"], "NETLIST": env["NETLIST"], "ROOT": ROOT,
            "T_START": T_START, "T_STOP": T_STOP, "T_STEP": T_STEP,
            "I_START": I_START, "I_STOP": I_STOP, "I_STEP": I_STEP}

    # pnp units at the core current and twice it
    run_ngspice(write_deck("pnp", folder, base), folder)
    pnp = by_temperature(read_columns(Path(folder) / "pnp.txt", 3), temps, len(currents))
    vbe1, vbe2, vbe3 = pnp[:, :, 1], pnp[:, :, 2], pnp[:, :, 3]

    # first estimate of the core, for the drain and input voltages of the next runs
    ptat_current = 0.5e-6 * (temps + model.KELVIN) / (27 + model.KELVIN)
    core = np.array([np.interp(np.log(i), np.log(currents), v) for i, v in zip(ptat_current, vbe1)])

    # resistors
    tokens = dict(base, V_E2=f"{core.mean() - 0.05:.4f}", V_E3=f"{core.mean():.4f}")
    run_ngspice(write_deck("res", folder, tokens), folder)
    res = by_temperature(read_columns(Path(folder) / "res.txt", 2), temps, len(currents))
    r1 = (res[:, :, 1] - float(tokens["V_E2"])) / currents
    r2_units_only = (res[:, :, 2] - float(tokens["V_E3"])) / (2 * currents)

    # R2's trim switches, in series with the units; three are on at code 0000
    switches = switch_ohms(folder, base, temps, core)
    on_at_zero = sum(ohm for ohm, shorted in zip(switches, model.segment_switches(0)) if shorted)
    r2 = r2_units_only + on_at_zero[:, None]
    unit = np.array([np.interp(SWITCH_CURRENT, 2 * currents, row) for row in r2_units_only]) / topal_res.R2_UNITS
    switch_units = switches / unit

    # branch sources against the gate line, with the drains at the first estimate
    vdd = float(env["VDD"])
    gates = grid(0.0, vdd - 0.2, GATE_STEP)
    branch = run_branch(folder, base, temps, gates, core, np.full(len(temps), 1.21))

    # amplifier transfer around zero input difference
    differences = grid(VID_START, VID_STOP, VID_STEP)
    tokens = dict(base, CORE_PWL=pwl(temps, core), D_START=VID_START, D_STOP=VID_STOP, D_STEP=VID_STEP)
    run_ngspice(write_deck("amp", folder, tokens), folder)
    amp = by_temperature(read_columns(Path(folder) / "amp.txt", 2), temps, len(differences))

    # the gate falls as the input difference rises; np.interp needs the gate rising
    # Where the amplifier is saturated, or the second stage's drive limit holds g near vss, the transfer is flat and
    # ngspice solves each point only to its tolerance, so the gate can step up by a fraction of a millivolt there.
    # We allow such steps and take the running minimum.
    amp_gate = amp[:, :, 1]
    if np.any(np.diff(amp_gate, axis=1) > GATE_TOLERANCE):
        raise BenchError("the amplifier's output does not fall monotonically with its input difference")
    amp_gate = np.minimum.accumulate(amp_gate, axis=1)

    corner = model.Corner(
        temps=temps, core_current=currents, vbe1=vbe1, vbe2=vbe2, vbe3=vbe3, r1=r1, r2=r2,
        gate=gates, i1=branch[:, :, 1], i2=branch[:, :, 2], i3=branch[:, :, 3],
        input_difference=differences, amp_gate=amp_gate,
    )

    # again with the drains where the solved loop puts them, since M3 sees the output on its drain
    points = [model.solve_point(corner, k) for k in range(len(temps))]
    core = np.array([np.interp(np.log(p.core_current), np.log(currents), vbe1[k]) for k, p in enumerate(points)])
    branch = run_branch(folder, base, temps, gates, core, np.array([p.vref for p in points]))
    corner.i1, corner.i2, corner.i3 = branch[:, :, 1], branch[:, :, 2], branch[:, :, 3]

    # resistance between the drain of M1 and a, at the solved gate
    drain = np.array([np.interp(p.gate, gates, branch[k, :, 4]) for k, p in enumerate(points)])
    current = np.array([np.interp(p.gate, gates, branch[k, :, 1]) for k, p in enumerate(points)])
    if np.any(current <= 0):
        raise BenchError("M1 carries no current at the solved gate voltage")
    drain_ohm = (drain - core) / current
    return corner, base, drain_ohm, switch_units


def silicon_corner(folder, base, corner, scale, drain_ohm, corner_temp):
    """The corner with the branch sources run again where silicon puts their drains.

    The drain resistors of M1 and M2 are res_xhigh_po too, and ngspice holds their bodies flat like those of R1 and
    R2. With the coefficient restored their drop follows the core current's change, so the branch run is repeated
    with a and b moved by the extra drop, which puts the drains of M1 and M2 where the restored resistors would.
    """
    temps = corner.temps
    points = [model.solve_point(corner, k, resistor_scale=scale[k], corner_temp=corner_temp) for k in range(len(temps))]
    core = np.array([np.interp(np.log(p.core_current), np.log(corner.core_current), corner.vbe1[k])
                     for k, p in enumerate(points)])
    extra = np.array([p.core_current * drain_ohm[k] * (scale[k] - 1) for k, p in enumerate(points)])
    branch = run_branch(folder, base, temps, corner.gate, core + extra, np.array([p.vref for p in points]))
    return replace(corner, i1=branch[:, :, 1], i2=branch[:, :, 2], i3=branch[:, :, 3])


def run_branch(folder, base, temps, gates, core, output):
    tokens = dict(base, CORE_PWL=pwl(temps, core), V_OUT=f"pwl(temper, {pwl(temps, output)})",
                  G_START=gates[0], G_STOP=gates[-1], G_STEP=GATE_STEP)
    run_ngspice(write_deck("branch", folder, tokens), folder)
    return by_temperature(read_columns(Path(folder) / "branch.txt", 4), temps, len(gates))


def switch_ohms(folder, base, temps, e3):
    """On-resistance of each of R2's trim switches over temperature, largest segment first.

    All four are on at code 1000 and carry R2's current in series, each beside e3.
    """
    tokens = dict(base, I_R2=SWITCH_CURRENT, E3_PWL=pwl(temps, e3))
    run_ngspice(write_deck("switches", folder, tokens), folder)
    return read_switches(Path(folder) / "switches.txt", temps)


def read_switches(path, temps):
    """Switch on-resistances from the switch run (temperature, then one column a switch in ohms)."""
    data = read_columns(path, 4)
    if data.shape[0] != len(temps) or not np.allclose(data[:, 0], temps):
        raise BenchError("the switch run does not cover the temperature grid")
    switches = data[:, 1:].T
    if np.any(switches <= 0) or np.any(switches > SWITCH_LIMIT):
        raise BenchError(f"a trim switch reads outside 0 to {SWITCH_LIMIT:g} Ohm")
    return switches


def trim_ratios(r2_units, switches):
    """R2's ratio over temperature at every code, indexed by code - CODE_MIN."""
    return np.array([model.trim_r2_ratio(code, r2_units, topal_res.TRIM_WEIGHTS, switches)
                     for code in range(trim.CODE_MIN, trim.CODE_MAX + 1)])


def at_temperature(temps, temp):
    """Weights that interpolate a curve on the grid at one temperature."""
    return np.array([np.interp(temp, temps, row) for row in np.eye(len(temps))])


def production_trim(temps, curves, terms, ratios, source_ohm, target_v=trim.TARGET_V):
    """Codes that the production trim writes, each part read at its own output and output resistance."""
    weights = at_temperature(temps, TRIM_TEMP)
    outputs, trimmed_terms, steps = curves @ weights, terms @ weights, ratios @ weights - 1
    codes = [
        model.trim_part(lambda code, v=v, p=p: v + steps[code - trim.CODE_MIN] * p,
                        lambda code: source_ohm[code - trim.CODE_MIN], METER_OHM, METER_LEAKAGE, target_v)
        for v, p in zip(outputs, trimmed_terms)
    ]
    return np.array(codes)


def source_resistances(corner, points, ratios, scale):
    """Output resistance at the trim temperature at every code."""
    weights = at_temperature(corner.temps, TRIM_TEMP)
    return np.array([
        weights @ [model.output_resistance(corner, k, p, scale[k], ratio[k]) for k, p in enumerate(points)]
        for ratio in ratios
    ])


def trim_figures(temps, curves, codes, target_v):
    weights = at_temperature(temps, TRIM_TEMP)
    error = curves @ weights - target_v
    tc = model.box_tc_ppm(temps, curves)
    return {
        "window": float(np.mean(np.abs(error) <= TRIM_WINDOW * target_v)),
        "tc": float(np.mean(tc <= TC_LIMIT)),
        "error_mean": float(error.mean()),
        "error_sigma": float(error.std(ddof=1)),
        "tc_p50": float(np.percentile(tc, 50)),
        "tc_p90": float(np.percentile(tc, 90)),
        "tc_p99": float(np.percentile(tc, 99)),
        "tc_worst": float(tc.max()),
        "clamped": float(np.mean((codes == trim.CODE_MIN) | (codes == trim.CODE_MAX))),
    }


def transistor_curve(env, folder, temps):
    base = {"HEADER": env["HEADER"], "NETLIST": env["NETLIST"], "ROOT": ROOT,
            "T_START": T_START, "T_STEP": T_STEP, "COUNT": len(temps), "TEMPS": " ".join(f"{t:g}" for t in temps)}
    run_ngspice(write_deck("macro_tc", folder, base), folder)
    return settled_curve(read_columns(Path(folder) / "macro_tc.txt", 5), temps)


def settled_curve(data, temps):
    """The macro's output from its sweep (temperature, vref, a, b, g, movement over the last 10 us of each point)."""
    if data.shape[0] != len(temps) or not np.allclose(data[:, 0], temps):
        raise BenchError("the macro's temperature sweep does not cover the grid")
    moved = data[:, 5]
    if np.any(moved < 0):
        raise BenchError("the macro's sweep gives a negative movement")
    if np.any(moved > SETTLE_LIMIT):
        worst = int(np.argmax(moved))
        raise BenchError(f"the macro still moved {moved[worst] * 1e3:.3g} mV over the last 10 us at {temps[worst]:g} C")
    vref = data[:, 1]
    if vref.min() < 1.1 or vref.max() > 1.3:
        raise BenchError("the macro left its started state in the temperature sweep")
    return vref


def resistor_body(env, folder):
    """Body share of a resistor unit and the body's temperature coefficients from the kit."""
    models = next((line.split(None, 1)[1].strip() for line in Path(env["HEADER"]).read_text().splitlines()
                   if line.lower().startswith(".include") and line.strip().endswith("models_resistors.spice")), None)
    if models is None:
        raise BenchError("the header includes no models_resistors.spice")
    text = Path(models).read_text()
    start = text.find(".subckt  sky130_fd_pr__res_xhigh_po ")
    end = text.find(".ends sky130_fd_pr__res_xhigh_po", start)
    match = re.search(r"\.model\s+resbody\s+r\s+tc1\s*=\s*\{([^}]*)\}\s+tc2\s*=\s*(\S+)\s+tnom\s*=\s*(\S+)",
                      text[start:end]) if start >= 0 and end > start else None
    if match is None:
        raise BenchError(f"no res_xhigh_po body model in {models}")
    tc1_expression, tc2, tnom = match.group(1), float(match.group(2)), float(match.group(3))

    deck = Path(folder) / "unit.sp"
    deck.write_text(
        "TOPAL resistor unit, body and heads\n"
        f".include {env['HEADER']}\n"
        f"Xunit top 0 0 {RESISTOR_UNIT} l={topal_res.UNIT_LENGTH_UM}\n"
        "Itest 0 top 1u\n"
        f"Btc1 tc1 0 V = {{{tc1_expression}}}\n"
        "Rtc1 tc1 0 1\n"
        ".control\nop\n"
        "let unit = v(top) / 1u\n"
        "let head = @r.xunit.x0.rend1[resistance]\n"
        "let tc1 = v(tc1)\n"
        'echo "unit_ohm = $&unit"\necho "head_ohm = $&head"\necho "tc1 = $&tc1"\n'
        ".endc\n.end\n"
    )
    text = run_ngspice(deck, folder)
    values = {}
    for name in ("unit_ohm", "head_ohm", "tc1"):
        found = re.search(rf"^{name} = (\S+)", text, re.MULTILINE)
        if found is None:
            raise BenchError(f"unit.sp printed no {name}")
        values[name] = float(found.group(1))
    body = values["unit_ohm"] - 2 * values["head_ohm"]
    if not 0 < body < values["unit_ohm"]:
        raise BenchError("resistor unit: body resistance out of range")
    return body, body / values["unit_ohm"], values["tc1"], tc2, tnom


def noise(env, folder, body_unit_ohm):
    base = {"HEADER": env["HEADER"], "NETLIST": env["NETLIST"], "ROOT": ROOT,
            "F_START": F_START, "F_STOP": F_STOP}
    text = run_ngspice(write_deck("macro_noise", folder, base), folder)
    found = re.search(r"^vref_op_v = (\S+)", text, re.MULTILINE)
    if found is None or not 1.1 < float(found.group(1)) < 1.3:
        raise BenchError("the macro's noise run is not at its started operating point")
    density = read_columns(Path(folder) / "noise.txt", 1)
    transfer_r1 = read_columns(Path(folder) / "transfer_r1.txt", 1)
    transfer_r2 = read_columns(Path(folder) / "transfer_r2.txt", 1)
    freq = density[:, 0]
    if not (np.allclose(transfer_r1[:, 0], freq) and np.allclose(transfer_r2[:, 0], freq)):
        raise BenchError("noise and transfer runs are on different frequencies")

    temp = float(env["TEMP"])
    r1_body = topal_res.R1_UNITS * body_unit_ohm
    r2_body = topal_res.R2_UNITS * body_unit_ohm
    bodies = np.hypot(model.resistor_noise(temp, r1_body, transfer_r1[:, 1]),
                      model.resistor_noise(temp, r2_body, transfer_r2[:, 1]))
    total = np.hypot(density[:, 1], bodies)
    return freq, density[:, 1], total


def mismatch_deck(folder, env, point, amp_target, core_voltage, temp):
    """COPIES separate instances of each matched unit, with the kit's mismatch switched on.

    The units run at the grid temperature whose solved bias they are given, which at tt is 25 C
    beside the corner's 27 C; a later .temp overrides the header's.
    """
    lines = ["TOPAL matched units with mismatch", f".include {env['HEADER']}", f".include {env['NETLIST']}",
             ".param MC_MM_SWITCH=1", f".temp {temp:g}",
             "Vdd vdd 0 {vdd}", f"Vcore core 0 {core_voltage:.6f}",
             f"Vgate gate 0 {point.gate:.6f}", f"Vtarget target 0 {amp_target:.6f}"]
    unit_current = point.core_current
    unit_ohm_current = 1e-6
    for k in range(COPIES):
        lines += [
            f"Xq{k} 0 0 e{k} {PNP_UNIT}", f"Iq{k} 0 e{k} {unit_current:.6e}",
            f"Xr{k} r{k} 0 0 {RESISTOR_UNIT} l={topal_res.UNIT_LENGTH_UM}", f"Ir{k} 0 r{k} {unit_ohm_current:.6e}",
            f"Xm{k} d{k} gate vdd vdd {SOURCE_UNIT}", f"Vm{k} d{k} core 0",
            f"Xpair{k} tail{k} ina{k} core da{k} db{k} topal_pair",
            f"Xamp{k} vdd 0 tail{k} da{k} db{k} out{k} pbias{k} nbias{k} vdd 0 0 topal_amp",
            # the amplifier drives its own input until its output sits on the loop's gate voltage
            f"Efb{k} ina{k} core out{k} target 1",
        ]
    groups = (("q", "v(e{k})"), ("r", "v(r{k})"), ("m", "i(Vm{k})"), ("a", "v(ina{k})"))
    chunks = [(group, start, " ".join(vectors.format(k=k) for k in range(start, min(start + 50, COPIES))))
              for group, vectors in groups for start in range(0, COPIES, 50)]
    # only the read vectors are kept, since writing from a plot of every node took seconds a file
    lines += [".control", *(f"save {names}" for _, _, names in chunks), "op", "set wr_singlescale", "set wr_vecnames"]
    lines += [f"wrdata mismatch_{group}{start}.txt {names}" for group, start, names in chunks]
    lines += [".endc", ".end"]
    deck = Path(folder) / "mismatch.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def mismatch_values(folder, group, core_voltage):
    values = []
    for start in range(0, COPIES, 50):
        data = read_columns(Path(folder) / f"mismatch_{group}{start}.txt", min(50, COPIES - start))
        values.extend(data[0, 1:])
    values = np.array(values)
    if group == "a":
        values = values - core_voltage
    return values


def unit_spread(env, folder, corner, corner_index, corner_temp):
    point = model.solve_point(corner, corner_index, corner_temp=corner_temp)
    core_voltage = np.interp(np.log(point.core_current), np.log(corner.core_current), corner.vbe1[corner_index])
    run_ngspice(mismatch_deck(folder, env, point, point.gate, core_voltage, corner.temps[corner_index]), folder)
    vbe = mismatch_values(folder, "q", core_voltage)
    ohm = mismatch_values(folder, "r", core_voltage) / 1e-6
    source = mismatch_values(folder, "m", core_voltage)
    offset = mismatch_values(folder, "a", core_voltage)
    if np.any(np.abs(offset - np.median(offset)) > 0.05):
        raise BenchError("an amplifier copy did not settle on the loop's gate voltage")
    return model.UnitSpread(
        pnp_vbe=float(np.std(vbe, ddof=1)),
        resistor=float(np.std(ohm, ddof=1) / np.mean(ohm)),
        source=float(np.std(source, ddof=1) / np.mean(source)),
        offset=float(np.std(offset, ddof=1)),
    )


def main():
    env = environment()
    folder = env["DIR"]
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    corner_temp = float(env["TEMP"])

    corner, base, drain_ohm, switches = characterise(env, folder)
    np.savez(Path(folder) / "corner.npz", **vars(corner))
    temps = corner.temps
    corner_index = int(np.argmin(np.abs(temps - corner_temp)))

    modelled, modelled_ptat = model.output_curves(corner, corner_temp=corner_temp)
    transistors = transistor_curve(env, folder, temps)
    agreement = model.largest_difference(modelled, transistors)

    body_ohm, body_share, tc1, tc2, tnom = resistor_body(env, folder)
    scale = model.resistor_scale(temps, body_share, tc1, tc2, tnom)
    silicon_blocks = silicon_corner(folder, base, corner, scale, drain_ohm, corner_temp)
    silicon, silicon_ptat = model.output_curves(silicon_blocks, resistor_scale=scale, corner_temp=corner_temp)

    freq, macro_density, density = noise(env, folder, body_ohm)
    noise_rms = model.integrated_noise(freq, density, *NOISE_BAND)
    macro_rms = model.integrated_noise(freq, macro_density, *NOISE_BAND)

    spread = unit_spread(env, folder, corner, corner_index, corner_temp)
    sigmas = model.sample_sigmas(spread, topal_res.R1_UNITS, topal_res.R2_UNITS)
    slopes, ptat_slopes = model.sensitivities(corner, corner_temp, {name: 2 * value for name, value in sigmas.items()})
    samples = model.draw_samples(spread, YIELD_SAMPLES, YIELD_SEED, topal_res.R1_UNITS, topal_res.R2_UNITS,
                                 corner_temp)
    curves = model.sample_curves(modelled, slopes, samples)
    silicon_curves = model.sample_curves(silicon, slopes, samples)
    figures = model.yield_figures(temps, curves, VREF_WINDOW, TC_LIMIT, at_temp=corner_temp)
    silicon_figures = model.yield_figures(temps, silicon_curves, VREF_WINDOW, TC_LIMIT, at_temp=corner_temp)

    # production trim of every sample at 27 C, in ngspice terms and with the resistor coefficient restored
    points = [model.solve_point(corner, k, corner_temp=corner_temp) for k in range(len(temps))]
    silicon_points = [model.solve_point(silicon_blocks, k, resistor_scale=scale[k], corner_temp=corner_temp)
                      for k in range(len(temps))]
    ratios = trim_ratios(topal_res.R2_UNITS, switches)
    silicon_ratios = trim_ratios(topal_res.R2_UNITS, switches / scale)
    source_ohm = source_resistances(corner, points, ratios, np.ones(len(temps)))
    silicon_source_ohm = source_resistances(silicon_blocks, silicon_points, silicon_ratios, scale)

    ptat_curves = model.sample_curves(modelled_ptat, ptat_slopes, samples)
    codes = production_trim(temps, curves, ptat_curves, ratios, source_ohm)
    trimmed = model.trimmed_curves(curves, ptat_curves, codes, ratios)
    silicon_ptat_curves = model.sample_curves(silicon_ptat, ptat_slopes, samples)
    silicon_codes = production_trim(temps, silicon_curves, silicon_ptat_curves, silicon_ratios, silicon_source_ohm)
    silicon_trimmed = model.trimmed_curves(silicon_curves, silicon_ptat_curves, silicon_codes, silicon_ratios)

    untrimmed_figures = trim_figures(temps, curves, np.zeros(YIELD_SAMPLES, dtype=int), trim.TARGET_V)
    trimmed_figures = trim_figures(temps, trimmed, codes, trim.TARGET_V)
    silicon_trimmed_figures = trim_figures(temps, silicon_trimmed, silicon_codes, trim.TARGET_V)
    weights = at_temperature(temps, TRIM_TEMP)
    step = ((ratios[1 - trim.CODE_MIN] - 1) * modelled_ptat) @ weights

    # first-order sample curves against full solutions of the first samples, untrimmed and trimmed
    full = np.array([
        model.vref_curve(corner, model.Mismatch(**{name: float(values[k]) for name, values in samples.items()}),
                         corner_temp=corner_temp)
        for k in range(FULL_CHECKS)
    ])
    linear_error = model.largest_difference(full, curves[:FULL_CHECKS])
    full_sigma = np.std(full[:, corner_index], ddof=1)
    linear_sigma = np.std(curves[:FULL_CHECKS, corner_index], ddof=1)
    full_trimmed = np.array([
        model.vref_curve(corner, model.Mismatch(**{name: float(values[k]) for name, values in samples.items()}),
                         corner_temp=corner_temp, r2_ratio=ratios[codes[k] - trim.CODE_MIN])
        for k in range(FULL_CHECKS)
    ])
    trim_linear_error = model.largest_difference(full_trimmed, trimmed[:FULL_CHECKS])

    np.savez(Path(folder) / "trim.npz", temps=temps, modelled=modelled, modelled_ptat=modelled_ptat, silicon=silicon,
             silicon_ptat=silicon_ptat, ratios=ratios, silicon_ratios=silicon_ratios, source_ohm=source_ohm,
             silicon_source_ohm=silicon_source_ohm,
             **{f"slope_{name}": value for name, value in slopes.items()},
             **{f"ptat_slope_{name}": value for name, value in ptat_slopes.items()},
             **{f"sample_{name}": value for name, value in samples.items()})
    np.savetxt(Path(folder) / "model_vref.csv", np.column_stack([temps, transistors, modelled, silicon]),
               delimiter=",", header="temp_c,vref_transistors_v,vref_model_v,vref_silicon_v", comments="")
    np.savetxt(Path(folder) / "model_noise.csv", np.column_stack([freq, macro_density, density]),
               delimiter=",", header="freq_hz,macro_v_per_rthz,with_bodies_v_per_rthz", comments="")

    point = model.solve_point(corner, corner_index, corner_temp=corner_temp)
    slope = np.gradient(corner.amp_gate[corner_index], corner.input_difference)
    amp_gain = -np.interp(point.input_difference, corner.input_difference, slope)
    figures_out = {
        "agreement_mv": agreement * 1e3,
        "noise_uv": noise_rms * 1e6,
        "noise_without_bodies_uv": macro_rms * 1e6,
        "vref_model_v": point.vref,
        "vbe3_v": point.vbe3,
        "delta_vbe_mv": point.delta_vbe * 1e3,
        "gain_k": point.gain_k,
        "input_difference_uv": point.input_difference * 1e6,
        "amp_gain": amp_gain,
        "offset_gain": -slopes["offset"][corner_index],
        "tc_transistors_ppm": model.box_tc_ppm(temps, transistors),
        "tc_model_ppm": model.box_tc_ppm(temps, modelled),
        "tc_silicon_ppm": model.box_tc_ppm(temps, silicon),
        "vref_silicon_v": np.interp(corner_temp, temps, silicon),
        "body_share": body_share,
        "sigma_pnp_uv": spread.pnp_vbe * 1e6,
        "sigma_resistor_pct": spread.resistor * 100,
        "sigma_source_pct": spread.source * 100,
        "sigma_offset_uv": spread.offset * 1e6,
        "yield_sigma_mv": figures["vref_sigma"] * 1e3,
        "yield_tc_worst_ppm": figures["tc_worst"],
        "yield_window_pct": figures["share_window"] * 100,
        "yield_tc_pct": figures["share_tc"] * 100,
        "yield_pct": figures["share_both"] * 100,
        "yield_tc_silicon_pct": silicon_figures["share_tc"] * 100,
        "yield_silicon_pct": silicon_figures["share_both"] * 100,
        "yield_linear_error_mv": linear_error * 1e3,
        "output_kohm": source_ohm[-trim.CODE_MIN] / 1e3,
        "trim_step_mv": step * 1e3,
        "untrim_window_pct": untrimmed_figures["window"] * 100,
        "trim_window_pct": trimmed_figures["window"] * 100,
        "trim_window_silicon_pct": silicon_trimmed_figures["window"] * 100,
        "trim_error_mean_mv": trimmed_figures["error_mean"] * 1e3,
        "trim_error_sigma_mv": trimmed_figures["error_sigma"] * 1e3,
        "trim_clamped_pct": trimmed_figures["clamped"] * 100,
        "trim_tc_ngspice_pct": trimmed_figures["tc"] * 100,
        "trim_tc_yield_pct": silicon_trimmed_figures["tc"] * 100,
        "trim_tc_p50_ppm": trimmed_figures["tc_p50"],
        "trim_tc_p90_ppm": trimmed_figures["tc_p90"],
        "trim_tc_p99_ppm": trimmed_figures["tc_p99"],
        "trim_tc_worst_ppm": trimmed_figures["tc_worst"],
        "trim_tc_silicon_p50_ppm": silicon_trimmed_figures["tc_p50"],
        "trim_tc_silicon_p90_ppm": silicon_trimmed_figures["tc_p90"],
        "trim_tc_silicon_p99_ppm": silicon_trimmed_figures["tc_p99"],
        "trim_tc_silicon_worst_ppm": silicon_trimmed_figures["tc_worst"],
        "trim_linear_error_mv": trim_linear_error * 1e3,
        "full_sigma_mv": full_sigma * 1e3,
        "linear_sigma_mv": linear_sigma * 1e3,
    }
    for name, value in figures_out.items():
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
