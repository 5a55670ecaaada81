#!/usr/bin/env python3
import glob
import os
import re

from matplotlib.figure import Figure

from gm_residual import residual_curve
from spicedata import DataError, Parser, Table, about, run


def runs(folder):
    """gm_match.dat of each run at the corner's own temperature under a signoff sim folder, the nominal run first."""
    paths = sorted(glob.glob(os.path.join(folder, "**", "gm_match.dat"), recursive=True))
    paths = [path for path in paths if "_temp_" not in os.path.basename(os.path.dirname(path))]
    if not paths:
        raise DataError(f"no gm_match.dat under {folder}")
    return sorted(paths, key=lambda path: ("sample" in path, path))


def measure(argv):
    parser = Parser(prog="plot_gm_residual.py")
    parser.add_argument("folder", help="a signoff sim folder of the gm_match bench")
    parser.add_argument("output", help="PNG file")
    parser.add_argument("--span", type=float, default=40e-3)
    args = parser.parse_args(argv)

    figure = Figure(figsize=(6.4, 3.6), dpi=100)
    axes = figure.subplots()
    worst = 0.0
    for path in runs(args.folder):
        table = Table(path)
        with about(table.path):
            sweep, error = residual_curve(table.scale, table.real("iin"), table.real("ifb"), args.span)
        sample = re.search(r"sample_(\d+)", path)
        style = {"color": "0.6", "linewidth": 0.6} if sample else {"color": "C0", "linewidth": 1.6, "label": "no mismatch"}
        axes.plot(1e3 * sweep, error, **style)
        worst = max(worst, float(abs(error).max()))
    axes.axhline(0.02, color="k", linewidth=0.8)
    axes.axhline(-0.02, color="k", linewidth=0.8, label="limit")
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel("residual (% of full-scale current)")
    axes.set_title("extracted core, typical: input against replica after a linear fit, grey: mismatch samples", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output)
    return [("worst_residual_pct", worst)]


if __name__ == "__main__":
    run(measure)
