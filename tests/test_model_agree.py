import os
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, RAMP_END, ROOT, Result, write_loop
from model import agree
from model.parameters import design
from spicedata import DataError

HEADER = "/corner/header.spice"
NETLIST = "/corner/cells.spice"


def decisions(seed, count=251):
    return np.random.default_rng(seed).choice([-1, 1], count).astype(np.int8)


def sampled(decided):
    """BS read at each rising edge: the decision of the edge before."""
    return np.concatenate(([1], decided[:-1]))


# DECK
def test_deck_includes_corner_and_stimulus(tmp_path):
    lines = agree.write_deck(tmp_path, HEADER, NETLIST).read_text().splitlines()
    assert lines[0].startswith("gumsigma agree")
    includes = [line for line in lines if line.lower().startswith(".include")]
    assert includes == [f".include {HEADER}", f".include {NETLIST}"]
    assert ".param vin=0.032" in lines

    # reference pair, bridge, clock and analysis as in the loop bench
    assert "rrp refsp refp 2" in lines and "rrn refsn refn 2" in lines
    assert "rbp bridgep inp 2.5k" in lines and "rbn bridgen inn 2.5k" in lines
    assert "rclk clks clk 200" in lines
    assert any(line.startswith("vclkmark clkmark 0 pulse(") for line in lines)
    assert ".options method=trap reltol=1e-4 rshunt=1e12" in lines
    assert "tran 20n 256.5u uic" in lines
    assert any(re.fullmatch(r"xdut inp inn refp refn ibias clk (chop )?bs vdd 0 gumsigma", line) for line in lines)
    assert [line.split()[0] for line in lines if line.lower().startswith(".subckt")] == [".subckt"]
    assert "let outp = v(xdut.x1p)" in lines
    assert f"wrdata {agree.WAVES} vdd clk bs outp outn x2p x2n sump sumn" in lines


# CHOPPED MODE
def chopped_stimulus(tmp_path, monkeypatch, settings):
    stimulus = tmp_path / "modulator.inc"
    text = (ROOT / "bench" / "modulator.inc").read_text()
    chop_rise = ".param tchop=6.75u\n.param tchopramp=1u\n"  # CHOP rising over 1 us from 6.75 us
    stimulus.write_text(text.replace(".param tramp=5u", ".param tramp=5u\n" + chop_rise + settings))
    monkeypatch.setattr(agree, "STIMULUS", stimulus)


def test_chopped_deck_sets_chop(tmp_path, monkeypatch):
    chopped_stimulus(tmp_path, monkeypatch, ".param chop=0")
    lines = agree.write_deck(tmp_path, HEADER, NETLIST, chop=True).read_text().splitlines()
    assert ".param chop=1" in lines and ".param chop=0" not in lines
    assert "chopped" in lines[0]
    plain = agree.write_deck(tmp_path, HEADER, NETLIST).read_text().splitlines()
    assert ".param chop=0" in plain and ".param chop=1" not in plain


@pytest.mark.parametrize("settings, count", [("", 0), (".param chop=0\n.param chop = 0", 2)])
def test_chopped_deck_needs_one_chop_parameter(tmp_path, monkeypatch, settings, count):
    chopped_stimulus(tmp_path, monkeypatch, settings)
    with pytest.raises(DataError, match=f"expected one '.param chop', found {count}"):
        agree.write_deck(tmp_path, HEADER, NETLIST, chop=True)


@pytest.mark.parametrize("rise, taken", [("4.9u", 0), ("5.1u", 1), ("6.75u", 2), ("7u", 3)])
@pytest.mark.parametrize("divide", [100, 250])
def test_first_chop_edge_follows_chop_rise(tmp_path, monkeypatch, rise, taken, divide):
    chopped_stimulus(tmp_path, monkeypatch, "")
    stimulus = tmp_path / "modulator.inc"
    stimulus.write_text(re.sub(r"\.param tchop=\S+", f".param tchop={rise}", stimulus.read_text()))
    assert agree.first_chop_cycle(1e6, divide) == taken + divide // 2


