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
    """Summing-node currents of one exchange state: the bridge's turned over, the filter's not."""
    sweep = np.linspace(-limit, limit, int(round(2 * limit / 1e-3)) + 1)
    current_in = sign_in * (GM * sweep + quadratic * sweep**2) + offset
    current_fb = sign_fb * GM * sweep + offset
    # a large error beyond the span must not enter the fit
    current_in += 5e-6 * (np.abs(sweep) > SPAN + 1e-9)
    return sweep, current_in, current_fb


def expected_pct(quadratic):
    sweep = np.linspace(-SPAN, SPAN, 81)
    return 100 * quadratic * (SPAN**2 - np.mean(sweep**2)) / (GM * SPAN)


def write_states(folder, state1, state2):
    return (write_state(folder / "state1.dat", *state1), write_state(folder / "state2.dat", *state2))


# KNOWN ANSWER
@pytest.mark.parametrize("worse", ["state1", "state2"])
def test_residuals_offsets_and_worst_state(tmp_path, worse):
    quadratic = {"state1": QUADRATIC, "state2": QUADRATIC}
    quadratic[worse] = 2 * QUADRATIC
    paths = write_states(tmp_path, state(quadratic["state1"], OFFSET), state(quadratic["state2"], -OFFSET))
    result = run_script("chop_residual.py", *paths)
    assert result.status == 0, result.stderr
    figures = result.figures
    assert figures["residual_state1_pct"] == pytest.approx(expected_pct(quadratic["state1"]), rel=1e-5)
    assert figures["residual_state2_pct"] == pytest.approx(expected_pct(quadratic["state2"]), rel=1e-5)
    assert figures["residual_pct"] == pytest.approx(expected_pct(2 * QUADRATIC), rel=1e-5)
    assert figures["offset_state1_uv"] == pytest.approx(-1000, rel=1e-6)
    assert figures["offset_state2_uv"] == pytest.approx(1000, rel=1e-6)
    assert figures["polarity_errors"] == 0


@pytest.mark.parametrize("signs1, signs2, errors", [
    ((-1, 1), (-1, 1), 0),
    ((-1, 1), (1, 1), 1),      # the bridge turned over in state 2
    ((-1, 1), (-1, -1), 1),    # the filter turned over in state 2
    ((-1, 1), (1, -1), 2),     # chopper C left straight in state 2
    ((-1, -1), (-1, 1), 1),    # the filter with the bridge's sign in state 1
])
def test_polarity_against_the_bridge_in_state_1(tmp_path, signs1, signs2, errors):
    paths = write_states(tmp_path, state(QUADRATIC, 0, *signs1), state(QUADRATIC, 0, *signs2))
    assert figures_of(chop_residual, *paths)["polarity_errors"] == errors


def test_the_first_file_is_the_reference(tmp_path):
    state1, state2 = write_states(tmp_path, state(QUADRATIC, 0, 1, -1), state(QUADRATIC, 0))
    assert figures_of(chop_residual, state1, state2)["polarity_errors"] == 2
    assert figures_of(chop_residual, state2, state1)["polarity_errors"] == 2


# EXTRACTED CORE AT TYPICAL
def test_extracted_core():
    figures = figures_of(chop_residual, CASES / "gm_chop_straight.dat", CASES / "gm_chop_crossed.dat")
    assert figures["residual_pct"] < 1e-6
    assert figures["polarity_errors"] == 0


def test_a_slipped_switch_of_the_state_2_path_is_caught():
    figures = figures_of(chop_residual, CASES / "gm_chop_straight.dat", CASES / "gm_chop_crossed_slip.dat")
    assert figures["residual_state2_pct"] > 0.1
    assert figures["residual_state1_pct"] < 1e-6
    assert figures["residual_pct"] == figures["residual_state2_pct"]


# BAD INPUT
def test_short_sweep_fails(tmp_path):
    paths = write_states(tmp_path, state(QUADRATIC, 0), state(QUADRATIC, 0, limit=30e-3))
    result = run_script("chop_residual.py", *paths)
    assert result.failed()
    assert "state2.dat" in result.stderr and "does not reach" in result.stderr


def test_missing_column_fails(tmp_path):
    sweep, current_in, _ = state(QUADRATIC, 0)
    state1 = write_state(tmp_path / "state1.dat", *state(QUADRATIC, 0))
    write_table(tmp_path / "state2.dat", ["v-sweep", "iin"], [sweep, current_in])
    result = run_script("chop_residual.py", state1, tmp_path / "state2.dat")
    assert result.failed()
    assert "ifb" in result.stderr


def test_missing_state_fails():
    assert run_script("chop_residual.py", CASES / "gm_chop_straight.dat").failed()


@pytest.mark.parametrize("case", ["missing.dat", "empty.dat", "garbled.dat"])
def test_bad_file_fails(case):
    assert run_script("chop_residual.py", CASES / "gm_chop_straight.dat", CASES / case).failed()
    assert run_script("chop_residual.py", CASES / case, CASES / "gm_chop_crossed.dat").failed()
