import numpy as np
import pytest

import chop_residual
from conftest import CASES, figures_of, run_script, write_table

GM = 90e-6  # S
QUADRATIC = 2e-5  # A/V2
OFFSET = 0.09e-6  # A, 1 mV at GM
SPAN = 40e-3


def write_state(path, sweep, current_in, current_fb):
    write_table(path, ["v-sweep", "iin", "ifb"], [sweep, current_in, current_fb])
    return path


def state(quadratic, offset, sign_in=-1, sign_fb=1, limit=60e-3):
    """Summing-node currents of one chopper state: the input pair's turned over, the replica's not."""
    sweep = np.linspace(-limit, limit, int(round(2 * limit / 1e-3)) + 1)
    current_in = sign_in * (GM * sweep + quadratic * sweep**2) + offset
    current_fb = sign_fb * GM * sweep + offset
    # a large error beyond the span must not enter the fit
    current_in += 5e-6 * (np.abs(sweep) > SPAN + 1e-9)
    return sweep, current_in, current_fb


def expected_pct(quadratic):
    sweep = np.linspace(-SPAN, SPAN, 81)
    return 100 * quadratic * (SPAN**2 - np.mean(sweep**2)) / (GM * SPAN)


def write_states(folder, straight, crossed):
    return (write_state(folder / "straight.dat", *straight), write_state(folder / "crossed.dat", *crossed))


# KNOWN ANSWER
@pytest.mark.parametrize("worse", ["straight", "crossed"])
def test_residuals_offsets_and_worst_state(tmp_path, worse):
    quadratic = {"straight": QUADRATIC, "crossed": QUADRATIC}
    quadratic[worse] = 2 * QUADRATIC
    paths = write_states(tmp_path, state(quadratic["straight"], OFFSET), state(quadratic["crossed"], -OFFSET))
    result = run_script("chop_residual.py", *paths)
    assert result.status == 0, result.stderr
    figures = result.figures
    assert figures["residual_straight_pct"] == pytest.approx(expected_pct(quadratic["straight"]), rel=1e-5)
    assert figures["residual_crossed_pct"] == pytest.approx(expected_pct(quadratic["crossed"]), rel=1e-5)
    assert figures["residual_pct"] == pytest.approx(expected_pct(2 * QUADRATIC), rel=1e-5)
    assert figures["offset_straight_uv"] == pytest.approx(-1000, rel=1e-6)
    assert figures["offset_crossed_uv"] == pytest.approx(1000, rel=1e-6)
    assert figures["polarity_errors"] == 0


@pytest.mark.parametrize("sign_in, sign_fb, errors", [(-1, 1, 0), (1, 1, 1), (-1, -1, 1), (1, -1, 2)])
def test_polarity_against_the_straight_state(tmp_path, sign_in, sign_fb, errors):
    paths = write_states(tmp_path, state(QUADRATIC, 0), state(QUADRATIC, 0, sign_in, sign_fb))
    assert figures_of(chop_residual, *paths)["polarity_errors"] == errors


def test_a_turned_over_straight_state_is_the_reference(tmp_path):
    paths = write_states(tmp_path, state(QUADRATIC, 0, 1, -1), state(QUADRATIC, 0))
    assert figures_of(chop_residual, *paths)["polarity_errors"] == 2


# EXTRACTED CORE AT TYPICAL
def test_extracted_core():
    figures = figures_of(chop_residual, CASES / "gm_chop_straight.dat", CASES / "gm_chop_crossed.dat")
    assert figures["residual_pct"] < 1e-6
    assert figures["polarity_errors"] == 0


def test_a_slipped_switch_of_chopper_a_is_caught():
    figures = figures_of(chop_residual, CASES / "gm_chop_straight.dat", CASES / "gm_chop_crossed_slip.dat")
    assert figures["residual_crossed_pct"] > 1
    assert figures["residual_straight_pct"] < 1e-6


# BAD INPUT
def test_short_sweep_fails(tmp_path):
    paths = write_states(tmp_path, state(QUADRATIC, 0), state(QUADRATIC, 0, limit=30e-3))
    result = run_script("chop_residual.py", *paths)
    assert result.failed()
    assert "crossed.dat" in result.stderr and "does not reach" in result.stderr


def test_missing_column_fails(tmp_path):
    sweep, current_in, _ = state(QUADRATIC, 0)
    straight = write_state(tmp_path / "straight.dat", *state(QUADRATIC, 0))
    write_table(tmp_path / "crossed.dat", ["v-sweep", "iin"], [sweep, current_in])
    result = run_script("chop_residual.py", straight, tmp_path / "crossed.dat")
    assert result.failed()
    assert "ifb" in result.stderr


def test_missing_state_fails():
    assert run_script("chop_residual.py", CASES / "gm_chop_straight.dat").failed()


@pytest.mark.parametrize("case", ["missing.dat", "empty.dat", "garbled.dat"])
def test_bad_file_fails(case):
    assert run_script("chop_residual.py", CASES / "gm_chop_straight.dat", CASES / case).failed()
    assert run_script("chop_residual.py", CASES / case, CASES / "gm_chop_crossed.dat").failed()
