Design review
=============

The plan was reviewed before design work against the specification, by working concrete cases through it.
The table keeps each finding with its failing case, its severity, the fix, and the test or run that covers it.
A run named as *now* is part of ``make test`` or a make target of this tree, and names the commit whose run gave
its figure; figures marked extracted come from the netlist extracted from the drawn core. A run named as *later*
waits for the part that it needs. DR22 to DR27 come from a third reading of the landed design as silicon: the
array's bus, the loop's last decision, the drain under drive and the model's replay, offsets and loads.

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
       and a last comparison of the two remaining codes. Five comparisons at most, 37 clocks with the
       decision registered (DR23).
     - Now: the ``logic`` bench (``make test-logic``) sweeps a modelled peak from -1 to 16 in 0.05 code steps
       in every band and expects the nearest code. ``cal`` in every band at every corner in CI; band 3 at
       ss_hot ends on code 0, the best code, with S22 of -13.74 dB (extracted, 25750a9).
   * - DR2
     - At 0.1 V peak the holds one code from the peak differ by 4 to 10 mV, below the 3 sigma comparator offset,
       so the loop settles 1 to 2 codes off.
     - Blocks a binding row
     - The calibration tone gives 0.3 to 0.45 V peak per side at every corner, and the 3 sigma offset of
       comparator and detector stays below a third of one code's difference in held level.
     - Now: ``cal`` prints the swing per side during calibration. With a fixed bench tone of 0.25 V per side
       it is 0.31 to 0.36 V at tt and 0.22 to 0.40 V over the corners, and all four bands at ss_hot (0.22 to
       0.29 V) sit under the 0.3 V floor, with a gain loss of at most 0.054 dB without mismatch (extracted,
       25750a9). ``make crossings`` ran ``cal`` at ss_hot band 0 with five mismatch samples: four chose code
       9, the best code, and one code 8 (loss 0.099 dB, S22 -15.3 dB). The comparator's sigma is 1.60 mV at
       ss_cold and 1.64 mV at the lowest held level (300 samples each), the detector's A less B 0.063 mV (30
       samples at tt); see Crossing runs. ``model`` over 30 samples at tt replays all four bands at -40, 27
       and 105 C with each sample's own offsets: 3 sigma loss 0.097 dB (CI, 4a5f735). ``make model-sweep``
       over 300 samples a corner gives 0.153 dB at ss_hot, where the swing is lowest (b4fedef; see the
       datasheet). The floor itself stays open (budget_tone_swing): a tone of 0.30 V per side gives 0.300 to
       0.344 V at ss_hot and 0.447 to 0.471 V at ff_cold with the same codes (``cal`` at both corners in every
       band on a scratch copy of cae7d5f), so no one tone keeps every corner inside 0.3 to 0.45 V.
   * - DR3
     - A model with one lumped parasitic capacitance misses the 2 dB agreement row near an S22 null.
     - Blocks a binding row
     - The model takes every admittance at the output node from block AC runs at the same corner and frequency.
       Detuning the match to ease the comparison was rejected.
     - Now: ``model`` at every corner takes the node's admittances from AC runs of the extracted core and
       prints the S22 error against the transistors' own band 1 calibration: under 0.001 dB at all four
       corners, and within 0.01 dB of the transistors' S22 at every code at tt (CI, 4a5f735).
   * - DR4
     - Thin feedback-bank switches at the gate's 0.95 V do not turn on at ss_cold, so band 3 falls back to R0.
     - Costs margin, changes the band function at ss_cold
     - Thick bank switches gated at avdd through level shifters inside ta_amp.
     - Now: ``amp_rfb`` on the extracted core gives Rfb of 305, 265, 234 and 214 ohm per side in bands 0 to 3
       at tt, and 315, 272, 238 and 218 ohm at ss_cold, so the bank switches work at ss_cold (``make
       crossings``, 25750a9). ``comp`` runs at every corner in CI.
   * - DR5
     - Every bit has the same Q, so the array's loss adds with the code, and Rp_total falls from 58 to 51 ohm.
     - Costs margin
     - The array is budgeted with every bit on at ss_hot (500 ohm or more, MSB Ron 1 ohm or less), and each
       band's Rf is derived from the simulated Rp_total.
     - Now: ``capbank_ac`` on the extracted core gives 6.33 to 13.12 pF per side at tt and 6.76 to 14.70 pF
       at ss_hot, monotonic with a least step of 0.344 pF over the crossings, and 819 ohm of parallel loss at
       code 15 at tt and 444 ohm at ss_hot (``make capbank-ac`` and ``make crossings``, 25750a9). The 500 ohm
       budget is missed by 11 %, and code 0 holds 6.8 pF against 4.5 pF, mostly the kit switch's own stripes
       and gate contacts. It stays open (budget_array_loss), and the gain rows carry its cost.
   * - DR6
     - With 10 kohm bias resistors the MSB switch node settles in 42 ns, so the held swing belongs to the wrong
       code.
     - Blocks the calibration rows
     - The switch ends settle within 10 ns of a code change at ss_cold, and the bias network loads the output
       by 2 kohm or more per side.
     - Now: ``capbank_settle`` on the extracted core settles the switch ends 6.1 ns (4 to 8) and 6.4 ns
       (8 to 4) after the code edge at tt, 6.7 and 7.1 ns at ss_cold, and 8.4 and 8.9 ns at ss_hot, the worst
       of the ten corners and crossings, where the capacitance error 10 ns after the edge is at most 0.0083 LSB
       (``make crossings``, 25750a9).
   * - DR7
     - mu is at most 1/abs(S22), so a 1.05 target outside 1.5 to 3 GHz is out of reach, and 40 fF of
       output-to-gate coupling takes mu to 0.998 near 10 GHz.
     - Puts the binding stability row at risk on the extracted core
     - 1.05 is budgeted only from 1.5 to 3 GHz. Gate stoppers of about 15 ohm. Output-to-gate coupling under
       15 fF in the layout. Port 2 at rf_out.
     - Now: ``stab`` on the extracted core at every corner in CI, every code and band. The least mu is 1.0020
       at ss_cold, band 0, code 0, 10 GHz, where 1/abs(S22) is 1.0022 (d31e47b). The output-to-gate coupling
       read from the extracted netlist is 0.031 fF (p side) and 0.029 fF (n side) against the 15 fF budget.
   * - DR8
     - At 6 dBm out and 2.4 GHz the peak RF drain current is 15.1 to 15.6 mA, and 22 mA of bias gives too
       little headroom.
     - Costs margin
     - 24 mA per side.
     - Now: ``comp`` on the extracted core at every corner in CI, 0.097 to 0.21 dB of compression (ss_hot
       worst, d31e47b). ``make crossings`` sweeps the bench current over 83.3, 100 and 108.3 uA (nominally 20,
       24 and 26 mA a side) at ss_hot: 0.31, 0.21 and 0.19 dB (extracted, 25750a9), so the bias keeps its headroom.
   * - DR9
     - Plain Pelgrom sizing of the comparator pair ignores the kit's length factor and leaves 0.6 mV for the
       latch.
     - Costs margin
     - Input pair at L = 0.5 um and W L of 12 um2 or more, and 1.5 mV rss for the latch.
     - Now: ``cmpos`` with 30 samples at tt in CI, sigma 1.75 mV (d31e47b). ``make crossings`` with 300
       samples: 1.60 mV at ss_cold with 0.99 V of input common mode, and 1.64 mV at ss, 3.0 V, 105 C with
       typical passives (ff transistors) at 0.90 V, the lowest held level of the crossings (25750a9).
   * - DR10
     - Sixteen calibration transients at 40 points per RF period take too long for CI once the core is
       extracted.
     - Misses the CI time aim
     - Each cal run stops 60 ns after done and at 1100 ns at most, with its step at most a fortieth of the RF
       period, and no planted fault aims at ``cal``.
     - Now: ``cal`` at tt band 3 took 8 min 15 s alone on the schematic, and 5 min 9 s alone on the extracted
       core (d31e47b; the extraction joins parallel fingers into devices of at most 140 um). With Gear
       integration the sixteen cases take 316 to 382 s each with seven other runs beside them (25750a9), and
       ``cal`` has 12 minutes. CI took 1322 s for commit 4611a30, and 3860 s on a
       clean clone of 4a5f735, over the 30 minute aim: the sign-off's rows took 1769 s and its three faults
       1818 s, most of it the model fault's 30 samples of 1.8 minutes, which signoff ran two at a time. The
       model's block runs now keep one circuit load each (``alter`` in place of ``reset``) and search the
       comparator's other levels in a narrow bracket, the same offsets to within the search's step, and CI
       took 2511 s on a clean clone of e327471 (rows 1325 s, faults 908 s), with ``make model-sweep``
       running beside it at low priority; still over the aim (pending). Each cal run now merges the extracted
       core's identical parallel devices into one instance (exact without mismatch), uses KLU and the
       trapezoidal rule at a forty-eighth of the period (gear at a ninety-sixth where it stops), enables at
       20 ns and stops 30 ns after done; comp, idd and startup use KLU. CI of 6124256 took 2051 s alone on a clean clone: the
       sign-off's rows 891 s and its faults 961 s (the times of each bench below).
   * - DR11
     - The schematic rows can all pass while the extracted core, which the binding rows name, misses S22, gain
       or stability (40 fF of output-to-gate coupling).
     - Blocks binding rows at release
     - A configuration of kind analog for the drawn core measures s22_db, gt_db and mu_min on the extracted
       netlist at every corner, and the calibrated code is chosen with the extracted core in place.
     - Now: signoff/ta_core.toml judges the drawn core: zero DRC errors, an LVS match and core_s22 at every
       corner and band, worst -13.74 dB at ss_hot band 3 (CI, d31e47b). In signoff/taitune.toml ta_core is
       listed with its layout, so every row runs on the extracted netlist.
   * - DR12
     - mu taken through baluns sees only the differential mode, so a missing vcas bypass or common-mode
       feedback through the cascodes passes.
     - Puts the binding stability row at risk
     - ``stab`` takes four single-ended ports, converts them to mixed-mode parameters, and reports the lower of
       the differential and common-mode mu, with the real vcas and vgb networks connected.
     - Now: ``stab`` at every corner in CI. On the extracted core the common mode has the larger margin
       (mu_cc_min 1.014 to 1.020, d31e47b).
   * - DR13
     - The loop leaned one code up: in the sign-off run of 11a43d0 it chose one code above the best in 6 of
       16 runs and never below, and at ff_cold band 1 code 10 (S22 -17.6 dB) over code 9 (-33.7 dB). The
       comparator clock rose 0.08 ns before hold B's switch opened, and the same code held as A read 2.3 mV
       below itself held as B.
     - Costs margin, blocks the agreement row
     - The comparator is clocked half a period after hold B opens (113f521), and the detector's transfer
       rose from 0.51 to 0.62 to 0.63 to 0.68 (82bfd9c). See the design failures.
     - Now: ``cal`` at ff_cold band 1 reads the same code held as A and as B to 0.01 mV and picks code 9. The
       held steps from the best code there are 1.1 mV (code 8) and 4.5 mV (code 10) against the comparator's
       1.6 to 1.75 mV sigma, so the smaller one does not clear it. On the extracted core with Gear the loop
       chose one code below the best in 5 of 16 runs and never above (loss at most 0.063 dB, S22 -15.4 dB at
       worst, ss_cold band 2; 25750a9), and in 1 of 5 mismatch samples at ss_hot band 0 (0.099 dB); the cause
       of that lean: the detector holds the peak of the whole waveform, harmonics included, so near the peak
       the held level and the gain at the fundamental can rank adjacent codes differently (at tt band 1
       codes 6 and 7 differ by 0.013 dB of gain and hold 1.1 mV apart the other way). ``model`` carries it
       by simulating the held level at the best code and its neighbours in band 1, and then chooses as the
       transistors do at every corner. The bands and temperatures of loss_db use the small-signal swing
       without that residual, where the lean costs under 0.01 dB. The lean was later traced to cal's own
       integration step (DR25).
   * - DR14
     - The extracted netlist is flat, so the model's separate AC runs of ta_amp and ta_capbank have no cells;
       near the S22 null 0.15 pF moves S22 by up to 16 dB.
     - Blocks the agreement row
     - The model takes the output admittance from the extracted ta_core; amp_rfb, capbank_ac and
       capbank_settle run on ta_core.
     - Now: the three block benches run on the extracted core (``make amp-rfb``, ``make capbank-ac``,
       ``make capbank-settle``, ``make crossings``). ``model`` takes Y(band, code) from 19 AC runs a
       temperature of the extracted core and prints gm, Rf, Rp and C at every
       corner (CI, 4a5f735).
   * - DR15
     - The model's replay needs each sample's comparator and detector offsets at three temperatures and the
       band's held level, which other benches' runs cannot share.
     - Blocks the mismatch loss row
     - Each model run simulates its own comparator bisection and detector hold with its own seed.
     - Now: ``detos`` holds A and B at equal tone with the loop's timing (sigma 0.063 mV over 30 samples at
       tt, ``make crossings``, 25750a9). ``model`` simulates each sample's own comparator bisection and
       detector hold at each replay temperature and band's held level, and prints both offsets: sigma 1.8 mV
       and 0.064 mV over 30 samples at tt (CI, 4a5f735).
   * - DR16
     - Magic extracts each of the core's 2,979 fingers as a device, which could push each cal run past its
       time limit.
     - Misses the CI time aim, blocks binding rows by time-out
     - Time cal at tt band 3 on the extracted core before the layout is listed, and set ``minutes`` from it.
     - Now: the first extraction simulated eight times slower than the schematic (197 s against 26 s for the
       first 80 ns), set by the devices and not the wiring; the extraction now joins parallel fingers into
       devices of at most 140 um, and the run takes 5 min 9 s alone (d31e47b). ``cal`` has 12 minutes and
       ``comp`` 6.
   * - DR17
     - With cal_en low from time zero every output of the logic is unknown until the third clock edge, and a
       stopped clock never resets it.
     - Blocks the reset row
     - cal_en low resets the state asynchronously, and its release passes the synchroniser.
     - Now: the ``logic`` bench's reset test runs three copies of the logic from time zero (clock running,
       stopped low and stopped high) and counts unknown outputs while cal_en is low and after its release: 0
       (``signoff sim logic``, b7d4b9a). On the logic before this change it counts 18. The flow times
       recovery and removal of the reset at the slow and fast corners, all met (least removal slack 0.22 ns,
       ``make flow``).
   * - DR18
     - A slip planted in a drawn block's schematic reaches no simulation once the layout is listed.
     - Blocks the faults check
     - Circuit faults go into blocks that stay schematic, and the drawn core's fault into the layout script.
     - Now: tests/faults/cmp_pair_decade.patch draws ta_cmp's input pair a decade narrow; comparator_offset
       catches it (5.68 mV against 3 mV over 30 samples at tt, a patched copy of 7a4dad9). The layout fault
       leaves one cascode finger's drain open, caught by LVS (CI, d31e47b). tests/faults/probe_step_wrap.patch
       drops the probe step's clamp at the bottom of the array, so probe k - d wraps to code 15; the ``logic``
       bench counts 1529 failures under it (0 clean). tests/faults/hold_b_decade.patch draws ta_det's hold
       B a decade short in area: A then holds 72 mV above B at equal tone, the loop runs to code 0, and the
       model's loss is 4.97 dB (caught by calibration_gain_loss_mismatch, CI, 4a5f735).
   * - DR19
     - The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so .noise reads low wherever a thick
       switch is on.
     - Costs a datasheet figure
     - Take the noise where no thick switch is on, or add each on switch's 4kT/Ron in the model.
     - Now: ``model`` prints the output noise at 1.8 GHz, band 0: 1.59 nV/rtHz differential at code 0 from
       .noise, and 2.81 nV/rtHz at the chosen code 12 with each on switch's 4kT Re(dY) added by hand
       (2.79 nV/rtHz raw), both estimates at tt. The comparator's noise is estimated from .noise with its
       drains and latch nodes held as at the start of its evaluation, weighted by the integrator's sinc^2
       response over the time its drains take to fall by the latch threshold: 295 uV rms at tt
       (``signoff sim model`` at tt, b4fedef).
   * - DR20
     - The replica bias loop in ta_bias is a feedback loop whose stability no bench showed.
     - Costs margin
     - A step of the bench current from 100 to 105 uA with the core as the load of vgb and vcas.
     - Now: ``biasloop`` (``make bias-loop`` and ``make crossings``): no overshoot at any of the ten corners
       and crossings, vgb within 5 % of its step in 100 to 204 ns (25750a9).
   * - DR21
     - DR7 put the edge of output-to-gate coupling near 40 fF by hand; the review found 120 fF harmless and
       250 fF unstable.
     - Costs margin
     - Keep 15 fF as the layout's target and read the figure from the extracted netlist.
     - Now: 0.031 fF and 0.029 fF per side on the extracted netlist, and mu_min 1.0020 on the extracted core
       (DR7).

   * - DR22
     - The extraction holds capacitance only, and the array was a column 0.65 mm tall fed from its lower end.
       Its bus carried 0.127 nH and 0.303 ohm per side, weighted by where the capacitance sits at code 15, and
       with them in series with the array S22 at ss_hot band 3 fell from -13.74 to -5.44 dB and the gain there
       to 5.36 dB (4 S22 and 2 gain misses of 40 corner and band cases).
     - Puts the binding S22 and gain rows at risk on silicon
     - The array is folded into three short differential columns beside the power stage's output band, each
       bit's slices about the block's centre, fed by short bars from the band. ``layout/bus.py`` estimates each
       side's bus from the geometry file that the layout script writes (partial self and mutual inductance of
       the pieces, sheet resistance from the kit's tech file), and ``make bus`` puts the estimate in series
       with the array at every corner and crossing.
     - Now: ``layout/bus.py`` gives 0.0300 and 0.0296 nH and 0.099 and 0.097 ohm per side on the redrawn
       array (35dbe89), against 0.127 nH and 0.303 ohm for the column (tests/cases/bus_column.txt). The
       inductance meets its 0.03 nH budget and the resistance misses its 0.05 ohm (budget_array_bus). ``make
       bus`` at the ten corners and crossings (35dbe89): with the estimate in series the code of highest gain
       moves down by at most 2, S22 stays at -10.51 dB or better (ss_hot band 3, -12.96 dB without) and gain
       at 6.40 dB or more (x_ss_rclow_hot band 0, 6.68 dB without), where the column's bus gave -5.44 dB and
       5.36 dB (a303ffd). Band 3 stays at code 0 at every corner and crossing with the bus, so the spare code
       below it is missed (budget_spare_codes, and the design failures); band 0 keeps one to two codes above it.
       In CI of bc804fd ``cal`` chose codes 11, 6, 2 and 0 at tt, 9, 4, 1 and 0 at ss_hot and ss_cold, and 14,
       8, 4 and 1 at ff_cold (the crossing runs list each with its codes to spare).
       The sign-off sees neither L nor R (tool_inductance on the pending list).
   * - DR23
     - The comparator's decision enters the search registers with no flop between, and near a tie the
       StrongARM's decision time has no bound, so a late decision between codes 7 and 8 can leave any code.
     - Blocks the calibration rows in the field, at a low rate
     - Register the decision in one flop and let the search act on it a clock later (37 clocks, 740 ns).
     - Now: the logic bench (``make test-logic``, 0a4bcfc) drives cmp unknown across the sampling edge and
       settles every register bit that sampled it, or that differs between two shadow copies of the logic fed
       0 and 1, to its own random level, 100 draws from a fixed seed. On the registered logic the last
       comparison of codes 7 and 8 ends on 7 in 61 draws and on 8 in 39, and a middle comparison (7 against 11)
       ends on 9 in all 100. On the logic before the change the last comparison ends on a third code in 94 of
       100 draws, and the middle one fails in 87 (52 never raise done, 35 finish late). The bench models a
       flop that settles within the clock, not one still unsettled at the next edge. The flow times the new
       flop (``make flow``, 7b05dff): 0 violations, setup slack 2.457 ns (slow, cmp to the flop, 0.937 ns
       before), hold slack 0.169 ns (fast), 35 flops. ``cal`` at every corner in CI (see Results).
   * - DR24
     - Near the published OP1dB the thin common-source drain passed the 1.95 V to which the kit's models of the
       1.8 V device hold (SkyWater PDK, Device details, 1.8V NMOS FET). At 6 dBm out and 2.4 GHz it peaked at
       1.64 V at tt and 1.79 V at ff, 3.6 V, 105 C with high passives, where it reached 1.95 V at 9.2 dBm.
     - Costs reliability and makes a datasheet figure untrue
     - The cascode gate is lowered at high supply: MCV in ta_bias is 1.6 um wide instead of 1 um, which lowers
       the diode stack's level that sets vcas at 3.6 V, while at 3.0 V the pmos above it runs out of headroom
       and sets vcas as before. ``comp`` prints each drain's peak at 6 dBm, and ``make ratings`` sweeps the
       output power and checks every device of the RF path against its kit range.
     - Now: ``comp`` in CI prints each drain's peak at 6 dBm at every corner, and ``make ratings`` (35dbe89)
       gives OP1dB at 2.4 GHz and the largest output power at which all 154 checked devices of the drawn core
       stay in range: above 13.7 dBm at tt (OP1dB 11.8 dBm), 11.75 dBm at ss_hot (OP1dB 9.9 dBm, set by the
       common-source gate), above 13.6 dBm at ss_cold, above 14.0 dBm at ff_cold and above 13.2 dBm at ff,
       3.6 V, 105 C with high passives (OP1dB 11.0 dBm), where the drain at 6 dBm fell from 1.79 to 1.54 V
       and no longer reaches 1.95 V in the sweep (0c5ed15). Compression at ss_hot went from 0.209 to 0.224 dB.
       Not checked: bulk and junction voltages, the detector's followers, ta_ctrl, ta_bias, ta_cmp, the
       capacitors and resistors, bands 0 to 2.
   * - DR25
     - The agreement row replays band 1 alone with a held-level residual, while loss_db, the drift row and the
       sampled runs replay without it, and without it the model picks code 7 at tt band 1 where the transistors
       pick code 6.
     - Blocks the agreement row
     - One replay everywhere, and the model's code printed beside cal's in all four bands at every corner.
     - Now: the lean was mostly cal's integrator. Gear at a forty-eighth of the period reads every reactance
       0.55 % high in frequency (the fundamental fell 2.18 % over codes 4 to 8 at tt band 1 against the AC
       runs, 0.85 % at half the step), and cal's 100 pF output coupling tilts it by 0.42 %; harmonics and
       compression move the held level by under 0.1 mV at tt. ``cal`` now integrates at 0.14 % (trapezoidal
       at a forty-eighth, gear at a ninety-sixth behind it), and the model reads the node at the frequency
       that the transient sees, with cal's load, in every band, temperature and sample; the held-level run is
       gone. In CI of 6124256 the nominal ``model`` runs chose, bands 0 to
       3, 11/6/3/0 at tt, 9/4/1/0 at ss_hot, 9/5/2/0 at ss_cold and 15/9/4/1 at ff_cold, and ``cal`` chose the
       same codes in 15 of the 16 pairs. At ss_cold band 2 the model chose code 2 and ``cal`` code 1: S22
       -21.62 against -16.40 dB, gain 10.001 against 9.967 dB (cal's own sweep). model_agreement is 0.0002
       dB at worst (ff_cold), loss_db 0.149 dB (3 sigma, 30 samples at tt) and s22_drift_db -12.96 dB, all
       from the one replay.
   * - DR26
     - Every band centre is a multiple of the 50 MHz clock, so holds A and B always open at the same RF phase;
       6.25 MHz off the band centre the detector's A less B reads up to 0.6 mV at tt.
     - Costs margin in the mismatch figure
     - Take the detector's offset also with a tone off the clock's harmonics and let the model take the worse.
     - Now: ``detos`` and the model's detector run also hold A and B with the tone 6.25 MHz off the band
       centre, and the model's loss takes the worse of the two replays. Without mismatch, band 1, CI of 6124256: 0.002 and
       0.239 mV at tt, 0.014 and 0.151 mV at ss_hot, 0.005 and -0.429 mV at ss_cold, 0.001 and -0.994 mV at
       ff_cold (centred and off). ``detos`` at 2.0 GHz (6f8fa62): -0.0001 and 0.617 mV at tt, -0.0006 and
       -0.216 mV at ss_hot, 0.000 and -0.371 mV at ss_cold, -0.0001 and 1.043 mV at ff_cold.
   * - DR27
     - The loop maximises the swing into whatever load it sees, so a load other than 100 ohm moves the code.
       A load of VSWR 2 at its worst phase moves the code by up to 3 and leaves S22 at -7.1 dB (tt band 2).
     - Costs a datasheet statement, limits the technique
     - The model replays the calibration into mismatched loads, and the datasheet states S22 and gain after
       calibration into each and that the match holds as far as the load at start-up is 100 ohm.
     - Now: the nominal ``model`` runs replay the calibration into loads of VSWR 1.5, 2 and 3 at 12 phases in
       every band with the corner's offsets (the datasheet's table). In CI of 6124256 VSWR 1.5 moves the code by up to 2 and
       leaves S22 at -9.69 dB at worst (ss_cold), VSWR 2 by up to 4 and -7.24 dB (ss_hot), VSWR 3 by up to 6
       and -4.37 dB (ss_hot).

