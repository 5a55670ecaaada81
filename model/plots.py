import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model.bench import RECORD, SETTLE, SIGNAL_BIN, sine
from model.loop import simulate
from model.parameters import Parameters
from model.spectrum import power_spectrum, thd_db

AMPLITUDES = [0.005, 0.010, 0.020, 0.030, 0.035, 0.040, 0.045]  # V


def spectrum_plot(parameters, path, seed):
    """Plain and chopped output spectra side by side, both with the input-referred noise."""
    figure, panels = plt.subplots(1, 2, figsize=(9.6, 3.6), sharey=True)
    for axes, chop, mode in ((panels[0], False, "plain"), (panels[1], True, f"chopped, N = {parameters.chop_divide}")):
        run = simulate(parameters.replace(chop=chop), sine(parameters), SETTLE + RECORD, seed=seed)
        spectrum = power_spectrum(run.bits[SETTLE:])
        frequency = np.arange(spectrum.size) * parameters.fs / RECORD
        level = 10 * np.log10(spectrum / np.max(spectrum) + 1e-30)
        axes.semilogx(frequency[1:], level[1:], linewidth=0.6)
        axes.set_xlim(5, parameters.fs / 2)
        axes.set_ylim(-160, 5)
        axes.set_xlabel("frequency (Hz)")
        axes.set_title(f"{mode}, with input-referred noise", fontsize=9)
        axes.grid(True, which="both", linewidth=0.3)
    panels[0].set_ylabel("dB below the 40 mV tone")
    figure.suptitle(f"model, {parameters.corner}: 40 mV at 99.2 Hz, 2^17 cycles, Blackman-Harris", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def amplitude_plot(parameters, path, seed):
    quiet, noisy = [], []
    for amplitude in AMPLITUDES:
        for noise, results in ((False, quiet), (True, noisy)):
            run = simulate(parameters, sine(parameters, amplitude), SETTLE + RECORD, seed=seed, noise=noise)
            results.append(thd_db(run.bits[SETTLE:], SIGNAL_BIN))

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    millivolts = 1e3 * np.array(AMPLITUDES)
    axes.plot(millivolts, quiet, "o-", label="distortion alone (thd_db)")
    axes.plot(millivolts, noisy, "s--", label="with input-referred noise in the harmonic bins")
    axes.axhline(-72, color="k", linewidth=0.8, label="limit")
    axes.set_xlabel("input amplitude (mV)")
    axes.set_ylabel("THD, harmonics 2 to 9 (dB)")
    axes.set_title(f"model, {parameters.corner}: sine at 99.2 Hz", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots of the model from a model bench run")
    parser.add_argument("parameters", help="parameters.json written by the model bench")
    parser.add_argument("folder", help="where the PNG files go")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        parameters = Parameters.from_json(args.parameters)
    except (OSError, ValueError, TypeError) as error:
        print(f"plots: cannot read {args.parameters}: {error}", file=sys.stderr)
        return 1

    spectrum_plot(parameters, os.path.join(args.folder, f"model_spectrum_{parameters.corner}.png"), args.seed)
    amplitude_plot(parameters, os.path.join(args.folder, f"model_thd_{parameters.corner}.png"), args.seed)
    return 0


if __name__ == "__main__":
    sys.exit(main())
