Design notes
============

Each entry is a failure met while the circuits and the core layout were built, with its cause
and the fix that went in. Each figure names its bench and says whether it comes from the
schematic or the extracted core.

Summing-node CMFB moved from the PMOS sources to the pair tails
----------------------------------------------------------------

The plan trimmed the summing-node PMOS sources. Those sources carry 27 uA through rhigh
degeneration, and the kit models flicker noise in rhigh under DC current, so each source
needs about 640 um2 of PMOS and 3700 um2 of resistor to stay near its noise share. A CMFB
driving those gates put a pole near 1 to 2 MHz into its own loop. We drive the shared tail
gate line of both pairs instead. Tail noise is common mode, and both pairs still carry equal
currents, so nothing is lost in noise or matching. ``int1_loop`` reports the summing-node CM
loop at 87 to 101 deg.

First-integrator OTA current raised to 60 uA
--------------------------------------------

At 40 uA the output CM loop was too slow to settle within 10 cycles of the supply ramp,
because its strength is the folding-source current over the CMFB's 0.3 V linear range. The
OTA now runs 20 uA in its input pair and 30 uA in each folding source, and 10 pF of cap_cmim
on each output keeps both CM loops above 85 deg. Core draws 154 uA plus its 10 uA reference,
against about 114 uA in the plan. The loop bench measures 0.80 mW at typical, within the
1.3 mW limit.

Noise shares of the pairs and sources above plan
------------------------------------------------

At 85 C and 1 kHz each pair contributes about 40 nV/rtHz (plan 30) and the summing-node
sources 24 to 26 (plan 20), mostly flicker noise. The total from ``bench/noise.sp`` is 67 to
73 nV/rtHz over the corners, within the 80 nV/rtHz limit, so no area was added. Pair area is
the lever if the total grows.

Gm2 spreads wider than planned
------------------------------

rhigh's temperature coefficient adds to its sheet spread, so Gm2 is 4.60 uS at slow_cold
and 9.19 uS at fast_hot against 6.41 uS at typical. a2 = IDAC/Gm2 is then 0.88 V at
slow_cold, not the 0.78 V the plan assumed, and X1 reaches about 0.35 V a side at full
scale. The Gm2 body effect (bulk at VSS) was taken into the degeneration resistor, now
118 kohm. The IDAC steers 8 uA between the sides to give 4 uA differential, so int2 draws
42 uA.

Loop transient stopped with 'timestep too small'
------------------------------------------------

The first cut held the loop's time step to 10 ns and put a 1 Tohm shunt on every node, because
with 20 ns steps about one run in three stopped at a clock edge. Even so, the +32 mV
transient at ff, -40 C, 3.0 V, vcm 1.9 V and wcs passives stopped at 33 us at the start of a
rising clock edge, with "trouble with node ibias".

The pulse source posts the end of an edge only after a step has been accepted inside it. When
the step meant to land on the edge's start ended a rounding error short, the next step was a
tenth of the step cap (1 ns with the 10 ns cap) in place of a tenth of the 2 ns edge, so it
crossed half the edge. The clock buffer, StrongARM latch and SR latch all switch inside that
step. With the iterates logged, Newton put 9 V on the internal clock, then kilovolts on the SR
latch and finally NaN on most unknowns, and ngspice retried every shorter step from that last
iterate, so no step size recovered. The node named in the message is only the first one in
netlist order, and moving the bridge lines ahead of it named ``inp`` at the same time.

- Gear integration, KLU and the shunt left the rate unchanged: 3 to 5 stops in 8 runs of
  105 us at that crossing for each, and 10 or 20 ns clock edges stopped at every run.
- A zero-amplitude copy of the clock 1 ns late (``vclkmark`` in ``bench/modulator.inc``)
  now keeps a breakpoint inside every edge, so the first step into an edge is at most 0.1 ns.
  In the same 8 runs it gave no stop with 10 ns and with 20 ns step caps.
- The step cap is back at 20 ns and the shunt is gone. One 256.5 us transient of the run
  deck at typical takes 423 s of CPU time on the extracted core, against 505 s for the old
  deck in the same conditions.

Count with the fix, extracted core, one run of each input: typical, slow_cold and fast_hot
(``signoff sim ... loop``), ff at -40 C and 3.0 V with vcm 1.9 V and bcs passives
(``--at``), and the same crossing with wcs passives (deck edited by hand). That is 10 loop
transients with no stop, together with 16 short runs at the crossing. The old deck stopped at
33 us on the wcs crossing in the same set. Three runs of ``.ci/run`` on 2026-12-20 added 24
transients (the three locked corners and the bcs crossing, both inputs, in each) with no stop.

Loop transient cost
-------------------

Under load on a review host, one loop transient took 826 s of wall time and the bench runs two
in series, so its wall time sat at its 30-minute limit. We looked at where the time goes in a
35 us run of the +32 mV deck at typical (``rusage all``, old core, reltol 1e-4, 20 ns cap):

