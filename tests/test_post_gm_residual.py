import numpy as np
import pytest

import gm_residual
from conftest import CASES, figures_of, run_script, write_table

GM = 90e-6  # S
QUADRATIC = 2e-5  # A/V2
SPAN = 40e-3


def write_sweep(path, sweep, current_in, current_fb):
    write_table(path, ["v-sweep", "iin", "ifb"], [sweep, current_in, current_fb])
    return path


def quadratic_sweep(limit=60e-3, step=1e-3):
    sweep = np.linspace(-limit, limit, int(round(2 * limit / step)) + 1)
    current_fb = GM * sweep + 0.3e-6
    current_in = GM * sweep + QUADRATIC * sweep**2 - 0.2e-6
    # a large error beyond the span must not enter the fit
    current_in += 5e-6 * (np.abs(sweep) > SPAN + 1e-9)
    return sweep, current_in, current_fb


def expected_pct(sweep, span):
    inside = sweep[np.abs(sweep) <= span + 1e-9]
    return 100 * QUADRATIC * (span**2 - np.mean(inside**2)) / (GM * span)


# KNOWN ANSWER
@pytest.mark.parametrize("order", [1, -1])
def test_quadratic_residual(tmp_path, order):
    sweep, current_in, current_fb = (values[::order] for values in quadratic_sweep())
    write_sweep(tmp_path / "gm.dat", sweep, current_in, current_fb)
    result = run_script("gm_residual.py", "gm.dat", folder=tmp_path)
    assert result.status == 0, result.stderr
    assert result.figures["residual_pct"] == pytest.approx(expected_pct(sweep, SPAN), rel=1e-5)
    assert result.figures["residual_pct"] == pytest.approx(100 * 2 / 3 * QUADRATIC * SPAN**2 / (GM * SPAN), rel=0.02)


def test_span_option(tmp_path):
    path = write_sweep(tmp_path / "gm.dat", *quadratic_sweep())
    figures = figures_of(gm_residual, path, "--span", 20e-3)
    assert figures["residual_pct"] == pytest.approx(expected_pct(quadratic_sweep()[0], 20e-3), rel=1e-5)


def test_linear_difference_leaves_no_residual(tmp_path):
    sweep = np.linspace(-SPAN, SPAN, 81)
    path = write_sweep(tmp_path / "gm.dat", sweep, GM * sweep, 0.98 * GM * sweep + 1e-7)
    assert figures_of(gm_residual, path)["residual_pct"] < 1e-5


# BAD INPUT
def test_short_sweep_fails(tmp_path):
    path = write_sweep(tmp_path / "gm.dat", *quadratic_sweep(limit=30e-3))
    result = run_script("gm_residual.py", path)
    assert result.failed()
    assert "does not reach" in result.stderr


def test_zero_full_scale_fails(tmp_path):
    sweep = np.linspace(-SPAN, SPAN, 81)
    path = write_sweep(tmp_path / "gm.dat", sweep, np.full(81, 1e-6), GM * sweep)
    result = run_script("gm_residual.py", path)
    assert result.failed()
    assert "full-scale" in result.stderr


def test_missing_column_fails(tmp_path):
    sweep = np.linspace(-SPAN, SPAN, 81)
    write_table(tmp_path / "gm.dat", ["v-sweep", "iin"], [sweep, GM * sweep])
    result = run_script("gm_residual.py", "gm.dat", folder=tmp_path)
    assert result.failed()
    assert "ifb" in result.stderr


@pytest.mark.parametrize("case", ["missing.dat", "empty.dat", "garbled.dat"])
def test_bad_file_fails(case):
    result = run_script("gm_residual.py", CASES / case)
    assert result.failed()


# RESIDUAL PLOT
def test_plot_takes_the_worst_of_every_run(tmp_path):
    sweep, current_in, current_fb = quadratic_sweep()
    (tmp_path / "typical").mkdir()
    (tmp_path / "typical_sample_1").mkdir()
    write_sweep(tmp_path / "typical" / "gm_match.dat", sweep, current_in, current_fb)
    write_sweep(tmp_path / "typical_sample_1" / "gm_match.dat", sweep, current_fb + 2 * (current_in - current_fb), current_fb)
    (tmp_path / "typical_temp_-40_sample_1").mkdir()
    write_sweep(tmp_path / "typical_temp_-40_sample_1" / "gm_match.dat", sweep, current_fb + 3 * (current_in - current_fb), current_fb)
    result = run_script("plot_gm_residual.py", tmp_path, tmp_path / "residual.png")
    assert result.status == 0, result.stderr
    assert result.figures["worst_residual_pct"] == pytest.approx(2 * expected_pct(sweep, SPAN), rel=1e-4)
    assert (tmp_path / "residual.png").stat().st_size > 1000


def test_plot_needs_a_run(tmp_path):
    assert run_script("plot_gm_residual.py", tmp_path, tmp_path / "residual.png").failed()
