#!/usr/bin/env python3
import numpy as np

from spicedata import DataError, Parser, Table, about, run

COLUMNS = ("vdd", "supply", "clk", "chop", "ps", "psb", "px", "pxb", "sh", "shb", "ph", "phb")
LINES = ("ps", "psb", "px", "pxb", "sh", "shb", "ph", "phb")
STATE1 = {"ps": 1, "psb": 0, "px": 0, "pxb": 1, "sh": 0, "shb": 1, "ph": 1, "phb": 0}
STATE2 = {"ps": 0, "psb": 1, "px": 1, "pxb": 0, "sh": 0, "shb": 1, "ph": 0, "phb": 1}
HIGH, LOW = 0.8, 0.2  # fractions of VDD that count as a held line
OFF = 0.1  # a switch may conduct once its NMOS line is above this fraction of VDD, or its PMOS line below 1 - OFF
EXIT_ALLOWANCE = 100e-9  # for the turn back to state 1 after the first falling clock edge that follows CHOP's fall, s
TURN_SPAN = 1e-6  # every line edge of one turn lies within this of the share, s
FIRST_GUARD = 5e-9  # the held check ends this long before the first line edge of a turn, s
STOP_FLAT = 0.1  # CLK may move by this fraction of VDD through a stop


def crossings(time, values, level):
    """Times and directions (+1 rising, -1 falling) at which values cross level (scalar or array)."""
    offset = values - level
    above = offset >= 0
    index = np.flatnonzero(above[:-1] != above[1:])
    fraction = -offset[index] / (offset[index + 1] - offset[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, np.where(above[index + 1], 1, -1)


def edges(time, values, level, direction, begin, end):
    times, directions = crossings(time, values, level)
    return times[(directions == direction) & (times > begin) & (times < end)]


def last_before(times, moments):
    index = np.searchsorted(times, moments) - 1
    return np.where(index >= 0, times[np.clip(index, 0, None)], np.nan)


class Clock:
    """Falling clock edges, and a position in cycles that a stopped clock does not stretch."""

    def __init__(self, falling):
        self.falling = falling
        self.period = float(np.median(np.diff(falling)))

    def position(self, moment):
        index = int(np.searchsorted(self.falling, moment)) - 1
        if index < 0:
            raise DataError(f"{moment:g} s lies before the first falling clock edge")
        return index + (moment - self.falling[index]) / self.period

    def edges_between(self, begin, end):
        return int(np.count_nonzero((self.falling > begin) & (self.falling < end)))


def chop_windows(time, chop, vdd, start):
    """(rise, fall) of each interval with CHOP high after start; fall is the end of the data if it stays high."""
    times, directions = crossings(time, chop, vdd / 2)
    if np.interp(start, time, chop) > np.interp(start, time, vdd) / 2:
        raise DataError("CHOP is already high when the checks start, so no reset is seen")
    keep = times > start
    times, directions = times[keep], directions[keep]
    rises = times[directions > 0]
    if rises.size == 0:
        raise DataError("CHOP never rises")
    windows = []
    for rise in rises:
        falls = times[(directions < 0) & (times > rise)]
        windows.append((rise, falls[0] if falls.size else time[-1]))
    return windows


def find_turns(time, wave, vdd, start):
    """Every turn of the exchange, from the opening of the closed path to the closing of the other."""
    half = vdd / 2
    share_rises = edges(time, wave["sh"], half, 1, start, time[-1])
    share_falls = edges(time, wave["sh"], half, -1, start, time[-1])
    turns = []
    for rise in share_rises:
        falls = share_falls[share_falls > rise]
        if falls.size == 0:
            raise DataError(f"SH rises at {rise:g} s and never falls")
        fall = falls[0]
        opened, closed = {}, {}
        for line in ("ps", "px"):
            openings = edges(time, wave[line], half, -1, rise - TURN_SPAN, rise)
            closings = edges(time, wave[line], half, 1, fall, fall + TURN_SPAN)
            if openings.size:
                opened[line] = openings[-1]
            if closings.size:
                closed[line] = closings[0]
        if len(opened) != 1 or len(closed) != 1:
            raise DataError(f"the share at {rise:g} s does not lie between one path opening and the other closing")
        old, new = next(iter(opened)), next(iter(closed))
        if old == new:
            raise DataError(f"path {old.upper()} opens and closes again around the share at {rise:g} s")
        turns.append({"old": old, "new": new, "open": opened[old], "close": closed[new], "share": (rise, fall)})
    return turns


def threshold(time, values, vdd, fraction, direction, begin, end, last):
    times = edges(time, values, fraction * vdd, direction, begin, end)
    if times.size == 0:
        raise DataError(f"a line does not cross {fraction:g} of VDD between {begin:g} s and {end:g} s")
    return times[-1] if last else times[0]


def switch_off(time, wave, vdd, line, begin, end):
    """Last moment between begin and end at which the switch set of line may still conduct."""
    return max(threshold(time, wave[line], vdd, OFF, -1, begin, end, True),
               threshold(time, wave[line + "b"], vdd, 1 - OFF, 1, begin, end, True))


def switch_on(time, wave, vdd, line, begin, end):
    """First moment between begin and end at which the switch set of line may conduct."""
    return min(threshold(time, wave[line], vdd, OFF, 1, begin, end, False),
               threshold(time, wave[line + "b"], vdd, 1 - OFF, -1, begin, end, False))


def measure_turn(time, wave, vdd, clock, turn):
    begin, end = turn["open"] - TURN_SPAN / 10, turn["close"] + TURN_SPAN / 10
    rise, fall = turn["share"]

    # BREAK BEFORE MAKE
    old_off = switch_off(time, wave, vdd, turn["old"], begin, fall)
    share_on = switch_on(time, wave, vdd, "sh", begin, fall)
    share_off = switch_off(time, wave, vdd, "sh", rise, end)
    new_on = switch_on(time, wave, vdd, turn["new"], rise, end)

    # C TURNS INSIDE THE SHARE
    turnings, _ = crossings(time, wave["ph"] - wave["phb"], 0.0)
    turnings = turnings[(turnings > begin) & (turnings < end)]
    if turnings.size != 1:
        raise DataError(f"PH and PHB cross {turnings.size} times in the turn at {turn['open']:g} s, once expected")
    turning = turnings[0]

    # CLOCK EDGE THAT STARTS IT
    edge = last_before(clock.falling, np.array([turn["open"]]))[0]
    if np.isnan(edge):
        raise DataError(f"the turn at {turn['open']:g} s comes before the first falling clock edge")
    return {
        "gap": fall - rise,
        "bbm": min(share_on - old_off, new_on - share_off),
        "c_margin": min(turning - rise, fall - turning),
        "delay": turn["open"] - edge,
        "sequence": turn["close"] - edge,
        "position": clock.position(turn["open"]),
    }


def pair_matching(time, wave, vdd, begin, end):
    """Largest time between the mid-rail crossings of a line and its complement, and largest distance
    of their crossing point from mid-rail as a share of VDD."""
    skew, offset = 0.0, 0.0
    for line in ("ps", "px", "sh", "ph"):
        ones, directions = crossings(time, wave[line], vdd / 2)
        others, other_directions = crossings(time, wave[line + "b"], vdd / 2)
        keep = (ones > begin) & (ones < end)
        for moment, direction in zip(ones[keep], directions[keep]):
            opposite = others[other_directions == -direction]
            if opposite.size == 0:
                raise DataError(f"{line.upper()}B never turns against {line.upper()} at {moment:g} s")
            skew = max(skew, float(np.min(np.abs(opposite - moment))))
        meets, _ = crossings(time, wave[line] - wave[line + "b"], 0.0)
        for moment in meets[(meets > begin) & (meets < end)]:
            level = np.interp(moment, time, wave[line]) / np.interp(moment, time, vdd)
            offset = max(offset, abs(level - 0.5))
    return skew, 100 * offset


def off_state(time, wave, vdd, clock, intervals):
    """Clock cycles in which any line leaves its value inside the intervals, each (begin, end, state)."""
    cycles = set()
    for begin, end, state in intervals:
        inside = (time >= begin) & (time <= end)
        supply = vdd[inside]
        bad = np.zeros(np.count_nonzero(inside), dtype=bool)
        for line, high in state.items():
            values = wave[line][inside]
            bad |= values < HIGH * supply if high else values > LOW * supply
        for moment in time[inside][bad]:
            cycles.add(int(np.floor(clock.position(moment))))
    return len(cycles)


def mean_over(time, values, start, end):
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    return np.trapezoid(np.interp(points, time, values), points) / (end - start)


def running_mean(time, values, clock, begin, end):
    """Mean over the whole clock cycles between begin and end, leaving out any stop of the clock."""
    falling = clock.falling[(clock.falling >= begin) & (clock.falling <= end)]
    spans = [(a, b) for a, b in zip(falling[:-1], falling[1:]) if b - a < 1.5 * clock.period]
    if not spans:
        raise DataError(f"no whole clock cycle between {begin:g} s and {end:g} s")
    return float(np.mean([mean_over(time, values, a, b) for a, b in spans]))


def hold_droop(path, least):
    """Largest move of any saved node through a stop of the clock that lasts at least least seconds."""
    table = Table(path)
    with about(table.path):
        time = table.increasing_scale(strict=False)
        for name in ("vdd", "clk") + LINES:
            table.real(name)
        nodes = [name for name in table.columns if name not in ("vdd", "clk")]
        if len(nodes) <= len(LINES):
            raise DataError("holds no internal node of the chop clock")
        if time[-1] - time[0] < least:
            raise DataError(f"the clock stops for {time[-1] - time[0]:g} s, less than a state ({least:g} s)")
        if np.ptp(table.real("clk")) > STOP_FLAT * np.max(table.real("vdd")):
            raise DataError("the clock moves during the stop")
        return max(float(np.max(np.abs(table.real(name) - table.real(name)[0]))) for name in nodes)


def measure_figures(table, ramp_end, settle):
    time = table.increasing_scale(strict=False)
    wave = {name: table.real(name) for name in COLUMNS}
    vdd = wave["vdd"]

    # CLOCK
    falling = edges(time, wave["clk"], vdd / 2, -1, ramp_end, time[-1])
    if falling.size < settle + 2:
        raise DataError(f"{falling.size} falling clock edges after {ramp_end:g} s, at least {settle + 2} needed")
    clock = Clock(falling)
    start = falling[settle]
    windows = chop_windows(time, wave["chop"], vdd, start)

    # TURNS
    turns = find_turns(time, wave, vdd, start)
    if not turns:
        raise DataError("the exchange never turns after the clock starts")
    figures = [measure_turn(time, wave, vdd, clock, turn) for turn in turns]
    starts = np.array([turn["open"] for turn in turns])

    # FIRST TURN AFTER EACH RISE OF CHOP
    first_edges = []
    held = [(start, windows[0][0], STATE1)]
    for rise, fall in windows:
        later = np.flatnonzero((starts > rise) & (starts < fall))
        if later.size == 0:
            held.append((rise, fall, STATE1))
            continue
        first = turns[later[0]]
        if first["old"] != "ps":
            raise DataError(f"the first turn after CHOP rises at {rise:g} s opens PX, so state 1 was not held")
        first_edges.append(clock.edges_between(rise, first["open"]))
        held.append((rise, first["open"] - FIRST_GUARD, STATE1))
    if not first_edges:
        raise DataError("no turn while CHOP is high")

    # HELD WHILE CHOP IS LOW
    for index, (rise, fall) in enumerate(windows):
        exits = falling[falling > fall]
        following = windows[index + 1][0] if index + 1 < len(windows) else time[-1]
        if exits.size and exits[0] + EXIT_ALLOWANCE < following:
            held.append((exits[0] + EXIT_ALLOWANCE, following, STATE1))
    errors = off_state(time, wave, vdd, clock, held)

    # EACH STATE BETWEEN TURNS WHILE CHOP IS HIGH
    states = []
    for rise, fall in windows:
        inside = [turn for turn in turns if rise < turn["open"] < fall]
        ends = [turn["open"] for turn in inside[1:]] + [fall]
        for turn, end in zip(inside, ends):
            states.append((turn["close"] + FIRST_GUARD, end - FIRST_GUARD, STATE2 if turn["new"] == "px" else STATE1))
    state_errors = off_state(time, wave, vdd, clock, states)

    # PERIOD AND DUTY OF STATE 1 OVER EVERY WHOLE PERIOD
    periods, duties, spans = [], [], []
    for index in range(len(turns) - 2):
        one, two, three = turns[index:index + 3]
        if not any(rise < one["open"] and three["close"] < fall for rise, fall in windows):
            continue
        whole = figures[index + 2]["position"] - figures[index]["position"]
        state1 = figures[index + 1]["position"] - figures[index]["position"]
        if one["old"] == "ps":
            state1 = whole - state1
        periods.append(whole)
        duties.append(100 * (state1 / whole - 0.5))
        spans.append((one["open"], three["open"]))
    if not periods:
        raise DataError("no whole chop period while CHOP is high")

    # SUPPLY CURRENT
    supply_low = running_mean(time, wave["supply"], clock, start, windows[0][0])
    supply_high = running_mean(time, wave["supply"], clock, *spans[0])

    # CHOP EDGES, AND THE TURNS BACK AFTER CHOP FALLS
    chopped = [figure for turn, figure in zip(turns, figures) if any(rise < turn["open"] < fall for rise, fall in windows)]
    exits = []
    for turn in turns:
        before = [fall for rise, fall in windows if fall < turn["open"]]
        if before and not any(rise < turn["open"] < fall for rise, fall in windows):
            exits.append(turn["open"] - before[-1])

    # MATCHED LINES
    skew, offset = pair_matching(time, wave, vdd, start, time[-1])

    gaps = [figure["gap"] for figure in figures]
    state = clock.period * float(np.mean(periods)) / 2
    return state, [
        ("period_cycles", float(np.mean(periods))),
        ("period_spread_cycles", float(np.max(periods) - np.min(periods))),
        ("duty_error_pct", float(max(duties, key=abs))),
        ("gap_min_ns", 1e9 * min(gaps)),
        ("gap_max_ns", 1e9 * max(gaps)),
        ("c_margin_ns", 1e9 * min(figure["c_margin"] for figure in figures)),
        ("bbm_margin_ns", 1e9 * min(figure["bbm"] for figure in figures)),
        ("delay_ns", 1e9 * max(figure["delay"] for figure in chopped)),
        ("sequence_ns", 1e9 * max(figure["sequence"] for figure in chopped)),
        ("skew_ps", 1e12 * skew),
        ("crossing_offset_pct", offset),
    ] + [("first_edge_cycles", float(count)) for count in first_edges] + [
        ("reset_errors", float(errors)),
        ("state_errors", float(state_errors)),
        ("turns", float(len(turns))),
        ("supply_low_ua", 1e6 * supply_low),
        ("supply_high_ua", 1e6 * supply_high),
    ] + ([("exit_ns", 1e9 * max(exits))] if exits else [])


def measure(argv):
    parser = Parser(prog="chop_clock_figures.py")
    parser.add_argument("--ramp-end", type=float, required=True, help="end of the supply ramp (s)")
    parser.add_argument("--settle", type=int, default=3, help="clock cycles after the ramp before the checks")
    parser.add_argument("--file", default="chop_clock.dat")
    parser.add_argument("--hold", nargs="+", default=["chop_clock_held.dat", "chop_clock_running.dat"],
                        help="node files of the clock stops, one for each")
    args = parser.parse_args(argv)
    if args.settle < 0:
        raise DataError("--settle must be at least 0")

    table = Table(args.file)
    with about(table.path):
        state, figures = measure_figures(table, args.ramp_end, args.settle)
    droop = max(hold_droop(path, state) for path in args.hold)
    return figures + [("hold_droop_mv", 1e3 * droop)]


if __name__ == "__main__":
    run(measure)
