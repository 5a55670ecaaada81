gumsigma datasheet
==================

gumsigma is a second-order, single-bit, continuous-time Gm-C sigma-delta modulator for the
readout of a resistive bridge. It runs from 3.0 to 3.6 V over -40 to 85 C on IHP SG13G2
(sg13_hv MOS, rhigh resistors, cap_cmim capacitors). Clocked at 1 MHz, it turns a +-40 mV
differential bridge signal into a bitstream whose mean is 20 /V of input, with no preamplifier.

An NMOS source-coupled pair converts the input into a current. A replica pair of the same size
is driven by the bitstream through a passive two-section RC filter (poles near 25 and 100 kHz)
and subtracts its current at the same summing nodes, so the two pairs' distortion cancels. A
folded-cascode OTA with Cint integrates the difference, a degenerated Gm2 with C2 integrates
again and takes a current step I_DAC from the bitstream, and a preamplified StrongARM latch
decides on the rising clock edge and is retimed on the falling one. A sinc3 decimator in
SystemVerilog (decimation 250, 25-bit words at 4 kS/s) belongs to the IP as RTL for the 1.2 V
core domain.

Using it
--------

The bridge connects directly to INP and INN. The reference pair must be centred on the
bridge common mode, 50 mV apart, and each side must come from at most 2 ohm, wiring included.
IBIAS takes 10 uA, sunk from the IP's PMOS diode to VDD.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - INP, INN
     - in
     - bridge signal, +-40 mV full scale at a common mode of 1.4 to 1.9 V, 2.5 kohm a side
   * - REFP, REFN
     - in
     - reference pair, REFP - REFN = 50 mV, centred on the bridge common mode, at most 2 ohm
       a side
   * - IBIAS
     - in
     - 10 uA reference current, sunk by the chip's bias
   * - CLK
     - in
     - 1 MHz clock, 0 to VDD
   * - BS
     - out
     - bitstream, high for a positive input, changes about 1.1 ns after the falling clock edge
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V

The mean of BS, with BS = +1 high and -1 low, is the input divided by VREF = 50 mV. Full scale
(+-40 mV) is 0.8 of the reference. The input range beyond 40 mV was not characterised. The
decimator samples BS on the rising clock edge, half a period after it has changed, so BS
needs a level shifter from VDD to the 1.2 V domain, which is not part of the IP.

.. list-table:: Decimator ports (``rtl/sinc3.sv``)
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - the modulator clock, 1 MHz
   * - rst_n
     - in
     - asynchronous reset, active low, clears every register
   * - bs
     - in
     - bitstream, 1 for +1 and 0 for -1
   * - data[24:0]
     - out
     - two's complement, +-250^3 = +-15,625,000 at full scale
   * - valid
     - out
     - high for one clock when data changes, every 250 clocks

A word k covers the samples 250k - 498 to 250k + 249, where sample 0 is BS at the first rising
edge after reset is released, so the first two words after reset are incomplete.

Performance
-----------

Every row of the specification and of the project is listed below with its least, typical and
greatest value over the corners and temperatures that the row names. The locked corners are
typical (tt, 3.3 V, 27 C, vcm 1.65 V), slow_cold (ss, 3.0 V, -40 C, vcm 1.4 V, passives wcs)
and fast_hot (ff, 3.6 V, 85 C, vcm 1.9 V, passives bcs). Rows with mismatch give the median
and the standard deviation of the 20 fixed-seed samples at typical. "Extracted core" means
that the core is simulated from its C-only extraction while the other blocks are schematics
with junction areas and estimated wire loads. "Model" figures come from the Python model,
whose parameters come from block simulations of the extracted core and the schematics at the
same corner and sample.

.. BEGIN FIGURES
.. END FIGURES

Power is 0.800 mW at 3.3 V, typical, from the loop bench (242 uA with IBIAS). The input-referred
noise at 1 kHz and 85 C is an estimate from .noise, because ngspice has no periodic noise
analysis and its devices are silent in transient. The reconstruction filter's resistors
contribute about 32 nV/rtHz of it. The decimator's power was not estimated.

The model's SNR from 10 to 500 Hz (78.3 to 80.6 dB) misses its 84 dB stretch row at every
corner. Flicker noise of the pairs and the summing-node sources dominates that band (see the
design notes). The THD figure is the loop's distortion without the input noise. With the noise
added, the harmonic bins read about -82 dB at typical, which the THD plot shows as well.

Reference source resistance
---------------------------

