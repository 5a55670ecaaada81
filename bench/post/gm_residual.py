#!/usr/bin/env python3
import numpy as np

from spicedata import DataError, about, Parser, Table, run


def residual_pct(sweep, current_in, current_fb, span):
    _, error = residual_curve(sweep, current_in, current_fb, span)
    return float(np.max(np.abs(error)))


def residual_curve(sweep, current_in, current_fb, span):
    """Input against replica current after a linear fit, in per cent of full-scale current."""
    order = np.argsort(sweep)
    sweep, current_in, current_fb = sweep[order], current_in[order], current_fb[order]

    # Printed sweep values carry rounding, so the ends are matched to a part per million of the span.
    tolerance = 1e-6 * span
    if sweep[0] > -span + tolerance or sweep[-1] < span - tolerance:
        raise DataError(f"the sweep covers {sweep[0]:g} to {sweep[-1]:g} V and does not reach +-{span:g} V")
    inside = np.abs(sweep) <= span + tolerance
    if np.count_nonzero(inside) < 3:
        raise DataError(f"fewer than 3 sweep points within +-{span:g} V")

    full_scale = (np.interp(span, sweep, current_in) - np.interp(-span, sweep, current_in)) / 2
    if full_scale == 0:
        raise DataError("full-scale current is zero")

    difference = current_in[inside] - current_fb[inside]
    slope, intercept = np.polyfit(sweep[inside], difference, 1)
    error = difference - (intercept + slope * sweep[inside])
    return sweep[inside], 100 * error / abs(full_scale)


def measure(argv):
    parser = Parser(prog="gm_residual.py")
    parser.add_argument("file")
    parser.add_argument("--span", type=float, default=40e-3, help="half range of the fit (V)")
    args = parser.parse_args(argv)
    if args.span <= 0:
        raise DataError("--span must be positive")

    table = Table(args.file)
    with about(table.path):
        value = residual_pct(table.scale, table.real("iin"), table.real("ifb"), args.span)
    return [("residual_pct", value)]


if __name__ == "__main__":
    run(measure)
