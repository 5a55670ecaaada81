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

A chopped mode is being built into the same IP. In it the two pairs exchange roles every 125
clock cycles (N = 250, f_ch = 4 kHz): pair S (the input pair, drains straight onto node D) takes
the bridge and pair X (the replica, drains crossed) the filter in state 1, and the other way
round in state 2, while chopper C between node D and the OTA turns the sign back. The signal
keeps its sign at the OTA, and the pairs' offset difference and flicker, the summing-node
sources' and each tail's gain error move to f_ch. At each turn the two pairs' gates are joined
for a share gap of 20 to 50 ns, so no gate charge is turned over onto the filter. The exchange
(`ip/exchange.spice`) and chopper C are in the drawn core and checked in both states, the chop
clock (`ip/chop_clock.spice`, a static divide-by-250 with the share gap) has its own bench, and
the model runs both modes. The top level still holds state 1, because with the first chop clock
there the loop transient stopped twice in CI (see `signoff/pending`), so the IP works as the
plain modulator and has no CHOP input yet.

The core, both pairs with the exchange and chopper C and the first-integrator OTA with its
CMFBs, is drawn by `layout/core.py` in 98,708 um2 (260.0 x 379.6 um). The four pair devices sit
as four fingers each in a 4 x 4 common-centroid array with a ring of dummies, and every bench
that holds the core simulates its extraction. The script fails when any part of an N+ active
area lies more than 20 um from a substrate tie (LU.b), which the kit's deck judges only by
whole shapes. The other blocks are schematics.

A Python model of the loop equations (`model/`) takes its parameters from block simulations at
each corner and gives the THD and SNR that a transient on transistors can't reach, in both
modes. A sinc3 decimator (`rtl/sinc3.sv`, decimation 250, 25-bit words at 4 kS/s) goes with
the modulator as RTL for the 1.2 V core domain, through the OpenROAD flow for ihp-sg13g2. The
datasheet is `doc/datasheet.rst`.

```
                                        chopper C          SUMP/SUMN (virtual ground)
 INP/INN -+-> exchange -> pair S -->-+-- D --> C --------> int1 OTA + Cint --X1--> int2 (Gm2, C2) --X2--> quantiser --> BS
 FBP/FBN -+   (share)  -> pair X -->-+ (crossed)                                   ^ IDAC                ^ CLK        |
    ^                                                                              +-------- BS ---------+------------+
    |                                                                                                                 |
    +---- dac_filter: switches to REFP/REFN, two RC sections of rhigh and cap_cmim <-------------------- BS ---------+
 CLK, CHOP --> chop_clock (divide by 250, held in state 1 while CHOP is low) --> PS, PX, SH, PH (state 1 at the top level for now)
 IBIAS --> bias --> one reference current into each block, common-mode references VCMS, VCMX
```

![core layout](doc/core_layout.png)

## Results

Every figure below comes from the `.ci/run` of 2026-12-24 on a clean clone of e7dc8c4, one
`signoff run` of each configuration at the three locked corners (typical: tt, 3.3 V, 27 C;
slow_cold: ss, 3.0 V, -40 C, passives wcs; fast_hot: ff, 3.6 V, 85 C, passives bcs), and at the
crossing that a project row names. The worst value over the corners is given with the place
where it occurred. "Extracted core" means that the core is simulated from its C-only extraction
of `layout/core.py` while the other blocks are schematics with junction areas and estimated
wire loads. signoff labels such rows "met on the schematic" because some blocks of the bench
are schematics. "Model" figures come from the Python model, whose parameters come from block
simulations at the same corner and sample. In the loop, agreement and noise runs the exchange
is held in state 1. `doc/datasheet.rst` gives every row with its least, typical and greatest
value.

