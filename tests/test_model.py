import math

import numpy as np
import pytest

from leed import model, model_bench, tour

LSB = 0.2e-6
OHMS = 20e3


def linear_transfer(gain=OHMS):
    injected = np.linspace(-80e-6, 80e-6, 33)
    level = np.full_like(injected, 0.92)
    return model.Transfer(injected, gain * injected, level, level)


def ideal_cells(weights=model.WEIGHTS):
    return model.Cells(weights * LSB, np.zeros(model.POSITIONS), 0.92)


# CODES

def test_positions_of_a_code():
    on = model.switched_on(0b10110110)
    assert on[:45].all() and not on[45:63].any()
    assert list(on[63:]) == [False, True]


def test_code_out_of_range_fails():
    with pytest.raises(model.ModelError, match="out of range"):
        model.switched_on(256)


# STATIC TRANSFER

def test_ideal_cells_give_a_straight_line():
    values = model.outputs(ideal_cells().current, linear_transfer())
    assert np.allclose(np.diff(values), 2 * OHMS * LSB)
    inl, dnl = model.linearity(values)
    assert np.abs(inl).max() < 1e-9 and np.abs(dnl).max() < 1e-9


def test_a_weak_two_lsb_cell_gives_its_dnl():
    weights = model.WEIGHTS.copy()
    weights[-1] = 1.0
    inl, dnl = model.linearity(model.outputs(weights * LSB, linear_transfer()))
    # 254 LSB of weight span 255 codes, and code 1 to 2 swaps the 1-LSB cell for an equal one
    lsb = 254 / 255
    assert dnl[1] == pytest.approx(-1.0, abs=1e-9)
    assert dnl[0] == pytest.approx(1 / lsb - 1, abs=1e-9)


def test_output_conductance_moves_the_current_with_the_summing_nodes():
    # With SUMP 10 mV above the cell run's level at every output, each cell on SUMP gives
    # 1 nS x 10 mV more, so a code with n positions on adds n x 10 pA against code 128.
    injected = np.linspace(-80e-6, 80e-6, 33)
    transfer = model.Transfer(injected, OHMS * injected, np.full(33, 0.93), np.full(33, 0.92))
    cells = model.Cells(model.WEIGHTS * LSB, np.full(model.POSITIONS, 1e-9), 0.92)
    steered = model.equivalent_current(cells.current, transfer)
    current = model.equivalent_current(cells.current, transfer, cells)
    on = model.SWITCHED.sum(axis=1)
    assert np.allclose(current - steered, (on - on[model.MID_CODE]) * 1e-11, atol=1e-16)


def test_current_outside_the_tia_run_fails():
    with pytest.raises(model.ModelError, match="outside the TIA run"):
        model.outputs(ideal_cells().current * 4, linear_transfer())


def test_falling_tia_transfer_fails():
    injected = np.linspace(-1e-6, 1e-6, 5)
    with pytest.raises(model.ModelError, match="does not rise"):
        model.Transfer(injected, -injected, injected, injected)


# GRADIENTS

def test_known_gradient_in_raster_order():
    # Upward gradient at 90 degrees, 2 % peak to peak, no quadratic part. Raster row r (top
    # first) holds cells 8r+1 to 8r+8 at +1 % (3.5 - r)/3.5, and the binary slot sits in the
    # bottom row at -1 %. After 32 unary cells the four top rows give 128 + 32 x 0.01 x 8/3.5 LSB,
    # and the whole array 252.04 + 2.97 = 255.01 LSB, so INL(128) = 128.7314 x 255/255.01 - 128.
    points = model.coordinates(tour.raster())
    relative = model.gradient(points, 90, quadratic_corner=0.0)
    values = model.outputs(model.WEIGHTS * LSB * (1 + relative), linear_transfer())
    inl, _ = model.linearity(values)
    expected = (128 + 32 * 0.01 * 8 / 3.5) * 255 / 255.01 - 128
    assert inl[128] == pytest.approx(expected, abs=1e-6)
    assert expected == pytest.approx(0.7263, abs=1e-4)


def test_gradient_spans_its_peak_to_peak_in_every_direction():
    points = model.coordinates(tour.read())
    for angle in (0, 35, 90, 225):
        linear = model.gradient(points, angle, quadratic_corner=0.0)
        assert np.ptp(linear[:64]) == pytest.approx(0.02)
    quadratic = model.gradient(points, 0, linear_pp=0.0)
    assert quadratic[:64].mean() == pytest.approx(0.0, abs=1e-12)
    corner, centre_side = quadratic[tour.read()[0][0] - 1], quadratic[tour.read()[3][3] - 1]
    # corner cell (1, 1) against a cell next to the centre, (-1/7, 1/7)
    assert corner - centre_side == pytest.approx(0.005 * (2 - 2 / 49))