- 81 % of the CPU time is matrix load, that is the PSP and r3_cmc evaluations, once per device
  and Newton iteration. Factor and solve take 14 %.
- 210 accepted points a clock cycle, 135 of them in the 5 ns after the rising and falling clock
  edges, with steps of 10 to 100 ps while the quantiser switches. The 20 ns cap sets another 40.
- 3.2 Newton iterations a point, 18 % of the points rejected.
- The extracted core cost 1.6 times the schematic core at the same iteration count, because
  each finger and each dummy is a device of its own.

Counted over the 35 us run (iterations against 26,488 for the old deck):

.. list-table::
   :header-rows: 1

   * - Options
     - Iterations
     - Points a cycle
     - Bits of the 29 cycles
   * - reltol 1e-3
     - 14,029
     - 123
     - same
   * - reltol 1e-3, chgtol 1e-13
     - 10,890
     - 101
     - same
   * - reltol 1e-3, trtol 15
     - 11,527
     - 107
     - 4 differ
   * - reltol 1e-3, 40 ns cap
     - 12,571
     - 102
     - same
   * - reltol 5e-4 / 3e-4
     - 17,276 / 20,229
     -
     -
   * - reltol 1e-4, chgtol 1e-13 / 1e-12
     - 17,671 / stopped at 19 us
     -
     -
   * - reltol 1e-4, abstol 1e-10
     - 26,421
     -
     -

With reltol 1e-3 and a 40 ns cap, the whole +32 mV transient of the old netlist at typical,
both decks run side by side on the same loaded host, took 286 s of CPU time and 96,852
iterations against 595 s and 205,799 with reltol 1e-4 and 20 ns. chgtol was left alone,
because 1e-12 brought back a T1 stop at the rising clock edge at 19 us.

Count on the old netlist with reltol 1e-3 and 40 ns: the loop bench at typical, slow_cold and
fast_hot, and at -40 C with 3.0 V at typical and at fast_hot, gave 10 transients with no stop.
The gain error was -0.080 % (CI run of 2026-12-20: -0.064 %) at typical, 0.112 % (0.128 %) at
slow_cold and 0 % (-0.016 %) at the fast, cold crossing, within one unit of the triangular
mean (0.016 %), with headroom, start-up and power unchanged. The same bench at slow_cold with
a 20 ns cap gave 0.287 %, while reltol 1e-4 with a 19 ns cap reproduced 0.128 % exactly, so at
reltol 1e-3 the gain figure scatters by up to about 0.17 % with the step control.

On the chopped netlist (new core and the chop clock at the top level), eight more transients
at the three corners and the fast, cold crossing ran through at reltol 1e-3. Then the
clean-clone CI run of that netlist stopped the -30 mV transient at typical at a rising clock
edge (67.0 us, 'timestep too small'), the T1 signature. The loop decks are back at reltol 1e-4
with a 20 ns cap, the settings that T1 was counted with, and the chop clock stays off the top
level (below). The loop transient's CPU time is not halved. The loop bench has 60 minutes. Two
transients at reltol 1e-3 took 21 minutes of wall time while 13 to 17 simulations shared the
eight cores, and the README gives the time at reltol 1e-4 with every core busy.

Three attempts at the CPU time:

- reltol 1e-3 and a 40 ns cap: 0.48 of the old CPU time on the old netlist, with the clock-edge
  stop above.
- Fewer extracted devices: the core was drawn with fewer, wider fingers outside the pair array
  and the tails (211 to 143 devices), which cut the int1_loop bench's ngspice time by a third.
- Tighter options than reltol 1e-3: reltol 5e-4 and 3e-4 left 0.65 and 0.76 of the iterations,
  and chgtol 1e-13 at reltol 1e-4 left 0.67 (table above), none of them half.

As released, the +32 mV transient at typical (choppers held straight, reltol 1e-4, 20 ns cap),
run side by side with the old netlist's deck while CI kept the other cores busy, took 568 s of
CPU time and 226,588 iterations against 559 s and 205,799. The fewer core devices paid for the
ramped sources and the choppers, and no more.

Chopped mode, first build
-------------------------

The first build of the chopped mode is described here as it was. The pair exchange below
replaced its choppers A and B and its chop clock. Three choppers of one subcircuit (``ip/chopper.spice``, 10u/0.5u NMOS and 20u/0.5u PMOS
switches, about 370 ohm at vcm) sit in the core: A at the input pair's gates, B at the
replica's gates and C between node D (pair drains, summing-node sources, summing-node CMFB
sense) and the OTA inputs. The chop clock (``ip/chop_clock.spice``) divides CLK by 100 and is
held with PH high while CHOP is low.

