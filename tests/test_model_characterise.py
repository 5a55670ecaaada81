import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, write_table
from model import characterise
from model.characterise import DataError, SimulationError, Setup
from test_post_noise import write_excerpt, write_raw

VDD = 3.3
PERIOD = 1e-6


# TRANSCONDUCTORS
PAIR = [-2e-8, 89e-6, 3e-7, -1.5e-4, -3e-6, 1.3e-4, 7e-4, -0.024]  # A/V^k
PAIR_FB = [1e-8, 1.01 * 89e-6] + PAIR[2:]  # a linear difference from PAIR


def pair_sweep(limit=0.06, step=1e-3):
    sweep = np.linspace(-limit, limit, int(round(2 * limit / step)) + 1)
    return sweep, np.polynomial.polynomial.polyval(sweep, PAIR)


@pytest.mark.parametrize("order", [1, -1])
def test_pair_coefficients(order):
    sweep, current = (values[::order] for values in pair_sweep())
    coefficients = characterise.fit_pair(sweep, current)
    assert len(coefficients) == 8
    assert coefficients[:4] == pytest.approx(PAIR[:4], rel=1e-6, abs=1e-12)
    assert coefficients[4:] == pytest.approx(PAIR[4:], rel=1e-3)


def test_pair_sweep_too_short():
    with pytest.raises(DataError, match="does not reach"):
        characterise.fit_pair(*pair_sweep(limit=0.04))


# GATE CAPACITANCE
GATE_FREQUENCY = np.array([100e3])


def gate_run(capacitance, conductance=0.0):
    """1 V across the gates less the drop on the sources, and the current into the P gate."""
    admittance = conductance + 2j * np.pi * GATE_FREQUENCY * capacitance
    voltage = 1 / (1 + 2 * 2.5e3 * admittance)
    return voltage, admittance * voltage


@pytest.mark.parametrize("capacitance", [2.82e-12, 5.6e-12])
def test_gate_capacitance(capacitance):
    assert characterise.fit_gate(GATE_FREQUENCY, *gate_run(capacitance, 1e-9)) == pytest.approx(capacitance, rel=1e-9)


def test_resistive_gate_fails():
    with pytest.raises(DataError, match="not a capacitance"):
        characterise.fit_gate(GATE_FREQUENCY, *gate_run(2.82e-12, 1e-5))


def test_gate_current_of_the_wrong_sign_fails():
    voltage, current = gate_run(2.82e-12)
    with pytest.raises(DataError, match="not a capacitance"):
        characterise.fit_gate(GATE_FREQUENCY, voltage, -current)


def test_pair_falling_current():
    sweep, current = pair_sweep()
    with pytest.raises(DataError, match="not positive"):
        characterise.fit_pair(sweep, -current)


# FIRST INTEGRATOR
CINT = 113e-12
OTA_GAIN = 11000
SUM_CONDUCTANCE = 1e-7
OTA_GM = 134e-6  # S, sets the OTA's feed-through
OTA_LOAD = 12e-12  # F at each output


def first_integrator_response(frequency):
    """X1 and SUM for 1 A drawn differentially from the summing nodes of a Miller integrator."""
    x1, summing = [], []
    for f in frequency:
        s = 2j * np.pi * f
        load = OTA_GM / OTA_GAIN + s * OTA_LOAD
        # G*S + sC(X1 - S) + Y*X1 = 0 at X1; 1 + sC(S - X1) + (g + sCp)*S = 0 at SUM
        matrix = np.array([[s * CINT + load, OTA_GM - s * CINT],
                           [-s * CINT, s * CINT + SUM_CONDUCTANCE + s * 1e-12]])
        solution = np.linalg.solve(matrix, np.array([0, -1.0]))
        x1.append(solution[0])
        summing.append(solution[1])
    return np.array(x1), np.array(summing)


def test_first_integrator():
    frequency = np.logspace(-1, 3, 5)
    ota_gain, sum_conductance, cint = characterise.fit_first_integrator(frequency, *first_integrator_response(frequency))
    assert ota_gain == pytest.approx(OTA_GAIN, rel=0.01)
    assert sum_conductance == pytest.approx(SUM_CONDUCTANCE, rel=0.02)
    assert cint == pytest.approx(CINT, rel=0.005)


