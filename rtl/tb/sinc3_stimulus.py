import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model import loop, parameters, sinc3  # noqa: E402

SECONDS = 0.5  # 2000 words at 4 kS/s
SEED = 1


def level(time):
    """Input in volts: a 40 mV sine, DC levels and ramps, all inside the 40 mV full scale."""
    time = np.asarray(time, dtype=float)
    segments = [
        (0.0, 0.25, lambda t: 40e-3 * np.sin(2 * np.pi * 100.0 * t)),
        (0.25, 0.275, lambda t: np.zeros_like(t)),
        (0.275, 0.3, lambda t: np.full_like(t, 25e-3)),
        (0.3, 0.325, lambda t: np.full_like(t, -37e-3)),
        (0.325, 0.35, lambda t: np.full_like(t, 38e-3)),
        (0.35, 0.45, lambda t: -40e-3 + 80e-3 * (t - 0.35) / 0.1),
        (0.45, np.inf, lambda t: 40e-3 - 80e-3 * (t - 0.45) / 0.05),
    ]
    conditions = [(time >= start) & (time < end) for start, end, _ in segments]
    choices = [shape(time) for _, _, shape in segments]
    return np.select(conditions, choices, default=0.0)


def main():
    parser = argparse.ArgumentParser(prog="sinc3_stimulus.py")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="where bits.txt and words.txt go (default: $SIGNOFF_DIR)")
    args = parser.parse_args()
    if not args.folder:
        parser.error("no folder given and SIGNOFF_DIR is not set")
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)

    design = parameters.design()
    cycles = round(SECONDS * design.fs)
    bits = np.asarray(loop.simulate(design, level, cycles, seed=SEED).bits)
    if bits.shape != (cycles,):
        sys.exit(f"sinc3_stimulus.py: the loop gave {bits.shape} bits for {cycles} cycles")
    try:
        words = sinc3.words(bits)
    except ValueError as error:
        sys.exit(f"sinc3_stimulus.py: {error}")
    if np.abs(words).max() > sinc3.FULL_SCALE:
        sys.exit("sinc3_stimulus.py: a word is beyond full scale")

    # BS LEVELS AND 25-BIT WORDS
    mask = (1 << sinc3.WIDTH) - 1
    (folder / "bits.txt").write_text("\n".join("1" if bit > 0 else "0" for bit in bits.tolist()) + "\n")
    (folder / "words.txt").write_text("".join(f"{word & mask:07x}\n" for word in words.tolist()))


if __name__ == "__main__":
    main()
