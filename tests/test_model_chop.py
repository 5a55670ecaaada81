import numpy as np
import pytest

from loop_figures import triangular_mean
from model import bench, sinc3
from model.loop import bridge_charge, chop_sign, chopped_pair, simulate, transconductor
from model.parameters import design, square_law_pair
from spicedata import DataError

SETTLE = 4000
RECORD = 32000  # whole chop periods for N = 50 and 100


def ideal(**changes):
    """Linear pairs, no leak, no noise, CHOP high."""
    return design().replace(**{"ota_gain": 1e12, "g2": 0.0, "chop": True, **changes})


def dc_mean(parameters, vin, cycles=RECORD):
    run = simulate(parameters, vin, SETTLE + cycles, noise=False)
    return float(np.mean(run.bits[SETTLE:]))


def band_power(parameters, vin=0.0, seed=3, cycles=2 ** 16):
    """Input-referred power of the bitstream from 10 to 500 Hz, V^2."""
    bits = simulate(parameters, vin, 4096 + cycles, seed=seed, noise=True).bits[4096:].astype(float)
    window = np.hanning(cycles)
    spectrum = np.abs(np.fft.rfft((bits - bits.mean()) * window)) ** 2
    frequency = np.fft.rfftfreq(cycles, 1 / parameters.fs)
    band = (frequency >= 10) & (frequency <= 500)
    return 2 * np.sum(spectrum[band]) / (cycles * np.sum(window ** 2)) * parameters.vref ** 2


