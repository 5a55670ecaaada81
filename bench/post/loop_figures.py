#!/usr/bin/env python3
import numpy as np

from spicedata import DataError, about, Parser, Table, run

LOOP_COLUMNS = ("vdd", "clk", "bs", "outp", "outn", "x2p", "x2n", "sump", "sumn")
OUTPUTS = ("outp", "outn", "x2p", "x2n")
SETTLE_BAND = 20e-3  # V
REFERENCE_CYCLES = 50


def read_loop(name):
    table = Table(name)
    table.increasing_scale(strict=False)
    return table, {column: table.real(column) for column in LOOP_COLUMNS}


def rising_edges(time, clk, vdd):
    level = clk - vdd / 2
    above = level >= 0
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = -level[index] / (level[index + 1] - level[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_bits(time, bs, vdd, edges):
    return np.where(np.interp(edges, time, bs) > np.interp(edges, time, vdd) / 2, 1, -1)


def triangular_mean(bits):
    count = len(bits)
    index = np.arange(count)
    weights = np.minimum(index + 1, count - index)
    return float(np.sum(weights * bits) / np.sum(weights))


def window(time, values, start, end):
    """Samples between start and end, with both ends interpolated."""
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    return points, np.interp(points, time, values)


def settle_edge(time, modes, edges):
    """First edge from which every common mode stays within the band of its final mean."""
    end = edges[-1]
    reference_start = edges[max(len(edges) - 1 - REFERENCE_CYCLES, 0)]
    last_outside = -np.inf
    for name, values in modes.items():
        points, levels = window(time, values, reference_start, end)
        reference = np.trapezoid(levels, points) / (end - reference_start)
        points = np.concatenate((time[(time >= edges[0]) & (time <= end)], edges))
        outside = points[np.abs(np.interp(points, time, values) - reference) > SETTLE_BAND]
        if outside.size and outside.max() >= end:
            raise DataError(f"{name} common mode is still outside {SETTLE_BAND * 1e3:g} mV "
                            "of its final mean at the end of the measured window")
        if outside.size:
            last_outside = max(last_outside, outside.max())
    return int(np.argmax(edges > last_outside))


def measure_run(name, ramp_end, settle, cycles):
    table, wave = read_loop(name)
    time, vdd = table.scale, wave["vdd"]

    # CLOCK EDGES AND BITS
    edges = rising_edges(time, wave["clk"], vdd)
    edges = edges[edges >= ramp_end]
    needed = settle + cycles + 1
    if len(edges) < needed:
        raise DataError(f"{table.path}: {len(edges)} rising clock edges after {ramp_end:g} s, {needed} needed")
    edges = edges[:needed]
    mean = triangular_mean(sample_bits(time, wave["bs"], vdd, edges[settle:-1]))

    # HEADROOM OVER THE MEASURED CYCLES
    headroom = np.inf
    for column in OUTPUTS:
        points, levels = window(time, wave[column], edges[settle], edges[-1])
        supply = np.interp(points, time, vdd)
        headroom = min(headroom, np.min(levels), np.min(supply - levels))

    # COMMON-MODE SETTLING
    modes = {
        "summing-node": (wave["sump"] + wave["sumn"]) / 2,
        "X1": (wave["outp"] + wave["outn"]) / 2,
        "X2": (wave["x2p"] + wave["x2n"]) / 2,
    }
    with about(table.path):
        settled = settle_edge(time, modes, edges)
    return mean, float(headroom), settled


def measure(argv):
    parser = Parser(prog="loop_figures.py")
    parser.add_argument("--ramp-end", type=float, required=True, help="end of the supply ramp (s)")
    parser.add_argument("--settle", type=int, default=50)
    parser.add_argument("--cycles", type=int, default=200)
    parser.add_argument("--vin", type=float, nargs=2, default=[32e-3, -30e-3], help="DC inputs (V)")
    parser.add_argument("--vref", type=float, default=50e-3, help="REFP - REFN (V)")
    parser.add_argument("--files", nargs=2, default=["loop_p32.dat", "loop_m30.dat"])
    args = parser.parse_args(argv)
    if args.settle < 0 or args.cycles < 2:
        raise DataError("--settle must be at least 0 and --cycles at least 2")
    if args.vin[0] == args.vin[1]:
        raise DataError("the two --vin values must differ")

    runs = [measure_run(name, args.ramp_end, args.settle, args.cycles) for name in args.files]
    (m1, headroom1, settled1), (m2, headroom2, settled2) = runs
    (v1, v2) = args.vin

    gain = (m1 - m2) / (v1 - v2)
    if gain == 0 or not np.isfinite(gain):
        raise DataError(f"loop gain is {gain:g} /V, the bitstream means do not follow the input")
    return [
        ("gain_error_pct", 100 * (gain * args.vref - 1)),
        ("offset_mv", 1e3 * (v1 - m1 / gain)),
        ("headroom_v", min(headroom1, headroom2)),
        ("settle_cycles", max(settled1, settled2)),
        ("mean_pos", m1),
        ("mean_neg", m2),
    ]


if __name__ == "__main__":
    run(measure)
