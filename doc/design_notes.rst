Design notes
============

Each entry is a failure met while the first-cut circuits were built, with its cause and the
fix that went in. Figures are schematic figures from the benches named.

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

With a 20 ns maximum time step the loop transient stopped at a clock edge with a timestep of
2.5e-20 s, at a different edge for each corner, input and set of options (6 us to 247 us).
A larger transient iteration limit did not move the stop. KLU, a looser pivot tolerance,
a shifted clock phase and 1 ohm in place of the MIM capacitors' series resistance each
cleared the stop that they were tried on, only for the next run to stop elsewhere. We
then counted stops over eight 105 us runs at typical with different DC inputs: three of
eight stopped with 20 ns steps and trapezoidal integration, none with 10 ns steps and
either trapezoidal or gear integration. The loop decks now hold the step to 10 ns and put
a 1 Tohm shunt on every node. The cause inside ngspice was not found, so a stop can still
occur after a change to any block; it shows as a failed loop run, never as a figure.
Trapezoidal integration runs a 256 us transient in about 480 s of CPU time at typical,
against about 590 s with gear.

Noise breakdown written as one table
------------------------------------

``wrdata ... all`` of the noise plot writes contribution names that contain spaces, so the
table cannot be read back. The noise deck writes the total densities and the four filter
resistors by name. A missing resistor is an ngspice error and fails the run.