One leg of the DAC is always on REFP and the other on REFN, so a source resistance Rs adds to
the filter's first resistor and leaves the loop linear. A +32 mV loop transient at typical on
the extracted core gave the same bitstream mean (0.6396040) with 2 ohm and with 100 ohm, and
the model's THD moves by less than 0.5 dB from 2 to 4 ohm. Every figure of this datasheet was
made with 2 ohm, which stays the requirement.

Model
-----

The model (``model/``) is a time-domain simulation of the loop equations in Python. The
replica's input is solved exactly 16 times a clock cycle, so the filter ripple reaches the
nonlinear pair as it does on the transistors. Its parameters come from six block simulations
that its bench runs at the corner and sample of each run. At typical they are:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Typical
     - Block simulation
   * - gm of each pair, cubic term
     - 89.0 uS, -1.51e-4 A/V^3
     - DC sweep of the extracted core to +-60 mV, each pair apart, fitted to the 7th order
   * - OTA gain, summing-node conductance, Cint
     - 11,150 (81 dB), 0.10 uS, 113.0 pF
     - int1 AC at the servoed point
   * - Gm2, I_DAC, G2, C2
     - 6.40 uS, 4.07 uA, 76 nS, 40.0 pF
     - int2 DC and AC
   * - R1, C1, R2, C2f
     - 9.99 kohm, 238.5 pF, 19.8 kohm, 56.6 pF (poles 24.5 and 96.6 kHz)
     - dac_filter AC with BS held
   * - quantiser offset and delay
     - within +-0.03 mV of 0.03 mV, 1.09 ns
     - quantiser transient
   * - input-referred noise
     - 1.70e-15 V^2/Hz white, 1.37e-12 V^2 flicker coefficient
     - .noise of core, Cint and filter at the corner's temperature

These values come from ``make model CORNER=typical``. One run of the bench takes about
32 CPU-seconds, 25 of them in the block simulations, against a budget of 2 minutes. Its
triangular-weighted mean at +32 mV agrees with the transistors' within the model_agree figure
above, with the model run noiseless from rest, as the loop deck runs.

Area
----

The drawn core (both pairs, the first-integrator OTA, its output capacitors and both CMFBs)
measures 258.2 x 328.0 um, 84,701 um2 (``layout/core.py``). The other blocks are schematics
and have no layout.

The modulator holds 0.389 mm2 of MIM, 2.2 times the 174,800 um2 that the kit recommends for a
whole chip (rule MIM.gR). The specification asks for cap_cmim in the filter and in the first
integrator, so the excess is stated here and not designed out.

.. list-table::
   :header-rows: 1

   * - Capacitors
     - MIM area (um2)
   * - Cint, 2 x 34 units of 47 x 47 um
     - 150,212
   * - reconstruction filter, 72 + 16 units of 47 x 47 um
     - 194,392
   * - int2, C2 and its common-mode capacitors
     - 30,606
   * - OTA output capacitors in the core, 4 x 57.7 x 57.7 um
     - 13,317
   * - total
     - 388,527

The decimator maps to 1732 cells of the kit's sg13g2 library with 22,299 um2 of cell area,
placed at 40 % utilisation in a 271.1 x 271.1 um block by ``make flow``.

Plots
-----

.. image:: model_spectrum_typical.png

Model output spectrum at typical with a 40 mV sine at 99.2 Hz and the input noise
(``make model CORNER=typical``).

.. image:: model_thd_typical.png

Model THD against amplitude at typical, with and without the input noise in the harmonic bins
(same run). At 5 and 10 mV the noiseless figure is that of the same loop with linear pairs
(-76.3 and -80.3 dB), so it shows the quantisation floor in the harmonic bins rather than
distortion.

.. image:: gm_residual.png

Input against replica current after a linear fit, on the extracted core at typical, with the
20 mismatch samples in grey (``make gm-residual``).

.. image:: loop_typical.png

The whole modulator with the extracted core at typical and +32 mV, bitstream and integrator
outputs after the supply ramp (``make run``).

.. image:: core_layout.png

The drawn core (``make layout-png``).

Open items
----------

- The model's SNR stretch row is not reached (see above).
- The loop at ff, -40 C, 3.0 V and vcm 1.9 V with wcs passives ran only by hand, because a
  row can't set the passive corner (``signoff/pending``).
- The decimator's DRC count leaves out the kit's density rules, which apply to a whole chip
  after fill, and the platform's larger DRC deck was not run on it.
