import numpy as np
import pytest

import chop_clock_figures
from conftest import CASES, figures_of, run_script, write_table

SUPPLY = 3.3
RAMP = 5e-6
PERIOD = 1e-6
SLOPE = 1e-9  # every line edge lasts this long and crosses mid-supply at its centre
NAMES = ["time", "vdd", "supply", "clk", "chop", "ps", "psb", "px", "pxb", "sh", "shb", "ph", "phb"]
LINES = ["ps", "psb", "px", "pxb", "sh", "shb", "ph", "phb"]


def ramps(crossing_times, levels, start_level):
    """Breakpoints of a signal that moves linearly through each crossing time to the next level."""
    order = np.argsort(crossing_times)
    points, values = [0.0], [start_level]
    for index in order:
        at = crossing_times[index]
        points += [at - SLOPE / 2, at + SLOPE / 2]
        values += [values[-1], levels[index]]
    return np.array(points), np.array(values)


def falling_edges(end, stops):
    """Falling clock edges from half a period after the ramp; stops maps an edge index to a pause after it."""
    edges, at, index = [], RAMP + PERIOD / 2, 0
    while at < end:
        edges.append(at)
        at += PERIOD + stops.get(index, 0.0)
        index += 1
    return np.array(edges)


def turn_times(edge, delay, first_margin, gap, turn_at, last_margin):
    """Mid-supply crossings of one turn: old path opens, SH rises, C turns, SH falls, new path closes."""
    opened = edge + delay
    share_rise = opened + first_margin
    return opened, share_rise, share_rise + turn_at, share_rise + gap, share_rise + gap + last_margin


def chop_clock_wave(divide=20, first=(11, 11), rises=(12.37e-6, 72.81e-6), falls=(65.3e-6,), end=86e-6,
                    delay=2e-9, gap=30e-9, margins=(3e-9, 4e-9), turn_at=15e-9, skew=0.0, changes=None,
                    stops=None, runt=None, supply=(0.2e-6, 0.6e-6), swap=False):
    """Columns of an ideal chop clock run.

    The first turn after each rise of CHOP comes at falling edge first[i] counted from the rise, and
    every divide/2 edges after it while CHOP is high. CHOP falling in state 2 turns back at once.
    changes maps a turn index to keyword changes of that turn (delay, gap, margins,
    turn_at, shift of the whole turn in seconds). skew delays every complementary line, runt dips PS
    to mid-supply at that time, and swap exchanges PS with PX.
    """
    changes = changes or {}
    falling = falling_edges(end, stops or {})
    turns = []
    state = 1
    for index, rise in enumerate(rises):
        fall = falls[index] if index < len(falls) else end
        taken = np.flatnonzero(falling > rise)[0]
        edge_index = taken + first[index] - 1
        while edge_index < falling.size and falling[edge_index] < fall:
            turns.append((falling[edge_index], state))
            state = 3 - state
            edge_index += divide // 2
        if state == 2 and index < len(falls):
            turns.append((fall, state))
            state = 1

    edges = {line: ([], []) for line in LINES}
    for number, (edge, old_state) in enumerate(turns):
        change = dict(delay=delay, gap=gap, margins=margins, turn_at=turn_at, shift=0.0)
        change.update(changes.get(number, {}))
        opened, share_rise, turning, share_fall, closed = turn_times(
            edge + change["shift"], change["delay"], change["margins"][0], change["gap"], change["turn_at"],
            change["margins"][1])
        old, new = ("ps", "px") if old_state == 1 else ("px", "ps")
        for line, at, level in ((old, opened, 0.0), ("sh", share_rise, SUPPLY), ("sh", share_fall, 0.0),
                                (new, closed, SUPPLY), ("ph", turning, SUPPLY if old_state == 2 else 0.0)):
            edges[line][0].append(at)
            edges[line][1].append(level)
            edges[line + "b"][0].append(at + skew)
            edges[line + "b"][1].append(SUPPLY - level)

    rising = falling - PERIOD / 2
    clock_times = np.concatenate((rising, falling))
    clock_levels = np.concatenate((np.full(rising.size, SUPPLY), np.zeros(falling.size)))
    chop_times = np.array(list(rises) + list(falls))
    chop_levels = np.array([SUPPLY] * len(rises) + [0.0] * len(falls))

    grid = np.arange(0, end, 50e-9)
    pieces = {"clk": ramps(clock_times, clock_levels, 0.0), "chop": ramps(chop_times, chop_levels, 0.0)}
    for line, start in (("ps", SUPPLY), ("psb", 0.0), ("px", 0.0), ("pxb", SUPPLY), ("sh", 0.0), ("shb", SUPPLY),
                        ("ph", SUPPLY), ("phb", 0.0)):
        pieces[line] = ramps(np.array(edges[line][0]), np.array(edges[line][1]), start)
    extra = [runt - 2e-9, runt, runt + 2e-9] if runt else []
    time = np.unique(np.concatenate([grid, extra, [RAMP, end]] + [points for points, _ in pieces.values()]))
    time = time[time <= end]

    columns = {name: np.interp(time, *pieces[name]) for name in pieces}
    columns["vdd"] = SUPPLY * np.clip(time / RAMP, 0, 1)
    columns["clk"] = np.minimum(columns["clk"], columns["vdd"])
    columns["supply"] = np.where(columns["chop"] > SUPPLY / 2, supply[1], supply[0])
    if runt:
        columns["ps"] = np.minimum(columns["ps"], np.interp(time, extra, [SUPPLY, SUPPLY / 2 - 0.1, SUPPLY]))
    if swap:
        for one, other in (("ps", "px"), ("psb", "pxb")):
            columns[one], columns[other] = columns[other], columns[one]
    return time, columns


