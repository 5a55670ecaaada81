import pytest

from conftest import CASES, RAMP_END, run_script, write_loop
from test_post_loop import RUN_EDGES, sigma_delta, triangle_mean


def test_single_run_mean_and_input(tmp_path):
    bits = sigma_delta(0.64, RUN_EDGES)
    write_loop(tmp_path / "loop_run.dat", bits)
    result = run_script("run_figures.py", "--ramp-end", RAMP_END, folder=tmp_path)
    assert result.status == 0, result.stderr
    mean = triangle_mean(bits[50:250])
    assert result.figures["mean"] == pytest.approx(mean, abs=1e-9)
    assert result.figures["input_mv"] == pytest.approx(50 * mean, abs=1e-6)
    assert result.figures["input_mv"] == pytest.approx(32, abs=0.5)


def test_negative_input_keeps_its_sign(tmp_path):
    write_loop(tmp_path / "loop_run.dat", sigma_delta(-0.6, RUN_EDGES))
    result = run_script("run_figures.py", "--ramp-end", RAMP_END, folder=tmp_path)
    assert result.figures["input_mv"] == pytest.approx(-30, abs=0.5)


@pytest.mark.parametrize("case", ["empty.dat", "garbled.dat", "missing.dat"])
def test_bad_file_fails(case):
    result = run_script("run_figures.py", "--ramp-end", RAMP_END, "--file", CASES / case)
    assert result.failed()
