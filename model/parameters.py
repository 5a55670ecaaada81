import dataclasses
import json
import math

import numpy as np


@dataclasses.dataclass
class Parameters:
    """Every number the loop equations use. Differential quantities throughout."""

    # BENCH
    fs: float                   # clock, Hz
    vref: float                 # REFP - REFN, V
    rs: float                   # source resistance of REFP and of REFN, ohm

    # TRANSCONDUCTORS
    pair_in: list               # i_in(v) in A, polynomial in the differential input (V), lowest order first
    pair_fb: list               # i_fb(v), the same for the replica

    # FIRST INTEGRATOR
    ota_gain: float             # A1, the magnitude of d(X1)/d(SUM)
    sum_conductance: float      # 1/R_sum, differential conductance at the summing nodes, S
    cint: float                 # each side, F

    # SECOND INTEGRATOR
    gm2: float                  # S
    idac: float                 # differential current step for BS = +-1, A
    g2: float                   # differential output conductance, S
    c2: float                   # differential capacitance, F

    # RECONSTRUCTION FILTER
    r1: float                   # first section, each leg, DAC switch included, ohm
    c1: float                   # first section, across the legs, F
    r2: float                   # second section, each leg, ohm
    c2f: float                  # second section, across the legs, F
    filter_gain: float          # DC gain from the switch outputs to FBP - FBN

    # QUANTISER
    quantiser_offset: float     # input-referred at X2, V
    quantiser_delay: float      # falling clock edge to BS edge, s

    # NOISE
    noise_white: float          # input-referred white floor, V^2/Hz
    noise_flicker: float        # flicker coefficient, V^2 (density = white + flicker/f)

    corner: str = "design"
    seed: int = 0

    # CHOPPED MODE
    # pair S is the input pair (pair_in), pair X the replica (pair_fb)
    chop: bool = False          # CHOP high
    chop_divide: int = 250      # N, clock cycles a chop period
    chop_first: int | None = None   # cycle after whose falling clock edge the state first changes; N/2 when None
    chop_delay: float = 2e-9    # falling clock edge to SH rising, the start of the share gap, s
    chop_gap: float = 30e-9     # SH rising to the new path closing, the pairs' gates joined or floating together, s
    chop_share: bool = True     # gates joined over the gap; when False each pair keeps its own gate voltage
    gate_in: float = 0.0        # differential gate capacitance of pair S, F
    gate_fb: float = 0.0        # the same for pair X
    bridge_resistance: float = 2.5e3    # bridge source, each side, ohm

    # NOISE OF THE CHOPPED MODE
    # The chopped part (pairs, summing-node sources) enters at node D inside the exchange, the
    # unchopped part with the bridge. The tails' flicker scales each pair's current, so it is a
    # gain noise, split evenly between the two tails.
    noise_chopped_white: float = 0.0        # V^2/Hz
    noise_chopped_flicker: float = 0.0      # V^2
    noise_unchopped_white: float = 0.0      # V^2/Hz
    noise_unchopped_flicker: float = 0.0    # V^2
    noise_gain_flicker: float = 0.0         # both tails as one relative gain noise, density noise_gain_flicker/f in 1/Hz

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)

    def to_json(self, path):
        with open(path, "w") as handle:
            json.dump(dataclasses.asdict(self), handle, indent=1)

    @classmethod
    def from_json(cls, path):
        with open(path) as handle:
            return cls(**json.load(handle))


def design():
    """Round values of the architecture with linear transconductors and no noise, for tests and stimuli."""
    gm1 = 89e-6
    return Parameters(
        fs=1e6, vref=0.05, rs=2.0,
        pair_in=[0.0, gm1], pair_fb=[0.0, gm1],
        ota_gain=10 ** (78 / 20), sum_conductance=2e-6, cint=112.7e-12,
        gm2=6.4e-6, idac=4e-6, g2=20e-9, c2=40e-12,
        r1=10e3, c1=238.6e-12, r2=20e3, c2f=53e-12, filter_gain=1.0,
        quantiser_offset=0.0, quantiser_delay=1e-9,
        noise_white=0.0, noise_flicker=0.0)


def square_law_pair(gm, overdrive, order=7):
    """Polynomial of a square-law source-coupled pair to the given order (a3 = -1/(8 Vov^2) relative)."""
    # i = gm*v*sqrt(1 - (v/(2 Vov))^2) expanded in v
    coefficients = [0.0] * (order + 1)
    x = 1 / (2 * overdrive) ** 2
    for k in range(0, (order - 1) // 2 + 1):
        binomial = math.comb(2 * k, k) / ((1 - 2 * k) * 4 ** k)
        coefficients[2 * k + 1] = gm * binomial * x ** k
    return coefficients