The top level holds the choppers straight (PH on VDD, PHB on VSS) for now, and the chop clock
is a block with its own bench (``bench/chop_clock.sp``, rows chop_period, chop_duty,
chop_reset, chop_first_edge and chop_delay at every corner). With the chop clock at the top
level, the loop ran with CHOP high by hand: at typical +0.53 % gain error, 1.435 V headroom and
0.801 mW (first chop clock, a 10 ns CHOP edge), and with the second chop clock +1.20 % at
slow_cold and +0.35 % at fast_hot, 1.175 and 1.647 V headroom, 0.710 and 0.903 mW, against
the model's +0.91 % and +0.38 % from gate charge. The agreement bench with CHOP high gave both
means 0.64416 at typical, with the model's first chop edge one cycle early. Two stops keep the
chop clock off the top level: the clock-edge stop above, and a stop of the chopped +32 mV run
while CHOP rose (7.2 us) in the same CI run, after the synchroniser below had passed that point
in three hand runs. The 2600-cycle offset run and the CHOP-rise run were started and not run to
the end. All of these stood in ``signoff/pending``, and those of the top level still do.

Choice of N
~~~~~~~~~~~

The model, with parameters from the block simulations of the extracted core at each corner and
no mismatch, gave for the two values of N that the loop window allows (a 1.5 mV offset
difference added to the input pair where named):

.. list-table::
   :header-rows: 1

   * - Figure
     - N = 50, typ / slow_cold / fast_hot
     - N = 100, typ / slow_cold / fast_hot
   * - THD (dB)
     - -75.3 / -79.2 / -74.3
     - -77.9 / -80.4 / -73.7
   * - SNR 10 to 500 Hz (dB)
     - 76.7 / 77.6 / 74.0
     - 78.4 / 82.3 / 75.2
   * - gain error from gate charge (%)
     - +1.25 / +1.85 / +0.79
     - +0.62 / +0.91 / +0.38
   * - X1 ripple at 1.5 mV (mV peak to peak)
     - 39 / 32 / 34
     - 50 / 66 / 36
   * - chop tone in the sinc3 words at 1.5 mV (uV)
     - 0 / 0 / 0
     - 3.5 / 1.8 / 3.8

In the CI run of d636930, on the final core, the chopped model gave THD of -75.7, -79.6 and
-72.3 dB and SNR of 76.4, 80.7 and 76.4 dB at typical, slow_cold and fast_hot, and a gain error
of +0.64 % at typical. THD at fast_hot meets -72 dB by only 0.3 dB, because the folded ripple
noise (next section) fills the harmonic bins.

We chose N = 100. It halves the gate-charge gain error and gives 1.2 to 4.8 dB more SNR, for
more ripple at X1 (within the headroom) and a 2 kHz tone of about 0.24 % of the offset
difference in the decimated words. Over the 20 mismatch samples at typical the model gave THD
of -75.3 dB at worst and a gain error of 0.61 to 0.63 %.

Chopped SNR misses 84 dB
~~~~~~~~~~~~~~~~~~~~~~~~

With the pairs' flicker chopped, the model's SNR from 10 to 500 Hz is still 75.2 to 82.3 dB
against the 84 dB that the chopped mode must reach. Removing the replica's gate charge from the
model gives 87.1 to 87.6 dB, so that charge is the cause. Chopper B turns the replica's gate
capacitance (2.8 pF differential) over at each edge, and the charge 2*C*v_FB that it takes from
the filter's last capacitor carries the filter's 2.3 mV of ripple, sampled at twice f_ch. The
filtered quantisation noise folds into the band. fast_hot is worst because its lower filter
resistance leaves more ripple.

Three attempts, each run in the model at the three corners:

- N = 100 in place of 50 (table above): 78.4 / 82.3 / 75.2 dB, from 76.7 / 77.6 / 74.0 dB.
- The gate charge halved, as a short of the replica gates at each edge would do: 83.9 / 87.7 /
  78.3 dB.
- N = 250, which breaks the rule that N divides 100: 85.8 / 83.2 / 81.0 dB.

None reaches 84 dB at fast_hot. A larger last filter capacitor would scale the kick down but
adds MIM, which the capacitor budget must lose. The row model_snr_chop stood in
``signoff/pending`` with its best figure until the pair exchange below met it. Chopping still removes the pairs' and the summing-node
sources' flicker from the band, and the plain mode's 78.3 to 80.6 dB is the figure to compare.

Chopped mode as a pair exchange
-------------------------------

The gate choppers of the first build turned the replica's gate charge over at every edge
(finding C3). The chopped mode now exchanges the two pairs instead: pair S (the input pair,
drains straight) takes the bridge and pair X (the replica, drains crossed) the filter in state
1, they swap in state 2, and chopper C gives the integrator the sign of the state. At each edge
the closed path opens, SH joins the pairs' gates for a share gap, C turns inside it, and the new
path closes. N is 250 (f_ch = 4 kHz), and the first change comes N/2 cycles after CHOP is taken.

The model (``model/loop.py``, ``simulate_chopped``) keeps each pair's own polynomial, offset and
mismatch included. Over the gap both pairs sit at u = (v_fb + v_in)/2 and their net current is
held at c*(i_S(u) - i_X(u)) with the new state's sign c. That current is only the pairs' offset
difference, about 84 nA for 1 mV, so where C turns inside the gap does not matter. When the new
path closes, C2f gives the kick C_g*(v_fb - u) to the arriving gates, and the bridge recharges
the other pair from u through 2 x 2.5 kohm. The chopped noise (both pairs, the summing-node
sources) enters at node D with the state's sign, the unchopped noise rides on the bridge, and
each tail carries half the gain noise on its own pair, so a pair's gain error alternates with
the state.

