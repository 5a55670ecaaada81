#!/usr/bin/env python3
import numpy as np

from gm_residual import residual_pct
from spicedata import DataError, about, Parser, Table, run

STATES = ("state1", "state2")


def state_figures(sweep, current_in, current_fb, span):
    """Residual, input-referred offset and the signs of both transconductances in one state.

    Each current is read at the summing nodes with the other input at zero, so the loop's net
    current is their sum.
    """
    residual = residual_pct(sweep, current_in, -current_fb, span)
    inside = np.abs(sweep) <= span * (1 + 1e-6)
    slope_in = np.polyfit(sweep[inside], current_in[inside], 1)[0]
    slope_fb = np.polyfit(sweep[inside], current_fb[inside], 1)[0]
    order = np.argsort(sweep)
    offset = np.interp(0.0, sweep[order], current_in[order]) / slope_in
    return residual, offset, np.sign(slope_in), np.sign(slope_fb)


def polarity_errors(results):
    """Inputs and states whose sign differs from the bridge's in state 1, or the opposite of it for the filter."""
    bridge = results[STATES[0]][2]
    return sum(int(results[state][2] != bridge) + int(results[state][3] != -bridge) for state in STATES)


def measure(argv):
    parser = Parser(prog="chop_residual.py")
    parser.add_argument("state1", help="wrdata file of state 1 (PS closed, chopper C straight)")
    parser.add_argument("state2", help="wrdata file of state 2 (PX closed, chopper C crossed)")
    parser.add_argument("--span", type=float, default=40e-3, help="half range of the fit (V)")
    args = parser.parse_args(argv)
    if args.span <= 0:
        raise DataError("--span must be positive")

    results = {}
    for state, name in zip(STATES, (args.state1, args.state2)):
        table = Table(name)
        with about(table.path):
            results[state] = state_figures(table.scale, table.real("iin"), table.real("ifb"), args.span)

    figures = [("residual_pct", max(results[state][0] for state in STATES))]
    for state in STATES:
        residual, offset, _, _ = results[state]
        figures += [(f"residual_{state}_pct", residual), (f"offset_{state}_uv", 1e6 * offset)]
    return figures + [("polarity_errors", polarity_errors(results))]


if __name__ == "__main__":
    run(measure)