def test_chop_rise_before_the_ramp_end_fails(tmp_path, monkeypatch):
    chopped_stimulus(tmp_path, monkeypatch, "")
    stimulus = tmp_path / "modulator.inc"
    stimulus.write_text(re.sub(r"\.param tchop=\S+", ".param tchop=2u", stimulus.read_text()))  # middle at 2.5 us
    with pytest.raises(DataError, match="before the end of the ramp"):
        agree.first_chop_cycle(1e6, 250)


def test_chopped_model_runs_from_the_first_cycle(tmp_path, monkeypatch):
    chopped_stimulus(tmp_path, monkeypatch, "")
    calls = []

    class Run:
        bits = decisions(10)

    monkeypatch.setattr(agree, "characterise", lambda folder, chop=False: design())
    monkeypatch.setattr(agree, "simulate", lambda *args, **options: calls.append((args, options)) or Run())
    agree.model_bits("/run", 0.032, chop=True, divide=100)
    agree.model_bits("/run", 0.032, chop=True)
    agree.model_bits("/run", 0.032)
    (chopped, _, cycles), options = calls[0]
    assert (chopped.chop, chopped.chop_divide, chopped.chop_first, cycles, options) == (True, 100, 52, 251, {"noise": False})
    assert (calls[1][0][0].chop_divide, calls[1][0][0].chop_first) == (250, 127)
    assert not calls[2][0][0].chop


def test_deck_refuses_a_path_with_spaces(tmp_path):
    with pytest.raises(DataError, match="white space"):
        agree.write_deck(tmp_path, "/corner/my header.spice", NETLIST)


def test_ramp_end_from_stimulus():
    assert agree.ramp_end() == 5e-6


@pytest.mark.parametrize("word, value", [("5u", 5e-6), ("2.5k", 2.5e3), ("10meg", 1e7), ("20ns", 2e-8), ("1e-3u", 1e-9)])
def test_spice_numbers(word, value):
    assert agree.spice_number(word) == pytest.approx(value, rel=1e-12)


# MEANS AND FIGURE
def test_model_window_matches_sampled_bits(tmp_path):
    decided = decisions(5)
    path = write_loop(tmp_path / agree.WAVES, sampled(decided))
    m_transistor = agree.transistor_mean(path, RAMP_END)
    assert agree.model_mean(decided) == pytest.approx(m_transistor, abs=1e-12)

    # the window one decision late reads other bits, so this test sees a slip
    late = agree.loop_figures.triangular_mean(decided[50:250])
    assert abs(late - m_transistor) > 1e-6


def test_short_model_run_fails():
    with pytest.raises(DataError, match="249 needed"):
        agree.model_mean(decisions(6, 200))


@pytest.mark.parametrize("m_model, m_transistor", [(0.644, 0.640), (0.640, 0.644)])
def test_error_of_known_means(m_model, m_transistor):
    assert agree.mean_error_pct(m_model, m_transistor, 0.05) == pytest.approx(0.5, abs=1e-9)


def test_error_scales_with_vref():
    assert agree.mean_error_pct(0.6, 0.61, 0.025) == pytest.approx(0.625, abs=1e-9)


def test_figures(tmp_path, monkeypatch):
    transistor, model = decisions(7), decisions(8)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", HEADER)
    monkeypatch.setenv("SIGNOFF_NETLIST", NETLIST)
    monkeypatch.setattr(agree, "run_ngspice", lambda folder: write_loop(tmp_path / agree.WAVES, sampled(transistor)))
    monkeypatch.setattr(agree, "ramp_end", lambda: RAMP_END)
    monkeypatch.setattr(agree, "model_bits", lambda folder, vin, *chop: (design().replace(vref=0.04), model))

    figures = dict(agree.measure([]))
    assert (tmp_path / agree.DECK).exists()
    assert figures["m_transistor"] == pytest.approx(agree.model_mean(transistor), abs=1e-12)
    assert figures["m_model"] == pytest.approx(agree.model_mean(model), abs=1e-12)
    difference = abs(figures["m_model"] - figures["m_transistor"])
    assert difference > 0.01
    assert figures["mean_error_pct"] == pytest.approx(100 * difference, abs=1e-9)


