import numpy as np
import pytest
from scipy import signal

from model.bench import RECORD, SETTLE, SIGNAL_BIN, sine
from model.loop import discretise, filter_matrices, input_noise, quantiser, simulate, transconductor
from model.parameters import design, square_law_pair
from model.spectrum import snr_db, thd_db



def ideal():
    """Linear pairs, an OTA and a second integrator with no leak, no noise."""
    return design().replace(ota_gain=1e12, g2=0.0)


# LOOP MEAN
@pytest.mark.parametrize("vin", [0.032, -0.030, 0.0037])
def test_ideal_linear_loop_gives_the_input_over_vref(vin):
    parameters = ideal()
    run = simulate(parameters, vin, 20000, noise=False)
    assert run.bits[1000:].mean() == pytest.approx(vin / parameters.vref, abs=2e-4)


def test_replica_gain_sets_the_loop_gain():
    parameters = ideal()
    weaker = parameters.replace(pair_fb=[0.0, parameters.pair_fb[1] / 2])
    run = simulate(weaker, 0.012, 20000, noise=False)
    assert run.bits[1000:].mean() == pytest.approx(2 * 0.012 / parameters.vref, abs=4e-4)


def test_pair_offsets_shift_the_mean_with_their_signs():
    parameters = ideal()
    gm = parameters.pair_in[1]
    shifted = parameters.replace(pair_in=[gm * 1e-3, gm], pair_fb=[-gm * 0.5e-3, gm])
    run = simulate(shifted, 0.010, 20000, noise=False)
    assert run.bits[1000:].mean() * parameters.vref == pytest.approx(0.010 + 1.5e-3, abs=1e-5)


# DISTORTION
def test_known_cubic_passes_through_a_linear_replica():
    # i = g1 v + g3 v^3 gives HD3 = g3 A^2 / (4 g1) when the replica is linear
    parameters = ideal()
    g1 = parameters.pair_in[1]
    amplitude = 0.030
    hd3 = 10 ** (-60 / 20)
    g3 = -4 * g1 * hd3 / amplitude ** 2
    cubic = parameters.replace(pair_in=[0.0, g1, 0.0, g3])
    run = simulate(cubic, sine(cubic, amplitude, record=RECORD), SETTLE + RECORD, noise=False)
    assert thd_db(run.bits[SETTLE:], SIGNAL_BIN) == pytest.approx(-60.0, abs=0.5)


def test_matched_replica_cancels_the_pair_distortion():
    pair = square_law_pair(89e-6, 0.3)
    parameters = design().replace(pair_in=pair, pair_fb=pair)
    run = simulate(parameters, sine(parameters, 0.040, record=RECORD), SETTLE + RECORD, noise=False)
    assert thd_db(run.bits[SETTLE:], SIGNAL_BIN) < -80


def test_reference_resistance_stays_linear():
    # one leg is always on REFP and the other on REFN, so Rs only adds to R1
    pair = square_law_pair(89e-6, 0.3)
    parameters = design().replace(pair_in=pair, pair_fb=pair)
    figures = []
    for rs in (2.0, 4.0):
        run = simulate(parameters.replace(rs=rs), sine(parameters, 0.040, record=RECORD), SETTLE + RECORD, noise=False)
        figures.append(thd_db(run.bits[SETTLE:], SIGNAL_BIN))
    assert abs(figures[1] - figures[0]) < 0.5


# RECONSTRUCTION FILTER
def test_filter_step_matches_its_transfer_function():
    parameters = design().replace(rs=50.0)
    a, b = filter_matrices(parameters)
    step = 0.1e-6
    phi, gamma = discretise(a, b, step)
    state = np.zeros(2)
    samples = []
    for _ in range(400):
        state = phi @ state + gamma[:, 0]
        samples.append(state[1])

    # half circuit of each leg: R1 + Rs, 2 C1 to ground, R2, 2 C2f to ground
    r1, r2 = parameters.r1 + parameters.rs, parameters.r2
    c1, c2 = 2 * parameters.c1, 2 * parameters.c2f
    system = signal.lti([1.0], [r1 * c1 * r2 * c2, r1 * c1 + r1 * c2 + r2 * c2, 1.0])
    _, expected = signal.step(system, T=step * np.arange(401))
    assert np.max(np.abs(np.array(samples) - expected[1:])) < 1e-9


