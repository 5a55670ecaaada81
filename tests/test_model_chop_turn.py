import re
import shutil

import numpy as np
import pytest

from conftest import CASES, ROOT, write_table
from model import characterise
from model.characterise import DataError
from test_model_characterise import synthetic  # noqa: F401  (fixture)

VDD = 3.3
PERIOD = 1e-6
RAMP = 1e-6
CLOCK_START = 2e-6
EDGE = 2e-9  # clock edges
LINE_EDGE = 1e-9  # control line edges
BREAK = 3e-9  # from a path opening to SH rising, and from SH falling to a path closing
TURNS = (2, 3)  # cycles whose falling edge turns the lines
NAMES = ("time", "vdd", "clk", "ps", "px", "sh", "ph")


# SYNTHETIC TURN RUN
def falling_middle(cycle):
    return CLOCK_START + cycle * PERIOD + PERIOD / 2 + EDGE / 2


def steps(moments, start, end):
    """Corner times and levels (0 or 1) of a line that starts at start and crosses mid-rail at each moment."""
    points, levels, level = [0.0], [start], start
    for moment in sorted(moments):
        points += [moment - LINE_EDGE / 2, moment + LINE_EDGE / 2]
        levels += [level, 1.0 - level]
        level = 1.0 - level
    return np.array(points + [end]), np.array(levels + [level])


def turn_run(delays=(4.7e-9, 4.9e-9), gaps=(25e-9, 31e-9), drop=(), share=True, phase_inside=True,
             after_rising=False):
    """Columns of a run in which the lines turn to state 2 and back, SH rising delay after the
    falling clock edge and the new path closing gap after that."""
    cycles = TURNS[-1] + 2
    end = CLOCK_START + cycles * PERIOD - 100e-9
    rises = CLOCK_START + PERIOD * np.arange(cycles)
    falls = rises + PERIOD / 2
    clock = (np.column_stack((rises, rises + EDGE, falls, falls + EDGE)).ravel(), np.tile([0.0, 1.0, 1.0, 0.0], cycles))

    edges = {"ps": [], "px": [], "sh": [], "ph": []}
    for index, (delay, gap, cycle) in enumerate(zip(delays, gaps, TURNS)):
        start = (rises[cycle] + EDGE / 2 if after_rising else falling_middle(cycle)) + delay
        old, new = ("ps", "px") if index == 0 else ("px", "ps")
        edges[old].append(start - BREAK)
        edges[new].append(start + gap)
        if share:
            edges["sh"] += [start, start + gap - BREAK]
        edges["ph"].append(start + (gap - BREAK) / 2 if phase_inside else start + gap + 5e-9)
    for name in drop:
        edges[name] = []

    columns = {"clk": clock, "ps": steps(edges["ps"], 1.0, end), "px": steps(edges["px"], 0.0, end),
               "sh": steps(edges["sh"], 0.0, end), "ph": steps(edges["ph"], 1.0, end)}
    grid = [np.arange(0, end, 5e-9), [end]] + [points for points, _ in columns.values()]
    time = np.unique(np.clip(np.concatenate(grid), 0, end))
    vdd = VDD * np.clip(time / RAMP, 0, 1)
    wave = {"time": time, "vdd": vdd}
    for name, (points, levels) in columns.items():
        wave[name] = vdd * np.interp(time, points, levels)
    return wave


def measure(wave):
    return characterise.measure_chop_turn(*(wave[name] for name in NAMES))


# DELAY AND GAP
def test_delay_and_gap_of_a_known_run():
    delays, gaps = measure(turn_run(delays=(4.5e-9, 6.5e-9), gaps=(25e-9, 27e-9)))
    assert delays == pytest.approx([4.5e-9, 6.5e-9], abs=0.05e-9)
    assert gaps == pytest.approx([25e-9, 27e-9], abs=0.1e-9)


def test_break_before_make_is_not_counted_in_the_gap():
    """The gap starts at SH's rise, BREAK after the old path has opened."""
    delays, gaps = measure(turn_run(delays=(10e-9, 10e-9), gaps=(20e-9, 20e-9)))
    assert gaps == pytest.approx([20e-9, 20e-9], abs=0.1e-9)
    assert delays == pytest.approx([10e-9, 10e-9], abs=0.05e-9)


def write_turn(folder, wave):
    write_table(folder / "chop_turn.dat", list(NAMES), [wave[name] for name in NAMES])


@pytest.mark.parametrize("gaps", [(25e-9, 22e-9), (22e-9, 25e-9)])
def test_longer_gap_is_taken_in_either_order(synthetic, gaps):
    write_turn(synthetic, turn_run(delays=(4e-9, 6e-9), gaps=gaps))
    report = {}
    parameters = characterise.characterise(synthetic, report, chop=True)
    assert parameters.chop_gap == pytest.approx(25e-9, abs=0.1e-9)
    assert parameters.chop_delay == pytest.approx(5e-9, abs=0.05e-9)
    assert report["chop_gap_ns"] == pytest.approx(25, abs=0.1)
    assert (report["chop_gap_1_ns"], report["chop_gap_2_ns"]) == pytest.approx(tuple(1e9 * gap for gap in gaps), abs=0.1)


