import dataclasses
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parents[1]
DECKS = Path(__file__).resolve().parent / "decks"
sys.path.insert(0, str(ROOT / "bench" / "post"))

from gm_residual import residual_pct  # noqa: E402
from noise_density import fit_noise, split  # noqa: E402
from spicedata import DataError, Table, about, check_operating_point, run  # noqa: E402

from model.parameters import Parameters  # noqa: E402

# BENCH
# clock, reference, reference source resistance and bridge arm of the loop bench (bench/modulator.inc)
BENCH = {"fs": 1e6, "vref": 0.05, "rs": 2.0, "bridge_resistance": 2.5e3}

# FIT SETTINGS
PAIR_SPAN = 60e-3  # V
PAIR_ORDER = 7
RESIDUAL_SPAN = 40e-3  # V, as gm_match
CINT_FREQUENCY = 1e3  # Hz
C2_FREQUENCY = 100e3  # Hz
GATE_PHASE = 80.0  # deg, least phase of a gate admittance
FULL_SCALE_INPUT = 0.04  # V, input of the noise deck's second run (alter vin dc=0.04)
CORE_INSTANCE = "xdut"
OPERATING_POINT_LIMIT_MV = 50
THRESHOLD_RESOLUTION = 0.2e-3  # V
SAMPLE_BEFORE_EDGE = 10e-9  # s, X2 is read this long before each rising clock edge
LADDER_ERROR = 0.01  # largest relative error of the ladder's transfer function
LADDER_IMPEDANCE_ERROR = 0.05

NGSPICE_ERROR = re.compile(r"\berror\b|aborted|timestep too small", re.IGNORECASE)
RELATIVE_INCLUDE = re.compile(r"^\.include[ \t]+([^\s\"/]\S*)[ \t]*$", re.IGNORECASE | re.MULTILINE)


class SimulationError(DataError):
    pass


# ENVIRONMENT
@dataclasses.dataclass
class Setup:
    header: Path
    netlist: Path
    corner: str
    seed: int
    vdd: float
    temp: float
    vcm: float

    @classmethod
    def from_environment(cls, environment=None):
        environment = os.environ if environment is None else environment

        def value(name):
            text = environment.get(name)
            if text is None:
                raise DataError(f"{name} is not set; run through signoff as a command bench")
            return text

        def number(name):
            try:
                result = float(value(name))
            except ValueError:
                raise DataError(f"{name} = '{value(name)}' is not a number") from None
            if not math.isfinite(result):
                raise DataError(f"{name} is not finite")
            return result

        def existing(name):
            path = Path(value(name))
            if not path.is_file():
                raise DataError(f"{name} = {path} is not a file")
            return path

        userinit = Path(value("SPICE_USERINIT_DIR"))
        if not (userinit / ".spiceinit").is_file():
            raise DataError(f"SPICE_USERINIT_DIR = {userinit} holds no .spiceinit, so the kit's OSDI models would be missing")

        seed = value("SIGNOFF_SEED").strip()
        if seed and not seed.isdigit():
            raise DataError(f"SIGNOFF_SEED = '{seed}' is not a whole number")
        corner = value("SIGNOFF_CORNER").strip()
        if not corner:
            raise DataError("SIGNOFF_CORNER is empty")

        return cls(header=existing("SIGNOFF_HEADER").resolve(), netlist=existing("SIGNOFF_NETLIST").resolve(),
                   corner=corner, seed=int(seed) if seed else 0, vdd=number("SIGNOFF_VDD"),
                   temp=number("SIGNOFF_TEMP"), vcm=number("SIGNOFF_VCM"))


# SIMULATION
def render(deck, header, netlist):
    """The deck template with the signoff header and netlist filled in, and every other include
    taken from the template's folder."""
    template = DECKS / deck
    text = template.read_text()
    for token, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        line = f".include {token}\n"
        if text.count(line) != 1:
            raise DataError(f"{template} must include {token} exactly once")
        text = text.replace(line, f'.include "{path}"\n')

    def absolute(match):
        path = (template.parent / match.group(1)).resolve()
        if not path.is_file():
            raise DataError(f"{template} includes {match.group(1)}, which is not a file")
        return f'.include "{path}"'

    return RELATIVE_INCLUDE.sub(absolute, text)


