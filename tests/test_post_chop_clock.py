import numpy as np
import pytest

import chop_clock_figures
from conftest import CASES, figures_of, run_script, write_table

SUPPLY = 3.3
RAMP = 5e-6
PERIOD = 1e-6
SLOPE = 1e-9  # every edge lasts this long and crosses mid-supply at its centre
NAMES = ["time", "vdd", "supply", "clk", "chop", "ph", "phb", "count4", "second4", "phase", "phasesecond"]


def falling_edge(k):
    """Mid-supply crossing of falling clock edge k, the first one half a period after the ramp."""
    return RAMP + PERIOD / 2 + k * PERIOD


def ramps(crossing_times, levels, start_level):
    """Breakpoints of a signal that moves linearly through each crossing time to the next level."""
    points, values = [0.0], [start_level]
    for at, level in zip(crossing_times, levels):
        points += [at - SLOPE / 2, at + SLOPE / 2]
        values += [values[-1], level]
    return np.array(points), np.array(values)


def chop_clock_wave(divide=50, first=(9, 9), delay=(3e-9, 3e-9), skew=(20e-12, 20e-12), duty_shift=(),
                    rises=(12.37e-6, 126.81e-6), falls=(122.37e-6,), end=136.81e-6, supply=(0.2e-6, 0.6e-6),
                    runt=None, droop=(0.0, 0.0), after_rising=False):
    """Columns of an ideal chop clock run.

    In each chopped interval PH falls delay[i] after falling clock edge first[i] (counted from CHOP's
    rise) and then turns every divide/2 cycles. duty_shift holds (edge index, seconds) added to single
    PH rises, skew[j % 2] delays PHB behind PH edge j, and runt is a time at which PH dips to mid-supply.
    after_rising moves every phase edge half a cycle later, behind a rising clock edge, and droop
    pulls two storage nodes that far from their rails.
    """
    count = int((end - RAMP) / PERIOD) + 1
    clock_times = np.sort(np.concatenate((falling_edge(np.arange(count)), falling_edge(np.arange(count)) + PERIOD / 2)))
    clock_levels = np.tile([0.0, SUPPLY], count)
    clock_times = np.concatenate(([RAMP - SLOPE], clock_times))
    clock_levels = np.concatenate(([SUPPLY], clock_levels))

    chop_times = np.sort(np.concatenate((rises, falls)))
    chop_levels = [SUPPLY if at in rises else 0.0 for at in chop_times]

    edges, levels, phb_edges = [], [], []
    shifts = dict(duty_shift)
    for index, rise in enumerate(rises):
        fall = falls[index] if index < len(falls) else end
        after = falling_edge(np.arange(count))
        after = after[after > rise]
        level = SUPPLY
        for turn in range(1000):
            cycle = first[index] - 1 + turn * divide // 2
            if cycle >= after.size:
                break
            at = after[cycle] + delay[index] + (PERIOD / 2 if after_rising else 0)
            if at >= fall:
                break
            level = SUPPLY - level
            at += shifts.get(len(edges), 0.0) if level > 0 else 0.0
            phb_edges.append(at + skew[len(edges) % 2])
            edges.append(at)
            levels.append(level)
        if level == 0.0 and index < len(falls):
            exit_edge = falling_edge(np.arange(count))
            at = exit_edge[exit_edge > fall][0] + delay[index]
            phb_edges.append(at + skew[len(edges) % 2])
            edges.append(at)
            levels.append(SUPPLY)

    grid = np.arange(0, end, 50e-9)
    ph_points, ph_values = ramps(edges, levels, SUPPLY)
    phb_points, phb_values = ramps(phb_edges, [SUPPLY - level for level in levels], 0.0)
    clk_points, clk_values = ramps(clock_times, clock_levels, 0.0)
    chop_points, chop_values = ramps(chop_times, chop_levels, 0.0)
    extra = [runt - 2e-9, runt, runt + 2e-9] if runt else []
    time = np.unique(np.concatenate((grid, ph_points, phb_points, clk_points, chop_points, extra, [RAMP, end])))

    vdd = SUPPLY * np.clip(time / RAMP, 0, 1)
    ph = np.interp(time, ph_points, ph_values)
    if runt:
        ph = np.minimum(ph, np.interp(time, [runt - 2e-9, runt, runt + 2e-9], [SUPPLY, SUPPLY / 2 + 0.1, SUPPLY]))
    chop = np.interp(time, chop_points, chop_values)
    current = np.where(chop > SUPPLY / 2, supply[1], supply[0])
    held = np.full_like(time, SUPPLY)
    columns = {
        "vdd": vdd,
        "supply": current,
        "clk": np.minimum(np.interp(time, clk_points, clk_values), vdd),
        "chop": chop,
        "ph": np.minimum(ph, vdd),
        "phb": np.interp(time, phb_points, phb_values),
        "count4": held - droop[0],
        "second4": np.zeros_like(time),
        "phase": held,
        "phasesecond": np.zeros_like(time) + droop[1],
    }
    return time, columns


