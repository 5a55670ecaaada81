#!/usr/bin/env python3
import numpy as np

from gm_residual import residual_pct
from spicedata import DataError, about, Parser, Table, run

STATES = ("straight", "crossed")


def state_figures(sweep, current_in, current_fb, span):
    """Residual, input-referred offset and the signs of both transconductances in one state.

    Each current is read at the summing nodes with the other pair at zero, so the loop's net
    current is their sum.
    """
    residual = residual_pct(sweep, current_in, -current_fb, span)
    inside = np.abs(sweep) <= span * (1 + 1e-6)
    slope_in = np.polyfit(sweep[inside], current_in[inside], 1)[0]
    slope_fb = np.polyfit(sweep[inside], current_fb[inside], 1)[0]
    order = np.argsort(sweep)
    offset = np.interp(0.0, sweep[order], current_in[order]) / slope_in
    return residual, offset, np.sign(slope_in), np.sign(slope_fb)


def measure(argv):
    parser = Parser(prog="chop_residual.py")
    parser.add_argument("straight", help="wrdata file of the straight state")
    parser.add_argument("crossed", help="wrdata file of the crossed state")
    parser.add_argument("--span", type=float, default=40e-3, help="half range of the fit (V)")
    args = parser.parse_args(argv)
    if args.span <= 0:
        raise DataError("--span must be positive")

    results = {}
    for state, name in zip(STATES, (args.straight, args.crossed)):
        table = Table(name)
        with about(table.path):
            results[state] = state_figures(table.scale, table.real("iin"), table.real("ifb"), args.span)

    # A and C turn the input pair's current over together, and B and C the replica's, so the
    # sign of each net transconductance must not change with the state.
    reference = results["straight"][2:]
    errors = sum(int(sign != ref) for state in STATES for sign, ref in zip(results[state][2:], reference))

    figures = [("residual_pct", max(results[state][0] for state in STATES))]
    for state in STATES:
        residual, offset, _, _ = results[state]
        figures += [(f"residual_{state}_pct", residual), (f"offset_{state}_uv", 1e6 * offset)]
    return figures + [("polarity_errors", errors)]


if __name__ == "__main__":
    run(measure)
