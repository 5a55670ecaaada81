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
is 0.0140 % at fast_hot with -40 C and 0.0133 % at slow_cold, and the noise estimate fell
from 73.0 to 64.5 nV/rtHz at slow_cold and 85 C. The project row gm_match_mc_fast_cold
holds the 20 seeds at that crossing.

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
