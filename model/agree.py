import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "post"))

import loop_figures  # noqa: E402
from spicedata import DataError, Parser, run  # noqa: E402

from model.characterise import characterise  # noqa: E402
from model.loop import simulate  # noqa: E402

BENCH = ROOT / "bench"
STIMULUS = BENCH / "modulator.inc"
LOOP_DECK = BENCH / "loop.sp"
TOP_LEVEL = ROOT / "ip" / "gumsigma.spice"

VIN = 32e-3  # V
FULL_SCALE = 40e-3  # V
SETTLE = 50
CYCLES = 200

DECK = "agree.sp"
LOG = "agree.log"
WAVES = "agree_p32.dat"

NGSPICE_ERROR = re.compile(r"\berror\b|aborted|timestep too small", re.IGNORECASE)
INCLUDE = re.compile(r"\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
RAMP = re.compile(r"\s*\.param\s+tramp\s*=\s*(\S+)\s*$", re.IGNORECASE)
CHOP_RISE = re.compile(r"\s*\.param\s+tchop\s*=\s*(\S+)\s*$", re.IGNORECASE)
CHOP_RAMP = re.compile(r"\s*\.param\s+tchopramp\s*=\s*(\S+)\s*$", re.IGNORECASE)
CHOP = re.compile(r"\s*\.param\s+chop\s*=\s*\S+\s*$", re.IGNORECASE)
EXPONENT = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+))(?:e([-+]?\d+))?(meg|[tgkmunpf])?[a-z]*", word.lower())
    if not match:
        raise DataError(f"'{word}' is not a SPICE number")
    exponent = int(match.group(2) or 0) + EXPONENT.get(match.group(3), 0)
    return float(f"{match.group(1)}e{exponent}")


# DECK PARTS
def stimulus(chop=False):
    """modulator.inc with the circuit includes left out, since the netlist and the top level replace them.

    With chop, its CHOP parameter is set to 1.
    """
    lines = []
    text = read_text(STIMULUS)
    if chop:
        settings = [line for line in text.splitlines() if CHOP.match(line)]
        if len(settings) != 1:
            raise DataError(f"{STIMULUS}: expected one '.param chop', found {len(settings)}")
        text = text.replace(settings[0], ".param chop=1")
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = (BENCH / match.group(1)).resolve()
        if target.parent != TOP_LEVEL.parent:
            lines.append(f".include {target}")
    return "\n".join(lines)


def top_level():
    lines = [line for line in read_text(TOP_LEVEL).splitlines() if not INCLUDE.match(line)]
    if not any(line.lower().startswith(".subckt gumsigma ") for line in lines):
        raise DataError(f"{TOP_LEVEL} has no subcircuit gumsigma")
    return "\n".join(lines)


def stimulus_value(pattern, name):
    values = [pattern.match(line).group(1) for line in read_text(STIMULUS).splitlines() if pattern.match(line)]
    if len(values) != 1:
        raise DataError(f"{STIMULUS}: expected one '.param {name}', found {len(values)}")
    return spice_number(values[0])


def ramp_end():
    return stimulus_value(RAMP, "tramp")


def first_chop_cycle(fs, divide):
    """Cycle, counted from the first rising edge at the end of the ramp, whose falling edge
    brings the first chop edge. CHOP is taken at the first falling edge after the middle of
    its rise, and the chop clock's first edge comes N/2 falling edges later."""
    ramp = ramp_end()
    rise = stimulus_value(CHOP_RISE, "tchop") + stimulus_value(CHOP_RAMP, "tchopramp") / 2
    taken = math.floor((rise - ramp) * fs - 0.5) + 1
    if rise < ramp:
        raise DataError(f"{STIMULUS}: CHOP rises at {rise:g} s, before the end of the ramp")
    return taken + divide // 2


def analysis():
    """The save and tran lines of the loop deck, and its names for the waveform columns."""
    lines = [line.strip() for line in read_text(LOOP_DECK).splitlines()]
    saves = [line for line in lines if line.startswith("save ")]
    transients = [line for line in lines if line.startswith("tran ")]
    if len(saves) != 1 or len(transients) != 1:
        raise DataError(f"{LOOP_DECK}: expected one save and one tran line, "
                        f"found {len(saves)} and {len(transients)}")
    vectors = {}
    for line in lines:
        match = re.fullmatch(r"let\s+(\w+)\s*=\s*(v\([^)]+\))", line)
        if match:
            vectors[match.group(1)] = match.group(2)
    missing = [name for name in loop_figures.LOOP_COLUMNS if name not in vectors]
    if missing:
        raise DataError(f"{LOOP_DECK} defines no vector for {', '.join(missing)}")
    lets = [f"let {name} = {vectors[name]}" for name in loop_figures.LOOP_COLUMNS]
    return saves[0], transients[0], lets