def write_run(path, **options):
    time, columns = chop_clock_wave(**options)
    write_table(path, NAMES, [time] + [columns[name] for name in NAMES[1:]])
    return path


def figures(tmp_path, **options):
    return figures_of(chop_clock_figures, "--ramp-end", RAMP, "--file", write_run(tmp_path / "run.dat", **options))


# KNOWN ANSWERS
def test_ideal_clock_by_fifty(tmp_path):
    result = figures(tmp_path)
    assert result["period_cycles"] == pytest.approx(50, abs=1e-6)
    assert result["period_spread_cycles"] == pytest.approx(0, abs=1e-6)
    assert result["duty_error_pct"] == pytest.approx(0, abs=1e-6)
    assert result["delay_ns"] == pytest.approx(3.02, abs=1e-3)  # PHB's edges come 20 ps after PH's
    assert result["skew_ps"] == pytest.approx(20, abs=0.5)
    assert result["first_edge_cycles"] == 9
    assert result["first_edge_spread"] == 0
    assert result["reset_errors"] == 0
    assert result["supply_low_ua"] == pytest.approx(0.2, rel=1e-6)
    assert result["supply_high_ua"] == pytest.approx(0.6, rel=1e-6)
    assert result["hold_droop_mv"] == pytest.approx(0, abs=1e-6)


def test_clock_by_a_hundred_is_not_fifty(tmp_path):
    result = figures(tmp_path, divide=100, falls=(222.37e-6,), rises=(12.37e-6, 226.81e-6), end=236.81e-6)
    assert result["period_cycles"] == pytest.approx(100, abs=1e-6)


def test_late_rise_is_a_duty_error_with_its_sign(tmp_path):
    # PH rise (edge 1) 50 ns late: the low half is 25.05 us of a 50 us period, so high is 0.1 % short
    result = figures(tmp_path, duty_shift=[(1, 50e-9)])
    assert result["duty_error_pct"] == pytest.approx(-0.1, abs=1e-4)
    assert result["period_spread_cycles"] == pytest.approx(0.05, abs=1e-4)


def test_worst_duty_in_both_orders(tmp_path):
    # a rise early by 20 ns and another late by 60 ns, in either order
    for shifts in ([(1, -20e-9), (3, 60e-9)], [(1, 60e-9), (3, -20e-9)]):
        assert figures(tmp_path, duty_shift=shifts)["duty_error_pct"] == pytest.approx(-0.12, abs=1e-4)


def test_worst_delay_in_both_orders(tmp_path):
    for delay in ((2e-9, 5e-9), (5e-9, 2e-9)):
        assert figures(tmp_path, delay=delay, skew=(0, 0))["delay_ns"] == pytest.approx(5, abs=1e-3)


