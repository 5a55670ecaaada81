import math
import os
import resource

import numpy as np

from model import characterise, sinc3
from model.loop import simulate
from model.spectrum import snr_db, thd_db
from spicedata import DataError, Parser  # on the path through model.characterise

SETTLE = 4096
RECORD = 2 ** 17
SIGNAL_BIN = 13  # 99.2 Hz at 1 MHz
AMPLITUDE = 0.040

# CHOPPED MODE
# The record at DC holds whole chop periods for N = 10, 50 and 250 and whole words of the
# decimator. Two seeds of a 2^17 record gave SNRs up to 2.7 dB apart, so the SNR is the worse
# of two seeds.
DC_INPUT = 0.032
DC_SETTLE = 4000
DC_RECORD = 32000
SECOND_SEED = 1000  # added to the first


def sine(parameters, amplitude=AMPLITUDE, signal_bin=SIGNAL_BIN, record=RECORD):
    frequency = signal_bin * parameters.fs / record
    return lambda time: amplitude * np.sin(2 * np.pi * frequency * time)


def figures(parameters, seed=1, amplitude=AMPLITUDE):
    """THD of the noiseless loop, and SNR and THD with the input-referred noise added."""
    quiet = simulate(parameters, sine(parameters, amplitude), SETTLE + RECORD, noise=False)
    noisy = simulate(parameters, sine(parameters, amplitude), SETTLE + RECORD, seed=seed, noise=True)
    return {
        "thd_db": thd_db(quiet.bits[SETTLE:], SIGNAL_BIN),
        "snr_db": snr_db(noisy.bits[SETTLE:], SIGNAL_BIN, parameters.fs),
        "thd_with_noise_db": thd_db(noisy.bits[SETTLE:], SIGNAL_BIN),
        "x1_peak_v": float(np.max(np.abs(quiet.x1[SETTLE:]))),
        "x2_peak_v": float(np.max(np.abs(quiet.x2[SETTLE:]))),
    }


# CHOP TONES
def chop_pattern(values, divide, start, record):
    """The mean of values over each chop period of the record, one value a cycle of the period."""
    periods = record // divide
    if periods < 2:
        raise ValueError(f"a record of {record} cycles holds fewer than two chop periods of {divide}")
    return np.asarray(values[start:start + periods * divide], dtype=float).reshape(periods, divide).mean(axis=0)


def tone_amplitude(pattern):
    """Amplitude of the fundamental of one period of a periodic pattern."""
    return float(2 * np.abs(np.fft.rfft(pattern)[1]) / len(pattern))


def word_tone(bits, divide):
    """Peak of the decimated words' part that repeats with the chop period, mean removed, in full scales.

    A chop period that divides the decimation repeats in every word and is nulled by the sinc3,
    so this is exactly zero then.
    """
    words = sinc3.words(bits)[sinc3.ORDER:]  # the first words still hold the filter's start
    period = math.lcm(sinc3.DECIMATION, divide) // sinc3.DECIMATION
    count = len(words) // period
    if count < 2:
        raise ValueError(f"{len(words)} words hold fewer than two chop periods")
    pattern = words[:count * period].reshape(count, period).mean(axis=0) / sinc3.FULL_SCALE
    return float(np.max(np.abs(pattern - pattern.mean())))


def chop_figures(parameters, seed=1, amplitude=AMPLITUDE):
    """The figures of the plain mode for the chopped loop with the SNR of two seeds, and its gain
    error from gate charge, X1 ripple and chop tone, read at DC over whole chop periods.
    """
    p = parameters
    results = figures(p, seed, amplitude)
    second = simulate(p, sine(p, amplitude), SETTLE + RECORD, seed=seed + SECOND_SEED, noise=True)
    seeds = (results["snr_db"], snr_db(second.bits[SETTLE:], SIGNAL_BIN, p.fs))
    results.update({"snr_db": min(seeds), "snr_first_seed_db": seeds[0], "snr_second_seed_db": seeds[1]})

    run = simulate(p, DC_INPUT, DC_SETTLE + DC_RECORD, noise=False)
    uncharged = simulate(p.replace(gate_in=0.0, gate_fb=0.0), DC_INPUT, DC_SETTLE + DC_RECORD, noise=False)
    window = slice(DC_SETTLE, DC_SETTLE + DC_RECORD)
    bits = chop_pattern(run.bits, p.chop_divide, DC_SETTLE, DC_RECORD)
    x1 = chop_pattern(run.x1, p.chop_divide, DC_SETTLE, DC_RECORD)
    results.update({
        "gain_error_pct": 100 * (np.mean(run.bits[window]) / np.mean(uncharged.bits[window]) - 1),
        "x1_ripple_mv": 1e3 * float(np.ptp(x1)),
        "chop_tone_bs_uv": 1e6 * p.vref * tone_amplitude(bits),
        "chop_tone_words_uv": 1e6 * p.vref * word_tone(run.bits[window], p.chop_divide),
        "chop_hz": p.fs / p.chop_divide,
    })
    return results


def measure(argv):
    parser = Parser(prog="model.bench")
    parser.add_argument("--chop", action="store_true", help="CHOP high")
    parser.add_argument("--divide", type=int, help="chop divider N (with --chop)")
    parser.add_argument("--gap", type=float, help="share gap in s (with --chop)")
    parser.add_argument("--no-share", action="store_true", help="gates not joined over the gap (with --chop)")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DataError("runs as a command bench, in SIGNOFF_DIR")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    report = {}
    parameters = characterise.characterise(folder, report, chop=args.chop)
    if args.chop:
        parameters = parameters.replace(chop=True)
        if args.divide is not None:
            parameters = parameters.replace(chop_divide=args.divide)
        if args.gap is not None:
            parameters = parameters.replace(chop_gap=args.gap)
        if args.no_share:
            parameters = parameters.replace(chop_share=False)
    parameters.to_json(os.path.join(folder, "parameters.json"))
    try:
        results = chop_figures(parameters, seed=seed) if args.chop else figures(parameters, seed=seed)
    except ValueError as error:
        raise DataError(f"the model run failed: {error}") from None

    usage = resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    return characterise.figures(parameters) + sorted(report.items()) + list(results.items()) + [("cpu_s", usage)]


if __name__ == "__main__":
    characterise.run(measure)
