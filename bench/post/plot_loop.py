#!/usr/bin/env python3
import os

from matplotlib.figure import Figure

from loop_figures import read_loop
from spicedata import DataError, Parser, locate, run

LOOP_FILES = {
    "loop_p32.dat": "+32 mV",
    "loop_m30.dat": "-30 mV",
    "loop_run.dat": "single run",
}


def draw(runs, output, ramp_end):
    figure = Figure(figsize=(9, 6), dpi=100)
    axes = figure.subplots(2, len(runs), sharex="col", squeeze=False, gridspec_kw={"height_ratios": [1, 2]})
    for column, (label, table, wave) in enumerate(runs):
        time = table.scale * 1e6
        bits, integrators = axes[0, column], axes[1, column]

        bits.plot(time, wave["bs"], color="black", linewidth=0.5)
        bits.set_title(label, fontsize=10)
        bits.set_ylabel("BS (V)")

        integrators.plot(time, wave["outp"] - wave["outn"], color="C0", linewidth=0.8, label="X1")
        integrators.plot(time, wave["x2p"] - wave["x2n"], color="C1", linewidth=0.8, label="X2")
        faint = {"linewidth": 0.6, "alpha": 0.4}
        integrators.plot(time, (wave["outp"] + wave["outn"]) / 2, color="C0", label="X1 CM", **faint)
        integrators.plot(time, (wave["x2p"] + wave["x2n"]) / 2, color="C1", label="X2 CM", **faint)
        integrators.plot(time, (wave["sump"] + wave["sumn"]) / 2, color="grey", label="SUM CM", **faint)
        integrators.set_xlabel("time (us)")
        integrators.set_ylabel("V")
        integrators.legend(fontsize=7, loc="center right")

        if ramp_end is not None:
            for axis in (bits, integrators):
                axis.axvline(ramp_end * 1e6, color="grey", linestyle=":", linewidth=0.8)

    figure.tight_layout()
    try:
        figure.savefig(output)
    except OSError as error:
        raise DataError(f"cannot write {output}: {error.strerror}") from None


def measure(argv):
    parser = Parser(prog="plot_loop.py")
    parser.add_argument("rundir")
    parser.add_argument("output")
    parser.add_argument("--ramp-end", type=float, help="end of the supply ramp (s)")
    args = parser.parse_args(argv)

    folder = os.path.abspath(locate(args.rundir))
    names = [name for name in LOOP_FILES if os.path.isfile(os.path.join(folder, name))]
    if not names:
        raise DataError(f"no loop file ({', '.join(LOOP_FILES)}) in {folder}")
    runs = [(LOOP_FILES[name], *read_loop(os.path.join(folder, name))) for name in names]
    draw(runs, locate(args.output), args.ramp_end)
    return []


if __name__ == "__main__":
    run(measure)
