# gumsigma

gumsigma is a second-order, single-bit, continuous-time Gm-C sigma-delta modulator for the
readout of a resistive-bridge pressure or strain sensor. It is built on IHP SG13G2 with
sg13_hv MOS at 3.0 to 3.6 V over -40 to 85 C. Clocked at 1 MHz, it turns a +-40 mV
differential bridge signal into a bitstream with no preamplifier.

The input transconductor is a plain NMOS pair. A replica pair of the same size sits in the
feedback path and is driven by the bitstream through a passive two-section RC filter of rhigh
and cap_cmim, so its distortion cancels that of the input pair. The filter's poles lie inside
the outer loop, while the inner loop around the second integrator is a first-order modulator
that keeps them out of the noise shaping.

```
              SUMP/SUMN (virtual ground)
 INP/INN --> gm_in -->--+--------> int1 OTA + Cint --X1--> int2 (Gm2, C2) --X2--> quantiser --> BS
                        |                                    ^ IDAC                ^ CLK        |
 FBP/FBN --> gm_fb -->--+ (crossed)                          +-------- BS ---------+------------+
    ^                                                                                           |
    +---- dac_filter: switches to REFP/REFN, two RC sections of rhigh and cap_cmim <---- BS ----+
 IBIAS --> bias --> one reference current into each block, common-mode references VCMS, VCMX
```

## Results

Every figure below is from the schematic (first-cut transistors with junction areas and
estimated wire loads, no extracted layout), taken from one `signoff run
signoff/gumsigma.toml` in `.ci/run` at the three locked corners (typical: tt, 3.3 V, 27 C;
slow_cold: ss, 3.0 V, -40 C, passives wcs; fast_hot: ff, 3.6 V, 85 C, passives bcs). The
worst value over the corners is given with the place where it occurred. Nothing here comes
from the Python model, which is not built yet.

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| loop_gain_typical | within +-3 % | -0.064 % | typical | `loop` |
| loop_gain | within +-3 % | 0.112 % | slow_cold | `loop` |
| loop_headroom | at least 0.4 V | 1.19 V | slow_cold | `loop` |
| loop_startup | at most 50 cycles | 8 cycles | slow_cold | `loop` |
| loop_offset (reported) | none | -0.043 mV | slow_cold | `loop` |
| power | at most 1.3 mW | 0.796 mW | typical | `loop` |
| gm_match | at most 0.02 % | 2.9e-10 % | fast_hot | `gm_match` |
| gm_match_mc | at most 0.02 % | 0.0117 % | typical, sample 11 of 20 | `gm_match` |
| int1_gain | at least 66 dB | 78.0 dB | fast_hot, 85 C | `int1_loop` |
| int1_pm | at least 55 deg | 89.2 deg | fast_hot, -40 C | `int1_loop` |
| int1_cm_pm | at least 45 deg | 86.7 deg | typical, -40 C | `int1_loop` |
| int2_cm_pm | at least 45 deg | 79.1 deg | fast_hot, 85 C | `int2_loop` |
| noise (estimate from .noise) | at most 80 nV/rtHz | 73.0 nV/rtHz | slow_cold, 85 C | `noise` |
| noise_filter (project row) | at least 10 nV/rtHz | 27.7 nV/rtHz | fast_hot, 85 C | `noise` |

The filter resistors contribute 32 nV/rtHz of the 69.9 nV/rtHz at typical and 85 C, and
the project's row noise_filter keeps that share in the noise bench. The
core rows are judged on its schematic until the core is drawn, and `int2_loop` simulates
`int2_open` from `ip/int2.spice` (int2 with its CMFB loop brought out to two ports) rather
than the `int2` cell. The model rows, the agreement row and the decimator rows are not built
yet and stand in `signoff/pending`. The gain error is read from bitstream means of 200
triangular-weighted bits, so a small gain error can read as exactly zero. It does at
fast_hot, where the two means come out as the exact fractions 0.64 and -0.6.

## Using it

Two commands set up everything they need (a Python virtual environment in `.venv` with the
pinned packages of `requirements.txt`):

| Command | What it does |
|---|---|
| `make run` | Runs the whole modulator on transistors at the typical corner with a 32 mV DC input (`VIN=-0.02` and `CORNER=slow_cold` change both), prints its figures and writes `doc/loop_typical.png` with the bitstream and both integrator outputs. About 8 CPU-minutes. |
| `make test` | Runs the tests of the measurement scripts (pytest). |

The tools must be on the machine: ngspice 45, the IHP SG13G2 PDK under `PDK_ROOT`, and
`signoff`, the sign-off command that runs the benches at every corner and holds each figure to
its limit. `make signoff` runs it on `signoff/gumsigma.toml`. Only a last line
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss is listed in
`signoff/pending`, which CI prints, together with every part not built yet.

## Ports

| Port | Direction | Function |
|---|---|---|
| INP, INN | in | bridge signal, +-40 mV differential at a common mode of 1.4 to 1.9 V, 2.5 kohm a side |
| REFP, REFN | in | reference pair, 50 mV apart and centred on the bridge common mode, from at most 2 ohm including wiring |
| IBIAS | in | 10 uA sunk from a PMOS diode to VDD |
| CLK | in | 1 MHz clock, 0 to VDD |
| BS | out | bitstream, high for a positive input; it changes on the falling clock edge |
| VDD, VSS | supply | 3.0 to 3.6 V |

## Benches

Each bench is a plain ngspice deck under `bench/`, run by `signoff` at every corner of
`signoff/gumsigma.limits.toml`. Post scripts in `bench/post/` turn the data that a deck writes
into figures.

| Bench | What it runs | Figures | CPU at typical |
|---|---|---|---|
| `loop` | the whole modulator from two supply ramps, +32 mV and -30 mV through 2.5 kohm a side, reference from 2 ohm, 50 settling and 200 measured cycles each | gain_error_pct, offset_mv, headroom_v, settle_cycles, power_mw | 955 s (two transients) |
| `gm_match` | core, both pairs swept over +-40 mV with their drains held at the summing-node common mode | residual_pct | 0.7 s |
| `int1_loop` | core with Cint and int2 as load, DC servo from X1/B to the replica gates, loops broken at the OTA output and at the pair drains | dc_gain_db, pm_deg, cm_pm_deg | 5.2 s a temperature |
| `int2_loop` | int2 with BS held and a DC servo from X2 to its input, CM loop broken at the load gates | cm_pm_deg | 0.5 s a temperature |
| `noise` | .noise of core, Cint and dac_filter at 85 C, DC servo at REFP/REFN, bridge noiseless | vn_1k_nv, vn_filter_nv | 1.9 s |
| `run` | the main job: one transient of the whole modulator, no row | mean, input_mv | about 480 s |
| `quantiser` | the quantiser alone with 1 mV and 0.5 V steps, no row | decision delays, skew, kickback | 23 s |

CPU times are for one ngspice thread, from single runs of each deck at the typical corner.
The loop transient takes about 8 minutes, at the edge of its 8-minute budget, and the
small benches stay well under a minute. `.ci/run` prints the elapsed time of each
configuration: the sign-off of `signoff/gumsigma.toml` took 1131 s on 8 cores, with the three
loop runs in parallel.

## Files

| Path | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and `gumsigma.spice`, the level above with Cint and estimated wire loads |
| `bench/` | the benches (`modulator.inc` is the circuit that `loop` and `run` share); `bench/post/` the measurement scripts |
| `tests/` | tests of the measurement scripts; `tests/faults/` the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | design review, design notes and plots |
