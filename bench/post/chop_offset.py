#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

from loop_figures import rising_edges, sample_bits
from spicedata import DataError, Parser, Table, about, run

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import sinc3  # noqa: E402

WARM_UP_WORDS = 2  # words 0 and 1 weigh samples from before the first one


def measure(argv):
    parser = Parser(prog="chop_offset.py")
    parser.add_argument("--ramp-end", type=float, required=True, help="end of the supply ramp (s)")
    parser.add_argument("--settle", type=int, default=100, help="cycles left out after the ramp")
    parser.add_argument("--vref", type=float, default=50e-3, help="REFP - REFN (V)")
    parser.add_argument("--file", default="chop_offset.dat")
    args = parser.parse_args(argv)
    if args.settle < 0:
        raise DataError("--settle must be at least 0")

    table = Table(args.file)
    with about(table.path):
        time = table.increasing_scale(strict=False)
        vdd, clk, bs = (table.real(name) for name in ("vdd", "clk", "bs"))
        edges = rising_edges(time, clk, vdd)
        edges = edges[edges >= args.ramp_end][args.settle:]
        bits = sample_bits(time, bs, vdd, edges)
        words = sinc3.words(bits)[WARM_UP_WORDS:]
        if len(words) < 3:
            raise DataError(f"{len(bits)} bits after settling give {len(words)} complete sinc3 words, "
                            "at least 3 needed")

    scale = 1e6 * args.vref / sinc3.FULL_SCALE  # uV of input a unit of a word
    return [
        ("offset_uv", scale * float(np.mean(words))),
        ("word_spread_uv", scale * float(np.max(words) - np.min(words))),
        ("bit_mean_uv", 1e6 * args.vref * float(np.mean(bits))),
        ("words", len(words)),
        ("cycles", len(bits)),
    ]


if __name__ == "__main__":
    run(measure)
