# Model fit and model bench tests

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from zebias import fit, model_bench
from zebias.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

TEMPERATURES = np.arange(-40.0, 86.0)
SUPPLIES = np.round(np.arange(1.62, 1.985, 0.01), 2)
OUTPUTS = np.round(np.arange(0.9, 1.805, 0.01), 2)
FREQUENCIES = np.logspace(0, 7, 71)
CODES = np.array(fit.TRIM_CODES, dtype=float)
TRIM_CURRENTS = np.array([7.76, 8.21, 8.71, 9.28, 9.92, 10.66, 11.52, 12.52]) * 1e-6
TRIM_TIMES = np.linspace(0.0, 100e-6, 1001)
NOISE = fit.NoiseParameters(
    own_white=2.4e-12, own_flicker=1.6e-10, shared_white=1.8e-11, shared_flicker=3.8e-10,
    shared_pole=4.7e4, own_exponent=0.84, shared_exponent=0.85,
)


def write_table(path, names, *columns):
    rows = [" ".join(f"{value: .15e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join([" ".join(names), *rows]) + "\n")
    return path


# Current terms

@pytest.mark.parametrize("tc1, tc2", [(150e-6, -0.8e-6), (-150e-6, 0.8e-6), (50e-6, 2e-6)])
def test_temperature_terms(tc1, tc2):
    dt = TEMPERATURES - 27
    current = 10e-6 * (1 + tc1 * dt + tc2 * dt**2)
    iref, (fitted_tc1, fitted_tc2) = fit.ratio_fit(TEMPERATURES, [current, current], 27.0, 2)

    # Recover each term to a part in a thousand, which a factor of 2 or a sign cannot meet
    assert iref == pytest.approx(10e-6, rel=1e-9)
    assert fitted_tc1 == pytest.approx(tc1, rel=1e-3)
    assert fitted_tc2 == pytest.approx(tc2, rel=1e-3)


def test_outputs_share_the_terms():
    dt = TEMPERATURES - 27
    first = 10e-6 * (1 + 100e-6 * dt)
    second = 12e-6 * (1 + 100e-6 * dt)
    iref, (tc1,) = fit.ratio_fit(TEMPERATURES, [first, second], 27.0, 1)

    assert iref == pytest.approx(11e-6)
    assert tc1 == pytest.approx(100e-6, rel=1e-6)


@pytest.mark.parametrize("ksup, ksup2", [(0.004, -0.01), (-0.004, 0.01)])
def test_supply_terms(ksup, ksup2):
    dv = SUPPLIES - 1.8
    current = 10e-6 * (1 + ksup * dv + ksup2 * dv**2)
    _, coefficients = fit.ratio_fit(SUPPLIES, [current], 1.8, 2)
    assert coefficients == pytest.approx([ksup, ksup2], rel=1e-3)


def test_output_term_on_a_falling_sweep():
    sweep = OUTPUTS[::-1]
    current = 10e-6 * (1 + 3e-4 * (sweep - 1.2))
    _, (kout,) = fit.ratio_fit(sweep, [current], 1.2, 1)
    assert kout == pytest.approx(3e-4, rel=1e-3)


@pytest.mark.parametrize(
    "sweep, current, message",
    [
        (np.array([-40.0, 0.0, 26.0, 85.0]), np.full(4, 10e-6), "reference"),
        (np.array([-40.0, 27.0]), np.full(2, 10e-6), "at least 3"),
        (np.array([-40.0, 27.0, 85.0]), np.array([10e-6, np.nan, 10e-6]), "NaN"),
        (np.array([-40.0, 27.0, 85.0]), np.array([10e-6, 0.0, 10e-6]), "not positive"),
        (np.array([-40.0, 85.0, 27.0]), np.full(3, 10e-6), "monotonic"),
    ],
)
def test_bad_sweeps_fail(sweep, current, message):
    with pytest.raises(MeasureError, match=message):
        fit.ratio_fit(sweep, [current], 27.0, 2)


def test_half_point():
    supply = np.round(np.arange(1.98, 0.595, -0.01), 2)
    current = 10e-6 * np.clip((supply - 0.9) / 0.4, 0, 1)
    assert fit.half_point(supply, current) == pytest.approx(1.1, abs=1e-9)


def test_half_point_needs_the_fall():
    with pytest.raises(MeasureError, match="stays above half"):
        fit.half_point(SUPPLIES, np.full(SUPPLIES.size, 10e-6))


def test_supply_slope_held():
    dv = SUPPLIES - 1.8
    current = 10e-6 * (1 + 0.004 * dv - 0.01 * dv**2 + 0.02 * dv**3)
    _, coefficients = fit.ratio_fit(SUPPLIES, [current], 1.8, 3, slope=(1.62, 0.0055))

    # The derivative at 1.62 V is held exactly, at the cost of the fit elsewhere
    at = 1.62 - 1.8
    derivative = coefficients[0] + 2 * coefficients[1] * at + 3 * coefficients[2] * at**2
    assert derivative == pytest.approx(0.0055, rel=1e-9)
    true_slope = 0.004 - 2 * 0.01 * at + 3 * 0.02 * at**2
    _, free = fit.ratio_fit(SUPPLIES, [current], 1.8, 3, slope=(1.62, true_slope))
    assert free == pytest.approx([0.004, -0.01, 0.02], rel=1e-3)


@pytest.mark.parametrize("middle, edge", [(1.1, 0.04), (1.25, 0.02)])
def test_turn_off_edge(middle, edge):
    supply = np.round(np.arange(1.98, 0.595, -0.01), 2)
    current = 10e-6 / (1 + np.exp((middle - supply) / edge))
    half, fitted = fit.edge_fit(supply, current, 1.62)
    assert half == pytest.approx(middle, abs=2e-3)
    assert fitted == pytest.approx(edge, rel=0.05)


def test_turn_off_edge_is_bounded():
    # A slow fall must not reach into the supply range, so the edge stops at its bound
    supply = np.round(np.arange(1.98, 0.595, -0.01), 2)
    current = 10e-6 / (1 + np.exp((1.1 - supply) / 0.2))
    half, edge = fit.edge_fit(supply, current, 1.62)
    assert 1 / (1 + np.exp((half - 1.62) / edge)) == pytest.approx(1 - 1e-5, abs=1e-9)


@pytest.mark.parametrize("knee", [0.03, 0.07])
def test_output_knee(knee):
    vout = np.round(np.arange(0.0, 0.905, 0.01), 2)
    current = 10e-6 * (1 + 3e-4 * (vout - 0.9)) * np.tanh(vout / knee)
    assert fit.knee_fit(vout, current, 3e-4) == pytest.approx(knee, rel=1e-3)


AC_FREQUENCIES = np.logspace(0, 8, 81)


@pytest.mark.parametrize("cfast, fast_pole", [(3e-14, 4e6), (-2e-14, 2e6)])
def test_ripple_fast_term(cfast, fast_pole):
    print("fitting a ripple sweep with a second-order feedthrough")
    response = fit.ripple_response(AC_FREQUENCIES, 33e-9, 1.0, 2e4, -6e-15, 3.5e-15, cfast, fast_pole)
    fitted = fit.ripple_fit(AC_FREQUENCIES, response.real, response.imag, 33e-9, 1e7, fast=True)
    model = fit.ripple_response(AC_FREQUENCIES, 33e-9, 1.0, *fitted)
    assert fit.magnitude_error_db(AC_FREQUENCIES, model, response, 1e7) < 0.1


def test_ripple_fast_term_zero_without_it():
    response = fit.ripple_response(AC_FREQUENCIES, 33e-9, 1.0, 4.5e4, -4e-14, 1.5e-14)
    fitted = fit.ripple_fit(AC_FREQUENCIES, response.real, response.imag, 33e-9, 1e7, fast=True)
    model = fit.ripple_response(AC_FREQUENCIES, 33e-9, 1.0, *fitted)
    assert fit.magnitude_error_db(AC_FREQUENCIES, model, response, 1e7) < 0.1


@pytest.mark.parametrize("pole, cgate, csup", [(4.5e4, -4e-14, 1.5e-14), (5.5e4, 5e-14, 2.4e-14)])
def test_ripple_terms(pole, cgate, csup):
    response = fit.ripple_response(AC_FREQUENCIES, 33e-9, 1.0, pole, cgate, csup)
    fitted = fit.ripple_fit(AC_FREQUENCIES, response.real, response.imag, 33e-9, 1e7)
    assert fitted == pytest.approx((pole, cgate, csup), rel=1e-3)


def test_ripple_share_moves_into_cgate():
    # A share of 0.3 through the pole is a share of 1 with cgate larger by 0.7 of the static slope over 2 pi pole
    response = fit.ripple_response(AC_FREQUENCIES, 33e-9, 0.3, 2e5, 0.0, 2e-14)
    pole, cgate, csup = fit.ripple_fit(AC_FREQUENCIES, response.real, response.imag, 33e-9, 1e7)
    assert pole == pytest.approx(2e5, rel=1e-3)
    assert cgate == pytest.approx(33e-9 * 0.7 / (2 * np.pi * 2e5), rel=1e-3)
    assert cgate == pytest.approx(1.8382e-14, rel=1e-3)
    assert csup == pytest.approx(2e-14, rel=1e-3)


@pytest.mark.parametrize("cgate", [-4e-14, 4e-14])
def test_ripple_row_catches_a_wrong_cgate(cgate):
    # A swapped sign or a factor of 2 in cgate misses the 3 dB of model_ripple
    transistors = fit.ripple_response(AC_FREQUENCIES, 33e-9, 1.0, 4.5e4, cgate, 1.5e-14)
    for wrong in (-cgate, 2 * cgate, cgate / 2):
        model = fit.ripple_response(AC_FREQUENCIES, 33e-9, 1.0, 4.5e4, wrong, 1.5e-14)
        assert fit.magnitude_error_db(AC_FREQUENCIES, model, transistors, 1e7) > 3


def test_ripple_feedthrough_sign():
    # Feedthrough that takes current out of the output cannot be fitted with a positive csup
    response = fit.ripple_response(AC_FREQUENCIES, 33e-9, 1.0, 4.5e4, 0.0, -1e-14)
    fitted = fit.ripple_fit(AC_FREQUENCIES, response.real, response.imag, 33e-9, 1e7)
    model = fit.ripple_response(AC_FREQUENCIES, 33e-9, 1.0, *fitted)
    assert fit.magnitude_error_db(AC_FREQUENCIES, model, response, 1e7) > 3


def test_output_capacitance():
    omega = 2 * np.pi * AC_FREQUENCIES
    admittance = 3e-9 + 1j * omega * 40e-15
    assert fit.capacitance_fit(AC_FREQUENCIES, admittance.real, admittance.imag) == pytest.approx(40e-15, rel=1e-6)


@pytest.mark.parametrize("worst_first", [True, False])
def test_response_errors_pick_the_worst(worst_first):
    transistors = fit.ripple_response(AC_FREQUENCIES, 33e-9, 1.0, 4.5e4, -4e-14, 1e-14)
    model = transistors.copy()
    index = 20 if worst_first else 70
    model[index] *= 2
    model[75 - index // 2] *= 1.1
    assert fit.magnitude_error_db(AC_FREQUENCIES, model, transistors) == pytest.approx(20 * np.log10(2))
    assert fit.response_error(AC_FREQUENCIES, model, transistors) == pytest.approx(100.0)

    # Above the top frequency nothing counts
    below_top = 2 if worst_first else 1.1
    assert fit.magnitude_error_db(AC_FREQUENCIES, model, transistors, 1e6) == pytest.approx(20 * np.log10(below_top))


# Noise terms

def test_noise_terms():
    fitted = fit.noise_fit(FREQUENCIES, np.sqrt(NOISE.output(FREQUENCIES)),
                           np.sqrt(NOISE.difference(FREQUENCIES)))

    for name, value in vars(NOISE).items():
        assert getattr(fitted, name) == pytest.approx(value, rel=1e-3), name


def test_noise_difference_sets_the_own_terms():
    # Swap the roles: the same output density with twice the own noise must move the own terms
    louder = fit.NoiseParameters(**{**vars(NOISE), "own_white": 2 * NOISE.own_white})
    fitted = fit.noise_fit(FREQUENCIES, np.sqrt(louder.output(FREQUENCIES)),
                           np.sqrt(louder.difference(FREQUENCIES)))
    assert fitted.own_white == pytest.approx(2 * NOISE.own_white, rel=1e-3)


def test_noise_needs_positive_densities():
    output = np.sqrt(NOISE.output(FREQUENCIES))
    output[10] = 0.0
    with pytest.raises(MeasureError, match="not positive"):
        fit.noise_fit(FREQUENCIES, output, np.sqrt(NOISE.difference(FREQUENCIES)))


# Errors against the transistors

@pytest.mark.parametrize("worst_first", [True, False])
@pytest.mark.parametrize("sign", [1, -1])
def test_largest_error_picks_the_worst(worst_first, sign):
    transistors = np.full(TEMPERATURES.size, 10e-6)
    near = transistors * (1 + sign * 0.001 * np.sin(TEMPERATURES))
    far = transistors.copy()
    far[5] *= 1 - sign * 0.004
    model = [far, near] if worst_first else [near, far]
    error = fit.largest_error(TEMPERATURES, model, [transistors, transistors], 27.0)
    assert error == pytest.approx(0.4, rel=1e-9)


def test_largest_error_uses_each_output_reference():
    first = np.full(TEMPERATURES.size, 10e-6)
    second = np.full(TEMPERATURES.size, 20e-6)
    model = [first, second + 0.1e-6]
    assert fit.largest_error(TEMPERATURES, model, [first, second], 27.0) == pytest.approx(0.5)


def test_largest_error_needs_matching_outputs():
    current = np.full(TEMPERATURES.size, 10e-6)
    with pytest.raises(MeasureError, match="outputs"):
        fit.largest_error(TEMPERATURES, [current], [current, current], 27.0)


@pytest.mark.parametrize("worst_first", [True, False])
def test_noise_errors_pick_the_worst(worst_first):
    transistors = np.sqrt(NOISE.output(FREQUENCIES))
    low = transistors * 0.95
    high = transistors.copy()
    high[50] *= 1.08
    high[3] *= 1.2
    model = [high, low] if worst_first else [low, high]
    both = [transistors, transistors]
    assert fit.relative_error(FREQUENCIES, model, both, 1e5) == pytest.approx(8.0)
    assert fit.band_error(FREQUENCIES, model, both) == pytest.approx(20.0)


def test_noise_error_needs_the_frequency():
    density = np.sqrt(NOISE.output(FREQUENCIES))
    with pytest.raises(MeasureError, match="no point"):
        fit.relative_error(FREQUENCIES, [density], [density], 1.5e5)


# Trim table

def test_trim_table():
    ratios = fit.trim_fit(CODES, [TRIM_CURRENTS, TRIM_CURRENTS])

    # Each ratio is the current over the 9.92 uA of code 0, which a factor of 2 or a swapped code cannot meet
    assert ratios == pytest.approx(TRIM_CURRENTS / 9.92e-6, rel=1e-12)
    assert ratios[fit.TRIM_CODES.index(0)] == 1.0
    assert ratios[0] == pytest.approx(0.78226, rel=1e-4)
    assert ratios[-1] == pytest.approx(1.26210, rel=1e-4)


def test_trim_outputs_share_the_table():
    second = 1.02 * TRIM_CURRENTS
    second[-1] *= 1.01
    ratios = fit.trim_fit(CODES, [TRIM_CURRENTS, second])
    assert ratios[:-1] == pytest.approx(TRIM_CURRENTS[:-1] / 9.92e-6, rel=1e-12)
    assert ratios[-1] == pytest.approx(1.005 * 12.52 / 9.92, rel=1e-12)


@pytest.mark.parametrize(
    "codes, currents, message",
    [
        (CODES, np.r_[TRIM_CURRENTS[:3], TRIM_CURRENTS[4], TRIM_CURRENTS[3], TRIM_CURRENTS[5:]], "does not rise"),
        (CODES, TRIM_CURRENTS[::-1], "does not rise"),
        (CODES[1:], TRIM_CURRENTS[1:], "codes"),
        (CODES + 1, TRIM_CURRENTS, "codes"),
        (CODES, np.r_[0.0, TRIM_CURRENTS[1:]], "not positive"),
        (CODES, np.r_[TRIM_CURRENTS[:2], np.nan, TRIM_CURRENTS[3:]], "NaN"),
    ],
)
def test_bad_trim_tables_fail(codes, currents, message):
    with pytest.raises(MeasureError, match=message):
        fit.trim_fit(codes, [currents])


def test_trim_error_uses_each_code_current():
    # 0.5 % of the code -4 current is only 0.39 % of the code 0 current
    model = TRIM_CURRENTS.copy()
    model[0] *= 1.005
    model[-1] *= 1 - 0.002
    error = fit.trim_error(CODES, [TRIM_CURRENTS, model], [TRIM_CURRENTS, TRIM_CURRENTS])
    assert error == pytest.approx(0.5, rel=1e-9)


def test_trim_names():
    assert [fit.trim_name(code) for code in fit.TRIM_CODES] == ["m4", "m3", "m2", "m1", "0", "p1", "p2", "p3"]


def start_up(final, tau=3e-6):
    return np.outer(final, 1 - np.exp(-TRIM_TIMES / tau))


def test_settled_currents():
    final = fit.settled_currents(TRIM_TIMES, start_up(TRIM_CURRENTS), 10e-6)
    assert final == pytest.approx(TRIM_CURRENTS * (1 - np.exp(-100 / 3)), rel=1e-12)


@pytest.mark.parametrize(
    "currents, window, message",
    [
        (start_up(TRIM_CURRENTS, tau=20e-6), 10e-6, "did not settle"),
        (start_up(TRIM_CURRENTS), 200e-6, "shorter"),
        (start_up(-TRIM_CURRENTS), 10e-6, "not positive"),
        (start_up(TRIM_CURRENTS)[:, :-1], 10e-6, "length"),
    ],
)
def test_unsettled_runs_fail(currents, window, message):
    with pytest.raises(MeasureError, match=message):
        fit.settled_currents(TRIM_TIMES, currents, window)


@pytest.mark.parametrize(
    "code, pins",
    [(-4, ["vss", "vss", "vdd"]), (-1, ["vdd", "vdd", "vdd"]), (0, ["vss", "vss", "vss"]),
     (1, ["vdd", "vss", "vss"]), (3, ["vdd", "vdd", "vss"])],
)
def test_trim_pins(code, pins):
    assert model_bench.trim_pins(code) == pins


def test_trim_decks():
    transistors = model_bench.transistor_trim_deck("header.spice", "cells.spice", 1.62).splitlines()
    assert "rt2_m4 vdd_m4 t2_m4 1k" in transistors
    assert "rt0_m4 0 t0_m4 1k" in transistors
    assert "rt0_p3 vdd_p3 t0_p3 1k" in transistors
    assert "xdut_0 vdd_0 0 o1_0 o2_0 t0_0 t1_0 t2_0 0 zebias" in transistors
    assert "vsup vsrc 0 pwl(0 0 1u 1.62)" in transistors
    assert ".options method=gear" in transistors

    parameters = {"inom": 9.9e-6, "trim_m4": 0.78}
    model = model_bench.model_trim_deck("header.spice", 1.62, parameters).splitlines()
    assert "nzebias_m4 vdd_m4 0 o1_m4 o2_m4 zebias_model code=-4" in model
    assert "nzebias_p3 vdd_p3 0 o1_p3 o2_p3 zebias_model code=3" in model
    assert ".model zebias_model zebias inom=9.9e-06 trim_m4=0.78" in model
    assert ".options method=gear" in model
    assert any(line.startswith("wrdata model_trim.txt iout1_m4 iout2_m4") for line in model)


# Model bench tables

def write_trim_table(path, currents):
    names = ["time"] + [f"iout{output}_{fit.trim_name(code)}" for code in fit.TRIM_CODES for output in (1, 2)]
    columns = start_up(np.repeat(currents, 2))
    write_table(path, names, TRIM_TIMES, *columns)


def transistor_tables(folder, tc1=120e-6, tc2=0.5e-6, scale=1.0):
    dt = TEMPERATURES - 27
    temp = scale * 10e-6 * (1 + tc1 * dt + tc2 * dt**2)
    idd = 27e-6 * (1 + 2e-3 * dt)
    supply = scale * 10e-6 * (1 + 0.004 * (SUPPLIES - 1.8))
    vout = scale * 10e-6 * (1 + 3e-4 * (OUTPUTS - 1.2))
    knee = np.round(np.arange(0.0, 0.905, 0.01), 2)
    low = np.round(np.arange(1.98, 0.595, -0.01), 2)
    ripple = fit.ripple_response(AC_FREQUENCIES, scale * 10e-6 * 0.004, 1.0, 4.5e4, -4e-14, 1e-14)
    admittance = 3e-9 + 2j * np.pi * AC_FREQUENCIES * 40e-15
    write_table(folder / "transistors_temp.txt", ["temp-sweep", "iout1", "iout2", "idd"], TEMPERATURES,
                temp, temp, idd)
    write_table(folder / "transistors_knee.txt", ["v-sweep", "iout1"], knee,
                scale * 10e-6 * (1 + 3e-4 * (knee - 1.2)) * np.tanh(knee / 0.07))
    write_table(folder / "transistors_ripple.txt", ["frequency", "ripple_re", "ripple_im"], AC_FREQUENCIES,
                ripple.real, ripple.imag)
    write_table(folder / "transistors_admittance.txt", ["frequency", "admittance_re", "admittance_im"],
                AC_FREQUENCIES, admittance.real, admittance.imag)
    write_table(folder / "transistors_supply.txt", ["v-sweep", "iout1", "iout2"], SUPPLIES, supply, supply)
    write_table(folder / "transistors_vout.txt", ["v-sweep", "iout1", "iout2"], OUTPUTS, vout, vout)
    write_table(folder / "transistors_turn_off.txt", ["v-sweep", "iout1"], low,
                scale * 10e-6 / (1 + np.exp((1.1 - low) / 0.04)))
    for name, density in [("noise", NOISE.output), ("noise_difference", NOISE.difference)]:
        write_table(folder / f"transistors_{name}.txt", ["frequency", "density"], FREQUENCIES,
                    np.sqrt(density(FREQUENCIES)))
    write_trim_table(folder / "transistors_trim.txt", scale * TRIM_CURRENTS)


def test_bench_fits_known_tables(tmp_path):
    transistor_tables(tmp_path)
    parameters = model_bench.fitted_parameters(tmp_path, 1.8)

    assert parameters["inom"] == pytest.approx(10e-6, rel=1e-9)
    assert parameters["tc1"] == pytest.approx(120e-6, rel=1e-3)
    assert parameters["tc2"] == pytest.approx(0.5e-6, rel=1e-3)
    assert parameters["ksup"] == pytest.approx(0.004, rel=1e-3)
    assert parameters["ksup2"] == pytest.approx(0.0, abs=1e-6)
    assert parameters["ksup3"] == pytest.approx(0.0, abs=1e-6)
    assert parameters["kout"] == pytest.approx(3e-4, rel=1e-3)
    assert parameters["vknee"] == pytest.approx(0.07, rel=1e-3)
    assert parameters["vdd_half"] == pytest.approx(1.1, abs=2e-3)
    assert parameters["vdd_edge"] == pytest.approx(0.04, rel=0.05)
    assert parameters["shared_pole"] == pytest.approx(NOISE.shared_pole, rel=1e-3)
    assert parameters["supply_share"] == 1.0
    assert parameters["supply_pole"] == pytest.approx(4.5e4, rel=1e-3)
    assert parameters["cgate"] == pytest.approx(-4e-14, rel=1e-3)
    assert parameters["csup"] == pytest.approx(1e-14, rel=1e-3)
    assert parameters["cout"] == pytest.approx(40e-15, rel=1e-6)
    assert parameters["idd"] == pytest.approx(27e-6, rel=1e-9)
    assert parameters["idd_tc"] == pytest.approx(2e-3, rel=1e-6)
    trim = [parameters[f"trim_{fit.trim_name(code)}"] for code in fit.TRIM_CODES]
    assert trim == pytest.approx(TRIM_CURRENTS / 9.92e-6, rel=1e-9)


def test_bench_fails_on_a_dead_trim_code(tmp_path):
    transistor_tables(tmp_path)
    currents = TRIM_CURRENTS.copy()
    currents[0] = 1e-12
    write_trim_table(tmp_path / "transistors_trim.txt", currents)
    with pytest.raises(model_bench.BenchError, match="code -4"):
        model_bench.fitted_parameters(tmp_path, 1.8)


def test_bench_fails_on_a_dead_circuit(tmp_path):
    transistor_tables(tmp_path, scale=1e-7)
    with pytest.raises(model_bench.BenchError, match="did not run"):
        model_bench.fitted_parameters(tmp_path, 1.8)


def test_bench_refers_the_current_to_the_nominal_supply(tmp_path):
    transistor_tables(tmp_path)
    parameters = model_bench.fitted_parameters(tmp_path, 1.62)
    assert parameters["inom"] == pytest.approx(10e-6 / (1 + 0.004 * (1.62 - 1.8)), rel=1e-6)


def test_bench_agreement(tmp_path):
    transistor_tables(tmp_path)
    for path in tmp_path.glob("transistors_*.txt"):
        shutil.copy(path, tmp_path / path.name.replace("transistors", "model"))

    # Move the model's current at one temperature by 0.3 % of the 27 C current
    table = np.loadtxt(tmp_path / "model_temp.txt", skiprows=1)
    table[10, 2] += 0.003 * table[67, 2]
    write_table(tmp_path / "model_temp.txt", ["temp-sweep", "iout1", "iout2", "idd"], *table.T)
    figures = dict(model_bench.agreement(tmp_path))

    assert figures["error_pct"] == pytest.approx(0.3, rel=1e-6)
    assert figures["supply_error_pct"] == 0.0
    assert figures["noise_error_pct"] == 0.0
    assert figures["noise_difference_error_pct"] == 0.0
    assert figures["ripple_error_db"] == 0.0
    assert figures["trim_error_pct"] == 0.0

    # Move the model's settled current at code +3 by 0.4 % of its own
    currents = TRIM_CURRENTS.copy()
    currents[-1] *= 1.004
    write_trim_table(tmp_path / "model_trim.txt", currents)
    assert dict(model_bench.agreement(tmp_path))["trim_error_pct"] == pytest.approx(0.4, rel=1e-6)


@pytest.mark.parametrize(
    "name, text",
    [
        ("transistors_temp.txt", None),
        ("transistors_noise_difference.txt", None),
        ("transistors_temp.txt", "temp-sweep iout1 iout2\n -4.0e+01 9.9e-06\n"),
        ("transistors_supply.txt", "Error: no such vector iout1\n"),
        ("transistors_noise.txt", "frequency density\n 1.0e+00 nan\n 1.0e+01 1.0e-10\n"),
        ("transistors_ripple.txt", None),
        ("transistors_ripple.txt", "frequency ripple_re\n 1.0e+00 3.3e-08\n 1.0e+01 3.3e-08\n"),
        ("transistors_knee.txt", "v-sweep iout1\n 0.0e+00 0.0e+00\n"),
        ("transistors_temp.txt", "temp-sweep iout1 iout2\n -4.0e+01 9.9e-06 9.9e-06\n 2.7e+01 1.0e-05 1.0e-05\n"
                                 " 8.5e+01 1.0e-05 1.0e-05\n"),
        ("transistors_trim.txt", None),
        ("transistors_trim.txt", "time iout1_m4 iout2_m4\n 0.0e+00 0.0e+00 0.0e+00\n 1.0e-04 7.7e-06 7.7e-06\n"),
        ("transistors_trim.txt", "Error: no such vector iout1_m4\n"),
        ("transistors_trim.txt", "time iout1_m4\n 0.0e+00 nan\n 1.0e-04 7.7e-06\n"),
    ],
)
def test_bench_fails_on_missing_or_garbled_tables(tmp_path, name, text):
    transistor_tables(tmp_path)
    if text is None:
        (tmp_path / name).unlink()
    else:
        (tmp_path / name).write_text(text)
    with pytest.raises((MeasureError, model_bench.BenchError)):
        model_bench.fitted_parameters(tmp_path, 1.8)


# Model bench runs

def test_bench_needs_signoff(monkeypatch, capsys):
    for name in ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]:
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == model_bench.EXIT_ERROR
    out, err = capsys.readouterr()
    assert out == ""
    assert "SIGNOFF_DIR" in err


def test_bench_fails_on_an_ngspice_error(tmp_path):
    text = "Zebias broken deck\nr1 a 0 1k\nq1 a b\n.control\nop\n.endc\n.end\n"
    with pytest.raises(model_bench.BenchError, match="ngspice"):
        model_bench.ngspice(tmp_path, "broken", text)


def test_bench_runs_a_clean_deck(tmp_path):
    text = "Zebias clean deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint i(v1)\n.endc\n.end\n"
    model_bench.ngspice(tmp_path, "clean", text)
    assert (tmp_path / "clean.log").read_text()


# Model cards

def cards_main(monkeypatch, runs, out):
    spec = importlib.util.spec_from_file_location("cards", ROOT / "model" / "cards.py")
    cards = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(cards)
    monkeypatch.setattr(sys, "argv", ["cards.py", "--runs", str(runs), "--out", str(out)])
    return cards.main()


def write_card(folder, corner, values):
    (folder / "model" / corner).mkdir(parents=True)
    (folder / "model" / corner / "zebias_model.txt").write_text(model_bench.model_card(values) + "\n")


RIPPLE = {"supply_share": 1, "supply_pole": 44700, "cgate": -4.4e-14, "csup": 1.5e-14, "cfast": -2e-15,
          "fast_pole": 4.2e6}


def test_cards_carry_the_ripple_terms_and_the_trim_table(tmp_path, monkeypatch):
    trim = {f"trim_{fit.trim_name(code)}": ratio for code, ratio in zip(fit.TRIM_CODES, TRIM_CURRENTS / 9.92e-6)}
    write_card(tmp_path, "tt", {"inom": 9.92e-6, "tnom": 27, **RIPPLE, **trim, "vknee": 0.067})
    assert cards_main(monkeypatch, tmp_path, tmp_path / "corners.lib") == 0
    lines = (tmp_path / "corners.lib").read_text().splitlines()
    assert lines[-4:] == [
        "+ inom=9.92e-06 tnom=27 vknee=0.067",
        "+ supply_share=1 supply_pole=44700 cgate=-4.4e-14 csup=1.5e-14 cfast=-2e-15 fast_pole=4200000",
        "+ trim_m4=0.7822580645 trim_m3=0.8276209677 trim_m2=0.8780241935 trim_m1=0.935483871",
        "+ trim_0=1 trim_p1=1.074596774 trim_p2=1.161290323 trim_p3=1.262096774",
    ]


def test_cards_refuse_a_card_without_the_trim_table(tmp_path, monkeypatch, capsys):
    write_card(tmp_path, "tt", {"inom": 9.92e-6, **RIPPLE, "trim_m4": 0.78})
    assert cards_main(monkeypatch, tmp_path, tmp_path / "corners.lib") == 1
    assert "trim table" in capsys.readouterr().err
    assert not (tmp_path / "corners.lib").exists()


def test_cards_refuse_a_card_without_cgate(tmp_path, monkeypatch, capsys):
    trim = {f"trim_{fit.trim_name(code)}": 1.0 for code in fit.TRIM_CODES}
    ripple = {name: value for name, value in RIPPLE.items() if name != "cgate"}
    write_card(tmp_path, "tt", {"inom": 9.92e-6, **ripple, **trim})
    assert cards_main(monkeypatch, tmp_path, tmp_path / "corners.lib") == 1
    assert "ripple terms" in capsys.readouterr().err
    assert not (tmp_path / "corners.lib").exists()


# Compiled model

@pytest.mark.parametrize("cgate", [-4e-14, 4e-14])
def test_compiled_ripple_follows_the_fit(tmp_path, cgate):
    if shutil.which("openvaf") is None:
        pytest.skip("openvaf is not on PATH")

    # Compile the model on its own, since make test runs ahead of make model
    osdi = tmp_path / "zebias.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "zebias.va"), "-o", str(osdi)], check=True,
                   capture_output=True)

    # Run the fixture's ripple sweep on a card with the supply term and the ripple terms alone
    parameters = {"inom": 10e-6, "ksup": 0.004, "supply_share": 1, "supply_pole": 4.5e4, "cgate": cgate,
                  "csup": 1.5e-14, "vdd_half": 1.0}
    text = "\n".join([
        "Zebias compiled ripple",
        "vsup vdd 0 dc 1.8 ac 1",
        "vm1 vout o1 0",
        "vm2 vout o2 0",
        "vo vout 0 dc 1.2",
        "nzebias vdd 0 o1 o2 zebias_model",
        model_bench.model_card(parameters),
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac dec 10 1 10meg",
        "let ripple_re = real(i(vm1))",
        "let ripple_im = imag(i(vm1))",
        "wrdata model_ripple.txt ripple_re ripple_im",
        ".endc",
        ".end",
        "",
    ])
    model_bench.ngspice(tmp_path, "ripple", text)
    frequency, ripple = model_bench.response(tmp_path, "model_ripple.txt")

    # Match the fit's response to a part in a million, which the knee and turn-off factors leave at 1.8 V and 1.2 V
    expected = fit.ripple_response(frequency, 10e-6 * 0.004, 1.0, 4.5e4, cgate, 1.5e-14)
    assert np.abs(ripple - expected) / np.abs(expected) == pytest.approx(0, abs=1e-6)