def test_first_integrator_wrong_sign():
    frequency = np.logspace(-1, 3, 5)
    x1, summing = first_integrator_response(frequency)
    with pytest.raises(DataError, match="wrong sign"):
        characterise.fit_first_integrator(frequency, -x1, summing)
    with pytest.raises(DataError, match="must invert"):
        characterise.fit_first_integrator(frequency, x1, -summing)


# SECOND INTEGRATOR
GM2, IDAC, G2, C2 = 6.4e-6, 4e-6, 76e-9, 40e-12


def second_integrator_data():
    x1 = np.linspace(-0.5, 0.5, 21)
    x2 = np.linspace(-0.3, 0.3, 13)
    frequency = np.array([1e3, 1e4, 1e5])
    offset = 30e-9 + 2e-7 * x1 ** 2  # even terms leave the fitted slope alone
    return (x1, GM2 * x1 - IDAC + offset, GM2 * x1 + IDAC + offset, x2, -G2 * x2 - IDAC + 30e-9,
            frequency, -(G2 + 2j * np.pi * frequency * C2))


def test_second_integrator():
    gm2, idac, g2, c2 = characterise.fit_second_integrator(*second_integrator_data())
    assert gm2 == pytest.approx(GM2, rel=1e-6)
    assert idac == pytest.approx(IDAC, rel=1e-6)
    assert g2 == pytest.approx(G2, rel=1e-6)
    assert c2 == pytest.approx(C2, rel=1e-6)


def test_second_integrator_bs_swapped():
    x1, high, low, *rest = second_integrator_data()
    with pytest.raises(DataError, match="BS high must pull X2 down"):
        characterise.fit_second_integrator(x1, low, high, *rest)


# RECONSTRUCTION FILTER
FILTER_FREQUENCY = np.logspace(2, 6, 41)


@pytest.mark.parametrize("values", [(10e3, 238.6e-12, 20e3, 53e-12, 0.998),
                                    (5e3, 60e-12, 40e3, 150e-12, 1.0)])
def test_ladder(values):
    impedance, transfer = characterise.ladder(FILTER_FREQUENCY, *values)
    fitted = characterise.fit_ladder(FILTER_FREQUENCY, transfer, 1 / impedance)
    assert fitted == pytest.approx(values, rel=1e-4)


def test_ladder_misfit():
    impedance, transfer = characterise.ladder(FILTER_FREQUENCY, 10e3, 238.6e-12, 20e3, 53e-12)
    delayed = transfer * np.exp(-2j * np.pi * FILTER_FREQUENCY * 100e-9)
    with pytest.raises(DataError, match="misses the filter"):
        characterise.fit_ladder(FILTER_FREQUENCY, delayed, 1 / impedance)


# QUANTISER
def quantiser_wave(offset, rise_delay, fall_delay, retime_on_rising=False, decisions=13):
    """Clock, BS and X2 of a quantiser run: three fixed inputs, zero, then halving steps against BS."""
    first, edge = 0.5e-6, 2e-9
    inputs, bits = [20e-3, -20e-3, 20e-3, 0.0], []
    step = 16e-3
    for k in range(decisions):
        bits.append(inputs[k] + offset > 0)
        if k >= 3 and len(inputs) < decisions:
            inputs.append(inputs[k] - step if bits[k] else inputs[k] + step)
            step /= 2

    rises = first + PERIOD * np.arange(decisions)
    falls = rises + PERIOD / 2
    clock_time = np.column_stack((rises - edge / 2, rises + edge / 2, falls - edge / 2, falls + edge / 2)).ravel()
    clock = np.tile([0, VDD, VDD, 0], decisions)

    # BS is low from the start and takes each decision after the following falling edge
    edges = (rises if retime_on_rising else falls) + np.where(bits, rise_delay, fall_delay)
    bs_time = np.column_stack((edges - 0.5e-9, edges + 0.5e-9)).ravel()
    levels = np.array(bits, dtype=float) * VDD
    bs = np.column_stack((np.concatenate(([0], levels[:-1])), levels)).ravel()

    changes = rises + 0.6 * PERIOD
    x2_time = np.column_stack((changes, changes + 1e-9)).ravel()
    x2 = np.column_stack((inputs, np.roll(inputs, -1))).ravel()

    # on a 1 ps grid, which the 9 digits of a written table keep apart
    end = rises[-1] + 0.8 * PERIOD
    time = np.unique(np.round(np.concatenate((np.arange(0, end, 7e-9), clock_time, bs_time, x2_time, [end])), 12))
    return (time, np.interp(time, clock_time, clock), np.interp(time, bs_time, bs),
            np.interp(time, x2_time, x2, left=inputs[0]))