Time of each bench in CI
------------------------

From ``python3 characterise/times.py`` on the run folders of CI of 6124256 (2051 s alone on a clean clone, 8
cores): core seconds are the sum of the runs' own times, and the span runs from the first start to the last end.
signoff ran the planted faults beside each other, the hold capacitor fault's 30 samples two at a time.

.. list-table::
   :header-rows: 1
   :widths: 30 10 15 15 15

   * - Bench or fault
     - Runs
     - Core seconds
     - Longest run (s)
     - Span (s)
   * - ``cal``
     - 16
     - 2940
     - 601
     - 601
   * - ``model`` (4 nominal, 30 samples)
     - 34
     - 2780
     - 219
     - 553
   * - ``startup``
     - 4
     - 194
     - 49
     - 67
   * - ``comp``
     - 4
     - 170
     - 43
     - 63
   * - ``cmpos``
     - 30
     - 130
     - 4
     - 40
   * - ``stab``
     - 4
     - 111
     - 38
     - 45
   * - ``flow``
     - 1
     - 107
     - 107
     - 107
   * - ``idd``
     - 1
     - 45
     - 45
     - 45
   * - ``logic``
     - 1
     - 8
     - 8
     - 8
   * - fault hold_b_decade (``model``)
     - 30
     - 1859
     - 
     - 934
   * - fault cmp_pair_decade (``cmpos``)
     - 30
     - 133
     - 
     - 67
   * - fault probe_step_wrap (``logic``)
     - 1
     - 8
     - 
     - 8

