import numpy as np
import pytest
from scipy.linalg import expm

from loop_figures import triangular_mean
from model import bench, plots, sinc3
from model.loop import Run, bridge_charge, chop_sign, filter_matrices, simulate, transconductor
from model.parameters import Parameters, design, square_law_pair
from spicedata import DataError

from conftest import CASES

SETTLE = 4000
RECORD = 32000  # whole chop periods for N = 10, 50 and 250, and whole sinc3 words
GM = 89e-6


def ideal(**changes):
    """Linear pairs, no leak, no noise, CHOP high."""
    return design().replace(**{"ota_gain": 1e12, "g2": 0.0, "chop": True, **changes})


def dc_mean(parameters, vin, cycles=RECORD):
    run = simulate(parameters, vin, SETTLE + cycles, noise=False)
    return float(np.mean(run.bits[SETTLE:]))


def word_mean(parameters, vin):
    """Input read through the sinc3 over whole words, V."""
    bits = simulate(parameters, vin, SETTLE + RECORD, noise=False).bits[SETTLE:]
    return float(np.mean(sinc3.words(bits)[sinc3.ORDER:])) / sinc3.FULL_SCALE * parameters.vref


def band_power(parameters, vin=0.0, seed=3, cycles=2 ** 16):
    """Input-referred power of the bitstream from 10 to 500 Hz, V^2."""
    bits = simulate(parameters, vin, 4096 + cycles, seed=seed, noise=True).bits[4096:].astype(float)
    window = np.hanning(cycles)
    spectrum = np.abs(np.fft.rfft((bits - bits.mean()) * window)) ** 2
    frequency = np.fft.rfftfreq(cycles, 1 / parameters.fs)
    band = (frequency >= 10) & (frequency <= 500)
    return 2 * np.sum(spectrum[band]) / (cycles * np.sum(window ** 2)) * parameters.vref ** 2