def test_filter_poles_sit_near_25_and_100_khz():
    a, _ = filter_matrices(design())
    poles = np.sort(-np.linalg.eigvals(a).real) / (2 * np.pi)
    assert poles == pytest.approx([25e3, 100e3], rel=0.01)


# QUANTISER AND TIMING
def test_quantiser_offset_moves_the_threshold_down():
    parameters = design().replace(quantiser_offset=1e-3)
    assert quantiser(parameters, -0.5e-3) == 1
    assert quantiser(parameters, -1.5e-3) == -1


def test_delay_beyond_half_a_period_is_refused():
    with pytest.raises(ValueError, match="half a clock period"):
        simulate(design().replace(quantiser_delay=0.6e-6), 0.0, 10)


# NOISE
def test_noise_density_matches_white_and_flicker():
    parameters = design().replace(noise_white=(60e-9) ** 2, noise_flicker=(60e-9) ** 2 * 200)
    sequence = input_noise(parameters, 2 ** 20, seed=3)
    frequency, density = signal.welch(sequence, fs=parameters.fs, nperseg=2 ** 14)
    for target in (100.0, 1000.0, 10e3):
        near = (frequency > 0.8 * target) & (frequency < 1.25 * target)
        expected = parameters.noise_white + parameters.noise_flicker / frequency[near]
        assert np.mean(density[near] / expected) == pytest.approx(1.0, rel=0.15)


def test_noise_is_seeded():
    parameters = design().replace(noise_white=1e-15)
    assert np.array_equal(input_noise(parameters, 1000, 5), input_noise(parameters, 1000, 5))
    assert not np.array_equal(input_noise(parameters, 1000, 5), input_noise(parameters, 1000, 6))


def test_square_law_pair_expansion():
    coefficients = square_law_pair(89e-6, 0.3)
    v = np.linspace(-0.06, 0.06, 13)
    exact = 89e-6 * v * np.sqrt(1 - (v / 0.6) ** 2)
    assert np.max(np.abs(transconductor(coefficients, v) - exact)) < 1e-12


# SPECTRUM
def test_thd_of_a_known_third_harmonic():
    n = np.arange(RECORD)
    tone = np.sin(2 * np.pi * SIGNAL_BIN * n / RECORD)
    record = tone + 1e-3 * np.sin(2 * np.pi * 3 * SIGNAL_BIN * n / RECORD)
    assert thd_db(record, SIGNAL_BIN) == pytest.approx(-60.0, abs=0.05)


def test_snr_of_known_white_noise():
    generator = np.random.default_rng(2)
    n = np.arange(RECORD)
    fs = 1e5  # bin 100 is 305 Hz
    sigma = 1e-3
    record = np.sin(2 * np.pi * 100 * n / RECORD) + generator.normal(0, sigma, RECORD)
    # noise in 10 Hz to 500 Hz is sigma^2 * 490 / (fs / 2)
    expected = 10 * np.log10(0.5 / (sigma ** 2 * 490 / (fs / 2)))
    assert snr_db(record, 100, fs, band=(10, 500)) == pytest.approx(expected, abs=1.0)


@pytest.mark.parametrize("record", [np.zeros(10), np.zeros((64, 2))])
def test_spectrum_refuses_a_short_or_shapeless_record(record):
    with pytest.raises(ValueError):
        thd_db(record, 3)


# BENCH COMMAND
def test_bench_outside_signoff_fails_with_one_message():
    import os
    import subprocess
    import sys

    from conftest import ROOT

    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    process = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                             capture_output=True, text=True, timeout=60)
    assert process.returncode == 1 and process.stdout == ""
    assert "SIGNOFF_DIR" in process.stderr and "Traceback" not in process.stderr


def test_bench_without_the_signoff_netlists_fails(tmp_path):
    import os
    import subprocess
    import sys

    from conftest import ROOT

    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    process = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                             capture_output=True, text=True, timeout=60)
    assert process.returncode == 1 and process.stdout == ""
    assert "is not set" in process.stderr and "Traceback" not in process.stderr
