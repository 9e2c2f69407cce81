import math
from pathlib import Path

import numpy as np
import pytest

import bench
import topal_model as model
import trim

CASES = Path(__file__).parent / "cases"


# ideal blocks: pnp units of one saturation current, linear resistors, square-law-free sources

IS_UNIT = 1e-17
R1 = 112e3
R2 = 487e3


def ideal_corner(temps=(-40.0, 27.0, 85.0), gain=1e6, offset_gate=0.0):
    temps = np.array(temps)
    currents = np.geomspace(0.05e-6, 2e-6, 400)
    vt = model.thermal_voltage(temps)[:, None]
    vbe1 = vt * np.log(currents / IS_UNIT)
    vbe2 = vt * np.log(currents / (8 * IS_UNIT))
    vbe3 = vt * np.log(2 * currents / (2 * IS_UNIT))
    gate = np.linspace(0.0, 1.6, 3201)
    unit = np.tile(1e-6 * (1.6 - gate) / 1.6, (len(temps), 1))
    difference = np.linspace(-2e-3, 2e-3, 4001)
    amp_gate = np.tile(0.8 - gain * difference, (len(temps), 1)) + offset_gate
    return model.Corner(
        temps=temps, core_current=currents, vbe1=vbe1, vbe2=vbe2, vbe3=vbe3,
        r1=np.full((len(temps), len(currents)), R1), r2=np.full((len(temps), len(currents)), R2),
        gate=gate, i1=unit, i2=unit.copy(), i3=2 * unit,
        input_difference=difference, amp_gate=amp_gate,
    )


def test_thermal_voltage_at_27_c():
    assert model.thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-4)


def test_ideal_core_delta_vbe_is_vt_ln8():
    corner = ideal_corner()
    point = model.solve_point(corner, 1)
    vt = model.thermal_voltage(27.0)
    assert point.delta_vbe == pytest.approx(vt * math.log(8), rel=1e-4)
    assert point.core_current * R1 == pytest.approx(vt * math.log(8), rel=1e-3)
    assert point.gain_k == pytest.approx(2 * R2 / R1, rel=1e-4)


def test_ideal_core_output_is_vbe3_plus_k_delta_vbe():
    corner = ideal_corner()
    point = model.solve_point(corner, 1)
    vt = model.thermal_voltage(27.0)
    current = vt * math.log(8) / R1
    expected = vt * math.log(2 * current / (2 * IS_UNIT)) + 2 * R2 / R1 * vt * math.log(8)
    assert point.vref == pytest.approx(expected, abs=20e-6)


def test_offset_reaches_the_output_with_the_right_sign_and_gain():
    corner = ideal_corner()
    nominal = model.solve_point(corner, 1).vref
    shifted = model.solve_point(corner, 1, model.Mismatch(offset=1e-3)).vref
    vt = model.thermal_voltage(27.0)
    # a positive offset lowers the core current: K from the resistors, VT/dVBE from VBE3
    expected = -(2 * R2 / R1 + 1 / math.log(8)) * 1e-3
    assert shifted - nominal == pytest.approx(expected, rel=0.02)
    assert vt > 0


def test_finite_gain_leaves_an_input_difference():
    # the gate must sit 10 mV off the amplifier's zero-input output, so vid = -10 mV / gain
    corner = ideal_corner(gain=1e3, offset_gate=0.0)
    point = model.solve_point(corner, 1)
    expected = -(point.gate - 0.8) / 1e3
    assert point.input_difference == pytest.approx(expected, rel=1e-3)
    assert abs(point.input_difference) > 1e-6


def test_vbe_shift_follows_thermal_voltage():
    corner = ideal_corner()
    cold = model.solve_point(corner, 0, model.Mismatch(vbe3=1e-3), corner_temp=27.0).vref
    cold_nominal = model.solve_point(corner, 0, corner_temp=27.0).vref
    expected = 1e-3 * (-40 + model.KELVIN) / (27 + model.KELVIN)
    assert cold - cold_nominal == pytest.approx(expected, rel=1e-3)


def test_no_loop_solution_fails():
    corner = ideal_corner()
    corner.amp_gate[:] = 5.0
    with pytest.raises(ValueError, match="loop solutions"):
        model.solve_point(corner, 1)