def write_deck(folder, header, netlist, vin=VIN, chop=False):
    for path in (header, netlist):
        if re.search(r"\s", str(path)):
            raise DataError(f"ngspice cannot include '{path}', the path contains white space")
    save, transient, lets = analysis()
    columns = " ".join(loop_figures.LOOP_COLUMNS)
    deck = "\n".join([
        f"gumsigma agree: the loop at {vin * 1e3:g} mV from its supply ramp{', chopped' if chop else ''}, "
        "for the model comparison",
        "",
        f".include {header}",
        f".include {netlist}",
        "",
        top_level(),
        "",
        stimulus(chop),
        "",
        f".param vin={vin:g}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        save,
        transient,
        *lets,
        f"linearize {columns}",
        f"wrdata {WAVES} {columns}",
        ".endc",
        "",
        ".end",
        "",
    ])
    path = Path(folder) / DECK
    path.write_text(deck)
    return path


# TRANSISTORS
def run_ngspice(folder):
    log = Path(folder) / LOG
    (Path(folder) / WAVES).unlink(missing_ok=True)
    try:
        with open(log, "w") as handle:
            status = subprocess.run(["ngspice", "-b", DECK], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    except OSError as error:
        raise DataError(f"cannot run ngspice in {folder}: {error.strerror}") from None
    failures = [line.strip() for line in read_text(log).splitlines() if NGSPICE_ERROR.search(line)]
    if status != 0 or failures:
        detail = failures[0] if failures else f"exit status {status}"
        raise DataError(f"ngspice failed on {Path(folder) / DECK} ({detail}), see {log}")


def transistor_mean(path, ramp):
    return loop_figures.measure_run(str(path), ramp, SETTLE, CYCLES)[0]


# MODEL
def model_mean(bits):
    """The post script reads at edge k the decision of edge k - 1, so the window starts one decision early."""
    first = SETTLE - 1
    if len(bits) < first + CYCLES:
        raise DataError(f"the model gave {len(bits)} decisions, {first + CYCLES} needed")
    return loop_figures.triangular_mean(bits[first:first + CYCLES])


def mean_error_pct(m_model, m_transistor, vref):
    return 100 * abs(m_model - m_transistor) * vref / FULL_SCALE


def model_bits(folder, vin, chop=False, divide=None):
    """The model's decisions from rest. With chop, the first chop edge comes where the chop
    clock puts it after CHOP rises in the deck.
    """
    # The loop deck has no noise sources, so the model runs noiseless too.
    try:
        parameters = characterise(folder, chop=chop)
    except Exception as error:
        raise DataError(f"block characterisation in {folder} failed: {error}") from None
    if chop:
        parameters = parameters.replace(chop=True)
        if divide is not None:
            parameters = parameters.replace(chop_divide=divide)
        parameters = parameters.replace(chop_first=first_chop_cycle(parameters.fs, parameters.chop_divide))
    try:
        bits = simulate(parameters, vin, SETTLE + CYCLES + 1, noise=False).bits
    except Exception as error:
        raise DataError(f"the model run failed: {error}") from None
    return parameters, bits


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise DataError(f"{name} is not set; run through 'signoff sim signoff/gumsigma.toml agree'")
    return value


def measure(argv):
    parser = Parser(prog="agree")
    parser.add_argument("--chop", action="store_true", help="CHOP high in the deck and the model")
    parser.add_argument("--divide", type=int, help="the model's chop divider N (with --chop)")
    args = parser.parse_args(argv)
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")

    # MODEL
    # The block simulations take seconds and the loop transient ten minutes, so they run first
    # and a broken block fails early.
    parameters, bits = model_bits(folder, VIN, args.chop, args.divide)
    m_model = model_mean(bits)

    # TRANSISTORS
    write_deck(folder, header, netlist, chop=args.chop)
    run_ngspice(folder)
    m_transistor = transistor_mean(Path(folder) / WAVES, ramp_end())
    return [
        ("m_transistor", m_transistor),
        ("m_model", m_model),
        ("mean_error_pct", mean_error_pct(m_model, m_transistor, parameters.vref)),
    ]


if __name__ == "__main__":
    run(measure)