def test_worst_skew_in_both_orders(tmp_path):
    for skew in ((10e-12, 30e-12), (30e-12, 10e-12)):
        assert figures(tmp_path, skew=skew)["skew_ps"] == pytest.approx(30, abs=0.5)


def test_skew_counts_either_sign(tmp_path):
    assert figures(tmp_path, skew=(-40e-12, 10e-12))["skew_ps"] == pytest.approx(40, abs=0.5)


def test_edges_behind_the_rising_clock_edge_show_as_delay(tmp_path):
    assert figures(tmp_path, after_rising=True, skew=(0, 0))["delay_ns"] == pytest.approx(503, abs=1e-3)


def test_first_edge_differs_between_releases(tmp_path):
    for first, spread_first in (((9, 10), 9), ((10, 9), 10)):
        result = figures(tmp_path, first=first)
        assert result["first_edge_cycles"] == spread_first
        assert result["first_edge_spread"] == 1


def test_runt_while_held_is_a_reset_error(tmp_path):
    assert figures(tmp_path, runt=9.3e-6)["reset_errors"] == 1
    assert figures(tmp_path, runt=124.3e-6)["reset_errors"] == 1
    assert figures(tmp_path, runt=16.3e-6)["reset_errors"] == 1


def test_supply_in_both_modes(tmp_path):
    result = figures(tmp_path, supply=(0.5e-6, 0.25e-6))
    assert result["supply_low_ua"] == pytest.approx(0.5, rel=1e-6)
    assert result["supply_high_ua"] == pytest.approx(0.25, rel=1e-6)


def test_droop_of_the_worst_storage_node_in_both_orders(tmp_path):
    for droop in ((0.3, 0.1), (0.1, 0.3)):
        assert figures(tmp_path, droop=droop)["hold_droop_mv"] == pytest.approx(300, abs=1e-3)


# BROKEN RUNS
def test_first_edge_must_be_a_fall(tmp_path):
    time, columns = chop_clock_wave()
    columns["ph"], columns["phb"] = columns["phb"], columns["ph"]
    path = tmp_path / "swapped.dat"
    write_table(path, NAMES, [time] + [columns[name] for name in NAMES[1:]])
    result = run_script("chop_clock_figures.py", "--ramp-end", RAMP, "--file", path)
    assert result.failed()
    assert "rises" in result.stderr


def test_chop_that_never_rises_fails(tmp_path):
    path = write_run(tmp_path / "low.dat", rises=(), falls=(), end=40e-6)
    assert run_script("chop_clock_figures.py", "--ramp-end", RAMP, "--file", path).failed()


def test_chopped_interval_too_short_fails(tmp_path):
    path = write_run(tmp_path / "short.dat", rises=(12.37e-6,), falls=(), end=40e-6)
    result = run_script("chop_clock_figures.py", "--ramp-end", RAMP, "--file", path)
    assert result.failed()
    assert "whole chop period" in result.stderr


def test_missing_column_fails(tmp_path):
    time, columns = chop_clock_wave()
    path = tmp_path / "no_hold.dat"
    write_table(path, NAMES[:-1], [time] + [columns[name] for name in NAMES[1:-1]])
    result = run_script("chop_clock_figures.py", "--ramp-end", RAMP, "--file", path)
    assert result.failed()
    assert "phasesecond" in result.stderr


@pytest.mark.parametrize("case", ["empty.dat", "garbled.dat", "header_only.dat", "nan.dat", "missing.dat"])
def test_bad_file_fails(case):
    assert run_script("chop_clock_figures.py", "--ramp-end", RAMP, "--file", CASES / case).failed()


def test_signoff_folder_default_file(tmp_path):
    write_run(tmp_path / "chop_clock.dat")
    result = run_script("chop_clock_figures.py", "--ramp-end", RAMP, folder=tmp_path)
    assert result.status == 0, result.stderr
    assert result.figures["first_edge_cycles"] == 9
