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
