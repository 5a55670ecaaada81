#!/usr/bin/env python3
import numpy as np

from spicedata import DataError, Parser, Table, about, run

COLUMNS = ("vdd", "supply", "clk", "chop", "ph", "phb")
HOLD_NODES = ("count4", "second4", "phase", "phasesecond")
HIGH, LOW = 0.8, 0.2  # fractions of VDD that count as a held phase line
EXIT_ALLOWANCE = 100e-9  # after the first falling clock edge that samples CHOP low, s
HOLD_SAMPLE = 5e-9  # storage nodes are read this long before each falling clock edge, s


def crossings(time, values, vdd):
    """Mid-supply crossing times and directions (+1 rising, -1 falling)."""
    level = values - vdd / 2
    above = level >= 0
    index = np.flatnonzero(above[:-1] != above[1:])
    fraction = -level[index] / (level[index + 1] - level[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, np.where(above[index + 1], 1, -1)


def last_before(edges, times):
    """The latest edge before each time, NaN where there is none."""
    index = np.searchsorted(edges, times) - 1
    return np.where(index >= 0, edges[np.clip(index, 0, None)], np.nan)


def mean_over(time, values, start, end):
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    return np.trapezoid(np.interp(points, time, values), points) / (end - start)


def chop_windows(time, chop, vdd, start):
    """(rise, fall) of each interval with CHOP high after start; fall is the end of the data if it stays high."""
    times, directions = crossings(time, chop, vdd)
    if np.interp(start, time, chop) > np.interp(start, time, vdd) / 2:
        raise DataError("CHOP is already high when the clock starts, so no reset is seen")
    times, directions = times[times > start], directions[times > start]
    rises = times[directions > 0]
    if rises.size == 0:
        raise DataError("CHOP never rises")
    windows = []
    for rise in rises:
        falls = times[(directions < 0) & (times > rise)]
        windows.append((rise, falls[0] if falls.size else time[-1]))
    return windows


def measure_figures(table, ramp_end, settle):
    time = table.increasing_scale(strict=False)
    wave = {name: table.real(name) for name in COLUMNS}
    vdd = wave["vdd"]

    # CLOCK
    clock_times, clock_directions = crossings(time, wave["clk"], vdd)
    clock_times, clock_directions = clock_times[clock_times > ramp_end], clock_directions[clock_times > ramp_end]
    falling = clock_times[clock_directions < 0]
    if falling.size < settle + 2:
        raise DataError(f"{falling.size} falling clock edges after {ramp_end:g} s, at least {settle + 2} needed")
    period = float(np.median(np.diff(falling)))
    start = falling[settle]
    windows = chop_windows(time, wave["chop"], vdd, start)

    # PHASE EDGES
    ph_times, ph_directions = crossings(time, wave["ph"], vdd)
    phb_times, phb_directions = crossings(time, wave["phb"], vdd)
    ph_keep, phb_keep = ph_times > start, phb_times > start
    ph_times, ph_directions = ph_times[ph_keep], ph_directions[ph_keep]
    phb_times, phb_directions = phb_times[phb_keep], phb_directions[phb_keep]
    if ph_times.size == 0:
        raise DataError("PH never crosses mid-supply after the clock starts")

    # FIRST EDGE, PERIOD AND DUTY OF EACH CHOPPED INTERVAL
    first_edges, periods, duties = [], [], []
    for rise, fall in windows:
        inside = (ph_times > rise) & (ph_times < fall)
        edges, directions = ph_times[inside], ph_directions[inside]
        if edges.size == 0:
            continue
        if directions[0] > 0:
            raise DataError(f"PH rises at {edges[0]:g} s as its first edge after CHOP rises at {rise:g} s")
        first_edges.append(int(np.count_nonzero((falling > rise) & (falling < edges[0]))))
        for index in range(edges.size - 2):
            whole = edges[index + 2] - edges[index]
            periods.append(whole / period)
            high = edges[index + 1] - edges[index] if directions[index] > 0 else edges[index + 2] - edges[index + 1]
            duties.append(100 * (high / whole - 0.5))
    if not periods:
        raise DataError("no whole chop period while CHOP is high")
    worst_duty = max(duties, key=abs)

    # DELAY AFTER THE FALLING CLOCK EDGE
    all_edges = np.concatenate((ph_times, phb_times))
    delays = all_edges - last_before(falling, all_edges)
    if np.any(np.isnan(delays)):
        raise DataError("a phase edge comes before the first falling clock edge")

    # SKEW, EACH PH CROSSING AGAINST THE NEAREST OPPOSITE PHB CROSSING
    skews = []
    for edge, direction in zip(ph_times, ph_directions):
        opposite = phb_times[phb_directions == -direction]
        skews.append(np.min(np.abs(opposite - edge)) if opposite.size else np.inf)

    # RESET: PH HIGH AND PHB LOW WHILE CHOP IS LOW AND UNTIL THE FIRST EDGE
    held = [(start, windows[0][0])]
    for (rise, fall), following in zip(windows, windows[1:] + [(time[-1], time[-1])]):
        exits = falling[falling > fall]
        if exits.size and exits[0] + EXIT_ALLOWANCE < following[0]:
            held.append((exits[0] + EXIT_ALLOWANCE, following[0]))
    for rise, fall in windows:
        later = ph_times[ph_times > rise]
        held.append((rise, min(later[0] - 5e-9, fall) if later.size else fall))
    errors = 0
    for begin, end in held:
        inside = (time >= begin) & (time <= end)
        bad = (wave["ph"][inside] < HIGH * vdd[inside]) | (wave["phb"][inside] > LOW * vdd[inside])
        if np.any(bad):
            errors += np.unique(np.floor((time[inside][bad] - start) / period)).size

    # SUPPLY CURRENT
    low_edges = falling[(falling >= start) & (falling < windows[0][0])]
    if low_edges.size < 2:
        raise DataError("less than one whole clock cycle with CHOP low")
    supply_low = mean_over(time, wave["supply"], low_edges[0], low_edges[-1])
    rise, fall = windows[0]
    inside = (ph_times > rise) & (ph_times < fall) & (ph_directions < 0)
    periodic = ph_times[inside]
    if periodic.size < 2:
        raise DataError("less than one whole chop period in the first chopped interval")
    supply_high = mean_over(time, wave["supply"], periodic[0] - 100e-9, periodic[-1] - 100e-9)

    # HOLD OF THE STORAGE NODES
    droop = 0.0
    samples = falling[falling > start] - HOLD_SAMPLE
    supply_then = np.interp(samples, time, vdd)
    for name in HOLD_NODES:
        level = np.interp(samples, time, table.real(name))
        droop = max(droop, float(np.max(np.minimum(level, supply_then - level))))

    return [
        ("period_cycles", float(np.mean(periods))),
        ("period_spread_cycles", float(np.max(periods) - np.min(periods))),
        ("duty_error_pct", float(worst_duty)),
        ("delay_ns", 1e9 * float(np.max(delays))),
        ("skew_ps", 1e12 * float(np.max(skews))),
        ("first_edge_cycles", float(first_edges[0])),
        ("first_edge_spread", float(max(first_edges) - min(first_edges))),
        ("reset_errors", float(errors)),
        ("supply_low_ua", 1e6 * supply_low),
        ("supply_high_ua", 1e6 * supply_high),
        ("hold_droop_mv", 1e3 * droop),
    ]


def measure(argv):
    parser = Parser(prog="chop_clock_figures.py")
    parser.add_argument("--ramp-end", type=float, required=True, help="end of the supply ramp (s)")
    parser.add_argument("--settle", type=int, default=3, help="clock cycles after the ramp before the checks")
    parser.add_argument("--file", default="chop_clock.dat")
    args = parser.parse_args(argv)
    if args.settle < 0:
        raise DataError("--settle must be at least 0")

    table = Table(args.file)
    with about(table.path):
        return measure_figures(table, args.ramp_end, args.settle)


if __name__ == "__main__":
    run(measure)