def test_box_tc_of_a_parabola():
    temps = np.arange(-40, 86, 5.0)
    vref = 1.2 + 1e-6 * (temps - 22.5) ** 2
    # the vertex lies between grid points, 2.5 C from the nearest; the mean is 1.2 + 1406.25 uV
    spread = 1e-6 * (62.5**2 - 2.5**2)
    assert model.box_tc_ppm(temps, vref) == pytest.approx(spread / (1.20140625 * 125) * 1e6, rel=1e-9)
    assert model.box_tc_ppm(temps, vref) == pytest.approx(25.97, abs=0.01)


def test_box_tc_needs_matching_points():
    with pytest.raises(ValueError):
        model.box_tc_ppm([0, 1, 2], [1.2, 1.2])


def test_largest_difference_in_both_orders():
    first = np.array([1.200, 1.205, 1.210])
    second = np.array([1.201, 1.202, 1.213])
    assert model.largest_difference(first, second) == pytest.approx(3e-3)
    assert model.largest_difference(second, first) == pytest.approx(3e-3)
    assert model.largest_difference(first[::-1], second[::-1]) == pytest.approx(3e-3)


def test_yield_worst_tc_in_both_orders():
    temps = np.array([-40.0, 27.0, 85.0])
    flat = np.array([1.2, 1.2, 1.2])
    tilted = np.array([1.2, 1.203, 1.206])
    for curves in (np.array([flat, tilted]), np.array([tilted, flat])):
        figures = model.yield_figures(temps, curves, (1.19, 1.21), 30.0)
        assert figures["tc_worst"] == pytest.approx(0.006 / (1.203 * 125) * 1e6, rel=1e-6)
        assert figures["share_tc"] == 0.5
        assert figures["share_window"] == 1.0


def test_group_vbe_shift():
    assert model.group_vbe_shift(np.full(8, 1e-3), 27.0) == pytest.approx(1e-3, rel=1e-9)
    vt = model.thermal_voltage(27.0)
    shifts = np.array([vt * math.log(2), 0.0])
    # one unit at half the saturation current: the pair has 3/4 of its nominal current, so VBE rises by VT ln(4/3)
    assert model.group_vbe_shift(shifts, 27.0) == pytest.approx(vt * math.log(4 / 3), rel=1e-9)


def test_draw_samples_sigmas():
    spread = model.UnitSpread(pnp_vbe=400e-6, resistor=0.02, source=0.006, offset=1e-3)
    samples = model.draw_samples(spread, 20000, 1, 20, 87, 27.0)
    assert np.std(samples["vbe1"]) == pytest.approx(400e-6, rel=0.03)
    assert np.std(samples["vbe2"]) == pytest.approx(400e-6 / math.sqrt(8), rel=0.03)
    assert np.std(samples["r1"]) == pytest.approx(0.02 / math.sqrt(20), rel=0.03)
    assert np.std(samples["r2"]) == pytest.approx(0.02 / math.sqrt(87), rel=0.03)
    assert np.std(samples["i3"]) == pytest.approx(0.006 / math.sqrt(2), rel=0.03)
    again = model.draw_samples(spread, 20000, 1, 20, 87, 27.0)
    assert np.array_equal(samples["offset"], again["offset"])


def test_integrated_noise_flat_and_flicker():
    freq = np.geomspace(0.1, 100, 301)
    flat = np.full_like(freq, 1e-6)
    assert model.integrated_noise(freq, flat, 0.1, 10) == pytest.approx(1e-6 * math.sqrt(9.9), rel=1e-3)
    flicker = np.sqrt(1e-10 / freq)
    assert model.integrated_noise(freq, flicker, 0.1, 10) == pytest.approx(math.sqrt(1e-10 * math.log(100)), rel=1e-6)


def test_integrated_noise_outside_the_data_fails():
    freq = np.geomspace(1, 100, 21)
    with pytest.raises(ValueError):
        model.integrated_noise(freq, np.ones_like(freq), 0.1, 10)
    with pytest.raises(ValueError):
        model.integrated_noise(freq[::-1], np.ones_like(freq), 1, 10)


def test_resistor_noise_is_4ktr():
    # 1 kOhm at 27 C: sqrt(4 k T / R) = 4.07 pA per root hertz, times 1 kOhm of transfer
    assert model.resistor_noise(27.0, 1e3, 1e3) == pytest.approx(4.0747e-9, rel=1e-3)


def test_resistor_scale():
    scale = model.resistor_scale([25.0, 125.0], 1.0, -2.47e-3, 2.7e-6, 25.0)
    assert scale[0] == 1.0
    assert scale[1] == pytest.approx(1 - 0.247 + 0.027)
    assert model.resistor_scale([125.0], 0.5, -2.47e-3, 2.7e-6, 25.0)[0] == pytest.approx(1 + 0.5 * (-0.22))