def hold_table(path, duration=15e-6, droop=(0.0, 0.0), clock_swing=0.0, nodes=("xdut.bit0", "xdut.state")):
    time = np.linspace(0, duration, 40)
    columns = [time, np.full(time.size, SUPPLY), clock_swing * np.sin(time / duration * 6.0)]
    for line in LINES:
        columns.append(np.full(time.size, SUPPLY if line in ("ps", "pxb", "shb", "ph") else 0.0))
    for node, moved in zip(nodes, droop):
        columns.append(SUPPLY - moved * time / duration)
    write_table(path, ["time", "vdd", "clk"] + LINES + list(nodes), columns)
    return path


def write_run(folder, held=(0.0, 0.0), running=(0.0, 0.0), stopped=15e-6, **options):
    time, columns = chop_clock_wave(**options)
    write_table(folder / "chop_clock.dat", NAMES, [time] + [columns[name] for name in NAMES[1:]])
    hold_table(folder / "chop_clock_held.dat", duration=stopped, droop=held)
    hold_table(folder / "chop_clock_running.dat", duration=stopped, droop=running)
    return folder


def arguments(folder):
    return ["--ramp-end", RAMP, "--file", folder / "chop_clock.dat",
            "--hold", folder / "chop_clock_held.dat", folder / "chop_clock_running.dat"]


def figures(tmp_path, **options):
    return figures_of(chop_clock_figures, *arguments(write_run(tmp_path, **options)))


def fails(folder, text=None):
    result = run_script("chop_clock_figures.py", *arguments(folder))
    assert result.failed()
    if text:
        assert text in result.stderr
    return result


# KNOWN ANSWERS
def test_ideal_clock_by_twenty(tmp_path):
    result = figures(tmp_path)
    assert result["period_cycles"] == pytest.approx(20, abs=1e-9)
    assert result["period_spread_cycles"] == pytest.approx(0, abs=1e-9)
    assert result["duty_error_pct"] == pytest.approx(0, abs=1e-9)
    assert result["gap_min_ns"] == pytest.approx(30, abs=1e-6)
    assert result["gap_max_ns"] == pytest.approx(30, abs=1e-6)
    assert result["c_margin_ns"] == pytest.approx(15, abs=1e-6)
    # 10 % of an edge of 1 ns lies 0.4 ns from its centre, on either side of each margin
    assert result["bbm_margin_ns"] == pytest.approx(3 - 0.8, abs=1e-6)
    assert result["delay_ns"] == pytest.approx(2, abs=1e-6)
    assert result["sequence_ns"] == pytest.approx(2 + 3 + 30 + 4, abs=1e-6)
    assert result["skew_ps"] == pytest.approx(0, abs=1e-3)
    assert result["crossing_offset_pct"] == pytest.approx(0, abs=1e-6)
    assert result["first_edge_cycles"] == 11
    assert result["reset_errors"] == 0
    assert result["state_errors"] == 0
    assert result["turns"] == 7
    assert result["exit_ns"] == pytest.approx(2, abs=1e-6)
    assert result["supply_low_ua"] == pytest.approx(0.2, rel=1e-6)
    assert result["supply_high_ua"] == pytest.approx(0.6, rel=1e-6)
    assert result["hold_droop_mv"] == pytest.approx(0, abs=1e-9)


def test_clock_by_fifty_is_not_twenty(tmp_path):
    result = figures(tmp_path, divide=50, first=(26, 26), rises=(12.37e-6, 183.81e-6), falls=(176.3e-6,), end=215e-6,
                     stopped=30e-6)
    assert result["period_cycles"] == pytest.approx(50, abs=1e-9)
    assert result["first_edge_cycles"] == 26