def test_plain_characterisation_leaves_the_turn_out(synthetic):
    report = {}
    parameters = characterise.characterise(synthetic, report)
    defaults = characterise.Parameters.__dataclass_fields__
    assert (parameters.chop_delay, parameters.chop_gap) == (defaults["chop_delay"].default,
                                                            defaults["chop_gap"].default)
    assert "chop_gap_ns" not in report


# MISSING EDGES AND GARBLED LINES
def test_turn_after_the_rising_edge_fails():
    with pytest.raises(DataError, match="not just after a falling clock edge"):
        measure(turn_run(after_rising=True))


@pytest.mark.parametrize("drop, message", [(("px",), "PS does not open and PX close"),
                                           (("ps", "px"), "PS does not open and PX close"),
                                           (("sh",), "SH does not rise and fall once"),
                                           (("ph",), "PH does not turn low once")])
def test_missing_edge_fails(drop, message):
    with pytest.raises(DataError, match=message):
        measure(turn_run(drop=drop))


def test_one_turn_fails():
    wave = turn_run()
    cut = wave["time"] < falling_middle(TURNS[1]) - 1e-9
    with pytest.raises(DataError, match="PX does not open and PS close"):
        measure({name: values[cut] for name, values in wave.items()})


def test_share_missing_fails():
    with pytest.raises(DataError, match="SH does not rise and fall once inside the turn"):
        measure(turn_run(share=False))


def test_phase_turning_outside_the_share_fails():
    with pytest.raises(DataError, match="PH does not turn low once while SH is high"):
        measure(turn_run(phase_inside=False))


def test_make_before_break_fails():
    with pytest.raises(DataError, match="PX closes at .* before PS opens"):
        measure(turn_run(gaps=(-5e-9, 25e-9)))


@pytest.mark.parametrize("case, message", [("empty.dat", "is empty"), ("garbled.dat", "not a number"),
                                           ("ragged.dat", "values for"), (None, "cannot read")])
def test_bad_turn_output(synthetic, case, message):
    if case:
        shutil.copy(CASES / case, synthetic / "chop_turn.dat")
    with pytest.raises(DataError, match=message) as error:
        characterise.characterise(synthetic, chop=True)
    assert "chop_turn.dat" in str(error.value)


def test_turn_output_without_share_column(synthetic):
    wave = turn_run()
    names = [name for name in NAMES if name != "sh"]
    write_table(synthetic / "chop_turn.dat", names, [wave[name] for name in names])
    with pytest.raises(DataError, match="has no column sh"):
        characterise.characterise(synthetic, chop=True)


# DECK
def test_deck_renders_with_its_load():
    header, netlist = CASES / "characterise_header.spice", CASES / "characterise_netlist.spice"
    text = characterise.render("chop_turn.sp", header, netlist)
    includes = re.findall(r'^\.include "(.+)"$', text, re.MULTILINE)
    assert includes == [str(header), str(netlist), str(ROOT / "ip" / "exchange.spice"),
                        str(ROOT / "ip" / "chopper.spice")]
    assert re.search(r"^xdut clk clockb next hold state stateb ps psb px pxb sh shb ph phb vdd 0 chop_clock_turn$",
                     text, re.MULTILINE)


def test_deck_turns_both_ways_before_a_rising_edge():
    """NEXT is taken at two falling edges, and the run ends before the rising edge after the second."""
    text = (ROOT / "model" / "decks" / "chop_turn.sp").read_text()
    clock = float(re.search(r"tclock=([\d.]+)u", text).group(1))
    rise = float(re.search(r"^\.param tnext=\{tclock \+ ([\d.]+)u\}$", text, re.MULTILINE).group(1))
    stop = float(re.search(r"^\.csparam tstop=\{tclock \+ ([\d.]+)u\}$", text, re.MULTILINE).group(1))
    taken = np.ceil(rise - 0.5) + 0.5
    assert 0.1 < taken - rise < 0.9
    assert taken + 1 + 0.07 < stop < taken + 1.5
    assert clock > 1.0


def test_relative_include_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "DECKS", CASES)
    setup = characterise.Setup(header=CASES / "characterise_header.spice", netlist=CASES / "characterise_netlist.spice",
                               corner="typical", seed=0, vdd=VDD, temp=27, vcm=1.65)
    characterise.simulate("characterise_relative.sp", tmp_path, setup, ["load.dat"])
    assert np.loadtxt(tmp_path / "load.dat", skiprows=1)[-1, 1] == pytest.approx(2 * 750 / 1750)  # 1 kohm over 1 kohm across 3 kohm


def test_missing_relative_include_fails(tmp_path, monkeypatch):
    (tmp_path / "bad.sp").write_text("bad\n.include SIGNOFF_HEADER\n.include SIGNOFF_NETLIST\n"
                                     ".include ../missing.spice\n.end\n")
    monkeypatch.setattr(characterise, "DECKS", tmp_path)
    with pytest.raises(DataError, match="includes ../missing.spice, which is not a file"):
        characterise.render("bad.sp", CASES / "characterise_header.spice", CASES / "characterise_netlist.spice")