def simulate(deck, folder, setup, outputs, cpu=None):
    """Runs one deck in folder with ngspice and checks that it wrote every output."""
    folder = Path(folder)
    (folder / deck).write_text(render(deck, setup.header, setup.netlist))
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    log = folder / (Path(deck).stem + ".log")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        process = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=dict(os.environ),
                                 stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as error:
        raise SimulationError(f"cannot run ngspice for {deck}: {error.strerror}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if cpu is not None:
        cpu[Path(deck).stem] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    text = process.stdout + process.stderr
    log.write_text(text)
    errors = [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line)]
    if process.returncode != 0:
        detail = f": {errors[0]}" if errors else ""
        raise SimulationError(f"{deck}: ngspice exited with status {process.returncode}{detail} (log {log})")
    if errors:
        raise SimulationError(f"{deck}: ngspice reported '{errors[0]}' (log {log})")
    for name in outputs:
        path = folder / name
        if not path.is_file() or path.stat().st_size == 0:
            raise SimulationError(f"{deck} left no output {path} (log {log})")


# TRANSCONDUCTORS
def fit_pair(sweep, current, span=PAIR_SPAN, order=PAIR_ORDER):
    """Polynomial coefficients of a pair's differential current, lowest order first (A/V^k)."""
    order_index = np.argsort(sweep)
    sweep, current = np.asarray(sweep)[order_index], np.asarray(current)[order_index]
    tolerance = 1e-6 * span
    if sweep[0] > -span + tolerance or sweep[-1] < span - tolerance:
        raise DataError(f"the sweep covers {sweep[0]:g} to {sweep[-1]:g} V and does not reach +-{span:g} V")
    inside = np.abs(sweep) <= span + tolerance
    if np.count_nonzero(inside) < 2 * (order + 1):
        raise DataError(f"{np.count_nonzero(inside)} sweep points are too few for a polynomial of order {order}")

    # fitted in v/span, which keeps the normal equations well conditioned
    scaled = np.polynomial.polynomial.polyfit(sweep[inside] / span, current[inside], order)
    coefficients = scaled / span ** np.arange(order + 1)
    if coefficients[1] <= 0:
        raise DataError(f"the pair's slope at zero is {coefficients[1]:g} A/V, not positive")
    return [float(value) for value in coefficients]


def fit_gate(frequency, voltage, current):
    """Differential gate capacitance of a pair from the current into its P gate for 1 V across both gates."""
    admittance = np.asarray(current) / np.asarray(voltage)
    phase = np.degrees(np.angle(admittance))
    if np.any(phase < GATE_PHASE) or np.any(phase > 180 - GATE_PHASE):
        raise DataError(f"the gate admittance has a phase of {np.min(phase):.3g} to {np.max(phase):.3g} deg, "
                        "not a capacitance")
    return float(np.mean(admittance.imag / (2 * np.pi * np.asarray(frequency))))


def gates(folder):
    """Differential gate capacitance of the input pair and of the replica, from the AC runs of pairs.sp."""
    values = []
    for name in ("gate_in.dat", "gate_fb.dat"):
        table = Table(str(Path(folder) / name), min_rows=1)
        with about(table.path):
            values.append(fit_gate(table.scale, table.complex("vgate"), table.complex("igate")))
    return values


def pairs(folder, setup, cpu=None, report=None):
    simulate("pairs.sp", folder, setup, ["pair_in.dat", "pair_fb.dat", "gate_in.dat", "gate_fb.dat"], cpu)
    table_in = Table(str(Path(folder) / "pair_in.dat"))
    table_fb = Table(str(Path(folder) / "pair_fb.dat"))
    with about(table_in.path):
        pair_in = fit_pair(table_in.scale, table_in.real("iin"))
    with about(table_fb.path):
        pair_fb = fit_pair(table_fb.scale, table_fb.real("ifb"))
        if table_fb.scale.shape != table_in.scale.shape or not np.allclose(table_fb.scale, table_in.scale):
            raise DataError("the two pair sweeps are not on the same grid")
        residual = residual_pct(table_in.scale, table_in.real("iin"), table_fb.real("ifb"), RESIDUAL_SPAN)
    if report is not None:
        report["residual_pct"] = residual
    return pair_in, pair_fb


# FIRST INTEGRATOR
def nearest(frequency, target, name):
    index = int(np.argmin(np.abs(np.log(frequency / target))))
    if not 0.5 * target <= frequency[index] <= 2 * target:
        raise DataError(f"no frequency near {target:g} Hz for {name}")
    return index