@pytest.mark.parametrize("offset", [0.4e-3, -2.3e-3])
def test_quantiser(offset):
    measured_offset, delay = characterise.measure_quantiser(*quantiser_wave(offset, 1.3e-9, 0.9e-9), VDD)
    assert measured_offset == pytest.approx(offset, abs=0.07e-3)
    assert delay == pytest.approx(1.1e-9, abs=5e-12)


def test_quantiser_retimed_on_rising_edge():
    with pytest.raises(DataError, match="not just after a falling clock edge"):
        characterise.measure_quantiser(*quantiser_wave(0.4e-3, 1.3e-9, 0.9e-9, retime_on_rising=True), VDD)


def test_quantiser_threshold_out_of_reach():
    with pytest.raises(DataError, match="outside the searched range"):
        characterise.measure_quantiser(*quantiser_wave(45e-3, 1.3e-9, 0.9e-9), VDD)


def test_quantiser_unresolved():
    with pytest.raises(DataError, match="leave the threshold between"):
        characterise.measure_quantiser(*quantiser_wave(0.4e-3, 1.3e-9, 0.9e-9, decisions=8), VDD)


# NOISE
WHITE, FLICKER = 1.7e-15, 1.4e-12
GATE_IN, GATE_FB = 2.82e-12, 2.79e-12

# input-referred white floor and flicker coefficient of each class of the extracted test core
CLASS_NOISE = {"chopped": (7e-16, 1.3e-12), "unchopped": (1e-15, 2e-16)}
TAIL_NOISE = (8e-18, 4.5e-13)  # at the full-scale input
NOISE_FREQUENCY = np.logspace(1, 4, 31)


def write_classes(path, classes):
    """A noise plot whose devices of the extracted test core give the classes' white and flicker noise."""
    gain = 40.0
    names, columns = ["frequency", "inoise_spectrum", "onoise_spectrum"], []
    total = np.zeros(NOISE_FREQUENCY.size)
    for device, (white, flicker) in zip(("x0", "x12", "x4"), classes):
        power = gain ** 2 * (white + flicker / NOISE_FREQUENCY)
        names += [f"onoise_n.xdut.{device}.nsg13_hv_nmos", f"onoise_n.xdut.{device}.nsg13_hv_nmos_flicker"]
        columns += [np.sqrt(power), gain * np.sqrt(flicker / NOISE_FREQUENCY)]
        total += power
    write_raw(path, names, [NOISE_FREQUENCY, np.sqrt(total) / gain, np.sqrt(total)] + columns)


def test_noise():
    frequency = np.logspace(1, 4, 31)
    white, flicker = characterise.fit_noise(frequency, np.sqrt(WHITE + FLICKER / frequency))
    assert white == pytest.approx(WHITE, rel=1e-6)
    assert flicker == pytest.approx(FLICKER, rel=1e-6)


def test_noise_band_missing():
    frequency = np.logspace(2, 4, 21)
    with pytest.raises(DataError, match="not 10 to 10000 Hz"):
        characterise.fit_noise(frequency, np.sqrt(WHITE + FLICKER / frequency))


def test_noise_steeper_than_flicker():
    frequency = np.logspace(1, 4, 31)
    with pytest.raises(DataError, match="misses the density"):
        characterise.fit_noise(frequency, np.sqrt(WHITE + FLICKER * 100 / frequency ** 2))