def test_late_turn_is_a_period_error_and_a_duty_error_with_its_sign(tmp_path):
    # turn 1 (back to state 1) 50 ns late: state 2 lasts 10.05 cycles of 20, so state 1 is 0.25 % short
    result = figures(tmp_path, changes={1: {"shift": 50e-9}})
    assert result["duty_error_pct"] == pytest.approx(-0.25, abs=1e-6)
    assert result["period_spread_cycles"] == pytest.approx(0.05, abs=1e-6)
    assert result["period_cycles"] == pytest.approx(20, abs=0.02)
    # and a turn into state 2 late by as much lengthens state 1
    assert figures(tmp_path, changes={2: {"shift": 50e-9}})["duty_error_pct"] == pytest.approx(0.25, abs=1e-6)


def test_stopped_clock_does_not_stretch_the_period(tmp_path):
    # CLK stops for 30 us inside the second state
    result = figures(tmp_path, stops={20: 30e-6}, falls=(95.3e-6,), rises=(12.37e-6, 102.81e-6), end=116e-6)
    assert result["period_cycles"] == pytest.approx(20, abs=1e-9)
    assert result["period_spread_cycles"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("gaps", [(25e-9, 45e-9), (45e-9, 25e-9)])
def test_gap_extremes_in_both_orders(tmp_path, gaps):
    result = figures(tmp_path, changes={1: {"gap": gaps[0], "turn_at": 10e-9}, 3: {"gap": gaps[1], "turn_at": 10e-9}})
    assert result["gap_min_ns"] == pytest.approx(25, abs=1e-6)
    assert result["gap_max_ns"] == pytest.approx(45, abs=1e-6)


@pytest.mark.parametrize("order", [(0, 2), (2, 0)])
def test_least_break_before_make_in_both_orders(tmp_path, order):
    changes = {order[0]: {"margins": (1.5e-9, 4e-9)}, order[1]: {"margins": (3e-9, 1.2e-9)}}
    assert figures(tmp_path, changes=changes)["bbm_margin_ns"] == pytest.approx(1.2 - 0.8, abs=1e-6)


def test_overlap_is_a_negative_margin(tmp_path):
    # SH rises while PS is still half way down
    assert figures(tmp_path, changes={3: {"margins": (0.2e-9, 4e-9)}})["bbm_margin_ns"] == pytest.approx(-0.6, abs=1e-6)


def test_c_turning_near_either_end_of_the_share(tmp_path):
    assert figures(tmp_path, changes={2: {"turn_at": 4e-9}})["c_margin_ns"] == pytest.approx(4, abs=1e-6)
    assert figures(tmp_path, changes={4: {"turn_at": 27e-9}})["c_margin_ns"] == pytest.approx(3, abs=1e-6)


def test_c_turning_outside_the_share_is_negative(tmp_path):
    assert figures(tmp_path, changes={1: {"turn_at": 32e-9}})["c_margin_ns"] == pytest.approx(-2, abs=1e-6)


@pytest.mark.parametrize("delays", [(1e-9, 7e-9), (7e-9, 1e-9)])
def test_worst_delay_in_both_orders(tmp_path, delays):
    result = figures(tmp_path, changes={0: {"delay": delays[0]}, 3: {"delay": delays[1]}})
    assert result["delay_ns"] == pytest.approx(7, abs=1e-6)


def test_turns_behind_the_rising_clock_edge_show_as_delay(tmp_path):
    assert figures(tmp_path, delay=502e-9)["delay_ns"] == pytest.approx(502, abs=1e-6)


def test_turn_back_after_chop_falls_is_no_chop_edge(tmp_path):
    result = figures(tmp_path, changes={5: {"delay": 40e-9}})
    assert result["delay_ns"] == pytest.approx(2, abs=1e-6)
    assert result["exit_ns"] == pytest.approx(40, abs=1e-6)


def test_skew_and_crossing_level_of_the_pairs(tmp_path):
    # a complement 100 ps late on edges of 1 ns crosses 5 % of VDD from mid-supply
    result = figures(tmp_path, skew=100e-12)
    assert result["skew_ps"] == pytest.approx(100, abs=0.5)
    assert result["crossing_offset_pct"] == pytest.approx(5, abs=0.01)


@pytest.mark.parametrize("first", [(11, 12), (12, 11)])
def test_first_edge_of_each_release_in_order(tmp_path, first):
    listed = chop_clock_figures.measure([str(argument) for argument in arguments(write_run(tmp_path, first=first))])
    assert [value for name, value in listed if name == "first_edge_cycles"] == list(first)


@pytest.mark.parametrize("runt", [9.3e-6, 16.3e-6, 69.3e-6])
def test_runt_while_held_is_a_reset_error(tmp_path, runt):
    # before the first rise, between a rise and its first turn, and after CHOP falls
    assert figures(tmp_path, runt=runt)["reset_errors"] == 1


def test_runt_inside_a_state_is_a_state_error(tmp_path):
    result = figures(tmp_path, runt=57.3e-6)
    assert result["state_errors"] == 1
    assert result["reset_errors"] == 0


def test_no_turn_back_after_chop_falls_is_a_reset_error(tmp_path):
    # CHOP falls in state 2 and the exchange only turns back 5 cycles later
    result = figures(tmp_path, changes={5: {"shift": 5e-6}})
    assert result["reset_errors"] >= 4


def test_supply_in_both_modes(tmp_path):
    result = figures(tmp_path, supply=(0.5e-6, 0.25e-6))
    assert result["supply_low_ua"] == pytest.approx(0.5, rel=1e-6)
    assert result["supply_high_ua"] == pytest.approx(0.25, rel=1e-6)


@pytest.mark.parametrize("held, running", [((3e-3, 1e-3), (0.0, 0.0)), ((0.0, 0.0), (1e-3, 3e-3))])
def test_worst_droop_of_either_stop(tmp_path, held, running):
    assert figures(tmp_path, held=held, running=running)["hold_droop_mv"] == pytest.approx(3, abs=1e-6)


# BROKEN RUNS
def test_first_turn_must_leave_state_1(tmp_path):
    time, columns = chop_clock_wave(swap=True)
    write_run(tmp_path)
    write_table(tmp_path / "chop_clock.dat", NAMES, [time] + [columns[name] for name in NAMES[1:]])
    fails(tmp_path, "opens PX")


def test_c_that_never_turns_fails(tmp_path):
    time, columns = chop_clock_wave()
    write_run(tmp_path)
    columns["ph"], columns["phb"] = np.full(time.size, SUPPLY), np.zeros(time.size)
    write_table(tmp_path / "chop_clock.dat", NAMES, [time] + [columns[name] for name in NAMES[1:]])
    fails(tmp_path, "PH and PHB cross 0 times")


def test_chop_that_never_rises_fails(tmp_path):
    fails(write_run(tmp_path, rises=(), falls=(), end=40e-6), "CHOP never rises")


def test_no_whole_period_fails(tmp_path):
    fails(write_run(tmp_path, rises=(12.37e-6,), falls=(), end=40e-6), "whole chop period")


def test_clock_that_does_not_stop_fails(tmp_path):
    write_run(tmp_path)
    hold_table(tmp_path / "chop_clock_running.dat", clock_swing=SUPPLY)
    fails(tmp_path, "moves during the stop")


def test_stop_shorter_than_a_state_fails(tmp_path):
    write_run(tmp_path)
    hold_table(tmp_path / "chop_clock_held.dat", duration=8e-6)
    fails(tmp_path, "less than a state")


def test_hold_file_without_internal_nodes_fails(tmp_path):
    write_run(tmp_path)
    hold_table(tmp_path / "chop_clock_held.dat", nodes=())
    fails(tmp_path, "no internal node")


def test_missing_hold_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "chop_clock_running.dat").unlink()
    fails(tmp_path, "chop_clock_running.dat")


