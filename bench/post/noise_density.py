#!/usr/bin/env python3
import numpy as np

from spicedata import DataError, about, Parser, Table, check_operating_point, run


def density_at(frequency, spectrum, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise DataError(f"{at:g} Hz is outside the data, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(spectrum))))


def filter_density(table, frequency, columns, at):
    """Input-referred density of the named output contributions; each must be there and nonzero."""
    gain = density_at(frequency, table.real("onoise_spectrum"), at) / density_at(frequency, table.real("inoise_spectrum"), at)
    parts = []
    for column in columns:
        spectrum = table.real(column)
        if np.any(spectrum <= 0):
            raise DataError(f"{column} makes no noise, so the filter is missing from the breakdown")
        parts.append(density_at(frequency, spectrum, at))
    return float(np.sqrt(np.sum(np.square(parts)))) / gain


def measure(argv):
    parser = Parser(prog="noise_density.py")
    parser.add_argument("file")
    parser.add_argument("--at", type=float, default=1e3, help="frequency (Hz)")
    parser.add_argument("--op", help="servoed operating point, 'name = value' lines in mV")
    parser.add_argument("--limit-mv", type=float, default=50)
    parser.add_argument("--filter", nargs="+", default=[], metavar="COLUMN",
                        help="output noise of the filter resistors, reported input-referred")
    args = parser.parse_args(argv)

    if args.op:
        check_operating_point(args.op, args.limit_mv)

    table = Table(args.file)
    frequency = table.increasing_scale()
    spectrum = table.real("inoise_spectrum")
    if frequency[0] <= 0 or np.any(spectrum <= 0):
        raise DataError(f"{table.path}: frequencies and noise densities must be positive")
    with about(table.path):
        density = density_at(frequency, spectrum, args.at)
        figures = [("vn_1k_nv", 1e9 * density)]
        if args.filter:
            figures.append(("vn_filter_nv", 1e9 * filter_density(table, frequency, args.filter, args.at)))
    return figures


if __name__ == "__main__":
    run(measure)