| Row | Limit | Worst | Where | From | Bench |
|---|---|---|---|---|---|
| loop_gain_typical | within +-3 % | -0.048 % | typical | extracted core | `loop` |
| loop_gain | within +-3 % | 0.176 % | slow_cold | extracted core | `loop` |
| loop_headroom | at least 0.4 V | 1.18 V | slow_cold | extracted core | `loop` |
| loop_startup | at most 50 cycles | 9 cycles | slow_cold | extracted core | `loop` |
| loop_offset (reported) | none | -0.023 mV | slow_cold | extracted core | `loop` |
| power | at most 1.3 mW | 0.799 mW | typical | extracted core | `loop` |
| gm_match | at most 0.02 % | 1.2e-7 % | fast_hot | extracted core | `gm_match` |
| gm_match_mc | at most 0.02 % | 0.0096 % | typical, sample 10 of 20 | extracted core | `gm_match` |
| int1_gain | at least 66 dB | 77.9 dB | fast_hot, 85 C | extracted core | `int1_loop` |
| int1_pm | at least 55 deg | 89.3 deg | fast_hot, -40 C | extracted core | `int1_loop` |
| int1_cm_pm | at least 45 deg | 71.0 deg | fast_hot, -40 C | extracted core | `int1_loop` |
| int2_cm_pm | at least 45 deg | 79.1 deg | fast_hot, 85 C | schematic | `int2_loop` |
| noise (estimate from .noise) | at most 80 nV/rtHz | 64.9 nV/rtHz | slow_cold, 85 C | extracted core | `noise` |
| model_thd | at most -72 dB | -85.0 dB | slow_cold | model | `model` |
| model_thd_mc | at most -72 dB | -85.7 dB | typical, sample 7 of 20 | model | `model` |
| model_thd_stretch (stretch) | at most -84 dB | -85.0 dB | slow_cold | model | `model` |
| model_snr_stretch (stretch) | at least 84 dB | 78.2 dB, missed | fast_hot | model | `model` |
| model_agree | at most 0.5 % | 0.099 % | slow_cold | model and extracted core | `agree` |
| logic_bench | 0 failed checks | 0 of 2000 words | RTL | RTL | `logic_bench` |
| logic_reset | 0 unknown outputs | 0 | RTL | RTL | `logic_reset` |
| logic_violations | 0 | 0 | routed block | OpenROAD flow | `logic_flow` |
| logic_slack_slow | at least 0 ns | 0.449 ns (hold) | slow, 5 % derate | routed block | `logic_flow` |
| logic_slack_fast | at least 0 ns | 0.188 ns (hold) | fast, 5 % derate | routed block | `logic_flow` |
| noise_filter (project row) | at least 10 nV/rtHz | 27.7 nV/rtHz | fast_hot, 85 C | extracted core | `noise` |
| loop_gain_fast_cold (project row) | within +-3 % | -0.048 % | ff, -40 C, 3.0 V, vcm 1.9 V | extracted core | `loop` |
| loop_headroom_fast_cold (project row) | at least 0.4 V | 1.32 V | ff, -40 C, 3.0 V, vcm 1.9 V | extracted core | `loop` |
| gm_match_mc_fast_cold (project row) | at most 0.02 % | 0.0125 % | ff, -40 C, sample 10 of 20 | extracted core | `gm_match` |
| gm_chop (project row) | at most 0.02 % | 1.3e-7 % | fast_hot, worse exchange state | extracted core | `gm_chop` |
| gm_chop_polarity (project row) | 0 errors | 0 | every corner, both states | extracted core | `gm_chop` |
| chop_period (project row) | 250 +- 0.001 cycles | 250.000 | every corner | schematic | `chop_clock` |
| chop_duty (project row) | within +-0.01 % | -1.2e-4 % | slow_cold | schematic | `chop_clock` |
| chop_gap_min (project row) | at least 20 ns | 21.5 ns | fast_hot | schematic | `chop_clock` |
| chop_gap_max (project row) | at most 50 ns | 32.1 ns | slow_cold | schematic | `chop_clock` |
| chop_c_turn (project row) | at least 5 ns | 7.9 ns | fast_hot | schematic | `chop_clock` |
| chop_bbm (project row) | at least 1 ns | 2.4 ns | slow_cold | schematic | `chop_clock` |
| chop_reset, chop_state (project rows) | 0 cycles | 0 | every corner | schematic | `chop_clock` |
| chop_first_edge (project row) | 126 edges | 126 | every corner | schematic | `chop_clock` |
| chop_delay (project row) | at most 20 ns | 2.22 ns | slow_cold | schematic | `chop_clock` |
| chop_hold (project row) | at most 5 mV | 0.044 mV | slow_cold | schematic | `chop_clock` |
| model_thd_chop (project row) | at most -72 dB | -84.6 dB | slow_cold | model | `model_chop` |
| model_thd_chop_mc (project row) | at most -72 dB | -85.7 dB | typical, sample 7 of 20 | model | `model_chop` |
| model_snr_chop (project row) | at least 84 dB | 84.7 dB | fast_hot (86.7 typical, 88.8 slow_cold) | model | `model_chop` |
| core_match (`signoff/core.toml`) | at most 0.02 % | 1.2e-7 % | fast_hot | extracted core | `gm_match` |

