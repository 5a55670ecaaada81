import numpy as np
import pytest

import loop_figures
from conftest import CASES, PERIOD, RAMP_END, edge_time, loop_wave, run_script, write_loop, write_table

VIN = (32e-3, -30e-3)
RUN_EDGES = 251


def sigma_delta(level, count):
    """First-order modulator bits of a DC level in (-1, 1)."""
    state, bits = 0.0, []
    for _ in range(count):
        bit = 1 if state >= 0 else -1
        bits.append(bit)
        state += level - bit
    return np.array(bits)


def triangle_mean(bits):
    weights = np.concatenate((np.arange(1, 101), np.arange(100, 0, -1)))
    return np.dot(weights, bits) / weights.sum()


def random_bits(seed, count=RUN_EDGES):
    return np.random.default_rng(seed).choice([-1, 1], count)


# BIT SAMPLING
def test_rising_edges_after_ramp_and_bits():
    bits = random_bits(3, 40)
    time, wave = loop_wave(bits)
    edges = loop_figures.rising_edges(time, wave["clk"], wave["vdd"])
    edges = edges[edges >= RAMP_END]
    assert edges[:40] == pytest.approx([edge_time(k) for k in range(40)], abs=1e-12)

    sampled = loop_figures.sample_bits(time, wave["bs"], wave["vdd"], edges[:40])
    assert np.array_equal(sampled, bits)

    # the same data sampled on falling edges gives the next bit, so this test sees a swapped edge
    falling = loop_figures.sample_bits(time, wave["bs"], wave["vdd"], edges[:39] + PERIOD / 2)
    assert np.array_equal(falling, bits[1:40])
    assert not np.array_equal(falling, bits[:39])


def test_measured_window_of_bits(tmp_path):
    bits = random_bits(4)
    mean = loop_figures.measure_run(str(write_loop(tmp_path / "run.dat", bits)), RAMP_END, 50, 200)[0]
    assert mean == pytest.approx(triangle_mean(bits[50:250]), abs=1e-12)


def test_triangular_weights():
    bits = -np.ones(200)
    bits[99] = 1
    assert loop_figures.triangular_mean(bits) == pytest.approx(-1 + 2 * 100 / 10100, abs=1e-12)
    bits = -np.ones(200)
    bits[0] = 1
    assert loop_figures.triangular_mean(bits) == pytest.approx(-1 + 2 / 10100, abs=1e-12)


# GAIN AND OFFSET
def test_gain_and_offset_known_answer(tmp_path):
    gain, offset = 20 * 1.02, 1e-3
    levels = [gain * (v - offset) for v in VIN]
    expected = [triangle_mean(sigma_delta(level, 250)[50:250]) for level in levels]
    for level, name in zip(levels, ("p.dat", "m.dat")):
        write_loop(tmp_path / name, sigma_delta(level, RUN_EDGES))

    result = run_script("loop_figures.py", "--ramp-end", RAMP_END, "--files", "p.dat", "m.dat", folder=tmp_path)
    assert result.status == 0, result.stderr
    figures = result.figures
    assert figures["mean_pos"] == pytest.approx(expected[0], abs=1e-6)
    assert figures["mean_neg"] == pytest.approx(expected[1], abs=1e-6)
    measured = (expected[0] - expected[1]) / (VIN[0] - VIN[1])
    assert figures["gain_error_pct"] == pytest.approx(100 * (measured * 50e-3 - 1), abs=1e-4)
    assert figures["offset_mv"] == pytest.approx(1e3 * (VIN[0] - expected[0] / measured), abs=1e-4)
    assert figures["gain_error_pct"] == pytest.approx(2.0, abs=0.05)
    assert figures["offset_mv"] == pytest.approx(1.0, abs=0.02)

    swapped = run_script("loop_figures.py", "--ramp-end", RAMP_END, "--files", "m.dat", "p.dat",
                         "--vin", VIN[1], VIN[0], folder=tmp_path)
    assert swapped.figures["gain_error_pct"] == pytest.approx(figures["gain_error_pct"], abs=1e-4)
    assert swapped.figures["offset_mv"] == pytest.approx(figures["offset_mv"], abs=1e-4)
    assert swapped.figures["mean_pos"] == figures["mean_neg"]


def test_absolute_paths_without_signoff_dir(tmp_path):
    positive = write_loop(tmp_path / "p.dat", sigma_delta(0.64, RUN_EDGES))
    negative = write_loop(tmp_path / "m.dat", sigma_delta(-0.6, RUN_EDGES))
    result = run_script("loop_figures.py", "--ramp-end", RAMP_END, "--files", positive, negative)
    assert result.status == 0, result.stderr
    assert result.figures["gain_error_pct"] == pytest.approx(0, abs=0.05)
    assert result.figures["offset_mv"] == pytest.approx(0, abs=0.02)


