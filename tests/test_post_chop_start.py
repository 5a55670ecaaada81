import numpy as np
import pytest

from conftest import CASES, RAMP_END, run_script, write_loop
from test_post_loop import sigma_delta, triangle_mean

CHOP_RISE = 270.1e-6  # just before edge 260


def test_windows_before_and_after_chop_rise(tmp_path):
    plain, chopped = sigma_delta(0.64, 260), sigma_delta(-0.3, 360)
    write_loop(tmp_path / "loop_chop_start.dat", np.concatenate((plain, chopped)))
    result = run_script("chop_start_figures.py", "--ramp-end", RAMP_END, "--chop-rise", CHOP_RISE,
                        folder=tmp_path)
    assert result.status == 0, result.stderr
    assert result.figures["mean_plain"] == pytest.approx(triangle_mean(plain[50:250]), abs=1e-9)
    assert result.figures["mean_chopped"] == pytest.approx(triangle_mean(chopped[150:350]), abs=1e-9)
    assert result.figures["input_plain_mv"] == pytest.approx(32, abs=0.5)
    assert result.figures["input_chopped_mv"] == pytest.approx(-15, abs=0.5)


def test_record_too_short_after_chop_rise_fails(tmp_path):
    write_loop(tmp_path / "loop_chop_start.dat", sigma_delta(0.64, 500))
    result = run_script("chop_start_figures.py", "--ramp-end", RAMP_END, "--chop-rise", CHOP_RISE,
                        folder=tmp_path)
    assert result.failed()


@pytest.mark.parametrize("case", ["empty.dat", "garbled.dat", "missing.dat"])
def test_bad_file_fails(case):
    result = run_script("chop_start_figures.py", "--ramp-end", RAMP_END, "--chop-rise", CHOP_RISE,
                        "--file", CASES / case)
    assert result.failed()