`signoff/core.toml` also passes DRC with no error, LVS (84 devices, 27 ports) and the
C-only extraction (4042 fF of wiring), and gives the core's area as 98,708 um2. The planted
faults are caught: `replica_slip` (a schematic slip in the core, by LVS), `square_slip` (a
layout slip in the pair array, by LVS), `exchange_slip` (a state-2 switch of the exchange drawn
onto the wrong pair gate line, by gm_chop), `int2_cm_cap_slip` (int2's common-mode capacitors a
decade short, by int2_cm_pm), `cint_unit_slip` (Cint typed with 3 units in place of 34, by
model_thd) and `comb_delay_slip` (a comb stage of the decimator against the wrong delayed word,
by logic_bench). The filter resistors contribute about 32 nV/rtHz of the noise at typical and
85 C, and the project's row noise_filter keeps that share in the noise bench. `int2_loop`
simulates `int2_open` from `ip/int2.spice` (int2 with its CMFB loop brought out to two ports)
rather than the `int2` cell. The gain error is read from bitstream means of 200
triangular-weighted bits, so a small gain error can come out as an exact fraction. The model's
THD is the loop's distortion in a noiseless run, and its SNR comes from a second run with the
input-referred noise of the .noise fit (the datasheet shows both). With CHOP high the model
exchanges the pairs' own polynomials, holds their net current over the share gap, kicks the
filter's last capacitor by the arriving gates' charge, and splits the noise into the part
inside the exchange and chopper C, which it chops, the rest, and the tails' flicker, which it
carries as gain noise of each pair. It takes the share gap and its delay from a transient of
the chop clock's turn at the same corner, as its worse SNR of two noise seeds depends on them.

Open (all in `signoff/pending`):

- The chop clock is not yet at the top level, so the chopped loop rows, the chopped agreement,
  the residual-offset run and the CHOP-rise run are not built. With the first chop clock there,
  the CI run of commit 2849630 stopped two loop transients.
- The plain mode's SNR stretch row (84 dB from 10 to 500 Hz) is missed. It gates nothing.
- The loop at ff, -40 C and 3.0 V with wcs passives, which a row can't reach, ran through by
  hand before the chopped mode.

Each short bench was also run once at crossings that the locked corners do not visit, and
none missed a row (see `doc/design_notes.rst`).

## Using it