def test_swapping_two_cells_changes_the_result():
    cells, transfer = ideal_cells(), linear_transfer()
    rows = tour.read()
    swapped = [list(row) for row in rows]
    swapped[0][0], swapped[0][1] = rows[0][1], rows[0][0]
    first = model.gradient_study(cells, transfer, rows)["tour"][0]
    second = model.gradient_study(cells, transfer, swapped)["tour"][0]
    assert any(abs(first[angle] - second[angle]) > 1e-3 for angle in model.ANGLES)


def test_tour_beats_raster_under_the_gradients():
    study = model.gradient_study(ideal_cells(), linear_transfer(), tour.read())
    tour_worst = model.worst_over_angles(study["tour"][0])[1]
    raster_worst = model.worst_over_angles(study["raster"][0])[1]
    assert tour_worst < raster_worst


@pytest.mark.parametrize("figures, pick, expected", [
    ({0: 0.3, 5: 0.5}, max, (5, 0.5)),
    ({0: 0.5, 5: 0.3}, max, (0, 0.5)),
    ({0: 61.0, 5: 58.0}, min, (5, 58.0)),
    ({0: 58.0, 5: 61.0}, min, (0, 58.0)),
])
def test_worst_angle_is_picked_in_either_order(figures, pick, expected):
    assert model.worst_over_angles(figures, pick=pick) == expected


def test_no_angle_fails():
    with pytest.raises(model.ModelError, match="no angle"):
        model.worst_over_angles({})


def test_reference_at_the_array_mean_leaves_the_full_scale():
    # The diode places share the cells' mean square radius and their centroid, so g_ref is 0 and
    # the full scale moves only because the binary slot weighs 3 LSB where a unary cell weighs 4.
    rows = tour.read()
    points = model.coordinates(rows)
    reference = model.reference_points(tour.diode_places())
    for angle in (0, 45, 90, 200):
        g_ref = np.mean(model.gradient(reference, angle, places=points[:model.UNARY + 1]))
        assert g_ref == pytest.approx(0.0, abs=1e-12)
        binary = model.gradient(points, angle)[-1]
        assert model.full_scale_shift(points, reference, angle) == pytest.approx(-binary / 255, abs=1e-12)
    worst = max(abs(value) for value in model.full_scale_gradient(rows, tour.diode_places()).values())
    assert worst < 0.01


def test_reference_at_the_ring_corners_lowers_the_full_scale():
    # Corners at 4.5 pitches: g_ref = 0.005 (2 x (4.5/3.5)^2 - 10.5/12.25) = 1.224 %, and the
    # full scale falls by 1 - 1/1.01224, less the binary slot's share.
    corners = [(-1, -1), (-1, 8), (8, -1), (8, 8)]
    shift = model.full_scale_gradient(tour.read(), corners)
    g_ref = 0.005 * (2 * (4.5 / 3.5) ** 2 - 10.5 / 12.25)
    assert g_ref == pytest.approx(0.01224, abs=1e-5)
    assert all(value == pytest.approx(-100 * g_ref / (1 + g_ref), abs=0.01) for value in shift.values())
    assert max(abs(value) for value in shift.values()) == pytest.approx(1.214, abs=0.001)


# SPECTRUM

def test_tone_with_a_known_spur():
    n = np.arange(model.TONE_SAMPLES)
    phase = 2 * np.pi * model.TONE_CYCLES * n / model.TONE_SAMPLES
    signal = 1.0 * np.sin(phase) + 10 ** (-70 / 20) * np.sin(3 * phase + 0.4)
    assert model.sfdr(signal) == pytest.approx(70.0, abs=0.1)


def test_ideal_codes_give_the_quantiser_only():
    codes = model.tone_codes()
    assert codes.min() == 0 and codes.max() == 255
    assert model.sfdr(codes.astype(float)) > 60


def test_record_without_a_tone_fails():
    with pytest.raises(model.ModelError, match="no tone"):
        model.sfdr(np.ones(model.TONE_SAMPLES))


# NOISE

def test_white_noise_integrates_to_its_bandwidth():
    frequency = np.logspace(1, math.log10(5e6), 120)
    assert model.integrate(frequency, np.full(120, 4e-18)) == pytest.approx(4e-18 * (5e6 - 10), rel=1e-9)