# ALL BLOCKS FROM SYNTHETIC OUTPUTS
def write_outputs(folder):
    """Every deck's output, as ngspice would write it, for known parameters."""
    sweep, current = pair_sweep()
    write_table(folder / "pair_in.dat", ["v-sweep", "iin"], [sweep, current])
    write_table(folder / "pair_fb.dat", ["v-sweep", "ifb"], [sweep, np.polynomial.polynomial.polyval(sweep, PAIR_FB)])

    frequency = np.logspace(-1, 3, 5)
    x1, summing = first_integrator_response(frequency)
    write_table(folder / "int1.dat", ["frequency", "x1", "x1", "sum", "sum"],
                [frequency, x1.real, x1.imag, summing.real, summing.imag])
    for name in ("int1_op.txt", "noise_op.txt"):
        (folder / name).write_text("x1_mv = 0.8\n")

    x1_sweep, high, low, x2_sweep, current_x2, frequency, admittance = second_integrator_data()
    write_table(folder / "int2_x1_high.dat", ["v-sweep", "i2"], [x1_sweep, high])
    write_table(folder / "int2_x1_low.dat", ["v-sweep", "i2"], [x1_sweep, low])
    write_table(folder / "int2_x2.dat", ["v-sweep", "i2"], [x2_sweep, current_x2])
    write_table(folder / "int2_ac.dat", ["frequency", "y2", "y2"], [frequency, admittance.real, admittance.imag])

    impedance, transfer = characterise.ladder(FILTER_FREQUENCY, 10e3, 238.6e-12, 20e3, 53e-12)
    current = 1 / impedance
    write_table(folder / "dac_filter.dat", ["frequency", "fb", "fb", "iref", "iref"],
                [FILTER_FREQUENCY, transfer.real, transfer.imag, current.real, current.imag])

    time, clock, bs, x2 = quantiser_wave(0.4e-3, 1.3e-9, 0.9e-9)
    write_table(folder / "quantiser.dat", ["time", "clk", "bs", "x2"], [time, clock, bs, x2])

    frequency = np.logspace(1, 4, 31)
    write_table(folder / "noise.dat", ["frequency", "inoise_spectrum"], [frequency, np.sqrt(WHITE + FLICKER / frequency)])
    write_classes(folder / "noise.raw", [CLASS_NOISE["chopped"], CLASS_NOISE["unchopped"], (1e-30, 1e-30)])
    write_classes(folder / "noise_full.raw", [CLASS_NOISE["chopped"], CLASS_NOISE["unchopped"], TAIL_NOISE])
    (folder / "noise_full_op.txt").write_text("x1_mv = -1.2\n")

    for name, capacitance in (("gate_in.dat", GATE_IN), ("gate_fb.dat", GATE_FB)):
        voltage, current = gate_run(capacitance)
        write_table(folder / name, ["frequency", "vgate", "vgate", "igate", "igate"],
                    [GATE_FREQUENCY, voltage.real, voltage.imag, current.real, current.imag])


def environment(tmp_path, seed="4"):
    userinit = tmp_path / "spice"
    userinit.mkdir(exist_ok=True)
    (userinit / ".spiceinit").write_text("set num_threads=1\n")
    return {"SIGNOFF_HEADER": str(CASES / "characterise_header.spice"),
            "SIGNOFF_NETLIST": str(CASES / "noise_core_extracted.spice"),
            "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "slow_cold", "SIGNOFF_SEED": seed,
            "SIGNOFF_VDD": str(VDD), "SIGNOFF_TEMP": "-40", "SIGNOFF_VCM": "1.4",
            "SPICE_USERINIT_DIR": str(userinit)}


@pytest.fixture
def synthetic(tmp_path, monkeypatch):
    """Runs characterise() on synthetic outputs in place of ngspice."""
    write_outputs(tmp_path)
    for name, value in environment(tmp_path).items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(characterise, "simulate", lambda deck, folder, setup, outputs, cpu=None: None)
    return tmp_path


