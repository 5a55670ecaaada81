import dataclasses

import numpy as np
from scipy.linalg import expm

POINTS = 8  # filter solution points in each half of a cycle, so 16 a cycle

# Gauss-Legendre points on 0 to 1, exact for the bridge's recharge of a 7th-order pair
GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(8)
GAUSS_NODES, GAUSS_WEIGHTS = (GAUSS_NODES + 1) / 2, GAUSS_WEIGHTS / 2


@dataclasses.dataclass
class Run:
    bits: np.ndarray            # decision of each rising clock edge, +-1
    x1: np.ndarray              # X1 at each decision, V
    x2: np.ndarray              # X2 at each decision, V
    feedback: np.ndarray        # FBP - FBN at each decision, V
    sign: np.ndarray = None     # state after the chop edge of each cycle (+1 state 1, -1 state 2), chopped mode only


# TRANSCONDUCTORS
def transconductor(coefficients, v):
    """Differential drain current of a pair, i(v) = sum c_k v^k."""
    return np.polynomial.polynomial.polyval(v, coefficients)


def replica(coefficients, v):
    """The replica's current at one scalar gate voltage, coefficients highest order first."""
    current = 0.0
    for c in coefficients:
        current = current * v + c
    return current


# INPUT-REFERRED NOISE
def noise_sequence(white_floor, flicker, fs, cycles, seed):
    """A seeded sequence, one value a clock cycle, whose one-sided density is white_floor + flicker/f."""
    if white_floor == 0 and flicker == 0:
        return np.zeros(cycles)
    generator = np.random.default_rng(seed)
    white = generator.normal(0.0, np.sqrt(fs / 2), cycles)  # 1 V^2/Hz one-sided
    frequency = np.fft.rfftfreq(cycles, 1 / fs)
    shape = np.zeros_like(frequency)
    shape[1:] = np.sqrt(white_floor + flicker / frequency[1:])
    return np.fft.irfft(np.fft.rfft(white) * shape, cycles)


def input_noise(parameters, cycles, seed):
    return noise_sequence(parameters.noise_white, parameters.noise_flicker, parameters.fs, cycles, seed)


# RECONSTRUCTION FILTER
def filter_matrices(parameters):
    """State equations of the ladder in differential voltages across C1 and C2f.

    One leg is always on REFP and the other on REFN, so each leg sees its reference's
    source resistance in series with R1, and the drive is VREF*BS.
    """
    p = parameters
    r1 = 2 * (p.r1 + p.rs)
    r2 = 2 * p.r2
    a = np.array([[-(1 / r1 + 1 / r2) / p.c1, 1 / (r2 * p.c1)],
                  [1 / (r2 * p.c2f), -1 / (r2 * p.c2f)]])
    b = np.array([1 / (r1 * p.c1), 0.0])
    return a, b


# FIRST AND SECOND INTEGRATORS
def integrator_matrices(parameters):
    """X1 and X2 with the first integrator's leak G_sum/A1 and the second's output conductance.

    Inputs are the first integrator's net current and the second integrator's DAC current.
    """
    p = parameters
    leak = p.sum_conductance / p.ota_gain
    a = np.array([[-leak / p.cint, 0.0],
                  [p.gm2 / p.c2, -p.g2 / p.c2]])
    b = np.array([[1 / p.cint, 0.0],
                  [0.0, -1 / p.c2]])
    return a, b


def discretise(a, b, step):
    """Exact solution over a step with the input held: x+ = phi x + gamma u."""
    states, inputs = b.shape if b.ndim == 2 else (b.shape[0], 1)
    block = np.zeros((states + inputs, states + inputs))
    block[:states, :states] = a
    block[:states, states:] = b.reshape(states, inputs)
    exponential = expm(block * step)
    return exponential[:states, :states], exponential[:states, states:]


# QUANTISER
def quantiser(parameters, x2):
    return 1 if x2 + parameters.quantiser_offset > 0 else -1


