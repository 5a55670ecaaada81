import numpy as np
import pytest

from conftest import CASES, RAMP_END, run_script, write_loop

CYCLES = 1400  # with the default 100 settling cycles, five words and three complete


def pattern(ones, length, count):
    """A periodic bitstream whose mean is exactly (2*ones - length)/length."""
    period = np.array([1] * ones + [-1] * (length - ones))
    return np.resize(period, count)


def test_offset_of_a_known_mean(tmp_path):
    write_loop(tmp_path / "chop_offset.dat", pattern(26, 50, CYCLES))
    result = run_script("chop_offset.py", "--ramp-end", RAMP_END, folder=tmp_path)
    assert result.status == 0, result.stderr
    assert result.figures["offset_uv"] == pytest.approx(2000, abs=1e-6)  # 0.04 of 50 mV
    assert result.figures["word_spread_uv"] == pytest.approx(0, abs=1e-6)
    assert result.figures["words"] == 3


def test_negative_offset_keeps_its_sign(tmp_path):
    write_loop(tmp_path / "chop_offset.dat", pattern(24, 50, CYCLES + 400))
    result = run_script("chop_offset.py", "--ramp-end", RAMP_END, "--vref", 0.1, folder=tmp_path)
    assert result.status == 0, result.stderr
    assert result.figures["offset_uv"] == pytest.approx(-4000, abs=1e-6)
    assert result.figures["bit_mean_uv"] == pytest.approx(-4000, rel=0.01)


def test_settling_cycles_are_left_out(tmp_path):
    bits = np.concatenate((np.ones(300, dtype=int), pattern(25, 50, CYCLES)))
    write_loop(tmp_path / "chop_offset.dat", bits)
    result = run_script("chop_offset.py", "--ramp-end", RAMP_END, "--settle", 300, folder=tmp_path)
    assert result.status == 0, result.stderr
    assert result.figures["offset_uv"] == pytest.approx(0, abs=1e-6)
    assert result.figures["cycles"] == CYCLES


def test_too_short_a_record_fails(tmp_path):
    write_loop(tmp_path / "chop_offset.dat", pattern(26, 50, CYCLES - 100))
    result = run_script("chop_offset.py", "--ramp-end", RAMP_END, folder=tmp_path)
    assert result.failed()


@pytest.mark.parametrize("case", ["empty.dat", "garbled.dat", "missing.dat", "nan.dat"])
def test_bad_file_fails(case):
    result = run_script("chop_offset.py", "--ramp-end", RAMP_END, "--file", CASES / case)
    assert result.failed()