With the parameters of the block simulations (``signoff sim signoff/gumsigma.toml model_chop``,
extracted core, a fixed 30 ns gap before the gap was taken from the chop clock) the schemes
compared as follows, SNR from 10 to 500 Hz as the worse of seeds 1 and 1001:

.. list-table::
   :header-rows: 1

   * - Scheme
     - typical
     - slow_cold
     - fast_hot
   * - gate choppers A, B, C, N = 100 (first build)
     - 76.4
     - 80.7
     - 74.6
   * - exchange without the share, N = 250
     - 83.8
     - 86.4
     - 79.8
   * - exchange with the share, N = 250, 30 ns
     - 87.6
     - 89.3
     - 83.3
   * - no gate charge and no gap (the noise floor)
     - 90.1
     - 90.6
     - 90.0

THD was -86.8, -84.8 and -84.4 dB, the gain error from gate charge 0 (one bit of the
32000-cycle mean at most over the 20 samples), and the chop tone in the sinc3 words 0 at every
corner. At each edge three charges in proportion to v_fb - v_in add with one sign: the filter's
kick (gm*R_dc*C_g/2), the bridge's recharge of the other pair (gm*tau/2) and the current missed
over the gap (gm*T_gap). At fast_hot, where the ripple is largest, they come to about 4.9, 0.6
and 2.5 pC/V. Three attempts at fast_hot's 83.3 dB were made in the model:

- a 20 ns gap: 84.6 dB at fast_hot, 87.7 and 88.8 dB at typical and slow_cold;
- N = 50: 80.0 dB at fast_hot;
- the share off: 79.8 dB at fast_hot.

A 50 ns gap gives 83.4 dB. The shortest gap is the best scheme, so the chop clock puts the gap
near the short end of its 20 to 50 ns window at fast_hot. The model leaves out the exchange
switches' resistance, which adds about 7 % to the charge of an edge at 1.2 kohm.

The figures move with the bit pattern about as much as with the gap. At typical a 9 ps change
of the gap moved THD from -86.20 to -85.65 dB and SNR from 85.81 to 87.35 dB, so a margin under
about 1 dB at fast_hot is within that scatter.

Static chop clock
-----------------

The chop clock (``ip/chop_clock.spice``) divides CLK by 250 with no node held on charge
(finding C5). It holds 241 sg13_hv MOS (89 in the turn cell ``chop_clock_turn``), two rppd
resistors and three MIM capacitors, against 113 MOS in the first chop clock.

- CHOP is taken by a static flip-flop at a falling clock edge. CHOP low forces the
  synchroniser's master through a PMOS, and HOLD clears every other latch through an NMOS, so no
  keeper is left to resolve during the supply ramp. A rise of CHOP waits for the next falling
  edge. A fall passes at once while CLK is low (through the open slave) and at the next falling
  edge while CLK is high, so a fall just before a rising edge can turn the lines back near the
  quantiser's decision. CHOP must be low while the supply ramps. Held high through the ramp,
  the chop clock came up in state 2 at every corner.
- HOLD keeps the count clock high. The counter is a ripple down-counter of seven static toggles
  (pass-gate master and slave with keepers, and an inverter that gives the master a strong copy
  of the slave, 15 MOS a stage). It counts 127 down to 3 and is cleared in the clock-high half
  of the cycle in which the count is 0 to 3 (TERMINAL). The state flop turns at the next falling
  edge, 125 cycles after the previous turn and at the 126th falling edge after CHOP rises.
- The gap comes from two sections of rppd (60 kohm) and MIM (0.3 pF), whose corners move the
  product by -19 to +21 %, where rhigh spans 0.66 to 1.45 times nominal. PH and PHB turn at the
  middle of the delay line. SH rises only once PSB and PXB are high, and a path closes only once
  SHB is high, read through slow-falling inverters that add 2 to 4 ns of margin.

Failures met:

- With the synchroniser's master bare, a CHOP edge while CLK was high drew that node slowly
  through its switching point, and ngspice stopped in 2 of 12 CHOP timings at typical (7 of 12
  with a buffered clock). With a 75 fF MIM on the master, 0 of 42 runs stopped.
- Without the 10 ns ramp marker, every run at typical with a 1 us or a 20 us ramp stopped, at
  0.38 and 0.62 V, where the forcing from CHOP leaves subthreshold. None stopped with it.
- An NMOS that also forced the synchroniser's slave fought the open slave's pass gate, and a
  typical run stopped at CHOP's fall. It was removed.
- When the gates read PS and PX directly, SH began to conduct 0.04 to 0.2 ns after the old path
  let go. The slow-falling readers give 2.4 to 2.6 ns at the corners.
- PS and PSB crossed 110 to 215 ps apart. With a buffer and wider drivers the skew is 70 to
  90 ps.