def test_every_block(synthetic):
    report = {}
    parameters = characterise.characterise(synthetic, report)
    assert (parameters.fs, parameters.vref, parameters.rs) == (1e6, 0.05, 2.0)
    assert parameters.pair_in == pytest.approx(PAIR, rel=1e-3, abs=1e-12)
    assert parameters.pair_fb == pytest.approx(PAIR_FB, rel=1e-3, abs=1e-12)
    assert (parameters.ota_gain, parameters.sum_conductance, parameters.cint) == \
        pytest.approx((OTA_GAIN, SUM_CONDUCTANCE, CINT), rel=0.02)
    assert (parameters.gm2, parameters.idac, parameters.g2, parameters.c2) == pytest.approx((GM2, IDAC, G2, C2), rel=1e-6)
    assert (parameters.r1, parameters.c1, parameters.r2, parameters.c2f, parameters.filter_gain) == \
        pytest.approx((10e3, 238.6e-12, 20e3, 53e-12, 1.0), rel=1e-4)
    assert parameters.quantiser_offset == pytest.approx(0.4e-3, abs=0.07e-3)
    assert parameters.quantiser_delay == pytest.approx(1.1e-9, abs=5e-12)
    assert (parameters.noise_white, parameters.noise_flicker) == pytest.approx((WHITE, FLICKER), rel=1e-6)
    assert (parameters.corner, parameters.seed) == ("slow_cold", 4)

    # CHOPPED MODE
    assert (parameters.gate_in, parameters.gate_fb) == pytest.approx((GATE_IN, GATE_FB), rel=1e-9)
    assert parameters.bridge_resistance == 2.5e3
    assert (parameters.noise_chopped_white, parameters.noise_chopped_flicker) == \
        pytest.approx(CLASS_NOISE["chopped"], rel=1e-6)
    assert (parameters.noise_unchopped_white, parameters.noise_unchopped_flicker) == \
        pytest.approx(CLASS_NOISE["unchopped"], rel=1e-6)
    assert parameters.noise_gain_flicker == pytest.approx(TAIL_NOISE[1] / 0.04 ** 2, rel=1e-6)
    assert not parameters.chop

    assert report["residual_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("case, message", [("empty.dat", "is empty"), ("garbled.dat", "not a number"),
                                           ("ragged.dat", "values for"), (None, "cannot read")])
@pytest.mark.parametrize("output", ["pair_fb.dat", "gate_in.dat", "gate_fb.dat", "int1.dat", "int2_ac.dat",
                                    "dac_filter.dat", "quantiser.dat", "noise.dat"])
def test_bad_output(synthetic, output, case, message):
    path = synthetic / output
    path.unlink()
    if case:
        shutil.copy(CASES / case, path)
    with pytest.raises(DataError, match=message) as error:
        characterise.characterise(synthetic)
    assert output in str(error.value)


@pytest.mark.parametrize("name", ["noise_op.txt", "noise_full_op.txt"])
def test_off_balance(synthetic, name):
    (synthetic / name).write_text("x1_mv = 73\n")
    with pytest.raises(DataError, match="not at its operating point"):
        characterise.characterise(synthetic)


@pytest.mark.parametrize("output", ["noise.raw", "noise_full.raw"])
@pytest.mark.parametrize("case, message", [(write_excerpt, "x41.nsg13_hv_nmos belongs to no device"),
                                           ("empty.dat", "is empty"), (None, "cannot read")])
def test_bad_noise_breakdown(synthetic, output, case, message):
    path = synthetic / output
    path.unlink()
    if callable(case):
        case(path)
    elif case:
        shutil.copy(CASES / case, path)
    with pytest.raises(DataError, match=message) as error:
        characterise.characterise(synthetic)
    assert output in str(error.value)


def test_noise_of_a_netlist_without_tails(synthetic, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "noise_core_tailless.spice"))
    with pytest.raises(DataError, match="no tail device"):
        characterise.characterise(synthetic)


# ENVIRONMENT
def test_environment(tmp_path):
    setup = Setup.from_environment(environment(tmp_path, seed=""))
    assert (setup.corner, setup.seed, setup.vdd, setup.temp, setup.vcm) == ("slow_cold", 0, VDD, -40, 1.4)


@pytest.mark.parametrize("name, value, message", [("SIGNOFF_HEADER", None, "SIGNOFF_HEADER is not set"),
                                                  ("SIGNOFF_NETLIST", "/nonexistent.spice", "is not a file"),
                                                  ("SIGNOFF_VDD", "high", "is not a number"),
                                                  ("SIGNOFF_SEED", "x1", "not a whole number"),
                                                  ("SPICE_USERINIT_DIR", "/nonexistent", "holds no .spiceinit")])
def test_environment_fault(tmp_path, name, value, message):
    settings = environment(tmp_path)
    if value is None:
        del settings[name]
    else:
        settings[name] = value
    with pytest.raises(DataError, match=message):
        Setup.from_environment(settings)