# WINDOWS
def square(divide, phase, count):
    return np.where(((np.arange(count) + phase) // (divide // 2)) % 2 == 0, 1.0, -1.0)


@pytest.mark.parametrize("divide", [50, 100])
def test_square_wave_offset_leaves_nothing_in_the_window_mean(divide):
    for phase in range(divide):
        assert triangular_mean(square(divide, phase, 200)) == pytest.approx(0, abs=1e-12)


def test_square_wave_offset_leaks_at_64():
    worst = max(abs(triangular_mean(square(64, phase, 200))) for phase in range(64))
    assert worst == pytest.approx(0.0487, abs=0.001)


# DIVIDER
def test_sign_holds_until_the_first_edge():
    sign = chop_sign(ideal(chop_divide=50), 130)
    assert np.all(sign[:25] == 1) and np.all(sign[25:50] == -1) and np.all(sign[50:75] == 1)
    assert np.all(sign[75:100] == -1) and sign[100] == 1


def test_first_edge_can_be_set():
    sign = chop_sign(ideal(chop_divide=100, chop_first=3), 160)
    assert np.all(sign[:3] == 1) and np.all(sign[3:53] == -1) and np.all(sign[53:103] == 1) and sign[103] == -1


@pytest.mark.parametrize("changes, message", [({"chop_divide": 51}, "must be even"),
                                              ({"chop_first": -1}, "before the first cycle"),
                                              ({"chop_delay": 0.6e-6}, "chop delay")])
def test_impossible_divider_is_refused(changes, message):
    with pytest.raises(ValueError, match=message):
        simulate(ideal(**changes), 0.0, 10)


# PAIRS BEHIND THE CHOPPERS
def test_chopped_pair_is_the_pair_turned_over():
    coefficients = [1e-8, 89e-6, 3e-7, -1.5e-4]
    v = np.linspace(-0.05, 0.05, 11)
    assert transconductor(chopped_pair(coefficients, 1), v) == pytest.approx(transconductor(coefficients, v))
    assert transconductor(chopped_pair(coefficients, -1), v) == pytest.approx(-transconductor(coefficients, -v))


@pytest.mark.parametrize("vin", [0.032, -0.030])
def test_chopped_matched_pairs_give_the_plain_mean(vin):
    pair = square_law_pair(89e-6, 0.3)
    parameters = ideal(pair_in=pair, pair_fb=pair)
    chopped = dc_mean(parameters, vin)
    plain = dc_mean(parameters.replace(chop=False), vin)
    assert chopped == pytest.approx(plain, abs=1e-4)
    assert chopped == pytest.approx(vin / parameters.vref, abs=2e-4)


def test_chopping_removes_the_offset_difference():
    parameters = ideal()
    gm = parameters.pair_in[1]
    shifted = parameters.replace(pair_in=[gm * 1e-3, gm], pair_fb=[-gm * 0.5e-3, gm])
    assert dc_mean(shifted, 0.010) * parameters.vref == pytest.approx(0.010, abs=5e-6)
    assert dc_mean(shifted.replace(chop=False), 0.010) * parameters.vref == pytest.approx(0.0115, abs=5e-6)


# GATE CHARGE
def gain_error(parameters, vin=0.032):
    return dc_mean(parameters, vin) / dc_mean(parameters.replace(gate_in=0.0, gate_fb=0.0), vin) - 1


def feedback_resistance(parameters):
    return 2 * (parameters.r1 + parameters.r2 + parameters.rs)


@pytest.mark.parametrize("divide", [50, 100])
def test_gate_charge_reads_high_by_4_fch_c_r(divide):
    parameters = ideal(chop_divide=divide, gate_in=2.8e-12, gate_fb=2.8e-12)
    chop = parameters.fs / divide
    expected = 4 * chop * 2.8e-12 * (feedback_resistance(parameters) - 2 * parameters.bridge_resistance)
    assert gain_error(parameters) == pytest.approx(expected, rel=0.1)


def test_gate_charge_of_each_pair_has_its_own_sign():
    # the bridge charges the input pair, so it reads low; the filter charges the replica, so it reads high
    bridge = ideal(chop_divide=50, gate_in=20e-12)
    replica = ideal(chop_divide=50, gate_fb=2.8e-12)
    assert gain_error(bridge) == pytest.approx(-4 * 20e3 * 20e-12 * 2 * bridge.bridge_resistance, rel=0.1)
    assert gain_error(replica) == pytest.approx(4 * 20e3 * 2.8e-12 * feedback_resistance(replica), rel=0.1)


def test_bridge_charge_of_a_linear_pair():
    # the gates swing from -v to +v with tau, so a linear pair loses 2 gm v tau
    parameters = ideal(gate_in=2.8e-12)
    tau = 2 * parameters.bridge_resistance * 2.8e-12
    gm = parameters.pair_in[1]
    charge = bridge_charge(parameters, np.array([0.03, 0.03]), np.array([1, -1]), np.zeros(2))
    assert charge == pytest.approx([-2 * gm * 0.03 * tau] * 2, rel=1e-9)


# NOISE
def test_flicker_leaves_the_band_when_chopped():
    flicker = 1e-10
    plain = band_power(ideal(chop=False, noise_flicker=flicker))
    chopped = band_power(ideal(noise_chopped_flicker=flicker))
    unchopped = band_power(ideal(noise_unchopped_flicker=flicker))
    assert plain == pytest.approx(flicker * np.log(500 / 10), rel=0.5)
    assert unchopped == pytest.approx(plain, rel=0.5)
    assert chopped < 0.03 * unchopped


def test_tail_noise_stays_in_band_with_the_signal():
    gain_flicker = 1e-6
    parameters = ideal(noise_gain_flicker=gain_flicker)
    loaded = band_power(parameters, vin=0.030)
    assert loaded == pytest.approx(gain_flicker * 0.030 ** 2 * np.log(500 / 10), rel=0.4)
    assert band_power(parameters, vin=0.0) < 1e-3 * loaded


# BENCH FIGURES
def test_tone_of_a_square_wave():
    pattern = bench.chop_pattern(np.tile(square(64, 0, 64), 10), 64, 0, 640)
    assert bench.tone_amplitude(pattern) == pytest.approx(4 / np.pi, rel=0.01)


def test_chop_pattern_needs_two_periods():
    with pytest.raises(ValueError, match="fewer than two chop periods"):
        bench.chop_pattern(np.ones(100), 64, 0, 100)


def test_decimator_nulls_a_chop_period_that_divides_250():
    bits = np.tile(square(50, 0, 50), 600).astype(np.int64)
    assert bench.word_tone(bits, 50) == 0


def test_decimator_leaves_a_tone_at_100():
    # the 10 kHz fundamental (4/pi) meets the sinc3 at 2.5 times 4 kHz and aliases to 2 kHz
    bits = np.tile(square(100, 0, 100), 300).astype(np.int64)
    response = (1 / (sinc3.DECIMATION * np.sin(np.pi / 100))) ** 3
    assert bench.word_tone(bits, 100) == pytest.approx(4 / np.pi * response, rel=0.03)


def test_bench_sets_the_chopped_mode(monkeypatch, tmp_path):
    seen = []
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench.characterise, "characterise", lambda folder, report: design())
    monkeypatch.setattr(bench, "chop_figures", lambda parameters, seed: seen.append(parameters) or {"thd_db": -80.0})
    figures = dict(bench.measure(["--chop", "--divide", "100"]))
    assert seen[0].chop and seen[0].chop_divide == 100
    assert figures["thd_db"] == -80.0 and figures["chop"] == 1


@pytest.mark.parametrize("argv, message", [(["--divide", "x"], "invalid int"), (["--chop", "--divide", "51"], "must be even")])
def test_bench_refuses_a_bad_divider(monkeypatch, tmp_path, argv, message):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench.characterise, "characterise", lambda folder, report: design())
    with pytest.raises(DataError, match=message):
        bench.measure(argv)
