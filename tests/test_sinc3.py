import numpy as np
import pytest

from model import sinc3

R = sinc3.DECIMATION


def boxcars():
    kernel = np.ones(1, dtype=np.int64)
    for _ in range(3):
        kernel = np.convolve(kernel, np.ones(R, dtype=np.int64))
    return kernel


# KNOWN ANSWERS
def test_all_ones_settles_at_full_scale():
    words = sinc3.words(np.ones(10 * R, dtype=np.int8))
    assert words.dtype == np.int64
    assert len(words) == 10
    assert np.all(words[2:] == 250 ** 3)
    assert 0 < words[0] < words[1] < 250 ** 3


def test_all_zeros_settles_at_negative_full_scale():
    words = sinc3.words(np.zeros(10 * R, dtype=np.int8))
    assert np.all(words[2:] == -15_625_000)


def test_levels_and_signs_agree():
    random = np.random.default_rng(3)
    levels = random.integers(0, 2, 20 * R)
    assert np.array_equal(sinc3.words(levels), sinc3.words(2 * levels - 1))


def test_constant_density_gives_exact_mean():
    pattern = np.array([1, 1, 1, -1, -1])  # density 0.2
    words = sinc3.words(np.tile(pattern, 12 * R // len(pattern)))
    assert np.all(words[2:] == 3_125_000)


def test_impulse_response_is_three_boxcars():
    kernel = boxcars()
    assert len(kernel) == 748 and kernel.sum() == 250 ** 3
    baseline = sinc3.words(-np.ones(8 * R, dtype=np.int64))
    measured = np.zeros(len(kernel) + 2 * R, dtype=np.int64)
    for position in range(3 * R, 4 * R):
        bits = -np.ones(8 * R, dtype=np.int64)
        bits[position] = 1
        step = sinc3.words(bits) - baseline
        for k, value in enumerate(step):
            tap = R * k + R - 1 - position  # word k ends on sample 250k + 249
            if value:
                assert 0 <= tap < len(kernel)
                measured[tap] += value
            elif 0 <= tap < len(kernel):
                assert kernel[tap] == 0
    assert np.array_equal(measured[:len(kernel)], 2 * kernel)


def test_decimation_phase():
    # word 4 ends on sample 1249 and word 5 begins with sample 752
    bits = -np.ones(10 * R, dtype=np.int64)
    late = bits.copy()
    late[1250] = 1
    last = bits.copy()
    last[1249] = 1
    early = bits.copy()
    early[751] = 1
    first = bits.copy()
    first[752] = 1
    baseline = sinc3.words(bits)
    assert np.array_equal(np.nonzero(sinc3.words(late) - baseline)[0], [5, 6])
    assert np.array_equal(np.nonzero(sinc3.words(last) - baseline)[0], [4, 5, 6])
    assert np.array_equal(np.nonzero(sinc3.words(early) - baseline)[0], [3, 4])
    assert np.array_equal(np.nonzero(sinc3.words(first) - baseline)[0], [3, 4, 5])
    assert (sinc3.words(last) - baseline)[4] == 2


def test_partial_word_is_dropped():
    assert len(sinc3.words(np.ones(3 * R - 1))) == 2
    assert len(sinc3.words(np.ones(R - 1))) == 0


# GARBLED INPUT
@pytest.mark.parametrize("bits", [
    np.array([1, -1, 0, 1] * R),
    np.array([1, 2, 1, -1] * R),
    np.array([0.5, 1.0] * R),
    np.array([1.0, np.nan] * R),
    np.array([]),
    np.ones((2, R)),
    np.array(["1", "0"] * R),
])
def test_garbled_bitstream_fails(bits):
    with pytest.raises(ValueError):
        sinc3.words(bits)