- The first delay line of 74 kohm a section held SH high for 26.7 ns at fast_hot, where the
  model's SNR sat within its seed scatter of 84 dB. 60 kohm a section gives 21.5 ns there.
- The cell costs about 2 CPU-seconds a clock cycle. Looser tolerances (reltol 1e-3 or 5e-4,
  trtol 20, chgtol 3e-14 or 1e-13) stopped the ramp, and one marker breakpoint an edge stopped
  at a falling edge. The bench with two rises of CHOP (0.37 and 0.81 of a cycle after a rising
  edge), two chop periods and both clock stops (771 cycles) took about 1,800 CPU-seconds a
  corner, so the committed bench runs one rise and one chop period (about 390 cycles). The
  second rise, in the clock-low half, is therefore not in CI.

The longer bench on the final cell (``signoff sim``, one run a corner) gave, at typical,
slow_cold and fast_hot: period 250.000 cycles, duty error -5.6e-5, -1.2e-4 and -1.8e-5 %, SH high
for 26.5, 32.0 and 21.5 ns, PH turning 10.0, 12.3 and 7.9 ns inside the share, 2.51, 2.40 and
2.57 ns of break-before-make, the first turn 126 falling edges after both rises, 1.95, 2.22 and
1.76 ns to the first line edge, 0.042, 0.044 and 0.040 mV of hold droop, and no reset or state
error. Over those three runs and 20 short runs (ramps of 1, 5 and 20 us, CHOP at three phases,
the three corners) no transient stopped. The committed bench gave the same figures in the CI run
of a68120f.

Chop clock timing in the model
------------------------------

The model takes chop_delay and chop_gap from a transient of the chop clock's turn at its own
corner and sample (``model/decks/chop_turn.sp``). A first deck ran the whole chop clock through
two state changes with the clock at 5 MHz. It cost 540 to 620 CPU-seconds a corner, because
the cell needs about 2.4 CPU-seconds a clock cycle at any clock rate, and that would have added
more than three CPU-hours to CI with the mismatch samples. The state flop, the gap's delay line
and the drivers are therefore a cell of their own (``chop_clock_turn``), which the deck turns to
state 2 and back from a NEXT source, with the exchange and chopper C as load. It costs 16
CPU-seconds.

The gap runs from the rise of SH, when the pairs' gates are joined and their net current stops
following the input, to the closing of the new path. Before SH rises the gates float at their
own voltages, so the pairs still deliver the signal. chop_delay is the mean of the two turns'
delays and chop_gap the longer gap. The plain mode does not run the deck.

.. list-table::
   :header-rows: 1

   * - Corner
     - SH high (ns)
     - chop_delay (ns)
     - chop_gap (ns)
   * - typical
     - 26.6
     - 4.8
     - 30.9
   * - slow_cold
     - 32.1
     - 4.9
     - 36.2
   * - fast_hot
     - 21.6
     - 4.8
     - 25.9

Noise deck servo
----------------

With the new core's extraction the mismatch draws changed, and sample 7 of the model's
characterisation failed its operating-point check at full scale (X1 at 138 mV against 50 mV).
The DC servo of the noise deck ran X1/B into REFP - REFN through 1 Gohm and 1 uF, and the
operating point left 11 pA of KCL error at the servo node, so the node sat at 0 V while the
servo asked for 11 mV. With 1 Mohm and 1 mF (the same 0.16 Hz pole) the same sample gives
8.2 mV at X1. The noise bench and the model's noise deck both use the new values.

Supply ramp stalls with the choppers
------------------------------------

The first loop transients with the choppers in the core stopped during the supply ramp, at
1.1 to 1.3 us ('timestep too small'), with the same netlist that ran through on the schematic
core. Two causes were found.

- The bridge and the reference were held at vcm from t = 0 while VDD ramped from 0, so the
  chopper switches' PMOS junctions to their wells were forward biased early in the ramp. The
  bridge and the reference pair now ramp with the supply, as a ratiometric bridge does.
- The first chop clock, a ripple counter of static master-slave toggles with keepers, a
  clocked synchroniser and a clocked reset, stalled ngspice near VDD = 0.6 V at -40 C and
  1.1 V at 27 C. No clock edge comes during the ramp, so every keeper resolved at once. Gear
  integration ran through but cost 36 % more iterations, and forcing the reset from CHOP
  alone helped only at 27 C. It also held 171 transistors, with which a 35 us run of the loop
  deck took 1.7 times the CPU time of the old netlist, side by side with the same options. It
  was replaced by a counter of true single-phase toggles,
  whose dynamic nodes have no latch to resolve and are set directly while the divider is
  held.
- With CHOP fed straight to that counter's set logic, a 10 ns CHOP edge stopped the 2600-cycle
  transient at the edge, and a 1 us ramp stopped the agreement transient halfway up it, with
  trap and with Gear alike. A slow CHOP held the count and the set in a loop of half-set
  stages. CHOP now reaches the divider through one single-phase flip-flop at the falling clock
  edge, so the set is released in one step. The chopped loop decks raised CHOP over 1 us, as a
  pin held by an RC does, and the chop_clock bench raises it in 5 ns. The chop clock holds 113
  transistors.