def test_sample_curves_add_each_slope():
    nominal = np.array([1.2, 1.21])
    slopes = {"a": np.array([1.0, 2.0]), "b": np.array([0.0, -1.0])}
    samples = {"a": np.array([1e-3, 0.0]), "b": np.array([0.0, 2e-3])}
    curves = model.sample_curves(nominal, slopes, samples)
    assert np.allclose(curves, [[1.201, 1.212], [1.2, 1.208]])


# output trim

def test_segment_switches_follow_the_bits():
    assert model.segment_switches(0) == (False, True, True, True)
    assert model.segment_switches(-8) == (True, True, True, True)
    assert model.segment_switches(-1) == (True, False, False, False)
    assert model.segment_switches(7) == (False, False, False, False)
    assert model.segment_switches(5) == (False, False, True, False)


def test_trim_ratio_is_87_plus_code_units():
    for code in range(trim.CODE_MIN, trim.CODE_MAX + 1):
        ratio = model.trim_r2_ratio(code, 87, (8, 4, 2, 1), (0, 0, 0, 0))
        assert ratio == pytest.approx((87 + code) / 87, rel=1e-12)


def test_trim_ratio_with_switches_on():
    # 0.01 unit a switch: three are on at code 0000, none at +7, all four at -8, one at -1
    switches = (0.01, 0.01, 0.01, 0.01)
    assert model.trim_r2_ratio(7, 87, (8, 4, 2, 1), switches) == pytest.approx(94 / 87.03, rel=1e-12)
    assert model.trim_r2_ratio(-8, 87, (8, 4, 2, 1), switches) == pytest.approx(79.04 / 87.03, rel=1e-12)
    assert model.trim_r2_ratio(-1, 87, (8, 4, 2, 1), switches) == pytest.approx(86.01 / 87.03, rel=1e-12)
    over_temperature = [np.array([0.01, 0.02])] * 4
    assert np.allclose(model.trim_r2_ratio(7, 87, (8, 4, 2, 1), over_temperature), [94 / 87.03, 94 / 87.06])


def test_trim_ratio_needs_four_switches():
    with pytest.raises(ValueError):
        model.trim_r2_ratio(0, 87, (8, 4, 2, 1), (0.01, 0.01, 0.01))
    with pytest.raises(ValueError):
        model.trim_r2_ratio(8, 87, (8, 4, 2, 1), (0, 0, 0, 0))


def test_trim_step_is_ptat_through_k():
    corner = ideal_corner()
    vt = model.thermal_voltage(corner.temps)
    ratio = 88 / 87
    for index in range(3):
        nominal = model.solve_point(corner, index)
        trimmed = model.solve_point(corner, index, r2_ratio=ratio)
        assert trimmed.vbe3 == pytest.approx(nominal.vbe3, abs=1e-9)
        assert trimmed.core_current == pytest.approx(nominal.core_current, rel=1e-9)
        # one unit of 87 in K = 2 R2 / R1 moves the output by K VT ln 8 / 87
        expected = 2 * R2 / R1 * vt[index] * math.log(8) / 87
        assert trimmed.vref - nominal.vref == pytest.approx(expected, rel=1e-3)


def test_output_curves_give_the_ptat_term():
    corner = ideal_corner()
    vref, ptat = model.output_curves(corner)
    vt = model.thermal_voltage(corner.temps)
    assert np.allclose(ptat, 2 * R2 / R1 * vt * math.log(8), rtol=1e-4)
    assert np.allclose(vref, model.vref_curve(corner))
    assert np.allclose(model.output_curves(corner, r2_ratio=1.1)[1], 1.1 * ptat, rtol=1e-9)


def test_sensitivities_of_the_offset():
    corner = ideal_corner()
    steps = {name: 1e-3 for name in model.Mismatch().names}
    slopes, ptat_slopes = model.sensitivities(corner, 27.0, steps)
    k = 2 * R2 / R1
    assert ptat_slopes["offset"][1] == pytest.approx(-k, rel=0.02)
    assert slopes["offset"][1] == pytest.approx(-(k + 1 / math.log(8)), rel=0.02)
    # R2 scales the PTAT term alone
    _, ptat = model.output_curves(corner)
    assert np.allclose(ptat_slopes["r2"], ptat, rtol=1e-3)
    assert np.allclose(slopes["r2"], ptat, rtol=1e-3)