The longest ``cal`` run is tt band 2, where the trapezoidal rule stopped and gear at a ninety-sixth ran the
whole transient again; the other fifteen took 131 to 162 s, and ss_hot band 0 288 s. The drawn core's configuration, the build and the
unit tests took the other 199 s.

Repairs from the review of the first circuit
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Tag
     - Repair
     - Test or run
   * - R1
     - The schematic writer is gone; each leaf is an xschem schematic edited as itself, with instance arrays
       and the reason for each size beside its device.
     - Netgen against the netlists before the change: ta_bias, ta_det and ta_cmp, and the old ta_amp with
       ta_capbank against ta_ctrl, ta_amp and ta_capbank, each "Circuits match uniquely" (267c4a2).
   * - R2
     - The design failures speak in the project's terms, and the tone figure agrees with the bench (0.25 V per
       side).
     - Read against benches/cal.py.
   * - R3
     - The loop's lean towards the higher code (DR13).
     - See DR13.
   * - R4
     - The array's range and loss on the extracted core.
     - See DR5.
   * - R5
     - The stability of the replica bias loop (DR20).
     - See DR20.

Findings of the project's own runs
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - Tag
     - Finding
     - Severity
     - Fix or reason for none
     - Test or run
   * - F1
     - The trapezoidal ``cal`` transient on the extracted core stalled at a clock edge (ss_cold band 1, steps
       under 1e-14 s), which voided five rows in one case.
     - Blocks binding rows by time-out
     - Gear integration in ``cal``, later the trapezoidal rule on the merged netlist with gear behind it; see
       the design failures.
     - Now: all sixteen ``cal`` cases in CI finish (6124256, where tt band 2 stopped with the trapezoidal rule and finished with gear).
   * - F2
     - With Gear on the extracted core the loop stops one code below the code of highest small-signal gain in
       5 of 16 runs, never above, and in 1 of 5 mismatch samples at ss_hot band 0.
     - Costs margin, puts the agreement row at risk
     - The detector holds the whole waveform's peak, harmonics included (DR13). The loss stays at 0.099 dB
       or less and S22 at -15.3 dB or better.
     - Now: ``cal`` in CI and ``make crossings``. The lean was Gear's frequency warp at cal's step (DR25).
   * - F3
     - At ff with high passives, 3.6 V and 105 C the common-source drain reached 1.485 V against the thin
       device's 1.5 V, above the 1.415 V of ff_cold, the worst corner of the specification.
     - Costs margin
     - The cascode gate is lowered at high supply (DR24).
     - Now: ``amp_rfb`` at the ten corners and crossings (0c5ed15): the DC drain is 1.011 to 1.210 V, 1.192 V
       at that crossing (1.440 V before).
   * - F4
     - The flow gives the comparator 7 ns from the falling clock edge to a settled decision at ``cmp``, a
       budget that no transistor run has measured.
     - Costs margin
     - The setup slack on that path is 0.94 ns at the slow corner, so a decision up to 0.9 ns slower still
       closes.
     - Now: ``make flow`` and ``make cmp-decision`` (``cmpdec``: from the core's cmp_clk pin to its cmp pin
       through the same buffers, after a decision of the other sign). At 100 uV of input the decision takes
       4.51 ns at ss_cold, 1.59 ns at ss_hot, 1.03 ns at tt and 0.72 ns at ff_cold; at 1 mV, 1.88 ns at
       ss_cold (b4fedef). With the logic's own delay to cmp_clk on top, the 7 ns budget holds down to 100 uV
       at every corner; smaller inputs take longer, and near the swing peak the holds of neighbouring codes
       differ by about 1 mV.