The CI run of the netlist without the chop clock then stopped the -30 mV transient at ff,
-40 C and 3.0 V at 1.5 us of the ramp, where the supply is still below the chopper switches'
threshold and the pair gates behind choppers A and B float. The same transient ran through with
a 1 Tohm shunt on every node (``rshunt``), which the loop decks now carry. It adds 2 pA at 2 V.

The chop clock's output nodes are dynamic for up to 25 us (the last toggle). The chop_clock
bench samples its slowest output and second nodes before every falling clock edge and reports
the largest distance from a rail (hold_droop_mv). The output nodes stay within 33 mV of a rail
at fast_hot and 10 mV at typical.
Each toggle's second node rests at up to 0.8 V instead of 0 V once its first node falls while
the clock is high, a charge step through the gate of the device between them. That node then
holds the output PMOS fully on, so the output keeps its state, and the count was exact in every
run.

Drawing the core with the choppers
----------------------------------

The core was drawn again with the three choppers as quads of their own, each the mirror image
of itself with P and N exchanged, their clock lines between a VSS and a VDD lane. DRC passed at
the first complete run. To cut the loop's CPU time, every device outside the pair array and the
tails was then drawn with fewer, wider fingers (211 to 143 extracted devices, 90,804 to 98,708
um2). The wider fingers met four rules of the kit's deck:

- LU.a: 20 um PMOS fingers reach beyond 20 um from one tie, so the PMOS row has ties above and
  below, and each chopper PMOS group a vertical tie.
- NBL.b: the ntap1 cell draws its own nBuLay, so a separate tie needs an nBuLay link.
- TGO.a: a tie must not cross the edge of its row's thick oxide.
- M2.b: a tie via within 1 um of a lane via leaves a notch, so tie vias skip those places.

The upper NMOS row (the OTA's input pair and NMOS cascodes, its CMFB pairs, the summing-node
CMFB and chopper C's NMOS) stands as tall as the OTA's 20 um fingers, and every device in it
starts at its lower edge. Those lower ends lay 22.9 um from the ties above and 30.7 um from
those below, beyond the 20 um of LU.b. The kit's deck flags only an N+ active shape that lies
wholly out of a tie's reach, so it passed these 16 shapes. The VSS lane under chopper C's clocks
in the channel below that row now carries a ptap1 strip 7.9 um below the row's active areas,
which also draws that lane as the clocks' shield. ``layout/core.py`` fails when any part of an
N+ active shape outside the NWell lies more than 20 um from a substrate tie, sized in the deck's
0.5 um octagon steps. The core's wiring capacitance rose from 4026 to 4042 fF (``signoff run
signoff/core.toml``, extracted layout).

Pair exchange in the core
-------------------------

The gate choppers A and B are replaced by an exchange of the two pairs (``ip/exchange.spice``),
ten transmission gates: the state-1 path on PS, the state-2 path on PX and the share on SH.
Chopper C stays between node D and the summing nodes. Every gate is sized as a switch of
``ip/chopper.spice`` (10u/0.5u NMOS and 20u/0.5u PMOS). Hand decks at each corner gave the
switch resistance below.

.. list-table::
   :header-rows: 1

   * - Corner
     - vcm 1.4 V
     - vcm 1.65 V
     - vcm 1.9 V
   * - tt, 27 C, 3.3 V
     - 301 ohm
     - 346 ohm
     - 418 ohm
   * - ss, -40 C, 3.0 V
     - 396 ohm
     - 561 ohm
     - 730 ohm
   * - ff, 85 C, 3.6 V
     - 270 ohm
     - 286 ohm
     - 311 ohm

- At typical a bridge switch adds 2.4 nV/rtHz a side, against the bridge's own 6.4 nV/rtHz.
- A pair's differential gate capacitance is 2.65 to 2.73 pF. With the pairs' gates 80.8 mV
  apart, the share leaves 1.3e-4 of the difference after 20 ns at ss, -40 C, 3.0 V and vcm
  1.9 V (a time constant of about 2.2 ns), and 3e-7 or less at the other corners.
- Every gate line holds three equal switches, so the four lines carry equal loads. The
  extraction gives 315.6, 318.8, 322.6 and 318.6 fF of wiring on sgp, sgn, xgp and xgn.

In the layout the exchange takes the place of choppers A and B at the right of the lower row,
ten NMOS and ten PMOS switches, each row ordered state-1 path, share, state-2 path. Chopper C
moved next to the summing-node trunks. The six new control lines would have needed six more
lanes (7.2 um of height, 100,568 um2), so they share the lanes of six OTA nets whose wiring ends
left of x = 91 um, and the outline stays at 98,708 um2 (260.0 x 379.6 um). DRC is clean, LVS
matches 84 devices and 27 ports, and the C-only extraction held 4026 fF of wiring. The
square_slip and replica_slip patches were written again for the renamed gate nets.