def test_output_resistance_is_r2_and_q3():
    corner = ideal_corner()
    point = model.solve_point(corner, 1)
    vt = model.thermal_voltage(27.0)
    assert point.output_current == pytest.approx(2 * vt * math.log(8) / R1, rel=1e-3)
    expected = R2 + vt / point.output_current
    assert model.output_resistance(corner, 1, point) == pytest.approx(expected, rel=1e-3)
    assert model.output_resistance(corner, 1, point) == pytest.approx(514e3, rel=0.01)
    assert model.output_resistance(corner, 1, point, r2_ratio=88 / 87) == pytest.approx(expected + R2 / 87, rel=1e-3)


def linear_part(error_v, step_v):
    return lambda code: trim.TARGET_V + error_v + code * step_v


def test_trim_part_known_codes():
    assert model.trim_part(linear_part(-11.2e-3, 5.6e-3), lambda code: 0.0, 1e9, 0.0) == 2
    assert model.trim_part(linear_part(16.8e-3, 5.6e-3), lambda code: 0.0, 1e9, 0.0) == -3


def test_trim_part_corrects_a_short_step_both_ways():
    # a step of 3 mV against the nominal 5.6: 20 mV low gives 4 and 8 mV left, so one more step
    assert model.trim_part(linear_part(-20e-3, 3e-3), lambda code: 0.0, 1e9, 0.0) == 5
    assert model.trim_part(linear_part(20e-3, 3e-3), lambda code: 0.0, 1e9, 0.0) == -5


def test_trim_part_reads_through_the_meter():
    # 3.2 mV high is 0.57 step; the meter on 0.52 MOhm reads 0.89 mV low, which leaves 0.41 step
    part = linear_part(3.2e-3, 5.6e-3)
    assert model.trim_part(part, lambda code: 0.0, 1e9, 0.5e-9) == -1
    assert model.trim_part(part, lambda code: 0.52e6, 1e9, 0.5e-9) == 0


def test_trim_part_with_a_failed_reading_fails():
    with pytest.raises(ValueError):
        model.trim_part(lambda code: math.nan, lambda code: 0.0, 1e9, 0.0)


def test_trimmed_curves_scale_the_term_at_each_code():
    curves = np.array([[1.2, 1.2], [1.21, 1.22]])
    terms = np.array([[0.5, 0.6], [0.4, 0.3]])
    ratios = np.ones((16, 2))
    ratios[1 - trim.CODE_MIN] = [1.01, 1.02]
    ratios[0] = [0.9, 0.95]
    trimmed = model.trimmed_curves(curves, terms, [1, -8], ratios)
    assert np.allclose(trimmed, [[1.205, 1.212], [1.17, 1.205]])


# the bench's reading of ngspice output

def test_read_columns_known_answer():
    data = bench.read_columns(CASES / "model_pnp_short.txt", 3)
    assert data.shape == (4, 4)
    assert data[1, 2] == pytest.approx(7.70291041e-01)


def test_read_columns_missing_file_fails():
    with pytest.raises(bench.BenchError, match="not written"):
        bench.read_columns(CASES / "model_no_such_file.txt", 3)


def test_read_columns_garbled_fails():
    with pytest.raises(bench.BenchError):
        bench.read_columns(CASES / "model_pnp_garbled.txt", 3)


def test_read_columns_short_row_fails():
    with pytest.raises(bench.BenchError):
        bench.read_columns(CASES / "model_pnp_short_row.txt", 3)


def test_read_columns_wrong_header_fails():
    with pytest.raises(bench.BenchError, match="columns"):
        bench.read_columns(CASES / "model_pnp_short.txt", 2)


def test_by_temperature_needs_every_row():
    data = np.zeros((7, 2))
    with pytest.raises(bench.BenchError, match="rows"):
        bench.by_temperature(data, [0, 1], 4)
    assert bench.by_temperature(np.zeros((8, 2)), [0, 1], 4).shape == (2, 4, 2)


