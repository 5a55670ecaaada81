import numpy as np

DECIMATION = 250
ORDER = 3
WIDTH = 25
FULL_SCALE = DECIMATION ** ORDER
LONGEST = 3_000_000  # samples, for which the third cumulative sum stays inside int64


def levels_to_samples(bits):
    """Bitstream samples of +-1 from an array of +-1 or of BS levels (1 is +1, 0 is -1)."""
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"bitstream must be a non-empty 1-D array, got shape {array.shape}")
    if not (np.issubdtype(array.dtype, np.integer) or np.issubdtype(array.dtype, np.floating)
            or array.dtype == bool):
        raise ValueError(f"bitstream must be numeric, got {array.dtype}")
    values = set(np.unique(array).tolist())
    if values <= {-1, 1}:
        return array.astype(np.int64)
    if values <= {0, 1}:
        return 2 * array.astype(np.int64) - 1
    strange = sorted(values - {-1, 0, 1}, key=str)[:5] or sorted(values)
    raise ValueError(f"bitstream holds values other than +-1 or BS levels 0/1: {strange}")


def words(bits):
    """Output words of the sinc3 decimator, one for every 250 samples.

    Word k weighs samples 250k - 498 to 250k + 249 with the sinc3 kernel, samples before the
    first counting as zero, as in the RTL after reset. The last sample of word k is the one
    taken at clock edge 250k + 249 after reset release.
    """
    samples = levels_to_samples(bits)
    if samples.size > LONGEST:
        raise ValueError(f"bitstream of {samples.size} samples is longer than {LONGEST}")

    # INTEGRATORS
    total = samples
    for _ in range(ORDER):
        total = np.cumsum(total)

    # DECIMATION AND COMBS
    word = total[DECIMATION - 1::DECIMATION]
    for _ in range(ORDER):
        word = np.diff(word, prepend=0)
    return word

