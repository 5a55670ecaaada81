import dataclasses

import numpy as np
from scipy.linalg import expm

POINTS = 8  # filter solution points in each half of a cycle, so 16 a cycle


@dataclasses.dataclass
class Run:
    bits: np.ndarray            # decision of each rising clock edge, +-1
    x1: np.ndarray              # X1 at each decision, V
    x2: np.ndarray              # X2 at each decision, V
    feedback: np.ndarray        # FBP - FBN at each decision, V
    sign: np.ndarray = None     # chopping sign after the chop edge of each cycle, chopped mode only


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


# CHOPPER
def chop_sign(parameters, cycles):
    """Chopping sign of each cycle after its chop edge; the divider holds +1 until its first edge."""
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


def chopped_pair(coefficients, sign):
    """Coefficients of sign*i(sign*v), so that a pair behind its choppers is one polynomial again."""
    return [float(c) * sign ** (order + 1) for order, c in enumerate(coefficients)]


def bridge_charge(parameters, bridge, sign, gate_noise):
    """Charge that the input pair loses while the bridge recharges its gates after a chop edge.

    The gates start from the old polarity and settle to sign*bridge with tau = 2*R_bridge*C_gate,
    so the loss is tau * integral over x of [i(sign*bridge*(1 - 2x)) - i(sign*bridge)]/x from 0 to 1.
    """
    p = parameters
    tau = 2 * p.bridge_resistance * p.gate_in
    nodes, weights = np.polynomial.legendre.leggauss(8)
    x, weights = (nodes + 1) / 2, weights / 2
    target = (sign * bridge)[:, None]
    settled = transconductor(p.pair_in, target + gate_noise[:, None])
    swing = transconductor(p.pair_in, target * (1 - 2 * x) + gate_noise[:, None])
    return sign * tau * np.sum(weights * (swing - settled) / x, axis=1)


def replica_share(parameters):
    """Factor on C2f's voltage as chopper B turns the replica's gate charge over.

    The fitted C2f includes the replica's gates, whose charge C_gate*v changes sign at the edge.
    """
    p = parameters
    return 1 - 2 * p.gate_fb / p.c2f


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
    """The chopped modulator from rest at the first rising clock edge, CHOP high from the start."""
    p = parameters
    period = 1 / p.fs
    early = period / 2 + p.quantiser_delay  # BS moves this long after the rising edge
    edge = period / 2 + p.chop_delay  # and the choppers this long
    if not 0 < early < period:
        raise ValueError(f"quantiser delay {p.quantiser_delay:g} s does not fit in half a clock period")
    if not 0 < edge < period:
        raise ValueError(f"chop delay {p.chop_delay:g} s does not fit in half a clock period")
    after = chop_sign(p, cycles)
    before = np.concatenate(([1], after[:-1])).astype(np.int8)

    # TIME GRID
    # a middle step runs from the earlier of the BS and chop edges to the later one
    first, second = min(early, edge), max(early, edge)
    steps = np.concatenate((np.full(POINTS, first / POINTS), [second - first],
                            np.full(POINTS, (period - second) / POINTS)))
    offsets = np.concatenate(([0.0], np.cumsum(steps)))
    times = np.arange(cycles)[:, None] * period + offsets[None, :]
    bit_step = POINTS if early <= edge else POINTS + 1
    sign_step = POINTS if edge <= early else POINTS + 1
    segments = ((0, POINTS), (POINTS, POINTS + 1), (POINTS + 1, 2 * POINTS + 1))
    sign = np.where(np.arange(2 * POINTS + 1)[None, :] < sign_step, before[:, None], after[:, None])

    # NOISE
    # the chopped part at the pair gates, the unchopped part with the bridge, the gain noise on the current
    if noise:
        gate_noise, bridge_noise, gain_noise = (
            noise_sequence(white, flicker, p.fs, cycles, (seed, part))
            for part, (white, flicker) in enumerate(((p.noise_chopped_white, p.noise_chopped_flicker),
                                                     (p.noise_unchopped_white, p.noise_unchopped_flicker),
                                                     (0.0, p.noise_gain_flicker)), start=1))
    else:
        gate_noise = bridge_noise = gain_noise = np.zeros(cycles)

    # INPUT PAIR, OPEN LOOP
    level = vin(times) if callable(vin) else np.full_like(times, float(vin))
    bridge = level + bridge_noise[:, None]
    start = sign * transconductor(p.pair_in, sign * bridge[:, :-1] + gate_noise[:, None])
    end = sign * transconductor(p.pair_in, sign * bridge[:, 1:] + gate_noise[:, None])
    current_in = 0.5 * (start + end) * (1 + gain_noise[:, None])

    # the bridge's recharge of the gates lands in the first full step after the chop edge
    turned = np.flatnonzero(before != after)
    if turned.size and p.gate_in > 0:
        charge = bridge_charge(p, bridge[turned, sign_step], after[turned], gate_noise[turned])
        current_in[turned, POINTS + 1] += charge * (1 + gain_noise[turned]) / steps[POINTS + 1]
    current_in = current_in.tolist()

    # STEP MATRICES
    filter_a, filter_b = filter_matrices(p)
    integrator_a, integrator_b = integrator_matrices(p)
    lengths = (steps[0], steps[POINTS], steps[-1])
    filter_steps = []
    for length in lengths:
        phi, gamma = discretise(filter_a, filter_b, length)
        filter_steps.append((*phi.ravel().tolist(), *(gamma[:, 0] * p.vref).tolist()))
    integrator_lists = [tuple(matrix.tolist() for matrix in discretise(integrator_a, integrator_b, length))
                        for length in lengths]
    replicas = {1: chopped_pair(p.pair_fb, 1)[::-1], -1: chopped_pair(p.pair_fb, -1)[::-1]}
    share = replica_share(p)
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
    coefficients = replicas[present]
    i_fb = replica(coefficients, gain * v2)
    signs = after.tolist()
    for n in range(cycles):
        # DECISION AT THE RISING EDGE
        decision = quantiser(p, x2)
        bits[n] = decision
        x1_trace[n] = x1
        x2_trace[n] = x2
        feedback_trace[n] = gain * v2
        currents = current_in[n]

        for segment, (begin, stop) in enumerate(segments):
            if begin == bit_step:
                bit = decision
            if begin == sign_step and signs[n] != present:
                # chopper B turns the replica's gate charge over onto C2f
                present = signs[n]
                coefficients = replicas[present]
                v2 *= share
                i_fb = replica(coefficients, gain * v2)
            p11, p12, p21, p22, u1, u2 = filter_steps[segment]
            u1, u2 = u1 * bit, u2 * bit
            ((q11, q12), (q21, q22)), ((g11, g12), (g21, g22)) = integrator_lists[segment]
            dac = idac * bit
            for k in range(begin, stop):
                v1, v2 = p11 * v1 + p12 * v2 + u1, p21 * v1 + p22 * v2 + u2
                i_next = replica(coefficients, gain * v2)
                net = currents[k] - 0.5 * (i_fb + i_next)
                i_fb = i_next
                x1, x2 = (q11 * x1 + q12 * x2 + g11 * net + g12 * dac,
                          q21 * x1 + q22 * x2 + g21 * net + g22 * dac)

    return Run(bits=bits, x1=x1_trace, x2=x2_trace, feedback=feedback_trace, sign=after)