def test_flicker_noise_integrates_to_its_logarithm():
    frequency = np.logspace(1, 6, 101)
    assert model.integrate(frequency, 1e-12 / frequency) == pytest.approx(1e-12 * math.log(1e5), rel=1e-9)


def test_falling_frequency_sweep_fails():
    with pytest.raises(model.ModelError, match="rising frequency"):
        model.integrate([10, 5], [1, 1])


@pytest.mark.parametrize("name, path", [
    ("onoise.m.xdac.xarray.x0.msky130_fd_pr__pfet_01v8_lvt", "xdac.xarray.x0.msky130_fd_pr__pfet_01v8_lvt"),
    ("onoise.m.xdac.xarray.x0.msky130_fd_pr__pfet_01v8_lvt.1overf", None),
    ("onoise.m.xdac.xarray.x0.msky130_fd_pr__pfet_01v8_lvt.id", None),
    ("onoise_r.xdac.xtia.xrfp.rbody", "xdac.xtia.xrfp.rbody"),
    ("onoise_r.xdac.xtia.xrfp.rbody_thermal", None),
    ("onoise_rvcm", None),
    ("onoise_spectrum", None),
    ("frequency", None),
])
def test_device_vectors(name, path):
    assert model.device_path(name) == path


def test_blocks_of_devices():
    assert model.block_of("onoise.m.xdac.xtia.xota.xcore.xcma.msky130_fd_pr__nfet_01v8_lvt") == "ota"
    assert model.block_of("onoise_r.xdac.xtia.xrfn.rhead") == "feedback"
    assert model.block_of("onoise.m.xdac.xsink.xup_1.msky130_fd_pr__nfet_01v8") == "sinks"


def raw_text(names, rows):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]}")
        lines += [f"\t{value}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def test_raw_file_is_read(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(["frequency", "onoise_spectrum"], [[10, 2e-9], [100, 1e-9]]))
    vectors = model.read_raw(path)
    assert list(vectors["frequency"]) == [10, 100] and list(vectors["onoise_spectrum"]) == [2e-9, 1e-9]


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no such raw file"):
        model.read_raw(tmp_path / "held_noise.raw")


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(["frequency", "onoise_spectrum"], [[10, 2e-9], [100, "nan?"]]))
    with pytest.raises(model.ModelError, match="not a number"):
        model.read_raw(path)


def test_short_raw_file_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(["frequency", "onoise_spectrum"], [[10, 2e-9], [100, 1e-9]]).replace("\t1e-09\n", ""))
    with pytest.raises(model.ModelError, match="expected 2 points"):
        model.read_raw(path)


def test_printed_value_once():
    assert model.printed_value(["onoise_total = 1.96e-04"], "onoise_total") == pytest.approx(1.96e-4)
    with pytest.raises(model.ModelError, match="0 times"):
        model.printed_value(["vn_uv = 1"], "onoise_total")
    with pytest.raises(model.ModelError, match="unparsed"):
        model.printed_value(["onoise_total = lots"], "onoise_total")


# BLOCK RESULTS

def test_cells_from_states():
    current = model.WEIGHTS * LSB
    low = np.concatenate([[-current.sum()], -current.sum() + 2 * current])
    high = low + np.concatenate([[0.0], 2 * 1e-9 * 0.05 * np.ones(model.POSITIONS)])
    cells = model.cells_from_states(low, high, 0.92, 0.05)
    assert np.allclose(cells.current, current) and np.allclose(cells.conductance, 1e-9)


def test_cells_with_a_dead_position_fail():
    low = np.concatenate([[0.0], np.full(model.POSITIONS, 1.6e-6)])
    low[5] = 0.0
    with pytest.raises(model.ModelError, match=r"positions \[5\]"):
        model.cells_from_states(low, low, 0.92, 0.05)


def test_cells_with_too_few_states_fail():
    with pytest.raises(model.ModelError, match="expected 66 states"):
        model.cells_from_states(np.ones(10), np.ones(10), 0.92, 0.05)


def test_missing_block_data_fails(tmp_path):
    with pytest.raises(ValueError, match="no such data file"):
        model_bench.read_cells(tmp_path / "cells.dat", 0.92)


def test_garbled_block_data_fails(tmp_path):
    path = tmp_path / "tia.dat"
    path.write_text("0 1.0 0 0.5 0 0.9 0 0.9\n2.5e-7 1.1 2.5e-7 oops 2.5e-7 0.9 2.5e-7 0.9\n")
    with pytest.raises(ValueError, match="unreadable data"):
        model_bench.read_tia(path, np.array([0.0, 1e-6]))
