#!/usr/bin/env python3
from loop_figures import measure_run
from spicedata import DataError, Parser, run


def measure(argv):
    parser = Parser(prog="chop_start_figures.py")
    parser.add_argument("--ramp-end", type=float, required=True, help="end of the supply ramp (s)")
    parser.add_argument("--chop-rise", type=float, required=True, help="time at which CHOP rises (s)")
    parser.add_argument("--settle", type=int, default=50, help="cycles left out after the ramp")
    parser.add_argument("--recover", type=int, default=150, help="cycles left out after CHOP rises")
    parser.add_argument("--cycles", type=int, default=200)
    parser.add_argument("--vref", type=float, default=50e-3, help="REFP - REFN (V)")
    parser.add_argument("--file", default="loop_chop_start.dat")
    args = parser.parse_args(argv)
    if args.settle < 0 or args.recover < 0 or args.cycles < 2:
        raise DataError("--settle and --recover must be at least 0 and --cycles at least 2")

    plain, plain_headroom, _ = measure_run(args.file, args.ramp_end, args.settle, args.cycles)
    chopped, chopped_headroom, _ = measure_run(args.file, args.chop_rise, args.recover, args.cycles)
    return [
        ("mean_plain", plain),
        ("mean_chopped", chopped),
        ("input_plain_mv", 1e3 * plain * args.vref),
        ("input_chopped_mv", 1e3 * chopped * args.vref),
        ("headroom_v", min(plain_headroom, chopped_headroom)),
    ]


if __name__ == "__main__":
    run(measure)