def test_model_runs_noiseless_past_the_window(monkeypatch):
    calls = []

    class Run:
        bits = decisions(10)

    monkeypatch.setattr(agree, "characterise", lambda folder, chop=False: design())
    monkeypatch.setattr(agree, "simulate", lambda *args, **options: calls.append((args, options)) or Run())
    agree.model_bits("/run", 0.032)
    (_, vin, cycles), options = calls[0]
    assert (vin, cycles, options) == (0.032, 251, {"noise": False})


@pytest.mark.parametrize("error", [DataError("pairs.sp: ngspice exited with status 1"), RuntimeError("no sweep")])
def test_failed_characterisation_is_one_message(monkeypatch, error):
    def fail(folder, chop=False):
        raise error

    monkeypatch.setattr(agree, "characterise", fail)
    with pytest.raises(DataError, match=f"block characterisation in /run failed: {error}"):
        agree.model_bits("/run", 0.032)


# BAD TRANSISTOR OUTPUT
@pytest.mark.parametrize("case, message", [("empty.dat", "is empty"), ("garbled.dat", "line 3"),
                                           ("missing.dat", "cannot read")])
def test_bad_waveform_fails(case, message):
    with pytest.raises(DataError, match=message):
        agree.transistor_mean(CASES / case, RAMP_END)


def test_short_transient_fails(tmp_path):
    path = write_loop(tmp_path / agree.WAVES, decisions(9, 120))
    with pytest.raises(DataError, match="rising clock edges"):
        agree.transistor_mean(path, RAMP_END)


# the command with the block simulations replaced, so that only ngspice can fail
STAND_IN_MODEL = """
import sys
from model import agree
from model.parameters import design
agree.model_bits = lambda folder, vin, *chop: (design(), [1] * 251)
sys.argv[0] = agree.__file__
agree.run(agree.measure)
"""

FAKE_NGSPICE = {
    "status": "exit 3",
    "silent": "exit 0",
    "error": "echo 'Error: unknown subckt: gumsigma'; exit 0",
    "timestep": "echo 'doAnalyses: TRAN:  Timestep too small; time = 1.2e-05'; echo 'run simulation(s) aborted'; exit 0",
    "garbled": f"cp {CASES / 'garbled.dat'} {agree.WAVES}; exit 0",
}


@pytest.mark.parametrize("behaviour, message", [("status", "exit status 3"), ("silent", "cannot read"),
                                                ("error", "unknown subckt"), ("timestep", "Timestep too small"),
                                                ("garbled", "line 3")])
def test_failed_ngspice_fails_the_command(tmp_path, behaviour, message):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/sh\n{FAKE_NGSPICE[behaviour]}\n")
    fake.chmod(0o755)
    run = tmp_path / "run"
    run.mkdir()
    write_loop(run / agree.WAVES, sampled(decisions(11)))  # left by an earlier run

    result = run_command("-c", STAND_IN_MODEL, SIGNOFF_DIR=run, SIGNOFF_HEADER=HEADER, SIGNOFF_NETLIST=NETLIST,
                         PATH=f"{tools}:{os.environ['PATH']}")
    assert result.failed()
    assert len(result.stderr.strip().splitlines()) == 1
    assert message in result.stderr


def test_missing_ngspice_fails_the_command(tmp_path):
    result = run_command("-c", STAND_IN_MODEL, SIGNOFF_DIR=tmp_path, SIGNOFF_HEADER=HEADER, SIGNOFF_NETLIST=NETLIST,
                         PATH=tmp_path)
    assert result.failed()
    assert "cannot run ngspice" in result.stderr


def test_command_outside_signoff_fails():
    result = run_command("-m", "model.agree")
    assert result.failed()
    assert "SIGNOFF_DIR is not set" in result.stderr


def run_command(*arguments, **settings):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update({key: str(value) for key, value in settings.items()})
    process = subprocess.run([sys.executable, *arguments], cwd=ROOT, env=environment,
                             capture_output=True, text=True, timeout=60)
    return Result(process)
