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

RESULTS_TABLE

## Using it

Two commands set up everything they need (a Python virtual environment in `.venv` with the
pinned packages of `requirements.txt`):

| Command | What it does |
|---|---|
| `make run` | Runs the whole modulator on transistors at the typical corner with a 32 mV DC input (`VIN=-0.02` and `CORNER=slow_cold` change both), prints its figures and writes `doc/loop_typical.png` with the bitstream and both integrator outputs. About 6 CPU-minutes. |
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
| `run` | the main job: one transient of the whole modulator, no row | mean, input_mv | 480 s |
| `quantiser` | the quantiser alone with 1 mV and 0.5 V steps, no row | decision delays, skew, kickback | 23 s |

CPU times are for one ngspice thread, from single runs of each deck at the typical corner.
The loop transient takes about 8 minutes, at the edge of its 8-minute budget, and the
small benches stay well under a minute. `.ci/run` prints the elapsed time of each
configuration.

## Files

| Path | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and `gumsigma.spice`, the level above with Cint and estimated wire loads |
| `bench/` | the benches; `bench/post/` the measurement scripts |
| `tests/` | tests of the measurement scripts; `tests/faults/` the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | design review, design notes and plots |