def fit_first_integrator(frequency, x1, summing):
    """OTA gain, summing-node conductance and Cint from X1 and SUM for 1 A drawn differentially.

    Returns (ota_gain, sum_conductance, cint). X1/i = 1/(jwCint + g/A1) plus a small real
    feed-through of the OTA, and SUM = -X1/A1 at low frequency.
    """
    frequency = np.asarray(frequency)
    low = int(np.argmin(frequency))
    if frequency[low] > 1.0:
        raise DataError(f"the lowest frequency is {frequency[low]:g} Hz; 1 Hz or less is needed for the OTA gain")
    mid = nearest(frequency, CINT_FREQUENCY, "Cint")

    if x1[low].imag >= 0:
        raise DataError("X1 does not integrate the current drawn from SUMP (wrong sign)")
    ota_gain = -x1[low].imag / summing[low].imag
    if not ota_gain > 0:
        raise DataError(f"the OTA gain d(X1)/d(SUM) is {-ota_gain:g}; the OTA must invert")
    leak = (1 / x1[low]).real

    cint = -1 / (2 * np.pi * frequency[mid] * x1[mid].imag)
    if not cint > 0:
        raise DataError(f"Cint comes out as {cint:g} F")
    return float(ota_gain), float(leak * ota_gain), float(cint)


def first_integrator(folder, setup, cpu=None):
    simulate("int1.sp", folder, setup, ["int1_op.txt", "int1.dat"], cpu)
    check_operating_point(str(Path(folder) / "int1_op.txt"), OPERATING_POINT_LIMIT_MV)
    table = Table(str(Path(folder) / "int1.dat"))
    with about(table.path):
        return fit_first_integrator(table.increasing_scale(), table.complex("x1"), table.complex("sum"))


# SECOND INTEGRATOR
def slope(x, y):
    return float(np.polyfit(x, y, 1)[0])


def fit_second_integrator(x1, current_high, current_low, x2, current_x2, frequency, admittance):
    """Gm2, I_DAC, G2 and C2 from int2's output current into X2 (half the difference of the sides).

    current_high and current_low are swept against X1 with BS high and low and X2 at zero,
    current_x2 against X2 with X1 at zero, and admittance is that current for 1 V of X2.
    """
    gm2 = slope(x1, (current_high + current_low) / 2)
    idac = float(np.mean(current_low - current_high) / 2)
    g2 = -slope(x2, current_x2)
    index = nearest(np.asarray(frequency), C2_FREQUENCY, "C2")
    c2 = float(-admittance[index].imag / (2 * np.pi * frequency[index]))
    if not gm2 > 0:
        raise DataError(f"Gm2 is {gm2:g} S; X2 must rise with X1")
    if not idac > 0:
        raise DataError(f"I_DAC is {idac:g} A; BS high must pull X2 down")
    if not c2 > 0:
        raise DataError(f"C2 comes out as {c2:g} F")
    return gm2, idac, g2, c2


def second_integrator(folder, setup, cpu=None):
    names = ["int2_x1_high.dat", "int2_x1_low.dat", "int2_x2.dat", "int2_ac.dat"]
    simulate("int2.sp", folder, setup, names, cpu)
    high, low, output, ac = (Table(str(Path(folder) / name)) for name in names)
    with about(str(Path(folder) / "int2.sp")):
        if high.scale.shape != low.scale.shape or not np.allclose(high.scale, low.scale):
            raise DataError("the sweeps with BS high and low are not on the same grid")
        return fit_second_integrator(high.scale, high.real("i2"), low.real("i2"), output.scale, output.real("i2"),
                                     ac.increasing_scale(), ac.complex("y2"))


# RECONSTRUCTION FILTER
def ladder(frequency, r1, c1, r2, c2f, gain=1.0):
    """Input impedance and transfer function to FB of the differential two-section ladder.

    r1 and r2 are per leg, c1 and c2f across the legs.
    """
    s = 2j * np.pi * np.asarray(frequency)
    second = s * c2f / (1 + s * 2 * r2 * c2f)
    shunt = 1 / (s * c1 + second)
    impedance = 2 * r1 + shunt
    transfer = gain * shunt / impedance / (1 + s * 2 * r2 * c2f)
    return impedance, transfer


