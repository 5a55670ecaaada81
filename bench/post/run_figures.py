#!/usr/bin/env python3
from loop_figures import measure_run
from spicedata import DataError, Parser, run


def measure(argv):
    parser = Parser(prog="run_figures.py")
    parser.add_argument("--ramp-end", type=float, required=True, help="end of the supply ramp (s)")
    parser.add_argument("--settle", type=int, default=50)
    parser.add_argument("--cycles", type=int, default=200)
    parser.add_argument("--vref", type=float, default=50e-3, help="REFP - REFN (V)")
    parser.add_argument("--file", default="loop_run.dat")
    args = parser.parse_args(argv)
    if args.settle < 0 or args.cycles < 2:
        raise DataError("--settle must be at least 0 and --cycles at least 2")

    mean, headroom, settled = measure_run(args.file, args.ramp_end, args.settle, args.cycles)
    return [
        ("mean", mean),
        ("input_mv", 1e3 * mean * args.vref),
        ("headroom_v", headroom),
        ("settle_cycles", settled),
    ]


if __name__ == "__main__":
    run(measure)
