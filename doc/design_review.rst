Design review
=============

The plan was reviewed before design work by readers who had only the specification and the
plan. Each finding below is a case that they worked through step by step. Findings R1 to R7
came from the first reading, S1 and S2 from a second reading of the same plan, and T1 and T2
from a reading of the first cut on transistors, which also ran the loop and the short benches
at crossings of process, passives, supply, temperature and vcm. U1 came from a run of CI on
another host, C1 and C2 from a reading of the chopped mode before it was built, C3 from the
model of the chopped mode once it was built, and C4 to C7 with the revision of C1 from a review
of the chopped mode as first built, in which one reader checked the pair exchange. L1 came
from a check of the drawn core against the kit's latch-up rule taken over every part of an N+
active shape. No limit was eased to resolve any of them.

The summing-node CMFB trims the pair tails rather than the summing-node PMOS sources (see the
design notes). The reading of the first cut worked that change through balance, stability,
start-up and overload and found it sound.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - With the outer crossover at 4 kHz the loop needed about 40 us to settle, so the
       window of cycles 50 to 250 carried 1.8 % gain error at typical and 4.2 % at
       slow_cold, and 6.4 % when -30 mV followed +32 mV in one run.
     - serious
     - Crossover raised to 10 kHz (Cint 112.7 pF a side), filter poles at 25 and 100 kHz.
       The two inputs are separate transients, each starting from its own supply ramp.
     - ``bench/loop.sp`` (two ramped runs), rows loop_gain_typical, loop_gain and
       loop_startup; model_agree, whose model run starts from rest as the loop does
   * - R2
     - Cint is the only feedback around the first OTA, so with no DC path its output rails
       on any microvolt of imbalance whenever the modulator loop is open. A low-frequency
       reading then reports the loop's zero DC gain, not the OTA's. int2 rails the same way
       with BS held.
     - serious
     - Benches that open the modulator loop close it at DC with a bench servo through a
       sub-hertz RC: X1/B to the replica gates, or to REFP/REFN in the noise bench, and X2 to
       int2's input (int2_loop) or to its BS/BSB (int1_loop). The DC gain is the OTA's
       own d(OUTP-OUTN)/d(SUMP-SUMN) at that point, and the margin comes from the loop
       broken at the OTA output.
     - ``int1_loop``, ``int2_loop`` and ``noise`` write their differential operating point
       and their post scripts fail when it is more than 50 mV from balance
       (``bench/post/margins.py``, ``bench/post/noise_density.py``)
   * - R3
     - The DAC draws VREF*(1-m^2)/(2*R1) from REFP, so a reference source resistance Rs
       gives HD3 of 0.16*Rs/R1, which reaches -72 dB at 16 ohm and moves the +32 mV mean
       by 1.9 uV per ohm.
     - moderate
     - The reference pair must come from at most 2 ohm including wiring, and the loop
       bench uses 2 ohm. Later analysis and a run showed that the premise does not hold:
       one leg is always on REFP and the other on REFN, so Rs only adds to R1 and the
       filter stays linear. The +32 mV loop transient at typical gave the same mean with
       2 ohm and with 100 ohm (design notes). The model carries Rs in series with R1, and
       the 2 ohm requirement stays because every figure was made with it.
     - ``bench/loop.sp``; the model test ``test_reference_resistance_stays_linear``; rows
       model_thd and model_agree
   * - R4
     - The distortion budget took in-loop HD3 as HD3open divided by the loop gain. In this
       loop it is 3*HD3open*f/fc0, and an offset between the pairs makes no in-loop HD2.
     - moderate
     - Budget corrected: about -96 dB at typical and -92 dB at slow_cold with the 10 kHz
       crossover. Loop gain at 100 Hz, not device area, is the lever for the stretch row.
     - rows model_thd, model_thd_mc and model_thd_stretch; the design notes give the
       model's floor in the harmonic lobes
   * - R5
     - With 600 um2 pair devices the worst of 20 mismatch samples failed the 0.02 %
       residual in about 3 % of seed sets.
     - moderate
     - Every pair device is at least 1000 um2 with Vov of at least 0.3 V at typical.
     - ``bench/gm_match.sp``, rows gm_match and gm_match_mc; core_match once the core is
       drawn
   * - R6
     - The CI estimate of 30 minutes was low by the plan's own run times.
     - moderate
     - CI budget of 40 minutes, each run with a CPU cap, faults on short benches.
     - ``.ci/run`` prints the elapsed time of each configuration; the README records the
       CPU time of each bench
   * - R7
     - With B = 16, X1 reached +-0.40 V a side at slow_cold and left the Gm2 tails 0.05 V
       above Vdsat.
     - moderate
     - B = 12.5 (a2 = 0.625 V, Gm2 = 6.4 uS).
     - row loop_headroom at every corner
   * - S1
     - The rows that the specification states on the extracted core (matching with
       mismatch, first-integrator gain and margin, noise) sit in the models configuration,
       which simulates the core schematic until the core has a layout. Wiring on the
       summing nodes could then cost margin that no row sees.
     - serious
     - The core is drawn by ``layout/core.py`` and has its layout key in
       ``signoff/gumsigma.toml``, so loop, gm_match, int1_loop and noise simulate its
       C-only extraction and fail when the layout is missing. ``.ci/run`` builds the layout
       from source first.
     - ``signoff/core.toml`` (DRC, LVS, extraction, core_match); rows gm_match,
       gm_match_mc, int1_gain, int1_pm, int1_cm_pm and noise on the extracted core
   * - S2
     - A servo at the replica gates holds them at AC ground at 1 kHz and so shorts the
       reconstruction filter's noise (35 nV/rtHz) in the noise bench.
     - moderate
     - The noise bench applies its servo at REFP/REFN, ahead of the filter, and adds
       nothing at the replica gates. A copy of the bench with the servo at the replica
       gates gave 62.0 nV/rtHz with 0.19 nV/rtHz from the filter (typical, 85 C, schematic),
       against 69.9 and 32 nV/rtHz from ``bench/noise.sp``.
     - ``bench/noise.sp``; its post script reports the filter's share and fails when the
       filter resistors are missing from the noise breakdown; the project's row
       noise_filter holds that share to at least 10 nV/rtHz

   * - T1
     - The loop deck, run at ff, -40 C, 3.0 V, res and cap wcs and vcm 1.9 V, stopped at
       33 us on a rising clock edge with 'timestep too small', behind a 10 ns step cap and a
       1 Tohm shunt on every node.
     - serious
     - The stop came from a step of a tenth of the step cap that crossed half a clock edge
       while the quantiser switched, after ngspice had missed the edge's start by a rounding
       error (see the design notes). A zero-amplitude copy of the clock 1 ns late keeps a
       breakpoint inside every edge. The step cap is 20 ns again and the shunt is gone. No
       stop in 10 loop transients on the extracted core (three locked corners and the
       crossing with bcs and wcs passives, both inputs) and in 16 short runs at the crossing.
     - rows loop_gain, loop_headroom and loop_startup at every corner; the project's rows
       loop_gain_fast_cold and loop_headroom_fast_cold at ff, -40 C, 3.0 V and vcm 1.9 V;
       the wcs passives of that crossing only by hand (``signoff/pending``)
   * - T2
     - gm_match held all four drains at VCMS, so the summing-node CMFB was idle and the
       tails ran at the mirror ratio, while the pairs' Vov falls to about 0.27 V at ff and
       -40 C, a crossing that no locked corner visits.
     - moderate
     - The bench crosses the drains onto SUMP and SUMN as the top level does, holds
       SUMP - SUMN at zero with a differential servo and lets the core's CMFB set the
       tails. The tails then run at 26.5 to 28.2 uA, within 0.1 uA of the loop's, where the
       old bench had differed by up to 0.7 uA. On the extracted core with the first-cut
       pairs (60u/17u) the worst of the 20 seeds at ff and -40 C was 0.0204 %, a miss, so
       each pair device now has 1824 um2 at the same W/L (80u/22.8u). In the CI run of
       2026-12-20 the worst of the 20 was 0.0131 % there and 0.0103 % at typical.
     - ``bench/gm_match.sp``; rows gm_match, gm_match_mc and the project's row
       gm_match_mc_fast_cold (20 seeds at ff and -40 C); core_match in
       ``signoff/core.toml``
   * - U1
     - In a CI run on a loaded host the loop bench at typical and at fast_hot did not finish
       within its 30-minute limit, because one transient took up to 826 s of wall time and
       the bench runs two in series.
     - serious
     - The time went into device evaluations (81 % of the CPU time) at 210 points a clock
       cycle, most of them in the 5 ns after each clock edge. reltol 1e-3 with a 40 ns cap
       halved the CPU time of the old netlist (595 to 286 s, side by side) but brought a
       clock-edge stop back in the CI run of the chopped netlist, so the loop decks are at
       reltol 1e-4 and 20 ns again. The core was drawn with fewer fingers (211 to 143
       extracted devices). The loop bench has 60 minutes, at least twice its wall time with every core
       busy, and in CI at d33a260 it took 25 to 28 minutes with every core busy, so the
       sign-off no longer depends on the host. The halving is no longer sought. Its three
       attempts stay in the design notes.
     - ``bench/loop.sp`` in ``.ci/run``; CPU per transient idle and loaded in the README
   * - C1
     - The chop tone passes the loop's 200-cycle triangle unless N divides 100, and a divider
       that starts from any state gives each run another phase. Revised: the gain is the
       difference of two runs with the same chop phase, so the tone cancels in it, and N must
       divide the decimation (250) so that every sinc3 word is free of the tone.
     - moderate
     - N = 250 (4 kHz). The chop clock holds state 1 while CHOP is low and takes CHOP at a
       falling clock edge, so the phase is the same in every run and in the model. The
       chopped loop rows, the agreement and the residual offset through the sinc3 wait for
       the chop clock at the top level (``signoff/pending``).
     - model tests ``test_offset_difference_leaves_nothing_in_the_words``,
       ``test_offset_difference_barely_moves_the_two_run_gain`` and
       ``test_decimator_nulls_a_chop_period_that_divides_250``; rows chop_period, chop_duty,
       chop_reset and chop_first_edge
   * - C2
     - The chopped loop costs more than the plain one, so CI would exceed its CPU budget
       with the chopped loop at every corner.
     - moderate
     - The chop clock holds 113 transistors and the core's extraction 143 devices (from 211).
       The chopped loop and agreement are to run at typical alone in CI, with slow_cold and
       fast_hot as a make target, once the chop clock is at the top level.
     - ``.ci/run`` times each configuration; the README records them
   * - C3
     - Chopper B turned the replica's gate charge (2 x 2.8 pF) over onto the filter's last
       capacitor at every chop edge, so the filter's 2.3 mV of ripple was sampled at twice
       f_ch and quantisation noise folded into 10 to 500 Hz. The model gave 74.6 to 80.7 dB
       against the 84 dB that the chopped mode must reach, and the gain read high.
     - serious
     - Gate choppers A and B are replaced by an exchange of the two pairs with a share gap
       (``ip/exchange.spice``), and chopper C stays. No gate reverses, so the kick falls to
       C_g*(v_fb - u) with u the shared gate voltage and the gate-charge gain error goes. The
       model gave 87.4, 90.0 and 84.8 dB at typical, slow_cold and fast_hot with the gap of the
       chop clock's own turn (design notes).
     - rows model_snr_chop, model_thd_chop and model_thd_chop_mc; model tests
       ``test_each_edge_kicks_the_filter_by_the_arriving_gates`` and
       ``test_gate_charge_sets_no_gain_error``; rows gm_chop and gm_chop_polarity on the
       extracted core in both states; fault ``exchange_slip``
   * - C4
     - The IP has no CHOP pin, because with the first chop clock at the top level two loop
       transients stopped in CI.
     - serious
     - Not built yet. The exchange, chopper C and the new chop clock are checked as blocks, and
       the top level holds state 1. The chop clock at the top level, the stop count, the chopped
       loop rows, the chopped agreement and the two recorded runs stand in ``signoff/pending``.
     - ``signoff/pending`` (chop_clock_top_level, loop_chop_rows, model_agree_chop,
       chopped_offset, chop_start)
   * - C5
     - The first chop clock held its state on dynamic nodes for up to 50 us, and a state lasts
       125 us at N = 250.
     - moderate
     - The chop clock is a static ripple counter of seven master-slave toggles with keepers,
       every stage forced through a strong path while CHOP is low and released at a falling
       clock edge. With the clock stopped for 150 us, held and running, no node of the cell
       moves more than the hold row allows.
     - rows chop_hold, chop_reset and chop_state of the ``chop_clock`` bench at every corner
   * - C6
     - A share gap of one clock period lets the ripple in, an input error of r*T_gap at every
       edge.
     - serious
     - The gap comes from two rppd and MIM sections after the falling clock edge, SH high for
       21.6 ns at fast_hot to 32.1 ns at slow_cold. The gap sits near the short end of its
       window at fast_hot, where the ripple is largest, and the model takes the gap of the
       chop clock's turn at each corner.
     - rows chop_gap_min, chop_gap_max, chop_c_turn and chop_bbm at every corner; model test
       ``test_gap_of_a_clock_period_lets_the_ripple_in``; ``model/decks/chop_turn.sp``
   * - C7
     - A held chop clock costs a loop transient as much CPU as a running one.
     - moderate
     - The static divider is held to its seven toggles and the turn logic. It costs about 1.8
       CPU-seconds a clock cycle alone, so its bench holds one chop period, and the model
       simulates the turn cell alone. The plain-mode decks at the top level are still to be
       settled with the chop clock there.
     - ``.ci/run`` CPU recorded in the README; ``signoff/pending`` (chop_clock_top_level)
   * - L1
     - The lower ends of the upper NMOS row lay 22.9 um from the nearest substrate tie, beyond
       the 20 um of LU.b, in 16 N+ active shapes. The kit's deck passed them, because it flags
       only a shape wholly out of a tie's reach.
     - serious
     - A ptap1 strip runs under the VSS lane below that row, 7.9 um from its active areas, and
       ``layout/core.py`` holds every part of N+ active outside the NWell to 20 um of a tie.
     - ``make layout`` (the script's latch-up check), run by ``.ci/run``
