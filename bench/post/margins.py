#!/usr/bin/env python3
import numpy as np

from spicedata import DataError, about, Parser, Table, check_operating_point, run


def phase_margin(frequency, loop):
    """Least of 180 + phase over every unity crossing of |T|, with T the loop gain of 1/(1 + T)."""
    angle = np.angle(loop)
    if angle[0] <= -np.pi:
        angle[0] = np.pi
    phase = np.degrees(np.unwrap(angle))

    level = np.log(np.abs(loop))
    above = level >= 0
    index = np.flatnonzero(above[:-1] != above[1:])
    if index.size == 0:
        raise DataError(f"|T| does not cross 1 between {frequency[0]:g} and {frequency[-1]:g} Hz")

    fraction = level[index] / (level[index] - level[index + 1])
    crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
    return float(np.min(180 + crossing_phase))


def read_response(name, column):
    table = Table(name)
    frequency = table.increasing_scale()
    if frequency[0] <= 0:
        raise DataError(f"{table.path}: frequencies must be positive")
    values = table.column(column)
    if np.any(values == 0):
        raise DataError(f"{table.path}: column {column} has zero values")
    return table, frequency, values


def loop_margin(name):
    table, frequency, _ = read_response(name, "loop")
    with about(table.path):
        return phase_margin(frequency, table.complex("loop"))


def measure(argv):
    parser = Parser(prog="margins.py")
    parser.add_argument("--op", help="servoed operating point, 'name = value' lines in mV")
    parser.add_argument("--limit-mv", type=float, default=50)
    parser.add_argument("--gain", help="OTA gain, column gain")
    parser.add_argument("--dm", help="differential loop gain, column loop")
    parser.add_argument("--cm", nargs="+", default=[], help="common-mode loop gains, column loop")
    args = parser.parse_args(argv)
    if not (args.op or args.gain or args.dm or args.cm):
        raise DataError("nothing to measure, give --op, --gain, --dm or --cm")

    if args.op:
        check_operating_point(args.op, args.limit_mv)

    figures = []
    if args.gain:
        _, _, gain = read_response(args.gain, "gain")
        figures.append(("dc_gain_db", 20 * np.log10(np.abs(gain[0]))))
    if args.dm:
        figures.append(("pm_deg", loop_margin(args.dm)))
    if args.cm:
        figures.append(("cm_pm_deg", min(loop_margin(name) for name in args.cm)))
    return figures


if __name__ == "__main__":
    run(measure)