# CHOPPED MODE
def chop_sign(parameters, cycles):
    """State of each cycle after its chop edge, +1 for state 1 and -1 for state 2.

    The divider holds state 1 until its first edge.
    """
    p = parameters
    half = p.chop_divide // 2
    first = half if p.chop_first is None else p.chop_first
    if p.chop_divide < 2 or p.chop_divide % 2:
        raise ValueError(f"the chop divider must be even, not {p.chop_divide}")
    if first < 0:
        raise ValueError(f"the first chop edge cannot come before the first cycle ({first})")
    cycle = np.arange(cycles)
    turns = np.where(cycle >= first, (cycle - first) // half + 1, 0)
    return np.where(turns % 2 == 0, 1, -1).astype(np.int8)


def share_gap(parameters):
    """Start and end of the share gap as offsets in their clock cycles, and the cycles from one to the other.

    Offsets are rounded to 1 fs, so that a gap of whole clock periods ends on its own grid point.
    """
    p = parameters
    period = 1 / p.fs
    start = period / 2 + p.chop_delay
    if not 0 < start < period:
        raise ValueError(f"chop delay {p.chop_delay:g} s does not fit in half a clock period")
    length = (p.chop_divide // 2) * period
    if not 0 < p.chop_gap < length:
        raise ValueError(f"share gap {p.chop_gap:g} s does not fit in a state of {length:g} s")
    lapse = int(np.floor((start + p.chop_gap) / period + 1e-9))
    end = start + p.chop_gap - lapse * period
    return round(start, 15), max(round(end, 15), 0.0), lapse


def bridge_charge(parameters, coefficients, capacitance, start, target):
    """Charge that a pair loses while the bridge recharges its gates from start to target.

    The gates settle with tau = 2*R_bridge*C_gate, so the loss is
    tau * integral over x of [i(target + (start - target)*x) - i(target)]/x from 0 to 1.
    The exchange switches' resistance is left out of tau.
    """
    tau = 2 * parameters.bridge_resistance * capacitance
    swing = transconductor(coefficients, target + (start - target) * GAUSS_NODES) - transconductor(coefficients, target)
    return float(tau * np.sum(GAUSS_WEIGHTS * swing / GAUSS_NODES))


# LOOP
def simulate(parameters, vin, cycles, seed=1, noise=True, start_bit=1):
    """The modulator from rest at the first rising clock edge, for the given number of cycles."""
    if parameters.chop:
        return simulate_chopped(parameters, vin, cycles, seed, noise, start_bit)
    p = parameters
    period = 1 / p.fs
    early = period / 2 + p.quantiser_delay  # BS moves this long after the rising edge
    if not 0 < early < period:
        raise ValueError(f"quantiser delay {p.quantiser_delay:g} s does not fit in half a clock period")

    # TIME GRID
    # each cycle holds the old bit until the BS edge and the new one after it
    steps = np.concatenate((np.full(POINTS, early / POINTS), np.full(POINTS, (period - early) / POINTS)))
    offsets = np.concatenate(([0.0], np.cumsum(steps)))
    times = np.arange(cycles)[:, None] * period + offsets[None, :]

    # INPUT PAIR, OPEN LOOP
    # its current depends on the input alone, so it is evaluated for the whole run at once
    level = vin(times) if callable(vin) else np.full_like(times, float(vin))
    if noise:
        level = level + input_noise(p, cycles, seed)[:, None]
    current_in = transconductor(p.pair_in, level)
    current_in = (0.5 * (current_in[:, :-1] + current_in[:, 1:])).tolist()

    # STEP MATRICES
    filter_a, filter_b = filter_matrices(p)
    integrator_a, integrator_b = integrator_matrices(p)
    filter_steps = [discretise(filter_a, filter_b, step) for step in (steps[0], steps[-1])]
    integrator_steps = [discretise(integrator_a, integrator_b, step) for step in (steps[0], steps[-1])]
    (fa11, fa12), (fa21, fa22) = filter_steps[0][0].tolist()
    (fb11, fb12), (fb21, fb22) = filter_steps[1][0].tolist()
    fau1, fau2 = (filter_steps[0][1][:, 0] * p.vref).tolist()
    fbu1, fbu2 = (filter_steps[1][1][:, 0] * p.vref).tolist()
    integrator_lists = [(phi.tolist(), gamma.tolist()) for phi, gamma in integrator_steps]
    coefficients = [float(c) for c in p.pair_fb][::-1]
    gain = p.filter_gain
    idac = p.idac

    bits = np.empty(cycles, dtype=np.int8)
    x1_trace = np.empty(cycles)
    x2_trace = np.empty(cycles)
    feedback_trace = np.empty(cycles)

    v1 = v2 = 0.0
    x1 = x2 = 0.0
    bit = start_bit
    i_fb = replica(coefficients, gain * v2)
    for n in range(cycles):
        # DECISION AT THE RISING EDGE
        decision = quantiser(p, x2)
        bits[n] = decision
        x1_trace[n] = x1
        x2_trace[n] = x2
        feedback_trace[n] = gain * v2
        currents = current_in[n]

        for half in (0, 1):
            if half == 0:
                p11, p12, p21, p22, u1, u2 = fa11, fa12, fa21, fa22, fau1 * bit, fau2 * bit
            else:
                bit = decision
                p11, p12, p21, p22, u1, u2 = fb11, fb12, fb21, fb22, fbu1 * bit, fbu2 * bit
            ((q11, q12), (q21, q22)), ((g11, g12), (g21, g22)) = integrator_lists[half]
            dac = idac * bit
            for k in range(half * POINTS, (half + 1) * POINTS):
                # filter exactly, replica at both ends of the step
                v1, v2 = p11 * v1 + p12 * v2 + u1, p21 * v1 + p22 * v2 + u2
                i_next = replica(coefficients, gain * v2)
                net = currents[k] - 0.5 * (i_fb + i_next)
                i_fb = i_next
                x1, x2 = (q11 * x1 + q12 * x2 + g11 * net + g12 * dac,
                          q21 * x1 + q22 * x2 + g21 * net + g22 * dac)

    return Run(bits=bits, x1=x1_trace, x2=x2_trace, feedback=feedback_trace)


def simulate_chopped(parameters, vin, cycles, seed=1, noise=True, start_bit=1):
    """The chopped modulator from rest at the first rising clock edge, CHOP high from the start.

    Pair S (pair_in, drains straight) and pair X (pair_fb, drains crossed) take the bridge and
    the filter in state 1 and the filter and the bridge in state 2, and chopper C gives the
    integrator the sign of the state.
    """
    p = parameters
    period = 1 / p.fs
    early = period / 2 + p.quantiser_delay  # BS moves this long after the rising edge
    if not 0 < early < period:
        raise ValueError(f"quantiser delay {p.quantiser_delay:g} s does not fit in half a clock period")
    early = round(early, 15)
    after = chop_sign(p, cycles)
    start, end, lapse = share_gap(p)
    opens = np.concatenate(([after[0] != 1], after[1:] != after[:-1]))
    closing = np.flatnonzero(opens) + lapse
    closes = np.zeros(cycles, dtype=bool)
    closes[closing[closing < cycles]] = True

    # TIME GRID
    # the BS edge and both ends of the gap each end a step; a gap end on the rising edge is grid point 0
    breaks = sorted({early, start, end} - {0.0})
    steps = np.concatenate((np.full(POINTS, breaks[0] / POINTS), np.diff(breaks),
                            np.full(POINTS, (period - breaks[-1]) / POINTS)))
    offsets = np.concatenate(([0.0], np.cumsum(steps)))
    times = np.arange(cycles)[:, None] * period + offsets[None, :]
    point = {offset: POINTS + index for index, offset in enumerate(breaks)}
    point[0.0] = 0
    bit_step, start_step, end_step = point[early], point[start], point[end]
    bounds = [0, *range(POINTS, POINTS + len(breaks)), len(steps)]

    # STATE OF EACH STEP
    gap_start = np.flatnonzero(opens) * period + start
    gap_end = gap_start + p.chop_gap
    middle = times[:, :-1] + steps / 2
    ended = np.searchsorted(gap_end, middle)
    state = np.where(ended % 2 == 0, 1, -1)
    in_gap = np.searchsorted(gap_start, middle) > ended

    # NOISE
    # the chopped part at node D, the unchopped part with the bridge, each tail's gain noise on its own pair
    if noise:
        chopped, unchopped, gain_s, gain_x = (
            noise_sequence(white, flicker, p.fs, cycles, (seed, part))
            for part, (white, flicker) in enumerate(((p.noise_chopped_white, p.noise_chopped_flicker),
                                                     (p.noise_unchopped_white, p.noise_unchopped_flicker),
                                                     (0.0, p.noise_gain_flicker / 2),
                                                     (0.0, p.noise_gain_flicker / 2)), start=1))
    else:
        chopped = unchopped = gain_s = gain_x = np.zeros(cycles)
    node_d = p.pair_in[1] * chopped  # A

    # BRIDGE PAIR, OPEN LOOP
    # the pair on the bridge reaches the integrator with a positive sign in either state
    level = vin(times) if callable(vin) else np.full_like(times, float(vin))
    bridge = level + unchopped[:, None]
    current_s = transconductor(p.pair_in, bridge) * (1 + gain_s[:, None])
    current_x = transconductor(p.pair_fb, bridge) * (1 + gain_x[:, None])
    current_in = np.where(state > 0, current_s[:, :-1] + current_s[:, 1:], current_x[:, :-1] + current_x[:, 1:]) / 2
    current_in = np.where(in_gap, 0.0, current_in + state * node_d[:, None]).tolist()
    bridge = bridge.tolist()
    node_d = node_d.tolist()

    # PAIRS
    pair = {"S": (p.pair_in, p.gate_in, gain_s.tolist()), "X": (p.pair_fb, p.gate_fb, gain_x.tolist())}
    on_filter = {1: "X", -1: "S"}
    on_bridge = {1: "S", -1: "X"}
    horner = {name: [float(c) for c in values[0]][::-1] for name, values in pair.items()}

    # STEP MATRICES
    # each segment of the cycle with its filter and integrator steps
    filter_a, filter_b = filter_matrices(p)
    integrator_a, integrator_b = integrator_matrices(p)
    plan = []
    for begin, stop in zip(bounds[:-1], bounds[1:]):
        phi, gamma = discretise(filter_a, filter_b, steps[begin])
        integrator = tuple(matrix.tolist() for matrix in discretise(integrator_a, integrator_b, steps[begin]))
        plan.append((begin, stop, (*phi.ravel().tolist(), *(gamma[:, 0] * p.vref).tolist()), integrator))
    steps = steps.tolist()
    gain = p.filter_gain
    idac = p.idac

    bits = np.empty(cycles, dtype=np.int8)
    x1_trace = np.empty(cycles)
    x2_trace = np.empty(cycles)
    feedback_trace = np.empty(cycles)

    v1 = v2 = 0.0
    x1 = x2 = 0.0
    bit = start_bit
    present = 1
    coefficients = horner[on_filter[present]]
    filter_noise = pair[on_filter[present]][2]
    held = None
    gates = {}
    i_fb = (1 + filter_noise[0]) * replica(coefficients, gain * v2)
    for n in range(cycles):
        # DECISION AT THE RISING EDGE
        decision = quantiser(p, x2)
        bits[n] = decision
        x1_trace[n] = x1
        x2_trace[n] = x2
        feedback_trace[n] = gain * v2
        currents = current_in[n]
        scale = 1 + filter_noise[n]

        for begin, stop, filter_step, integrator_step in plan:
            if begin == bit_step:
                bit = decision
            if begin == end_step and closes[n]:
                # the new paths close: the filter shares its charge with the arriving gates,
                # the bridge recharges the other pair through its arms
                present = -present
                arriving, other = on_filter[present], on_bridge[present]
                v2 -= pair[arriving][1] * (gain * v2 - gates[arriving]) / p.c2f
                coefficients = horner[arriving]
                filter_noise = pair[arriving][2]
                scale = 1 + filter_noise[n]
                i_fb = scale * replica(coefficients, gain * v2)
                loss = bridge_charge(p, pair[other][0], pair[other][1], gates[other], bridge[n][begin])
                currents[begin] += (1 + pair[other][2][n]) * loss / steps[begin]
                held = None
            if begin == start_step and opens[n]:
                # the closed paths open and the share joins the gates; C turns inside the gap
                gates = {on_filter[present]: gain * v2, on_bridge[present]: bridge[n][begin]}
                if p.chop_share:
                    shared = (gates["S"] + gates["X"]) / 2
                    gates = {"S": shared, "X": shared}
                    held = -present * ((1 + pair["S"][2][n]) * replica(horner["S"], gates["S"])
                                       - (1 + pair["X"][2][n]) * replica(horner["X"], gates["X"]) + node_d[n])
                else:
                    # Without the share the gates float at their own voltages and node D keeps its
                    # current, which C turns over halfway through the gap, so the gap gives no charge.
                    held = 0.0
            p11, p12, p21, p22, u1, u2 = filter_step
            u1, u2 = u1 * bit, u2 * bit
            ((q11, q12), (q21, q22)), ((g11, g12), (g21, g22)) = integrator_step
            dac = idac * bit
            if held is None:
                for k in range(begin, stop):
                    v1, v2 = p11 * v1 + p12 * v2 + u1, p21 * v1 + p22 * v2 + u2
                    i_next = scale * replica(coefficients, gain * v2)
                    net = currents[k] - 0.5 * (i_fb + i_next)
                    i_fb = i_next
                    x1, x2 = (q11 * x1 + q12 * x2 + g11 * net + g12 * dac,
                              q21 * x1 + q22 * x2 + g21 * net + g22 * dac)
            else:
                for k in range(begin, stop):
                    v1, v2 = p11 * v1 + p12 * v2 + u1, p21 * v1 + p22 * v2 + u2
                    x1, x2 = (q11 * x1 + q12 * x2 + g11 * held + g12 * dac,
                              q21 * x1 + q22 * x2 + g21 * held + g22 * dac)

    return Run(bits=bits, x1=x1_trace, x2=x2_trace, feedback=feedback_trace, sign=after)
