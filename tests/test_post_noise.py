import numpy as np
import pytest

import noise_density
from conftest import CASES, figures_of, run_script, write_table

# one point a decade, none at 1 kHz, so only log-log interpolation gets the answer
FREQUENCY = 3 * np.logspace(0, 5, 6)


def write_noise(path, spectrum):
    write_table(path, ["frequency", "inoise_spectrum", "onoise_spectrum"], [FREQUENCY, spectrum, 7 * spectrum])
    return path


def flicker(corner_density):
    return corner_density * np.sqrt(1e3 / FREQUENCY)


# KNOWN ANSWERS
def test_flicker_slope_at_1k(tmp_path):
    write_noise(tmp_path / "noise.dat", flicker(60e-9))
    result = run_script("noise_density.py", "noise.dat", "--op", CASES / "op_balanced.txt", folder=tmp_path)
    assert result.status == 0, result.stderr
    assert result.figures["vn_1k_nv"] == pytest.approx(60, rel=1e-6)


def test_other_frequency(tmp_path):
    path = write_noise(tmp_path / "noise.dat", flicker(60e-9))
    assert figures_of(noise_density, path, "--at", 4e3)["vn_1k_nv"] == pytest.approx(30, rel=1e-6)


def test_white_noise(tmp_path):
    path = write_noise(tmp_path / "noise.dat", np.full(FREQUENCY.size, 35e-9))
    assert figures_of(noise_density, path)["vn_1k_nv"] == pytest.approx(35, rel=1e-6)


# BAD INPUT
def test_outside_data_fails(tmp_path):
    path = write_noise(tmp_path / "noise.dat", flicker(60e-9))
    for frequency in (1, 1e6):
        result = run_script("noise_density.py", path, "--at", frequency)
        assert result.failed()
        assert "outside" in result.stderr


def test_off_balance_fails(tmp_path):
    path = write_noise(tmp_path / "noise.dat", flicker(60e-9))
    result = run_script("noise_density.py", path, "--op", CASES / "op_off_balance.txt")
    assert result.failed()
    assert "operating point" in result.stderr


def test_zero_density_fails(tmp_path):
    spectrum = flicker(60e-9)
    spectrum[2] = 0
    result = run_script("noise_density.py", write_noise(tmp_path / "noise.dat", spectrum))
    assert result.failed()


def test_missing_column_fails(tmp_path):
    write_table(tmp_path / "noise.dat", ["frequency", "onoise_spectrum"], [FREQUENCY, flicker(60e-9)])
    result = run_script("noise_density.py", tmp_path / "noise.dat")
    assert result.failed()
    assert "inoise_spectrum" in result.stderr


@pytest.mark.parametrize("case, message", [
    ("missing.dat", "cannot read"),
    ("empty.dat", "is empty"),
    ("header_only.dat", "0 rows"),
    ("no_header.dat", "no header"),
    ("garbled.dat", "line 3: not a number"),
    ("ragged.dat", "line 3: 5 values for 6 columns"),
    ("nan.dat", "NaN"),
    ("spaced_names.dat", "names in the header"),
])
def test_bad_file_fails(case, message):
    result = run_script("noise_density.py", CASES / case)
    assert result.failed()
    assert message in result.stderr


# FILTER SHARE
def write_breakdown(path, first, second):
    output = 7 * flicker(60e-9)
    write_table(path, ["frequency", "inoise_spectrum", "onoise_spectrum", "r1", "r2"],
                [FREQUENCY, flicker(60e-9), output, first, second])
    return path


def test_filter_share_is_input_referred(tmp_path):
    # 3 and 4 nV at the output through a gain of 7 give 5/7 nV at the input
    path = write_breakdown(tmp_path / "noise.dat", np.full(FREQUENCY.size, 3e-9), np.full(FREQUENCY.size, 4e-9))
    figures = figures_of(noise_density, path, "--filter", "r1", "r2")
    assert figures["vn_filter_nv"] == pytest.approx(5 / 7, rel=1e-6)
    assert figures["vn_1k_nv"] == pytest.approx(60, rel=1e-6)


def test_silent_filter_resistor_fails(tmp_path):
    path = write_breakdown(tmp_path / "noise.dat", np.full(FREQUENCY.size, 3e-9), np.zeros(FREQUENCY.size))
    result = run_script("noise_density.py", path, "--filter", "r1", "r2")
    assert result.failed()
    assert "r2" in result.stderr


def test_missing_filter_column_fails(tmp_path):
    path = write_noise(tmp_path / "noise.dat", flicker(60e-9))
    assert run_script("noise_density.py", path, "--filter", "r1").failed()