def test_deck_with_an_unset_value_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no value"):
        bench.write_deck("pnp", tmp_path, {"HEADER": "h", "NETLIST": "n"})


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("DIR", "HEADER", "NETLIST", "TEMP", "VDD", "CORNER"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(bench.BenchError, match="not set"):
        bench.environment()


def test_failed_ngspice_run_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nR1 a 0 1k\nXmissing a 0 no_such_cell\n.op\n.end\n")
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        bench.run_ngspice(deck, tmp_path)


# the macro's own temperature sweep

TEMPS = np.arange(-40.0, 86.0, 5.0)


def test_settled_curve_known_answer():
    data = bench.read_columns(CASES / "model_macro_tc.txt", 5)
    vref = bench.settled_curve(data, TEMPS)
    assert len(vref) == 26
    assert vref[0] == pytest.approx(1.2126 - 2.4e-7 * 42.5**2, abs=1e-8)


def test_settled_curve_refuses_a_point_that_moves():
    data = bench.read_columns(CASES / "model_macro_tc_unsettled.txt", 5)
    with pytest.raises(bench.BenchError, match="0.07 mV .* at -25 C"):
        bench.settled_curve(data, TEMPS)


def test_settled_curve_limit_is_0p05_mv():
    data = bench.read_columns(CASES / "model_macro_tc.txt", 5)
    data[7, 5] = 0.03e-3
    bench.settled_curve(data, TEMPS)
    data[7, 5] = 0.07e-3
    with pytest.raises(bench.BenchError, match="still moved"):
        bench.settled_curve(data, TEMPS)


def test_settled_curve_names_the_worst_point_in_both_orders():
    data = bench.read_columns(CASES / "model_macro_tc.txt", 5)
    data[2, 5], data[20, 5] = 0.1e-3, 0.3e-3
    with pytest.raises(bench.BenchError, match="at 60 C"):
        bench.settled_curve(data, TEMPS)
    data[2, 5], data[20, 5] = 0.3e-3, 0.1e-3
    with pytest.raises(bench.BenchError, match="at -30 C"):
        bench.settled_curve(data, TEMPS)


def test_settled_curve_negative_movement_fails():
    data = bench.read_columns(CASES / "model_macro_tc.txt", 5)
    data[4, 5] = -1e-6
    with pytest.raises(bench.BenchError, match="negative"):
        bench.settled_curve(data, TEMPS)


def test_settled_curve_off_grid_fails():
    data = bench.read_columns(CASES / "model_macro_tc.txt", 5)
    with pytest.raises(bench.BenchError, match="grid"):
        bench.settled_curve(data[:-1], TEMPS)


def test_settled_curve_without_movement_column_fails():
    with pytest.raises(bench.BenchError, match="columns"):
        bench.read_columns(CASES / "model_macro_tc.txt", 4)


# the bench's trim

def test_read_switches_known_answer():
    switches = bench.read_switches(CASES / "model_switches.txt", TEMPS)
    assert switches.shape == (4, 26)
    assert switches[0, 13] == pytest.approx(48.3917, rel=1e-5)
    assert switches[3, 0] == pytest.approx(56.8220, rel=1e-5)


def test_read_switches_above_a_tenth_of_a_unit_fails(tmp_path):
    text = (CASES / "model_switches.txt").read_text().replace("4.83916722e+01", "5.83916722e+02")
    (tmp_path / "switches.txt").write_text(text)
    with pytest.raises(bench.BenchError, match="switch"):
        bench.read_switches(tmp_path / "switches.txt", TEMPS)


def test_read_switches_garbled_fails():
    with pytest.raises(bench.BenchError):
        bench.read_switches(CASES / "model_switches_garbled.txt", TEMPS)


def test_read_switches_negative_fails():
    with pytest.raises(bench.BenchError, match="switch"):
        bench.read_switches(CASES / "model_switches_negative.txt", TEMPS)


def test_read_switches_off_grid_fails():
    with pytest.raises(bench.BenchError, match="grid"):
        bench.read_switches(CASES / "model_switches.txt", TEMPS[:-1])


def test_at_temperature_weights():
    assert np.allclose(bench.at_temperature([20.0, 25.0, 30.0], 27.0), [0, 0.6, 0.4])
    assert np.array([[1.0, 2.0, 3.0]]) @ bench.at_temperature([20.0, 25.0, 30.0], 27.0) == pytest.approx(2.4)


def ideal_trim(temps):
    # no switches, and a PTAT term of 87 steps of 5.6 mV at 27 C
    ratios = bench.trim_ratios(87, np.zeros((4, len(temps))))
    terms = 87 * trim.STEP_V * (np.asarray(temps) + model.KELVIN) / (27 + model.KELVIN)
    return ratios, terms


def test_production_trim_known_codes():
    temps = np.array([-40.0, 27.0, 85.0])
    ratios, terms = ideal_trim(temps)
    errors = np.array([-11.2e-3, 16.8e-3, 0.0, 60e-3, 3.2e-3])
    curves = trim.TARGET_V + errors[:, None] + np.zeros(3)
    ideal_meter = np.zeros(16)
    codes = bench.production_trim(temps, curves, np.tile(terms, (5, 1)), ratios, ideal_meter)
    assert list(codes) == [2, -3, 0, -8, -1]
    # the meter on 0.52 MOhm reads 0.89 mV low, so the last part stays at 0000
    loaded = bench.production_trim(temps, curves, np.tile(terms, (5, 1)), ratios, np.full(16, 0.52e6))
    assert list(loaded) == [2, -3, 0, -8, 0]


def test_trimmed_constant_error_leaves_a_tilt():
    # 11.2 mV of constant error taken out at 27 C by a PTAT step leaves 11.2 mV (1 - T / 300.15 K)
    temps = np.array([-40.0, 27.0, 85.0])
    ratios, terms = ideal_trim(temps)
    curves = np.array([np.full(3, trim.TARGET_V - 11.2e-3)])
    codes = bench.production_trim(temps, curves, terms[None, :], ratios, np.zeros(16))
    trimmed = model.trimmed_curves(curves, terms[None, :], codes, ratios)
    kelvin = temps + model.KELVIN
    assert np.allclose(trimmed[0], trim.TARGET_V - 11.2e-3 * (1 - kelvin / 300.15), atol=1e-9)
    # 2.75 ppm/C for each millivolt corrected
    assert model.box_tc_ppm(temps, trimmed[0]) == pytest.approx(2.75 * 11.2, rel=0.01)


def test_trim_figures_in_both_orders():
    temps = np.array([-40.0, 27.0, 85.0])
    inside = np.array([1.2125, 1.2125, 1.2125])
    tilted = np.array([1.2125 - 10e-3, 1.2125 + 7e-3, 1.2125 + 12e-3])
    for curves, codes in ((np.array([inside, tilted]), np.array([0, 7])), (np.array([tilted, inside]), np.array([7, 0]))):
        figures = bench.trim_figures(temps, curves, codes, trim.TARGET_V)
        assert figures["window"] == 0.5
        assert figures["tc"] == 0.5
        assert figures["tc_worst"] == pytest.approx(22e-3 / (np.mean(tilted) * 125) * 1e6, rel=1e-9)
        assert figures["clamped"] == 0.5
        assert figures["error_mean"] == pytest.approx(3.5e-3)


# trim alternatives

def study_data(offsets):
    # flat nominal output, the offset alone: 9.2 at the output, 8.7 of it through the PTAT term
    import trim_study
    temps = np.array([-40.0, 27.0, 85.0])
    kelvin = (temps + model.KELVIN) / (27 + model.KELVIN)
    ratios, _ = ideal_trim(temps)
    data = {"temps": temps, "modelled": np.full(3, trim.TARGET_V), "silicon": np.full(3, trim.TARGET_V),
            "modelled_ptat": 0.4872 * kelvin, "silicon_ptat": 0.4872 * kelvin, "ratios": ratios,
            "silicon_ratios": ratios, "source_ohm": np.zeros(16), "silicon_source_ohm": np.zeros(16)}
    for name in model.Mismatch().names:
        data[f"slope_{name}"] = np.full(3, -9.2 if name == "offset" else 0.0)
        data[f"ptat_slope_{name}"] = np.full(3, -8.7 if name == "offset" else 0.0)
        data[f"sample_{name}"] = np.array(offsets if name == "offset" else [0.0] * len(offsets))
    return trim_study, data


def test_study_constant_error_in_both_orders():
    # 1.2 mV of offset is 11.04 mV at the output: two steps of R2 leave 2.75 ppm/C a millivolt of tilt
    for offsets in ([1.2e-3, -1.2e-3], [-1.2e-3, 1.2e-3]):
        trim_study, data = study_data(offsets)
        ptat = trim_study.trimmed_figures(data, "silicon")
        assert ptat["tc_worst"] == pytest.approx(2.75 * 11.04, rel=0.02)
        assert ptat["window"] == 1.0
        output = trim_study.trimmed_figures(data, "ngspice", output_trim=True)
        assert output["tc_worst"] < 0.5
        halved = trim_study.trimmed_figures(data, "ngspice", offset_scale=0.5)
        assert halved["tc_worst"] == pytest.approx(2.75 * 5.52, rel=0.05)


def test_study_without_a_run_fails(tmp_path):
    import trim_study
    with pytest.raises(bench.BenchError, match="trim.npz"):
        trim_study.load(tmp_path)