def test_bench_values_match_loop_bench():
    text = (ROOT / "bench" / "modulator.inc").read_text()
    assert re.search(r"^vclk .* 1u\)$", text, re.MULTILINE)
    assert re.search(r"^vrp refsp 0 pwl\(0 0 \{tramp\} \{vcm\+0\.025\}\)$", text, re.MULTILINE)
    assert re.search(r"^vrn refsn 0 pwl\(0 0 \{tramp\} \{vcm-0\.025\}\)$", text, re.MULTILINE)
    assert re.search(r"^rrp refsp refp 2$", text, re.MULTILINE)
    assert re.search(r"^rbp bridgep inp 2\.5k$", text, re.MULTILINE)
    assert characterise.BENCH == {"fs": 1e6, "vref": 0.05, "rs": 2.0, "bridge_resistance": 2.5e3}


def test_noise_deck_full_scale_matches():
    text = (ROOT / "model" / "decks" / "noise.sp").read_text()
    assert f"alter vin dc={characterise.FULL_SCALE_INPUT:g}" in text
    assert f"alter vshift dc={characterise.FULL_SCALE_INPUT:g}" in text


def test_figures():
    parameters = characterise.Parameters(
        fs=1e6, vref=0.05, rs=2.0, pair_in=PAIR, pair_fb=PAIR, ota_gain=1e4, sum_conductance=1e-7, cint=1e-10,
        gm2=6e-6, idac=4e-6, g2=1e-7, c2=4e-11, r1=1e4, c1=2e-10, r2=2e4, c2f=5e-11, filter_gain=1.0,
        quantiser_offset=1e-4, quantiser_delay=1e-9, noise_white=1e-15, noise_flicker=1e-12, corner="typical", seed=3)
    names = [name for name, _ in characterise.figures(parameters)]
    assert names[3:19] == [f"pair_in_{k}" for k in range(8)] + [f"pair_fb_{k}" for k in range(8)]
    assert "corner" not in names and "chop_first" not in names and names[names.index("seed") + 1] == "chop"
    assert len(names) == 3 + 16 + 3 + 4 + 5 + 2 + 2 + 1 + 8 + 5


# NGSPICE
@pytest.fixture
def decks(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "DECKS", CASES)
    setup = Setup(header=CASES / "characterise_header.spice", netlist=CASES / "characterise_netlist.spice",
                  corner="typical", seed=0, vdd=VDD, temp=27, vcm=1.65)
    return tmp_path, setup


def test_simulation(decks):
    folder, setup = decks
    cpu = {}
    characterise.simulate("characterise_good.sp", folder, setup, ["divider.dat"], cpu)
    assert np.loadtxt(folder / "divider.dat", skiprows=1)[-1, 1] == pytest.approx(1.5)
    assert cpu["characterise_good"] >= 0


@pytest.mark.parametrize("deck, message", [("characterise_error.sp", "reported 'Error: no such vector"),
                                           ("characterise_silent.sp", "left no output"),
                                           ("characterise_fatal.sp", "exited with status 1: Error: unknown subckt")])
def test_simulation_failure(decks, deck, message):
    folder, setup = decks
    (folder / "divider.dat").write_text(" v-sweep middle\n 0 0\n 1 0.5\n")  # left from an earlier run
    with pytest.raises(SimulationError, match=message):
        characterise.simulate(deck, folder, setup, ["divider.dat"])


def test_no_ngspice(decks, monkeypatch):
    folder, setup = decks
    monkeypatch.setenv("PATH", str(folder))
    with pytest.raises(SimulationError, match="cannot run ngspice"):
        characterise.simulate("characterise_good.sp", folder, setup, ["divider.dat"])


def test_template_without_include(decks, tmp_path, monkeypatch):
    folder, setup = decks
    (tmp_path / "bare.sp").write_text("bare\nr1 a 0 1\n.end\n")
    monkeypatch.setattr(characterise, "DECKS", tmp_path)
    with pytest.raises(DataError, match="must include SIGNOFF_HEADER exactly once"):
        characterise.simulate("bare.sp", folder, setup, [])


def test_command_fails_cleanly(tmp_path):
    settings = {key: value for key, value in os.environ.items() if not key.startswith(("SIGNOFF_", "SPICE_"))}
    settings.update(environment(tmp_path))
    settings["SIGNOFF_NETLIST"] = str(tmp_path / "missing.spice")
    process = subprocess.run([sys.executable, "-m", "model.characterise"], cwd=ROOT, env=settings,
                             capture_output=True, text=True, timeout=60)
    assert process.returncode == 1
    assert process.stdout == ""
    assert "missing.spice is not a file" in process.stderr and "Traceback" not in process.stderr
    assert len(process.stderr.strip().splitlines()) == 1