The state bench ``gm_chop`` holds state 1 (PS and PH high) and state 2 (PX high, PH low) and
sweeps the bridge and the filter apart over +-40 mV on the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worse residual
     - Transconductance in both states
     - Polarity errors
   * - typical
     - 6.6e-9 %
     - +-88.58 uS
     - 0
   * - slow_cold
     - 4.8e-9 %
     - +-93.54 uS
     - 0
   * - fast_hot
     - 1.3e-7 %
     - +-83.57 uS
     - 0

With the control lines held in state 1 the other short benches gave the figures of the core
with gate choppers: gm_match 6.0e-9 % at typical, int1_loop 80.16 dB, 89.4 deg and 71.9 deg at
typical, and noise at 85 C of 61.9 nV/rtHz at typical and 64.9 at slow_cold, with a filter share
of 27.7 at fast_hot. The extracted netlist holds four more devices in a new order, so the
mismatch runs draw anew: gm_match_mc gave 0.0096 % at typical (sample 10) and 0.0125 % at the
ff, -40 C crossing, against 0.0086 % and 0.0108 % before.

The planted fault ``exchange_slip`` draws the state-2 NMOS switch from FBP onto the xgp line in
place of sgp. In state 2 it joins the bridge and the filter at xgp and halves both
transconductances. The residual is 0.134 % at typical, 0.158 % at slow_cold and 0.117 % at
fast_hot, while state 1 is unchanged.

Noise breakdown written as one table
------------------------------------

``wrdata ... all`` of the noise plot writes contribution names that contain spaces, so the
table cannot be read back. The noise deck writes the total densities and the four filter
resistors by name. A missing resistor is an ngspice error and fails the run.

Pair matching at ff and -40 C
-----------------------------

Once the core was drawn, ``gm_match`` simulated its extraction, where each pair device is four
fingers with a mismatch draw of their own, so the 20 fixed seeds give other values than on the
schematic. With the first-cut pairs (60u/17u, 1020 um2) the worst of the 20 was 0.0162 % at
typical, 0.0193 % at slow_cold and 0.0204 % at fast_hot with -40 C (seed 7 each time), against
the 0.02 % of the specification. The pairs' Vov falls to about 0.25 V at the fast, cold
crossing, and the residual grows as 1/Vov^2.

More Vov at the same current would lower gm, which moves Cint and raises the thermal noise,
and it takes tail headroom at slow_cold with vcm 1.4 V. A larger area lowers the offset
between the pairs at the same Vov and gm, and the pairs' flicker noise with it. Each pair
device is now 80u/22.8u (1824 um2, the same W/L). On the extracted core the worst of the 20
was then 0.0140 % at fast_hot with -40 C and 0.0133 % at slow_cold, and the noise estimate
fell from 73.0 to 64.5 nV/rtHz at slow_cold and 85 C. The project row gm_match_mc_fast_cold
holds the 20 seeds at that crossing. Moving the output capacitors into one column later
reordered the extracted netlist and with it the seeds' draws, and the CI run of 2026-12-20
gave 0.0131 % there and 0.0103 % at typical.

Drawing the core
----------------

Every failure below was a DRC error of the kit's deck, met while ``layout/core.py`` grew.
LVS matched at its first complete run and extraction gave no trouble.

- LU.b: a device far from any substrate tie. A ptap1 strip now runs under the VSS lane of
  every channel next to NMOS devices.
- TGO.e: each PCell drew its own ThickGateOx box, and neighbours sat closer than the merge
  distance of 0.86 um. One box now covers each row.
- Cnt.d: with l = 1u the gate contacts sat 0.04 um inside the poly at the ends. The contact
  count is now taken from (l - 0.3)/0.38.
- Via1 off grid: vias along the drain strips used a computed pitch. They are snapped to the
  5 nm grid.
- M1.b: resistor terminals were drawn without the row's y offset, so the terminal via sat
  0.13 um from the end contact. The offset is added.
- V2.a and V2.b: vias of one net on one lane sat 0.04 to 0.6 um apart and merged into Via2
  shapes of odd size. A second VSS lane was added above the array and one tap moved by 1 um.
  The script now fails when two lane vias are closer than 0.8 um.

Note that the markers of signoff's DRC are given in its own copy of the layout, which sits
1.0 um higher than build/layout/core.gds.

Crossed corners
---------------

Each short bench was run once, on the extracted core, at crossings that the locked corners do
not visit: ss at -40 C with vcm 1.9 V and with 3.6 V, ff at 85 C and 3.0 V, ff at -40 C with
3.6 V and 3.0 V, ss with bcs passives and ff with wcs passives (decks edited by hand, at -40,
27 and 85 C), tt at 3.0 V with vcm 1.9 V, and ff at 3.6 V with vcm 1.4 V. No block stopped and
no row was missed. The least margins were:

- int1 DC gain 75.9 dB (ss, bcs passives, 85 C), phase margin 89.3 deg, common-mode margin
  64.9 deg (ff, wcs passives, -40 C) against 66 dB, 55 deg and 45 deg;
