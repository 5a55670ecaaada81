import numpy as np
import pytest
from scipy.optimize import brentq

import margins
from conftest import CASES, figures_of, run_script, write_table

FREQUENCY = np.logspace(0, 9, 91)


def write_loop_gain(path, frequency, loop, name="loop"):
    write_table(path, ["frequency", name, name], [frequency, loop.real, loop.imag])
    return path


def poles(gain, *frequencies):
    def loop(frequency):
        response = gain * np.ones_like(frequency, dtype=complex)
        for pole in frequencies:
            response = response / (1 + 1j * frequency / pole)
        return response
    return loop


def exact_margin(gain, *frequencies):
    magnitude = lambda f: np.log(gain) - sum(0.5 * np.log1p((f / p) ** 2) for p in frequencies)
    crossing = brentq(magnitude, 1.0, 1e12)
    return 180 - sum(np.degrees(np.arctan(crossing / p)) for p in frequencies)


# PHASE MARGIN KNOWN ANSWERS
@pytest.mark.parametrize("loop", [(1e3, 1e3), (1e4, 100, 1e6), (1e4, 100, 3e5), (1e4, 100, 1e5, 1e5)],
                         ids=["one pole", "two poles", "two poles close", "three poles unstable"])
def test_pole_loops(tmp_path, loop):
    path = write_loop_gain(tmp_path / "dm.dat", FREQUENCY, poles(*loop)(FREQUENCY))
    assert figures_of(margins, "--dm", path)["pm_deg"] == pytest.approx(exact_margin(*loop), abs=0.5)


def test_least_of_three_crossings(tmp_path):
    decade = np.linspace(0, 6, 61)
    log_magnitude = np.interp(decade, [0, 2, 4, 6], [1, -0.5, 0.5, -2])
    phase = np.interp(decade, [0, 2, 3, 4, 6], [-110, -110, -150, -100, -120])
    loop = 10**log_magnitude * np.exp(1j * np.radians(phase))
    path = write_loop_gain(tmp_path / "dm.dat", 10**decade, loop)
    result = run_script("margins.py", "--dm", path)
    assert result.status == 0, result.stderr
    # crossings at 10^(4/3), 10^3 (rising) and 10^4.4 Hz, with margins 70, 30 and 76 degrees
    assert result.figures["pm_deg"] == pytest.approx(30, abs=1e-5)


def test_worst_common_mode_loop_in_both_orders(tmp_path):
    first = write_loop_gain(tmp_path / "cm1.dat", FREQUENCY, poles(1e4, 100, 1e6)(FREQUENCY))
    second = write_loop_gain(tmp_path / "cm2.dat", FREQUENCY, poles(1e4, 100, 3e5)(FREQUENCY))
    worst = exact_margin(1e4, 100, 3e5)
    assert worst < exact_margin(1e4, 100, 1e6) - 10
    for files in ((first, second), (second, first)):
        assert figures_of(margins, "--cm", *files)["cm_pm_deg"] == pytest.approx(worst, abs=0.5)


# DC GAIN
def test_dc_gain_at_lowest_frequency(tmp_path):
    gain = -poles(2000, 50)(FREQUENCY)
    write_loop_gain(tmp_path / "gain.dat", FREQUENCY, gain, name="gain")
    write_loop_gain(tmp_path / "dm.dat", FREQUENCY, poles(1e4, 100, 1e6)(FREQUENCY))
    result = run_script("margins.py", "--op", CASES / "op_balanced.txt", "--gain", "gain.dat", "--dm", "dm.dat",
                        folder=tmp_path)
    assert result.status == 0, result.stderr
    assert result.figures["dc_gain_db"] == pytest.approx(20 * np.log10(2000 / np.hypot(1, 1 / 50)), abs=1e-4)
    assert set(result.figures) == {"dc_gain_db", "pm_deg"}


# BAD INPUT AND OPERATING POINT
@pytest.mark.parametrize("case", ["op_off_balance.txt", "op_garbled.txt", "empty.dat", "missing.txt"])
def test_bad_operating_point_fails(tmp_path, case):
    write_loop_gain(tmp_path / "dm.dat", FREQUENCY, poles(1e4, 100, 1e6)(FREQUENCY))
    result = run_script("margins.py", "--op", CASES / case, "--dm", tmp_path / "dm.dat")
    assert result.failed()


def test_limit_option(tmp_path):
    result = run_script("margins.py", "--op", CASES / "op_off_balance.txt", "--limit-mv", 80)
    assert result.status == 0 and result.stdout == ""
    result = run_script("margins.py", "--op", CASES / "op_balanced.txt", "--limit-mv", 10)
    assert result.failed()
    assert "x2_diff" in result.stderr


def test_no_crossing_fails(tmp_path):
    path = write_loop_gain(tmp_path / "dm.dat", FREQUENCY, poles(0.5, 1e3)(FREQUENCY))
    result = run_script("margins.py", "--dm", path)
    assert result.failed()
    assert "does not cross" in result.stderr


def test_real_loop_column_fails(tmp_path):
    write_table(tmp_path / "dm.dat", ["frequency", "loop"], [FREQUENCY, np.abs(poles(1e4, 100)(FREQUENCY))])
    result = run_script("margins.py", "--dm", tmp_path / "dm.dat")
    assert result.failed()


def test_nothing_to_measure_fails():
    assert run_script("margins.py").failed()


@pytest.mark.parametrize("case", ["missing.dat", "empty.dat", "garbled.dat"])
def test_bad_file_fails(tmp_path, case):
    good = write_loop_gain(tmp_path / "cm.dat", FREQUENCY, poles(1e4, 100, 1e6)(FREQUENCY))
    result = run_script("margins.py", "--cm", good, CASES / case)
    assert result.failed()
