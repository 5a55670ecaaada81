import os
import resource

import numpy as np

from model import characterise
from model.loop import simulate
from model.spectrum import snr_db, thd_db

SETTLE = 4096
RECORD = 2 ** 17
SIGNAL_BIN = 13  # 99.2 Hz at 1 MHz
AMPLITUDE = 0.040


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


def measure(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    if argv or not folder:
        raise characterise.DataError("takes no arguments and runs as a command bench, in SIGNOFF_DIR")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    report = {}
    parameters = characterise.characterise(folder, report)
    parameters.to_json(os.path.join(folder, "parameters.json"))
    try:
        results = figures(parameters, seed=seed)
    except ValueError as error:
        raise characterise.DataError(f"the model run failed: {error}") from None

    usage = resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    return characterise.figures(parameters) + sorted(report.items()) + list(results.items()) + [("cpu_s", usage)]


if __name__ == "__main__":
    characterise.run(measure)
