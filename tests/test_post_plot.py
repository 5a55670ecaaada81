import numpy as np
import pytest
from matplotlib.image import imread

from conftest import CASES, RAMP_END, run_script, write_loop

BITS = np.random.default_rng(5).choice([-1, 1], 60)


@pytest.mark.parametrize("names", [("loop_p32.dat", "loop_m30.dat"), ("loop_run.dat",)])
def test_plot_written(tmp_path, names):
    for name in names:
        write_loop(tmp_path / name, BITS)
    result = run_script("plot_loop.py", ".", "loop.png", "--ramp-end", RAMP_END, folder=tmp_path)
    assert result.status == 0, result.stderr
    assert result.stdout == ""
    height, width = imread(tmp_path / "loop.png").shape[:2]
    assert (width, height) == (900, 600)


def test_no_loop_file_fails(tmp_path):
    result = run_script("plot_loop.py", tmp_path, tmp_path / "loop.png")
    assert result.failed()
    assert not (tmp_path / "loop.png").exists()


def test_garbled_loop_file_fails(tmp_path):
    (tmp_path / "loop_run.dat").write_text((CASES / "garbled.dat").read_text())
    result = run_script("plot_loop.py", tmp_path, tmp_path / "loop.png")
    assert result.failed()
