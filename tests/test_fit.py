# ============================================================================
# test_fit.py   Minimax fit and leg counts
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from pectherm import fit

CASES = Path(__file__).parent / "cases"

# Analog Non-Linear Multi-Variable Function Evaluation by Piece-Wise Linear
# Approximation, Chapter IV: two-line minimax fit of sin(x) on [0, pi/2]
THESIS_SLOPES = (0.8623255, 0.310189)
THESIS_INTERCEPTS = (0.024251, 0.53701)
THESIS_BREAK = 0.9299
THESIS_PEAK = 0.02425

# The thesis figures come from an iterative fit and are rounded; the exact
# continuous minimax lies about 1e-4 away and breaks at 0.9287.
SLOPE_TOL = 5e-4
INTERCEPT_TOL = 5e-4
BREAK_TOL = 2e-3


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_sin_fit_matches_thesis():
    x = np.linspace(0.0, math.pi / 2, 1201)
    result = fit.minimax_fit(x, np.sin(x))
    low, high = result.lower, result.upper
    assert abs(low.slope - THESIS_SLOPES[0]) < SLOPE_TOL
    assert abs(high.slope - THESIS_SLOPES[1]) < SLOPE_TOL
    assert abs(low.intercept - THESIS_INTERCEPTS[0]) < INTERCEPT_TOL
    assert abs(high.intercept - THESIS_INTERCEPTS[1]) < INTERCEPT_TOL
    assert abs(result.breakpoint - THESIS_BREAK) < BREAK_TOL
    assert abs(result.peak_error - THESIS_PEAK) < 1e-4


def test_sin_fit_peak_errors_equal_and_opposite():
    x = np.linspace(0.0, math.pi / 2, 1201)
    result = fit.minimax_fit(x, np.sin(x))
    error = result(x) - np.sin(x)
    assert error.max() == pytest.approx(-error.min(), rel=1e-3)
    assert error[0] > 0


def test_sin_fit_is_independent_of_sample_order():
    x = np.linspace(0.0, math.pi / 2, 601)
    order = np.random.default_rng(3).permutation(len(x))
    forward = fit.minimax_fit(x, np.sin(x))
    shuffled = fit.minimax_fit(x[order], np.sin(x[order]))
    assert shuffled.breakpoint == pytest.approx(forward.breakpoint, abs=1e-6)


def test_weight_makes_errors_equal_in_weighted_units():
    x = np.linspace(0.0, math.pi / 2, 801)
    weight = 1.0 + x
    result = fit.minimax_fit(x, np.sin(x), weight)
    weighted = (result(x) - np.sin(x)) * weight
    assert weighted.max() == pytest.approx(-weighted.min(), rel=1e-3)
    unweighted = fit.minimax_fit(x, np.sin(x))
    assert abs(result.breakpoint - unweighted.breakpoint) > 1e-3


# ----------------------------------------------------------------------------
# Ratio form
# ----------------------------------------------------------------------------

def synthetic_table(tc1):
    """A core and converter with resistors of temperature coefficient tc1."""
    temp = np.arange(-40.0, 126.0, 5.0)
    kelvin = temp + 273.15
    resistance = 1.0 + tc1 * (temp - 27.0)
    dvbe = 8.617e-5 * kelvin * math.log(8.0) * (1.018 + 1.5e-4 * (temp - 27.0))
    vbe = 0.70 - 1.5e-3 * (temp - 27.0) - 1.2e-6 * (temp - 27.0) ** 2
    i_p = dvbe / (13.7e3 * resistance)
    i_v = vbe / (87.5e3 * resistance)
    r_l = 50e3 * resistance
    return np.column_stack([temp, i_p, i_v, r_l])


def test_resistor_coefficient_cancels_in_ratio_form():
    flat_x, flat_y, flat_weight = fit.ratios(synthetic_table(0.0))
    x, y, weight = fit.ratios(synthetic_table(170e-6))
    assert np.allclose(x, flat_x, rtol=1e-12) and np.allclose(y, flat_y, rtol=1e-12)
    flat = fit.minimax_fit(flat_x, flat_y, flat_weight)
    tracking = fit.minimax_fit(x, y, weight)
    # on sampled data the best breakpoint is a short interval, never wider than a sample
    assert abs(tracking.breakpoint - flat.breakpoint) < np.max(np.abs(np.diff(x)))
    assert tracking.peak_error == pytest.approx(flat.peak_error, rel=1e-6)


def test_ignoring_load_coefficient_changes_the_fit():
    table = synthetic_table(170e-6)
    x, y, weight = fit.ratios(table)
    frozen = table.copy()
    frozen[:, 3] = 50e3
    x_frozen, y_frozen, _ = fit.ratios(frozen)
    assert np.max(np.abs(y - y_frozen) * weight) > 5e-3


def test_counts_cross_where_comparator_trips():
    result = fit.minimax_fit(*fit.ratios(synthetic_table(170e-6)))
    counts = fit.round_counts(result)
    rounded = fit.rounded_fit(counts)
    assert rounded.upper(counts.theta) == pytest.approx(rounded.lower(counts.theta), abs=1e-12)
    assert abs(counts.theta - result.breakpoint) < 0.1 * result.breakpoint


def test_realised_error_close_to_fitted():
    table = synthetic_table(170e-6)
    result = fit.minimax_fit(*fit.ratios(table))
    counts = fit.round_counts(result)
    realised = fit.peak_error_volts(fit.rounded_fit(counts), table)
    assert result.peak_error <= realised < result.peak_error + 0.02


def test_parameter_file_names_every_count(tmp_path):
    table = synthetic_table(170e-6)
    path = tmp_path / "table.csv"
    np.savetxt(path, table, delimiter=",", header=",".join(fit.COLUMNS), comments="")
    out = tmp_path / "line_params.spice"
    assert fit.main([str(path), "--out", str(out)]) == 0
    text = out.read_text()
    assert "Generated by" in text
    for name, _ in fit.PARAMETERS:
        assert f".param lin_{name}" in text


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["garbled_table.csv", "short_row_table.csv"])
def test_garbled_table_fails(name):
    with pytest.raises(fit.FitError):
        fit.read_table(CASES / name)
    assert fit.main([str(CASES / name)]) == 1


def test_falling_temperatures_fail():
    table = synthetic_table(0.0)[::-1]
    with pytest.raises(fit.FitError):
        fit.check_table(table)


def test_missing_file_fails():
    with pytest.raises(OSError):
        fit.read_table(CASES / "no_such_table.csv")


def test_table_from_bench_output(tmp_path):
    table = synthetic_table(170e-6)
    bench = tmp_path / "fit_table.dat"
    lines = [" temp-sweep temp_c i_p i_v r_l"]
    lines += [" " + " ".join(f"{value:.9e}" for value in (row[0], *row)) for row in table]
    bench.write_text("\n".join(lines) + "\n")
    csv_path = tmp_path / "table.csv"
    fit.table_from_wrdata(bench, csv_path)
    assert np.allclose(fit.read_table(csv_path), table, rtol=1e-8)
    assert csv_path.read_text().startswith("# Generated by")


def test_bench_output_without_a_column_fails(tmp_path):
    bench = tmp_path / "fit_table.dat"
    bench.write_text(" temp-sweep temp_c i_p i_v\n 1 1 2e-6 8e-6\n")
    with pytest.raises(fit.FitError):
        fit.table_from_wrdata(bench, tmp_path / "table.csv")