def fit_ladder(frequency, transfer, current):
    """R1, C1, R2, C2f and the DC gain from FB and the loop current for 1 V differential at REFP - REFN."""
    frequency, transfer, current = (np.asarray(values) for values in (frequency, transfer, current))
    if np.any(current == 0):
        raise DataError("the filter draws no current at some frequency")
    impedance = 1 / current
    low, high = int(np.argmin(frequency)), int(np.argmax(frequency))

    r1 = impedance[high].real / 2
    total = (1 / impedance[low]).imag / (2 * np.pi * frequency[low])
    if not (r1 > 0 and total > 0):
        raise DataError(f"the filter's input shows R1 = {r1:g} ohm and C1 + C2f = {total:g} F")
    start = np.log([r1, 0.8 * total, 2 * r1, 0.2 * total])

    # The DC gain is fixed from the lowest frequency, where the ladder itself is within 1e-5 of unity.
    def gain_of(values):
        return float(np.abs(transfer[low]) / np.abs(ladder(frequency[low], *values)[1]))

    def residuals(logarithms):
        values = np.exp(logarithms)
        model_impedance, model_transfer = ladder(frequency, *values, gain_of(values))
        error_impedance = np.log(model_impedance / impedance)
        error_transfer = np.log(model_transfer / transfer)
        return np.concatenate((error_impedance.real, error_impedance.imag, error_transfer.real, error_transfer.imag))

    result = optimize.least_squares(residuals, start, xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not result.success:
        raise DataError(f"the ladder fit did not converge: {result.message}")
    values = [float(value) for value in np.exp(result.x)]
    gain = gain_of(values)

    model_impedance, model_transfer = ladder(frequency, *values, gain)
    transfer_error = float(np.max(np.abs(model_transfer / transfer - 1)))
    impedance_error = float(np.max(np.abs(model_impedance / impedance - 1)))
    if transfer_error > LADDER_ERROR or impedance_error > LADDER_IMPEDANCE_ERROR:
        raise DataError(f"the two-section ladder misses the filter by {100 * transfer_error:.2g} % in transfer "
                        f"and {100 * impedance_error:.2g} % in input impedance")
    return (*values, gain)


def reconstruction_filter(folder, setup, cpu=None):
    simulate("dac_filter.sp", folder, setup, ["dac_filter.dat"], cpu)
    table = Table(str(Path(folder) / "dac_filter.dat"))
    with about(table.path):
        return fit_ladder(table.increasing_scale(), table.complex("fb"), table.complex("iref"))


# QUANTISER
def crossings(time, signal, level, rising):
    """Times at which signal crosses level upwards (rising) or downwards, by linear interpolation."""
    above = signal > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def measure_quantiser(time, clock, bs, x2, vdd):
    """Offset and delay of the quantiser from a run of decisions.

    Returns (offset, delay): BS = +1 exactly when X2 + offset > 0 at the rising clock edge,
    and delay runs from the falling clock edge to BS, both at VDD/2, averaged over rising and
    falling BS edges.
    """
    time, clock, bs, x2 = (np.asarray(values, dtype=float) for values in (time, clock, bs, x2))
    if np.any(np.diff(time) <= 0):
        raise DataError("time does not increase")
    half = vdd / 2
    rises = crossings(time, clock, half, True)
    falls = crossings(time, clock, half, False)
    if len(rises) < 4 or len(falls) < 3:
        raise DataError(f"{len(rises)} rising and {len(falls)} falling clock edges are too few")
    period = float(np.median(np.diff(rises)))

    # DECISIONS
    # each one is read 0.15 periods after the falling edge that follows its rising edge
    inputs, decisions = [], []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0 or later[0] + 0.15 * period > time[-1] or rise - SAMPLE_BEFORE_EDGE < time[0]:
            continue
        inputs.append(np.interp(rise - SAMPLE_BEFORE_EDGE, time, x2))
        decisions.append(np.interp(later[0] + 0.15 * period, time, bs) > half)
    inputs, decisions = np.array(inputs), np.array(decisions)
    if np.all(decisions) or not np.any(decisions):
        raise DataError("every decision went the same way, so the threshold is outside the searched range")
    low, high = np.max(inputs[~decisions]), np.min(inputs[decisions])
    if abs(high - low) > THRESHOLD_RESOLUTION:
        raise DataError(f"the decisions leave the threshold between {1e3 * low:.4g} and {1e3 * high:.4g} mV")

    # DELAY
    # The first falling edge is left out, because BS may still be leaving its start-up state.
    bs_edges = [(edge, True) for edge in crossings(time, bs, half, True)]
    bs_edges += [(edge, False) for edge in crossings(time, bs, half, False)]
    delays = {True: [], False: []}
    for edge, rising in bs_edges:
        before = falls[falls < edge]
        if len(before) == 0:
            continue
        if edge - before[-1] > 0.1 * period:
            raise DataError(f"BS crosses VDD/2 at {edge:.6g} s, not just after a falling clock edge")
        if before[-1] > falls[0]:
            delays[rising].append(edge - before[-1])
    if not delays[True] or not delays[False]:
        raise DataError("the run needs both a rising and a falling BS edge")
    delay = (np.mean(delays[True]) + np.mean(delays[False])) / 2
    return float(-(low + high) / 2), float(delay)


def quantiser(folder, setup, cpu=None):
    simulate("quantiser.sp", folder, setup, ["quantiser.dat"], cpu)
    table = Table(str(Path(folder) / "quantiser.dat"))
    with about(table.path):
        return measure_quantiser(table.scale, table.real("clk"), table.real("bs"), table.real("x2"), setup.vdd)


# CHOP CLOCK
def measure_chop_turn(time, vdd, clock, ps, px, sh, ph):
    """Delay and share gap of the chop clock's turn from state 1 to 2 and back.

    Returns (delays, gaps), a value for each turn at mid-rail: the delay runs from the falling
    clock edge to the rise of SH, when the pairs' gates are joined and their net current stops
    following the input, and the gap from there to the closing of the new exchange path.
    """
    time, vdd, clock, ps, px, sh, ph = (np.asarray(values, dtype=float)
                                        for values in (time, vdd, clock, ps, px, sh, ph))
    if np.any(np.diff(time) < 0):
        raise DataError("time does not increase")

    def edges(values, rising):
        return crossings(time, values - vdd / 2, 0.0, rising)

    falls = edges(clock, False)
    if len(falls) < 2:
        raise DataError(f"{len(falls)} falling clock edges are too few")
    period = float(np.median(np.diff(falls)))
    lines = {"PS": ps, "PX": px}
    share_rises, share_falls = edges(sh, True), edges(sh, False)
    phase = {"PS": edges(ph, False), "PX": edges(ph, True)}

    delays, gaps = [], []
    closed, moment = "PS", falls[0]
    for _ in range(2):
        other = "PX" if closed == "PS" else "PS"
        openings = edges(lines[closed], False)
        closings = edges(lines[other], True)
        openings, closings = openings[openings > moment], closings[closings > moment]
        if len(openings) == 0 or len(closings) == 0:
            raise DataError(f"{closed} does not open and {other} close after {moment:.6g} s")
        opening, closing = openings[0], closings[0]
        if closing < opening:
            raise DataError(f"{other} closes at {closing:.6g} s before {closed} opens")
        edge = falls[falls < opening]
        if len(edge) == 0 or opening - edge[-1] > period / 2:
            raise DataError(f"{closed} opens at {opening:.6g} s, not just after a falling clock edge")

        def inside(moments, begin=opening, stop=closing):
            return moments[(moments > begin) & (moments < stop)]

        share_on, share_off = inside(share_rises), inside(share_falls)
        if len(share_on) != 1 or len(share_off) != 1 or share_off[0] < share_on[0]:
            raise DataError(f"SH does not rise and fall once inside the turn at {opening:.6g} s")
        turning = inside(phase[closed], share_on[0], share_off[0])
        if len(turning) != 1:
            raise DataError(f"PH does not turn {'low' if closed == 'PS' else 'high'} once while SH is high "
                            f"in the turn at {opening:.6g} s")
        delays.append(share_on[0] - edge[-1])
        gaps.append(closing - share_on[0])
        closed, moment = other, closing
    return delays, gaps


def chop_turn(folder, setup, cpu=None, report=None):
    """chop_delay, the mean delay of both turns, and chop_gap, the longer gap."""
    simulate("chop_turn.sp", folder, setup, ["chop_turn.dat"], cpu)
    table = Table(str(Path(folder) / "chop_turn.dat"))
    with about(table.path):
        delays, gaps = measure_chop_turn(table.increasing_scale(strict=False),
                                         *(table.real(name) for name in ("vdd", "clk", "ps", "px", "sh", "ph")))
    delay, gap = float(np.mean(delays)), float(max(gaps))
    if report is not None:
        report.update({"chop_delay_ns": 1e9 * delay, "chop_gap_ns": 1e9 * gap})
        for index, (one_delay, one_gap) in enumerate(zip(delays, gaps), start=1):
            report.update({f"chop_delay_{index}_ns": 1e9 * one_delay, f"chop_gap_{index}_ns": 1e9 * one_gap})
    return delay, gap


# NOISE
def class_noise(raw, netlist, labels):
    """White floor and flicker coefficient of each named class of the core's devices, input-referred."""
    frequency, classes = split(str(raw), str(netlist), CORE_INSTANCE)
    with about(raw):
        return [fit_noise(frequency, np.sqrt(classes[label][0])) for label in labels]


def noise(folder, setup, cpu=None):
    """The total white floor and flicker coefficient, the same apart for the chopped and unchopped
    devices, and the tails' gain noise, from the noise deck at zero and at full scale.
    """
    folder = Path(folder)
    simulate("noise.sp", folder, setup,
             ["noise_op.txt", "noise.dat", "noise.raw", "noise_full_op.txt", "noise_full.raw"], cpu)
    check_operating_point(str(folder / "noise_op.txt"), OPERATING_POINT_LIMIT_MV)
    check_operating_point(str(folder / "noise_full_op.txt"), OPERATING_POINT_LIMIT_MV)
    table = Table(str(folder / "noise.dat"))
    with about(table.path):
        white, flicker = fit_noise(table.increasing_scale(), table.real("inoise_spectrum"))

    chopped, unchopped = class_noise(folder / "noise.raw", setup.netlist, ("chopped", "unchopped"))
    (_, tail), = class_noise(folder / "noise_full.raw", setup.netlist, ("tail",))
    return white, flicker, {
        "noise_chopped_white": chopped[0], "noise_chopped_flicker": chopped[1],
        "noise_unchopped_white": unchopped[0], "noise_unchopped_flicker": unchopped[1],
        "noise_gain_flicker": tail / FULL_SCALE_INPUT ** 2}


# ALL BLOCKS
def characterise(folder, report=None, chop=False):
    """Parameters of the loop equations from block simulations at signoff's corner and sample.

    report, when given a dict, receives the CPU seconds of each deck and gm_match's residual
    computed from the pair sweeps. With chop, a run of the chop clock's turn gives chop_delay
    and chop_gap, which the plain loop does not use, and report receives them in ns.
    """
    setup = Setup.from_environment()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cpu = {}
    details = {}

    pair_in, pair_fb = pairs(folder, setup, cpu, details)
    gate_in, gate_fb = gates(folder)
    ota_gain, sum_conductance, cint = first_integrator(folder, setup, cpu)
    gm2, idac, g2, c2 = second_integrator(folder, setup, cpu)
    r1, c1, r2, c2f, filter_gain = reconstruction_filter(folder, setup, cpu)
    quantiser_offset, quantiser_delay = quantiser(folder, setup, cpu)
    noise_white, noise_flicker, noise_split = noise(folder, setup, cpu)
    chop_timing = {}
    if chop:
        chop_timing["chop_delay"], chop_timing["chop_gap"] = chop_turn(folder, setup, cpu, details)

    if report is not None:
        report.update(details)
        report.update({f"cpu_{name}_s": seconds for name, seconds in cpu.items()})
    return Parameters(
        **BENCH,
        pair_in=pair_in, pair_fb=pair_fb,
        ota_gain=ota_gain, sum_conductance=sum_conductance, cint=cint,
        gm2=gm2, idac=idac, g2=g2, c2=c2,
        r1=r1, c1=c1, r2=r2, c2f=c2f, filter_gain=filter_gain,
        quantiser_offset=quantiser_offset, quantiser_delay=quantiser_delay,
        noise_white=noise_white, noise_flicker=noise_flicker,
        corner=setup.corner, seed=setup.seed,
        gate_in=gate_in, gate_fb=gate_fb, **noise_split, **chop_timing)


def figures(parameters):
    """Every numeric parameter as (name, value), polynomials as name_0 .. name_k."""
    result = []
    for field in dataclasses.fields(parameters):
        value = getattr(parameters, field.name)
        if isinstance(value, str) or value is None:
            continue
        if isinstance(value, list):
            result += [(f"{field.name}_{order}", coefficient) for order, coefficient in enumerate(value)]
        else:
            result.append((field.name, value))
    return result


def measure(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    if argv or not folder:
        raise DataError("takes no arguments and runs as a command bench, in SIGNOFF_DIR")
    report = {}
    parameters = characterise(folder, report)
    return figures(parameters) + sorted(report.items())


if __name__ == "__main__":
    run(measure)
