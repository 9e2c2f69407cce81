import math
from pathlib import Path

import numpy as np
import pytest

import bench
import topal_model as model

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