- int2 common-mode margin 79.3 deg (ff, 85 C, 3.0 V);
- noise 64.6 nV/rtHz (ss, 3.0 V, vcm 1.9 V, 85 C) against 80;
- gm_match at most 6e-8 % without mismatch, and the quantiser with no polarity error and no
  early change.

The loop was run at the crossing where it had stopped (see above). The common-mode margin of
the first integrator is 65 to 73 deg on the extracted core at -40 C, against 85 to 88 deg on
the schematic, because the larger pair drains and the wiring load the summing nodes. The
quantiser bench took its decision delay when the first latch node passed mid-rail, which
hardly depends on the input. It now takes it when the two latch nodes are half the supply
apart (0.63 ns at 1 mV and 0.37 ns at 500 mV, typical).

Planted circuit fault hidden by the extraction
----------------------------------------------

The first circuit fault ties the replica pair's tail gate to the cascode bias line in
``ip/core.spice``, and gm_match caught it. Once the core had its layout key, every bench
simulated the core extracted from the unchanged layout, so the slip in the schematic no longer
reached gm_match and the fault check failed in CI. That slip is now judged where it shows,
by LVS in ``signoff/core.toml``. The circuit fault of ``signoff/gumsigma.toml`` is a slip in a
block that stays a schematic: int2's two common-mode capacitors typed a decade short
(5.16u in place of 51.6u), which takes the common-mode margin of int2 to 23.6 to 44.0 deg
over the corners and temperatures, against at least 45 deg.

Reference source resistance leaves the loop linear
--------------------------------------------------

The plan took the DAC's mean draw from REFP, VREF*(1-m^2)/(2*R1), as a sag of the reference
that multiplies the bitstream, and so expected HD3 of 0.16*Rs/R1 and a shift of the +32 mV mean
of 1.9 uV of input per ohm. One leg of the DAC is always on REFP and the other on REFN, so the
drive across the legs is VREF*BS minus 2*Rs times the leg current. Each leg simply sees Rs in
series with R1. The sag of REFP is real but correlates with BS, and the mean of the drive stays
VREF*m exactly. We ran the +32 mV loop transient at typical on the extracted core (the deck that
``agree`` writes) with 2 ohm and with 100 ohm reference resistors. Both gave a mean of
0.6396040, where the plan's shift would have been 37 units of the triangular weight (186 uV).
The 100 ohm run moved X2 at the decisions by up to 95 mV and swapped seven pairs of adjacent
bits, so the change did reach the loop. The model puts Rs in series with R1 in each leg, and
its THD changes by less than 0.5 dB from 2 to 4 ohm (model test). We keep the 2 ohm
requirement, because every figure was made with it.

Model THD is taken without the input noise
------------------------------------------

With the .noise fit added to the input, the harmonic lobes of the 2^17-cycle spectrum hold
noise at about -82 dB of the 40 mV tone at typical, while the loop's distortion alone gives
-88.1 dB. ``model.thd_db`` therefore comes from a noiseless run of the same input, and the run
with noise gives snr_db and prints thd_with_noise_db as well. With linear pairs the noiseless
figure is -90.9 dB at typical, the floor that quantisation leaves in the harmonic lobes, so
the in-loop distortion itself lies near -91 dB, close to the plan's -96 dB.

A first test of the model used a quarter of the record to save time. The 13th bin is then
397 Hz and the harmonics reach 3.6 kHz, where the shaped quantisation noise fills them, and
the matched-replica case read -67 dB. The tests now use the bench's own record and frequency.

Model SNR stretch not reached
-----------------------------

The model gives 78.3 to 80.6 dB from 10 to 500 Hz at the three corners against the stretch
row's 84 dB. The .noise fit at typical (27 C) is 1.70e-15 V^2/Hz white with a flicker
coefficient of 1.37e-12 V^2, so the flicker of the pairs and the summing-node sources carries
5.4e-12 V^2 of the 6.2e-12 V^2 in the band, against 0.8e-12 V^2 of white noise. 84 dB needs
about 2.5e-12 V^2 in all, that is flicker power cut by 2.7 (device area up by as much), or the
chopped front end that the specification leaves for later. The row is a stretch and gates
nothing, so it is reported and not pursued here.

Decimator flow
--------------

- The first flow runs gave synthesis a clock period of 0. The platform reads the period only
  from a line ``set clk_period``, so ``flow/constraint.sdc`` names it so.
- Mapping for area (``ABC_AREA = 1``) cut the cell area from 28,600 to 22,300 um2 and the
  flow from about 10 to 6.6 CPU-minutes. The 1 us period leaves hundreds of nanoseconds of
  setup slack either way.
- The flow's own DRC deck reports 14 markers on the routed block, every one a global density
  rule, and 9 remain with the flow's metal fill. Density bounds a whole chip after its fill,
  so ``flow/run.sh`` runs the same deck with its density rules off and counts every other
  marker. The larger DRC deck of the platform was not run.