Two commands set up everything they need (a Python virtual environment in `.venv` with the
pinned packages of `requirements.txt`, and the core's layout in `build/layout/core.gds`):

| Command | What it does |
|---|---|
| `make run` | Runs the whole modulator, with the extracted core, at the typical corner with a 32 mV DC input (`VIN=-0.02` and `CORNER=slow_cold` change both), prints its figures and writes `doc/loop_typical.png` with the bitstream and both integrator outputs. About 10 CPU-minutes. |
| `make test` | Runs the tests of the measurement scripts, the model and the decimator's reference (pytest). |

The tools must be on the machine: ngspice 45, the IHP SG13G2 PDK under `PDK_ROOT`, KLayout
with its Python module (`PYTHON_EXE`), Magic, Netgen, Icarus Verilog, Yosys, OpenROAD with the
OpenROAD flow scripts in `FLOW_HOME`, and `signoff`, the sign-off command that checks the
layout and runs the benches at every corner, holding each figure to its limit.
`make signoff` runs it on `signoff/core.toml` and `signoff/gumsigma.toml`. Only a last line
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss is listed in
`signoff/pending`, which CI prints, together with every part not built yet.

Other targets:

| Command | What it does |
|---|---|
| `make model CORNER=typical` | Runs the model's block simulations at the corner, then the model, and writes `doc/model_spectrum_CORNER.png` and `doc/model_thd_CORNER.png` (about 80 CPU-seconds). |
| `make logic` | Runs the decimator's self-checking bench and its reset test in Icarus (build/logic). |
| `make flow` | Takes the decimator through the OpenROAD flow for ihp-sg13g2 and reads its slack and violations (build/flow, about 7 CPU-minutes). |
| `make gm-residual` | Sweeps the extracted pairs at typical with the 20 mismatch samples and writes `doc/gm_residual.png`. |
| `make layout`, `make layout-png` | Write the core's GDS, and also render `doc/core_layout.png`. |

The committed `doc/loop_typical.png` is from one `make run` at typical with +32 mV on the
extracted core before the choppers (mean 0.6396, 31.98 mV read back, 0.800 mW) and was not
made again. The model plots are from `make model CORNER=typical` on the core with its
choppers, and the spectrum plot shows the plain and the chopped mode side by side, both with
the input-referred noise.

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
| `loop` | the whole modulator from two supply ramps, +32 mV and -30 mV through 2.5 kohm a side, reference from 2 ohm, 50 settling and 200 measured cycles each | gain_error_pct, offset_mv, headroom_v, settle_cycles, power_mw | about 1140 s (two transients) |
| `gm_match` | core, both pairs swept over +-40 mV, drains crossed onto SUMP and SUMN as at the top level, a differential servo holding SUMP - SUMN at zero, tails set by the core's CMFB | residual_pct, tail currents | 5 s |
| `int1_loop` | core with Cint and int2 as load, DC servo from X1/B to the replica gates, loops broken at the OTA output and at the pair drains | dc_gain_db, pm_deg, cm_pm_deg | 13 s a temperature |
| `int2_loop` | int2 with BS held and a DC servo from X2 to its input, CM loop broken at the load gates | cm_pm_deg | 1 s a temperature |
| `noise` | .noise of core, Cint and dac_filter at 85 C, DC servo at REFP/REFN, bridge noiseless; the flicker of the devices inside the exchange and chopper C and of the others apart | vn_1k_nv, vn_filter_nv, flicker_chopped_v2, flicker_unchopped_v2 | 15 s |
| `gm_chop` | core with the exchange held in state 1 and then in state 2, the bridge and the filter each swept apart over +-40 mV, currents read at the OTA side of chopper C | residual_pct (worse state), polarity_errors | 12 s |
| `chop_clock` | the chop clock alone from a supply ramp with the exchange, chopper C and 100 fF a line as load, CHOP raised off the clock grid for one chop period and lowered, the clock stopped for 150 us once held and once running | period_cycles, duty_error_pct, gap_min_ns, gap_max_ns, c_margin_ns, bbm_margin_ns, delay_ns, first_edge_cycles, reset_errors, state_errors, supply current, hold_droop_mv | see below |
| `run` | the main job: one transient of the whole modulator, no row | mean, input_mv | 568 s |
| `quantiser` | the quantiser alone with 1 mV and 0.5 V steps, no row | decision delays, skew, kickback | 15 s |
| `model` | command: six block simulations at the corner and sample (`model/decks/`), then the Python model for 4096 + 2^17 cycles with and without input noise | thd_db, snr_db, the parameters | 32 s |
| `agree` | command: the loop deck at +32 mV through signoff's netlists, and the model from rest with the same window | mean_error_pct | about 650 s |
| `model_chop` | command: the same block simulations and a transient of the chop clock's turn, then the model with CHOP high (N = 250, pairs exchanged with the share gap), its noise split into a chopped, an unchopped and a tail part, SNR the worse of two seeds | thd_db, snr_db, gate-charge gain error, chop tone, chop_gap_ns | about 80 s |
| `logic_bench` | command: a model bitstream (0.5 s of sine, DC and ramps) through `rtl/sinc3.sv` in Icarus, every word against the model's own sinc3 | failures | 20 s |
| `logic_reset` | command: reset at start and mid-run in Icarus, every output bit checked for X and Z | unknown_outputs | 1.4 s |
| `logic_flow` | command: `flow/run.sh`, the decimator through the OpenROAD flow, then KLayout DRC and OpenSTA at the slow and fast corners with a 5 % derate | violations, slack_slow_ns, slack_fast_ns | about 400 s |

CPU times are for one ngspice thread at the typical corner with the extracted core, from
single runs of each bench with signoff's own set-up included. One loop transient took 568 CPU-s
(226,588 iterations) at typical in the CI run of a68120f while other simulations shared the
host, against 559 s for the old netlist's deck beside it (423 s before the choppers). The loop
bench has 60 minutes, at least twice the wall time of its two transients with every core busy.
`.ci/run` prints the time of each configuration. In the last run on a clean clone (e7dc8c4,
2026-12-24, 8 cores, no other load) the sign-off of `signoff/core.toml` took 12 s and that of
`signoff/gumsigma.toml` 898 s, and the whole of `.ci/run` took 994 s (17 minutes) and 112
CPU-minutes (6,620 s user and 120 s system). With every core busy, the loop bench took 685 to
707 s of wall time a corner and the chop clock bench 352 to 373 s. The run of a68120f, with
other simulations on the host for most of it, took 3766 s and 317 CPU-minutes, over the budget
of about 200 CPU-minutes that lets CI finish within 120 minutes on a 2-core machine. The chop
clock bench and the loop transients are the levers, and the chopped loop is still to come.

## Files

| Path | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block (`cint.spice` holds Cint with its wire loads for the top level and the benches, `exchange.spice` the pair exchange with its share switches, `chopper.spice` the switch quad of chopper C, `chop_clock.spice` the divider with its turn cell), and `gumsigma.spice`, the level above with the remaining estimated wire loads |
| `layout/` | `core.py`, which draws the core, and `render.py`, which renders its picture |
| `bench/` | the benches (`modulator.inc` is the circuit that `loop` and `run` share); `bench/post/` the measurement scripts |
| `model/` | the Python model: `loop.py` (the loop equations), `characterise.py` with `decks/` (its block simulations), `spectrum.py`, `sinc3.py`, the `model` and `agree` benches and the plots |
| `rtl/` | `sinc3.sv`, the decimator, and its Icarus benches in `rtl/tb/` |
| `flow/` | `run.sh` and the OpenROAD flow configuration of the decimator |
| `tests/` | tests of the measurement scripts and the model; `tests/faults/` the planted faults |
| `signoff/` | the sign-off configurations (`core.toml` for the drawn core, `gumsigma.toml` for every row), the locked limits and the list of open items |
| `doc/` | datasheet (its table of rows is written by `datasheet_figures.py` from a sign-off run), design review, design notes and plots |
