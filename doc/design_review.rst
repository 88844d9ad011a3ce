Design review
=============

The plan was reviewed before design work against the specification, by working concrete cases through it.
The table keeps each finding with its failing case, its severity, the fix, and the test or run that covers it.
A run named as *now* is part of ``make test`` or a make target of this tree, and its figure is quoted from the
run named in the results table of the README. A run named as *later* waits for the part that it needs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A 4, 2, 1, 1 search from a start code keeps the start code's parity and clamps its probe near code 0.
       In band 3 with the peak at code 1.4 it ends on code 0 and loses 0.22 to 0.27 dB with an ideal comparator,
       and it can never leave code 15.
     - Blocks a binding row
     - Window bisection over the whole array with symmetric probes k - d and k + d, d = min(2, k, 15 - k),
       and a last comparison of the two remaining codes. Five comparisons at most, 32 clocks.
     - Now: ``make test-search`` sweeps a modelled peak from -1 to 16 in 0.05 code steps in every band and
       expects the nearest code. Later: ``cal`` band 3 at ss_hot runs in CI once the corners close.
   * - DR2
     - At 0.1 V peak the holds one code from the peak differ by 4 to 10 mV, below the 3 sigma comparator offset,
       so the loop settles 1 to 2 codes off.
     - Blocks a binding row
     - The calibration tone gives 0.3 to 0.45 V peak per side at every corner, and the 3 sigma offset of
       comparator and detector stays below a third of one code's difference in held level.
     - Now: ``cal`` prints the swing per side during calibration. With a fixed bench tone of 0.25 V per side
       it is 0.35 to 0.39 V at tt and 0.25 to 0.43 V over the corners, so bands 0 and 1 at ss_hot (0.25 and
       0.28 V) sit under the 0.3 V floor. The gain loss there is 0 and 0.09 dB without mismatch. This stays open
       until the model runs the lowest tone with mismatch. Later: ``model`` loss_db over 30 samples at the
       lowest tone, and ``cal`` band 0 at ss_hot with the largest-offset sample.
   * - DR3
     - A model with one lumped parasitic capacitance misses the 2 dB agreement row near an S22 null.
     - Blocks a binding row
     - The model takes every admittance at the output node from block AC runs at the same corner and frequency.
       Detuning the match to ease the comparison was rejected.
     - Later: ``model`` at every corner, printing the S22 error at every code.
   * - DR4
     - Thin feedback-bank switches at the gate's 0.95 V do not turn on at ss_cold, so band 3 falls back to R0.
     - Costs margin, changes the band function at ss_cold
     - Thick bank switches gated at avdd through level shifters inside ta_amp.
     - Now: ``make amp-rfb`` gives Rfb of 305, 245, 208 and 183 ohm per side in bands 0 to 3 at tt, and 312,
       249, 211 and 184 ohm at ss_cold, so the bank switches work at ss_cold. ``comp`` runs at every corner in CI.
   * - DR5
     - Every bit has the same Q, so the array's loss adds with the code, and Rp_total falls from 58 to 51 ohm.
     - Costs margin
     - The array is budgeted with every bit on at ss_hot (500 ohm or more, MSB Ron 1 ohm or less), and each
       band's Rf is derived from the simulated Rp_total.
     - Now: ``make capbank-ac`` gives 4.66 to 12.12 pF per side at tt (LSB 0.497 pF, monotonic), 823 ohm of
       parallel loss at code 15 at tt and 464 ohm at ss_hot, with an MSB Ron of 0.33 ohm. The 500 ohm budget is missed by 7 %,
       because the off-state capacitance of a switch wide enough for it pushes code 0 over 4.5 pF (4.66 pF
       already). It stays open, and the gain rows carry its cost.
   * - DR6
     - With 10 kohm bias resistors the MSB switch node settles in 42 ns, so the held swing belongs to the wrong
       code.
     - Blocks the calibration rows
     - The switch ends settle within 10 ns of a code change at ss_cold, and the bias network loads the output
       by 2 kohm or more per side.
     - Now: ``make capbank-settle`` gives switch ends settled 5.2 ns (4 to 8) and 5.5 ns (8 to 4) after the
       code edge at tt, and 5.9 and 6.3 ns at ss_cold, where the capacitance error 10 ns after the edge is 0.002
       and 0.004 LSB.
   * - DR7
     - mu is at most 1/abs(S22), so a 1.05 target outside 1.5 to 3 GHz is out of reach, and 40 fF of
       output-to-gate coupling takes mu to 0.998 near 10 GHz.
     - Puts the binding stability row at risk on the extracted core
     - 1.05 is budgeted only from 1.5 to 3 GHz. Gate stoppers of about 15 ohm. Output-to-gate coupling under
       15 fF in the layout. Port 2 at rf_out.
     - Now: ``stab`` at every corner in CI, every code and band. The least mu is 1.0026 at ff_cold, band 3,
       code 15, 10 GHz, where 1/abs(S22) is 1.0029. Later: ``stab`` on the extracted core.
   * - DR8
     - At 6 dBm out and 2.4 GHz the peak RF drain current is 15.1 to 15.6 mA, and 22 mA of bias gives too
       little headroom.
     - Costs margin
     - 24 mA per side.
     - Now: ``comp`` at every corner in CI, 0.10 to 0.19 dB of compression (ss_hot worst). Later: bias swept
       from 20 to 26 mA at ss_hot outside CI.
   * - DR9
     - Plain Pelgrom sizing of the comparator pair ignores the kit's length factor and leaves 0.6 mV for the
       latch.
     - Costs margin
     - Input pair at L = 0.5 um and W L of 12 um2 or more, and 1.5 mV rss for the latch.
     - Now: ``cmpos`` with 30 samples at tt in CI, sigma 1.86 mV. Later: 300 samples at ss_cold outside CI.
   * - DR10
     - Sixteen calibration transients at 40 points per RF period take too long for CI once the core is
       extracted.
     - Misses the CI time aim
     - Each cal run stops 60 ns after done and at 1100 ns at most, with its step at most a fortieth of the RF
       period, and no planted fault aims at ``cal``.
     - Now: ``cal`` at tt band 3 on the schematic took 8 min 15 s alone and 11 min 23 s with six other runs
       beside it. The whole sign-off took 19 min 44 s on 8 cores, and the whole of CI 26 min on a clean clone. Later: the same run on the extracted core.
   * - DR11
     - The schematic rows can all pass while the extracted core, which the binding rows name, misses S22, gain
       or stability (40 fF of output-to-gate coupling).
     - Blocks binding rows at release
     - A configuration of kind analog for the drawn core measures s22_db, gt_db and mu_min on the extracted
       netlist at every corner, and the calibrated code is chosen with the extracted core in place.
     - Later: comes with the layout of ta_amp and ta_capbank. Listed as pending.
   * - DR12
     - mu taken through baluns sees only the differential mode, so a missing vcas bypass or common-mode
       feedback through the cascodes passes.
     - Puts the binding stability row at risk
     - ``stab`` takes four single-ended ports, converts them to mixed-mode parameters, and reports the lower of
       the differential and common-mode mu, with the real vcas and vgb networks connected.
     - Now: ``stab`` at every corner in CI. The common mode has the larger margin (mu_cc_min 1.018 to 1.024
       against mu_dd_min 1.0026 to 1.0041).