# HEADROOM AND SETTLING, WORST OF TWO RUNS
@pytest.mark.parametrize("mode", ["sum", "out", "x2"])
def test_settle_cycles_of_each_common_mode(tmp_path, mode):
    path = write_loop(tmp_path / "run.dat", random_bits(1), settle_at={mode: edge_time(16) + 0.3e-6})
    settled = loop_figures.measure_run(str(path), RAMP_END, 50, 200)[2]
    assert settled == 17


@pytest.mark.parametrize("column", ["outp", "outn", "x2p", "x2n"])
@pytest.mark.parametrize("side", ["low", "high"])
def test_headroom_of_each_output(tmp_path, column, side):
    path = write_loop(tmp_path / "run.dat", random_bits(1), dips=[(column, edge_time(90) + 0.4e-6, 0.3, side)])
    headroom = loop_figures.measure_run(str(path), RAMP_END, 50, 200)[1]
    assert headroom == pytest.approx(0.3, abs=1e-6)


def differential_dip(pair, time, distance):
    """Both sides of a pair at the same distance from opposite rails, so the common mode holds."""
    return [(pair[0], time, distance, "low"), (pair[1], time, distance, "high")]


def test_worst_run_in_both_orders(tmp_path):
    write_loop(tmp_path / "a.dat", random_bits(1), settle_at={"out": edge_time(11) + 0.3e-6},
               dips=differential_dip(("outp", "outn"), edge_time(120) + 0.3e-6, 0.55)
               + differential_dip(("outn", "outp"), edge_time(20), 0.2))
    write_loop(tmp_path / "b.dat", random_bits(2), settle_at={"sum": edge_time(29) + 0.3e-6},
               dips=differential_dip(("x2n", "x2p"), edge_time(200) + 0.6e-6, 0.45))
    for files in (("a.dat", "b.dat"), ("b.dat", "a.dat")):
        result = run_script("loop_figures.py", "--ramp-end", RAMP_END, "--files", *files, folder=tmp_path)
        assert result.status == 0, result.stderr
        assert result.figures["headroom_v"] == pytest.approx(0.45, abs=1e-6)
        assert result.figures["settle_cycles"] == 30


def test_unsettled_common_mode_fails(tmp_path):
    write_loop(tmp_path / "a.dat", random_bits(1), settle_at={"x2": edge_time(RUN_EDGES - 2) + 0.3e-6})
    write_loop(tmp_path / "b.dat", random_bits(2))
    result = run_script("loop_figures.py", "--ramp-end", RAMP_END, "--files", "a.dat", "b.dat", folder=tmp_path)
    assert result.failed()
    assert "X2 common mode" in result.stderr


# BAD INPUT
@pytest.mark.parametrize("case", ["missing.dat", "empty.dat", "garbled.dat"])
def test_bad_file_fails(tmp_path, case):
    good = write_loop(tmp_path / "good.dat", random_bits(1))
    result = run_script("loop_figures.py", "--ramp-end", RAMP_END, "--files", good, CASES / case)
    assert result.failed()


def test_missing_column_fails(tmp_path):
    time, wave = loop_wave(random_bits(1))
    names = ["time", "vdd", "clk", "bs", "outp", "outn", "x2p", "sump", "sumn"]
    write_table(tmp_path / "a.dat", names, [time] + [wave[name] for name in names[1:]])
    result = run_script("loop_figures.py", "--ramp-end", RAMP_END, "--files", "a.dat", "a.dat", folder=tmp_path)
    assert result.failed()
    assert "x2n" in result.stderr


@pytest.mark.parametrize("options", [["--cycles", 201], ["--ramp-end", RAMP_END + PERIOD]])
def test_too_few_edges_fails(tmp_path, options):
    write_loop(tmp_path / "a.dat", random_bits(1))
    arguments = ["--ramp-end", RAMP_END, "--files", "a.dat", "a.dat"] + options
    result = run_script("loop_figures.py", *arguments, folder=tmp_path)
    assert result.failed()
    assert "rising clock edges" in result.stderr


def test_equal_means_fail(tmp_path):
    write_loop(tmp_path / "a.dat", random_bits(1))
    result = run_script("loop_figures.py", "--ramp-end", RAMP_END, "--files", "a.dat", "a.dat", folder=tmp_path)
    assert result.failed()
    assert "gain" in result.stderr