def square(divide, phase, count):
    return np.where(((np.arange(count) + phase) // (divide // 2)) % 2 == 0, 1.0, -1.0)


# DIVIDER AND GAP
@pytest.mark.parametrize("divide", [50, 250])
def test_state_holds_until_the_first_edge(divide):
    half = divide // 2
    sign = chop_sign(ideal(chop_divide=divide), 2 * divide + 1)
    assert np.all(sign[:half] == 1) and np.all(sign[half:divide] == -1)
    assert np.all(sign[divide:divide + half] == 1) and np.all(sign[divide + half:2 * divide] == -1)
    assert sign[2 * divide] == 1


def test_default_divider_is_250():
    assert ideal().chop_divide == 250 and ideal().chop_gap == 30e-9 and ideal().chop_share


def test_first_edge_can_be_set():
    sign = chop_sign(ideal(chop_divide=100, chop_first=3), 160)
    assert np.all(sign[:3] == 1) and np.all(sign[3:53] == -1) and np.all(sign[53:103] == 1) and sign[103] == -1


@pytest.mark.parametrize("changes, message", [({"chop_divide": 251}, "must be even"),
                                              ({"chop_divide": 0}, "must be even"),
                                              ({"chop_first": -1}, "before the first cycle"),
                                              ({"chop_delay": 0.6e-6}, "chop delay"),
                                              ({"chop_gap": 0.0}, "share gap"),
                                              ({"chop_gap": -30e-9}, "share gap"),
                                              ({"chop_gap": 125e-6}, "does not fit in a state"),
                                              ({"chop_divide": 10, "chop_gap": 5e-6}, "does not fit in a state")])
def test_impossible_chop_timing_is_refused(changes, message):
    with pytest.raises(ValueError, match=message):
        simulate(ideal(**changes), 0.0, 10)


def test_gap_of_whole_periods_runs():
    run = simulate(ideal(chop_divide=10, chop_gap=2e-6), 0.01, 200, noise=False)
    assert run.bits.size == 200


# EXCHANGED PAIRS
@pytest.mark.parametrize("vin", [0.032, -0.030])
def test_matched_pairs_exchanged_give_the_plain_mean(vin):
    pair = square_law_pair(GM, 0.3)
    parameters = ideal(pair_in=pair, pair_fb=pair)
    chopped = dc_mean(parameters, vin)
    assert chopped == pytest.approx(dc_mean(parameters.replace(chop=False), vin), abs=1e-4)
    assert chopped == pytest.approx(vin / parameters.vref, abs=2e-4)


@pytest.mark.parametrize("vin", [0.010, -0.025])
def test_offset_difference_leaves_nothing_in_the_words(vin):
    matched = ideal(gate_in=2.8e-12, gate_fb=2.8e-12)
    shifted = matched.replace(pair_in=[GM * 1e-3, GM], pair_fb=[-GM * 0.5e-3, GM])
    assert word_mean(shifted.replace(chop=False), vin) - word_mean(matched.replace(chop=False), vin) == \
        pytest.approx(1.5e-3, abs=5e-6)
    assert word_mean(shifted, vin) - word_mean(matched, vin) == pytest.approx(0.0, abs=1e-6)


def two_run_gain(parameters):
    """Gain of the loop bench's triangular means of +32 mV and -30 mV, each run from rest."""
    means = [triangular_mean(simulate(parameters, vin, 250, noise=False).bits[49:249]) for vin in (0.032, -0.030)]
    return (means[0] - means[1]) / 0.062 * parameters.vref


@pytest.mark.parametrize("first", [0, 60, 125, 200])
def test_offset_difference_barely_moves_the_two_run_gain(first):
    matched = ideal(chop_first=first, gate_in=2.8e-12, gate_fb=2.8e-12)
    shifted = matched.replace(pair_in=[GM * 0.75e-3, GM], pair_fb=[-GM * 0.75e-3, GM])
    assert two_run_gain(shifted) == pytest.approx(two_run_gain(matched), rel=1e-3)


@pytest.mark.parametrize("vin", [0.032, -0.030])
@pytest.mark.parametrize("ratio", [1.01, 0.99])
def test_gm_mismatch_is_averaged_by_the_exchange(vin, ratio):
    matched = ideal()
    mismatched = matched.replace(pair_fb=[0.0, ratio * GM])
    plain = word_mean(mismatched.replace(chop=False), vin) / word_mean(matched.replace(chop=False), vin) - 1
    chopped = word_mean(mismatched, vin) / word_mean(matched, vin) - 1
    assert plain == pytest.approx(1 / ratio - 1, rel=0.02)
    assert abs(chopped) < abs(plain) / 10


# GATE CHARGE
def kick(parameters, vin, before, after):
    """Charge that the filter gave at the chop edge in cycle before + 1, from the feedback read at
    the rising edges around it, with BS held high so that the filter alone moves."""
    run = simulate(parameters, vin, after + 1, noise=False)
    assert np.all(run.bits == 1)
    a, _ = filter_matrices(parameters)
    period = 1 / parameters.fs
    settle = period - (period / 2 + parameters.chop_delay + parameters.chop_gap)
    decay = expm(a * settle)[1, 1]
    return -(run.feedback[after] - run.feedback[before]) * parameters.c2f / (parameters.filter_gain * decay)


@pytest.mark.parametrize("share, fraction", [(True, 0.5), (False, 1.0)])
def test_each_edge_kicks_the_filter_by_the_arriving_gates(share, fraction):
    # A quantiser offset of 1 kV holds BS high, so the feedback rests at VREF, and with the bridge
    # at 10 mV the share leaves u = 30 mV.
    parameters = ideal(quantiser_offset=1e3, chop_first=200, chop_share=share, gate_in=2e-12, gate_fb=3e-12)
    step = fraction * (parameters.vref - 0.010)
    assert kick(parameters, 0.010, 199, 201) == pytest.approx(2e-12 * step, rel=0.01)  # pair S arrives
    assert kick(parameters, 0.010, 324, 326) == pytest.approx(3e-12 * step, rel=0.01)  # pair X arrives


def test_gate_charge_sets_no_gain_error():
    # as gate choppers, the same charge read high by 4 f_ch C_g R, 0.27 % at N = 250
    charged = ideal(gate_in=2.8e-12, gate_fb=2.8e-12)
    for vin in (0.032, -0.030):
        assert word_mean(charged, vin) / word_mean(ideal(), vin) - 1 == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("gap", [1e-9, 400e-9, 1e-6])
def test_gap_sets_no_gain_error(gap):
    assert word_mean(ideal(chop_gap=gap), 0.032) == pytest.approx(word_mean(ideal(), 0.032), rel=1e-4)


def test_bridge_charge_of_a_linear_pair():
    # the gates settle from u to the bridge with tau, so a linear pair loses gm (u - v) tau
    parameters = ideal()
    tau = 2 * parameters.bridge_resistance * 2.8e-12
    assert bridge_charge(parameters, [0.0, GM], 2.8e-12, 0.031, 0.030) == pytest.approx(GM * 1e-3 * tau, rel=1e-9)
    assert bridge_charge(parameters, [0.0, GM], 2.8e-12, 0.029, 0.030) == pytest.approx(-GM * 1e-3 * tau, rel=1e-9)


def test_bridge_charge_of_a_cubic_pair():
    # integral of [i(v + d x) - i(v)]/x over 0 to 1 is g1 d + g3 (3 v^2 d + 3 v d^2 / 2 + d^3 / 3)
    parameters = ideal()
    g1, g3, v, d = GM, -0.25, 0.030, -0.012
    tau = 2 * parameters.bridge_resistance * 3e-12
    expected = tau * (g1 * d + g3 * (3 * v ** 2 * d + 1.5 * v * d ** 2 + d ** 3 / 3))
    assert bridge_charge(parameters, [0.0, g1, 0.0, g3], 3e-12, v + d, v) == pytest.approx(expected, rel=1e-9)


# SHARE GAP
def test_gap_of_a_clock_period_lets_the_ripple_in():
    parameters = ideal(gate_in=2.8e-12, gate_fb=2.8e-12, noise_unchopped_white=1e-16)
    short = band_power(parameters)
    long = band_power(parameters.replace(chop_gap=1e-6))
    assert 10 * np.log10(long / short) > 6


# NOISE
def test_flicker_leaves_the_band_when_chopped():
    flicker = 1e-10
    plain = band_power(ideal(chop=False, noise_flicker=flicker))
    chopped = band_power(ideal(noise_chopped_flicker=flicker))
    unchopped = band_power(ideal(noise_unchopped_flicker=flicker))
    assert plain == pytest.approx(flicker * np.log(500 / 10), rel=0.5)
    assert unchopped == pytest.approx(plain, rel=0.5)
    assert chopped < 0.1 * unchopped


def test_chopped_white_noise_keeps_its_density():
    white = 1e-15
    assert band_power(ideal(noise_chopped_white=white), vin=0.013) == pytest.approx(white * 490, rel=0.5)


def test_tail_noise_leaves_the_band_with_the_exchange():
    # as a gain noise that does not alternate it would give gain_flicker vin^2 ln(50)
    gain_flicker = 1e-6
    loaded = band_power(ideal(noise_gain_flicker=gain_flicker), vin=0.030)
    assert loaded < 0.1 * gain_flicker * 0.030 ** 2 * np.log(500 / 10)


# BENCH FIGURES
def test_tone_of_a_square_wave():
    pattern = bench.chop_pattern(np.tile(square(64, 0, 64), 10), 64, 0, 640)
    assert bench.tone_amplitude(pattern) == pytest.approx(4 / np.pi, rel=0.01)


def test_chop_pattern_needs_two_periods():
    with pytest.raises(ValueError, match="fewer than two chop periods"):
        bench.chop_pattern(np.ones(100), 64, 0, 100)


@pytest.mark.parametrize("divide", [50, 250])
def test_decimator_nulls_a_chop_period_that_divides_250(divide):
    bits = np.tile(square(divide, 0, divide), 30000 // divide).astype(np.int64)
    assert bench.word_tone(bits, divide) == 0


def test_decimator_leaves_a_tone_at_100():
    # the 10 kHz fundamental (4/pi) meets the sinc3 at 2.5 times 4 kHz and aliases to 2 kHz
    bits = np.tile(square(100, 0, 100), 300).astype(np.int64)
    response = (1 / (sinc3.DECIMATION * np.sin(np.pi / 100))) ** 3
    assert bench.word_tone(bits, 100) == pytest.approx(4 / np.pi * response, rel=0.03)


@pytest.mark.parametrize("first, second", [(86.0, 84.5), (83.0, 84.5)])
def test_chop_figures_take_the_worse_seed(monkeypatch, first, second):
    seeds = []

    def run(parameters, vin, cycles, seed=1, noise=True):
        seeds.append(seed if noise else None)
        return Run(bits=np.ones(cycles, dtype=np.int8), x1=np.zeros(cycles), x2=np.zeros(cycles),
                   feedback=np.zeros(cycles))

    monkeypatch.setattr(bench, "figures", lambda parameters, seed, amplitude: {"snr_db": first})
    monkeypatch.setattr(bench, "simulate", run)
    monkeypatch.setattr(bench, "snr_db", lambda bits, signal_bin, fs: second)
    results = bench.chop_figures(ideal(), seed=7)
    assert seeds[0] == 7 + bench.SECOND_SEED
    assert results["snr_db"] == min(first, second)
    assert (results["snr_first_seed_db"], results["snr_second_seed_db"]) == (first, second)


def test_bench_sets_the_chopped_mode(monkeypatch, tmp_path):
    seen = []
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench.characterise, "characterise", lambda folder, report, chop=False: design())
    monkeypatch.setattr(bench, "chop_figures", lambda parameters, seed: seen.append(parameters) or {"thd_db": -80.0})
    figures = dict(bench.measure(["--chop", "--divide", "50", "--gap", "20e-9", "--no-share"]))
    assert seen[0].chop and seen[0].chop_divide == 50 and seen[0].chop_gap == 20e-9 and not seen[0].chop_share
    assert figures["thd_db"] == -80.0 and figures["chop"] == 1
    bench.measure(["--chop"])
    assert seen[1].chop_divide == 250 and seen[1].chop_gap == 30e-9 and seen[1].chop_share


@pytest.mark.parametrize("argv, message", [(["--divide", "x"], "invalid int"),
                                           (["--chop", "--divide", "51"], "must be even"),
                                           (["--chop", "--gap", "200e-6"], "does not fit in a state"),
                                           (["--chop", "--gap", "x"], "invalid float")])
def test_bench_refuses_a_bad_chop_setting(monkeypatch, tmp_path, argv, message):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench.characterise, "characterise", lambda folder, report, chop=False: design())
    with pytest.raises(DataError, match=message):
        bench.measure(argv)


# PARAMETER FILE
def test_parameters_survive_their_file(tmp_path):
    parameters = ideal(chop_gap=20e-9, chop_share=False)
    parameters.to_json(tmp_path / "parameters.json")
    assert Parameters.from_json(tmp_path / "parameters.json") == parameters


@pytest.mark.parametrize("name", ["model_parameters_missing.json", "model_parameters_garbled.json"])
def test_plots_refuse_a_bad_parameter_file(tmp_path, capsys, name):
    assert plots.main([str(CASES / name), str(tmp_path)]) == 1
    assert f"cannot read {CASES / name}" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())