def test_missing_column_fails(tmp_path):
    time, columns = chop_clock_wave()
    write_run(tmp_path)
    write_table(tmp_path / "chop_clock.dat", NAMES[:-1], [time] + [columns[name] for name in NAMES[1:-1]])
    fails(tmp_path, "phb")


@pytest.mark.parametrize("case", ["empty.dat", "garbled.dat", "header_only.dat", "nan.dat", "missing.dat"])
def test_bad_file_fails(tmp_path, case):
    write_run(tmp_path)
    assert run_script("chop_clock_figures.py", "--ramp-end", RAMP, "--file", CASES / case, "--hold",
                      tmp_path / "chop_clock_held.dat", tmp_path / "chop_clock_running.dat").failed()
    assert run_script("chop_clock_figures.py", "--ramp-end", RAMP, "--file", tmp_path / "chop_clock.dat",
                      "--hold", CASES / case, tmp_path / "chop_clock_running.dat").failed()


def test_signoff_folder_default_files(tmp_path):
    write_run(tmp_path)
    result = run_script("chop_clock_figures.py", "--ramp-end", RAMP, folder=tmp_path)
    assert result.status == 0, result.stderr
    assert result.figures["first_edge_cycles"] == 11
    assert result.figures["hold_droop_mv"] == 0
