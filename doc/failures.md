# Design failures

Each entry gives what failed, its cause and its fix. Figures name the run that showed them.

## Gain of 1.7 to 3.3 dB at tt with 48 common-source fingers

The first ta_amp ran 48 fingers of 2 um at 0.5 mA each. `core_sp` at tt gave a transducer gain of 1.7 to 3.3 dB
at the best code, and -0.2 to -1.1 dB at ss_hot, against 6 dB. At 250 uA/um the L = 0.15 um device is deep in
velocity saturation, and gm was 35 to 49 mS instead of the 80 mS of the budget. The stage now has 96 fingers at
0.25 mA each (the same 24 mA per side), the replica in ta_bias runs one finger at 0.25 mA, and the feedback bank
was derived again (R0 1.1 kohm, R1 3.4 kohm). gm is now 66 to 91 mS.

## Cascode gate at 2.2 V put the common-source device in triode

With vcas at 2.2 V the CS drain sat at 0.26 V, because the nfet_g5v0d10v5 cascode needs 1.8 to 2.1 V of Vgs at
125 uA/um. ta_bias makes vcas from a thick diode at the cascode's current density on top of a thin diode at the
CS density, which gives about 3.1 V at tt and keeps the CS drain near 1.0 V.

## Array loss at code 0 of 860 to 940 ohm at ss_hot

One large switch instance put all its junction capacitance behind the fixed 50 ohm body resistance of the
nfet_g5v0d10v5 model. Each unit switch is split into 8 instances with their own body network, and the loss at
code 0 went to 10.2 kohm at ss_hot (`capbank_ac`).

## Array loss at code 15 below budget

The first array (3 mm MSB) gave 209 to 450 ohm at code 15 at ss_hot. The MSB is now about 9 mm (0.33 ohm) with
a 0.80 pF unit. The budget of 500 ohm is still missed (464 ohm), because the switch's off-state capacitance is
about 0.36 of the unit capacitor, so code 0, code 15 and loss cannot all be met with this device. The width was
kept where both array ends keep one code of margin over the corners. It is listed as open in the design review.

## Off-state switch ends settled to only 1.7 V after 10 ns

A source-follower pull-up stopped a threshold below avdd and then crept, which left a 0.2 LSB error 10 ns after
a code step at ss_cold. A pfet pull-up driven by a 5 to 7 ns pulse after turn-off, with 40 kohm holding the ends
afterwards, gives 0.004 LSB (`capbank_settle` at ss_cold).

## Reset and hold switches could overlap at a probe change

The first logic raised det_rst and dropped det_sela on the same clock edge. Through separate bridges and buffers
the two can overlap for tens of picoseconds, and the reset then drains hold A, which biases the search towards
higher codes. The reset and hold switches now close half a clock after the edge and open on it, so a hold is
always open before the reset or the other hold closes. ta_det also delays its own clear behind the hold switches.

## Compression bench could not reach 6 dBm

With the low-gain first cut, a fixed drive ladder reached only 5.0 dBm at the largest drive, and the bench
stopped without a figure. The drive now starts from the small-signal estimate of 6 dBm output and rises in 1 dB
steps, and the bench prints the compression at the largest drive as a lower bound where 6 dBm is not reached.

## Calibration tone too small

With 0.25 V open-circuit per side and the first-cut gain, the swing during calibration was 0.17 V peak per side
(`cal` at tt, band 0), below the 0.3 V floor of the review. The tone stayed at 0.25 V per side, and the gain was
raised instead (96 common-source fingers, the first entry above). The swing is now 0.35 to 0.39 V at tt and 0.25
to 0.43 V over the corners (sign-off run of commit 11a43d0). Bands 0 and 1 at ss_hot, at 0.25 and 0.28 V, stay
under the floor and are listed as open.

A larger tone was tried last. At 0.30 V per side `cal` gave 0.300 to 0.344 V at ss_hot, on the floor, and 0.447 to
0.471 V at ff_cold, where bands 1 to 3 pass the 0.45 V top of the review's window (all bands at both corners, a
scratch copy of cae7d5f with the tone changed). The codes were those of the 0.25 V tone in all eight runs. The
swing over the corners spans a ratio of 1.57 at any one tone (0.25 to 0.39 V in CI of bc804fd), wider than the
window's 1.5: the gain at the start code falls by 3.9 dB from ff_cold band 3 to ss_hot band 0. The tone stays at 0.25 V, and the floor
stays open with its loss met at ss_hot.

## Calibration run stopped with a timestep too small in band 1

The `cal` runs of band 1 stopped at 255 to 315 ns at tt, ss_cold and ss_hot with "timestep too small", at
the falling edge of the clock. At 2.0 GHz a fortieth of the RF period is exactly 12.5 ps, which divides the
20 ns clock period, so time points landed on the clock source's breakpoints. The largest step is now a
fortieth of the RF period shortened by an odd factor (1.0173), and the steps of `idd` and `startup` no longer
divide the clock period either.

## Gain of 6.2 dB at ss_hot with a 192 um cascode

With the cascode at 192 um the CS drain sat at 0.63 V at ss_hot, because the thick device needs 2.1 V of Vgs
there and vcas cannot rise above avdd. The CS device left saturation under the swing, and the gain at the best
code was 6.2 to 6.5 dB at ss_hot (`core_sp` at every code at ss_hot), with 2.3 dB of compression at 6 dBm
(`comp` at ss_hot). The cascode is now 96 fingers of 4 um (384 um), its replica in ta_bias one 4 um finger, and
the CS drain is 1.05 V at ss_hot and 1.38 V at ff_cold, under the 1.5 V limit of the thin device.

## Calibration leaned one code up

In the sign-off run of commit 11a43d0 the loop chose one code above the code of highest gain in 6 of 16 runs and
never below, and at ff_cold band 1 it chose code 10 (S22 -17.6 dB) over code 9 (-33.7 dB). The comparator clock
rose on the edge that opened hold B and reached the comparator 0.08 ns before B's switch opened. Its precharge
kicks both holds down by about 110 mV. B was still tracking and the follower recharged it, while A stayed low, so
every decision favoured B, the higher code, and the same code held as A read 2.3 mV below itself held as B. The
clock now rises half a clock period after B opens. In `cal` at ff_cold band 1 the same code held as A and as B
reads the same to 0.01 mV, and the loop chooses code 9.

Near the peak, adjacent codes still hold close together: codes 8 and 9 held 1.4 mV apart in that run, under the
comparator's sigma of 1.86 mV. The detector's transfer was raised from 0.51 to 0.62 (`det_hold` over the corners)
to 0.63 to 0.68, with a 25 uA sink and three follower fingers, and codes 8 and 9 now hold 1.1 mV apart and codes 9
and 10 4.5 mV. A wrong neighbour there costs at most 0.07 dB of gain and leaves S22 at -17 dB, inside both rows.
The model carries what remains.

## Switch ends settled in 48 ns at ss with res and cap low at 105 C

The first crossing run (`make crossings`) gave 48.6 and 38.0 ns for the switch ends of bits 2 and 3 to settle
after a code step at ss, 3.0 V, 105 C with res and cap low, against 10 ns. The pull-up pulse is timed by a
res_high_po and a MIM, whose RC falls to about half there, so the pulse ended before the ends reached avdd and the
40 kohm holds finished the job slowly. The pulse capacitor grew from 0.2 to 0.4 pF, and the ends now settle in 6.9
and 7.4 ns at that crossing.

## Gate stopper drawn under the minimum width of its body

The kit's generator draws a res_high_po_5p73 of L = 0.5 um as a 0.34 um body, which Magic's P+ poly.1a rule
rejects. The stoppers are 0.51 um long, 14.1 ohm per side instead of 14.0.

## Common-source drain strips over the current-density figure

The first power stage carried 0.5 mA in a drain strip of 0.23 um met1 and 0.26 um met2 where it left the
diffusion, 0.96 mA/um against the 0.65 mA/um taken for met1 and met2 (the kit on this machine gives no
current-density rule, so the layout uses published estimates for SKY130 aluminium). Each strip now reaches met3
on one half of its finger only, drains to a met3 plate of their own, and no strip carries more than 0.31 mA.

## Plate comb of the array added 2.7 pF at code 0

The first array reached its plates through a met3 comb across the switches, with the two ends' fingers
interleaved. Extracted, the two ends of bit 3 coupled by 2055 fF and the node held 7.48 pF per side at code 0
against 4.78 pF on the schematic, so the 2.4 GHz band could not be tuned (`core` at tt band 3: code 0, S22
-3.8 dB). The switch stripes now leave to opposite buses and never run side by side in metal, which brings the
coupling to 72.5 fF a slice, near the 59 fF that a bare kit switch extracts by itself.

## Extracted array still 1.5 pF above its schematic

With the comb gone, the node holds 6.3 pF at code 0 at tt against 4.8 pF on the schematic. The kit switch's own
stripes and gate contacts account for most of it, and the schematic had no wire loads on the switch ends. Band 3
at ss_hot sat below code 0 with S22 of -6.9 dB. The tank inductor went from 0.76 to 0.665 nH with its Q kept at
8, which moves every band's best code up by about three: code 0 with S22 of -13.7 dB for band 3 at ss_hot, and
code 15 with -26.1 dB for band 0 at ff_cold. The array has no code to spare at either end over the corners.

## Extracted core simulated eight times slower than its schematic

Magic writes each finger as a device, so the extracted core held about 1,500 devices where the schematic has
under 200. The first 80 ns of `cal` at tt band 3 took 197 s against 26 s on the schematic, and 188 s with every
extracted capacitor removed, so the devices and not the wiring set the time. Magic's own merge of parallel
devices gave one device a node's whole diffusion and the others none, and ngspice's transient stalled at the
first code change. The extraction now joins parallel fingers into devices of at most 140 um with their areas
shared out by width, as the schematic splits the array switches, because the thick device's model has one body
network a device. `cal` at tt band 3 then takes 5 min 18 s.

## Layout script redefined a Magic command

A drawing word named `snap` replaced Magic's own command of that name, which the kit's device generators use, and
every generated device cell came out empty without an error. The word is now `on_grid`.

## Calibration transient stalled at a clock edge

At ss_cold the `cal` transient stalled with trapezoidal steps under 1e-14 s: band 3 with a step of a fortieth of
the period, and, after the step went to a forty-eighth, band 1 at the first rising clock edge (5.0005 ns), where
it had not finished after 12 minutes in sign-off. Runs to 30 ns from the same deck passed the edge at once with a
tenth of the default relative tolerance, with Gear integration, or with a step 4 % shorter; slower clock edges
(300 ps) did not help. The whole run with reltol 1e-4 still stalled at ss_cold band 1 and stopped with a time step
too small at tt band 3 (128.6 ns, at the source of a ta_ctrl driver), so that change was dropped.

The trapezoidal rule does not damp a fast mode, and after a breakpoint its error estimate can keep cutting the
step; Gear's second-order rule damps such modes. Which node rang was not found. `cal` now integrates with Gear,
and all sixteen cases finish in 316 to 382 s with every row met (`signoff sim cal` at tt, ss_hot, ss_cold and
ff_cold in bands 0 to 3, tree of commit 25750a9). Gear moved one decision: at ss_cold band 2 the loop now stops
one code below the best (0.063 dB, S22 -15.4 dB).

That choice cost the loop its own accuracy. Gear at a forty-eighth of the period reads every capacitor and
inductor as if at a frequency 0.55 % high, which tilts the swing curve by about a third of a code, so the loop
leaned one code low in near-ties (see the model's note below). With the extracted core's parallel devices merged
into one instance each (172 transistors to 36, exact without mismatch) and KLU, the trapezoidal rule at a
forty-eighth (0.14 %) ran 15 of the 16 cases at 143 to 178 s. At tt band 2 it stopped with a timestep too small
at 165 ns (a body node of the bias cascode), so cal repeats such a run with gear at a ninety-sixth, whose warp is
the same 0.14 % (scratch runs at 6124256 with the tree's settings). The trapezoidal rule at a twenty-fourth
was faster still (59 to 81 s for all 16), but its warp is 0.56 %.

## Calibration transient stalled without an error

In CI of c84ce55 the trapezoidal `cal` run at tt band 2 did not stop with a timestep too small as it had in
CI of 6124256. It stalled at 165.341 ns with steps of 1e-17 to 5e-17 s, so the gear run never started and the
bench timed out after 12 minutes, with no figures for that band. The other 15 cases ran as before. ngspice's
smallest step is 1e-11 of the largest (about 1e-22 s here), so such a stall can run for a long time without
an error. Whether the run stalls or stops can differ between machines.

A run from the same deck, stopped inside the stall with every node saved, showed the ringing on the internal
source-body node of the b-side MSB array switch (XM152, 373 reversals in 790 steps). The extracted netlist gives
this switch zero junction area (ad, as, pd and ps all 0, as on 13 other devices), so that node has almost no
capacitance, and the trapezoidal rule does not damp a mode that fast. ss_hot band 0 also rang at a clock edge
(355.0 ns) and took 4576 steps of 1 to 6 fs before it recovered. That run took 317 s, against 145 to 185 s for
the other 14 finished cases.

`cal` now stops a run when 1000 of its points advance less than a quarter of 1000 full steps, prints an error
and repeats the run with gear at a ninety-sixth, as before. In CI of c84ce55 the other 14 finished cases
advanced at least 0.92 of the full step over any 250 points and 0.95 over any 1000. With `signoff sim cal` at
tt and ss_hot on c84ce55 with this change, tt band 2 and ss_hot band 0 went to gear (492 and 455 s). The six
other runs wrote the same waveforms as CI, point for point. The codes and S22 did not change, and the function
figure at ss_hot band 0 moved from 7.058 to 7.063 dB.

## Supply fault too heavy to simulate

The first planted circuit fault drew the pmos reference's mirror in ta_bias ten times wide. Its operating point
already drew 190 mA, but the supply current transient did not finish in 30 minutes in sign-off, so the fault
gave an error and not a miss. It is replaced by the comparator's input pair drawn a decade narrow, which the
comparator offset row catches in seconds (sigma 5.68 mV against 3 mV over 30 samples at tt, 1.75 mV in the local sign-off run of d31e47b).

## Logic outputs unknown while cal_en was low

cal_en passed two synchroniser flops before it reset the search, so with cal_en low from power-up every output
of the logic stayed unknown until the third clock edge, and with the clock stopped it never reset. The reset
test of the `logic` bench counts 18 unknown outputs on that logic (commit 1757b70). cal_en low now clears the
synchroniser, the search and the late switch windows asynchronously, the release still passes the two flops,
and the code shows the band's start code from the band pins until the first probe. The same test counts 0.

## Model chose one code above the transistors

The first model replayed the loop on the small-signal swing at each code and chose code 7 in band 1 at tt,
where the transistor loop chose code 6, an S22 error of 6.0 dB against the 2 dB row. The swing ratio between a
0.02 V and a 0.25 V tone is flat across codes (0.991), so compression is not the cause, and the detector's A to
B offset is near zero without mismatch. The detector holds the peak of the whole waveform, harmonics included:
codes 6 and 7 differ by 0.013 dB of gain at the fundamental, but code 6 holds 1.1 mV above code 7. The model
then simulated the held level at the best code and its neighbours in band 1 and replayed with that residual,
which matched the transistors' code in band 1 only (DR25).

Short runs at tt band 1 found the lean elsewhere. Against the AC runs, the transient's fundamental fell 2.18 %
over codes 4 to 8 at cal's step and 0.85 % at half that step, which is the integrator's frequency warp (second
order in the step) plus 0.41 %, and cal's 100 pF output coupling accounts for 0.42 % of that tilt. The second
and third harmonics at rf_out are 1.6 to 3.4 mV and 0.15 to 0.25 mV, and at tt the held level follows the
fundamental alone within 0.1 mV. The model now reads the node at the frequency that cal's transient sees, with
cal's load, in every band, at every temperature and in every sample, and the held-level run is gone. At
ss_cold and ff_cold the transistors' held level still leans 0.14 to 0.42 mV a code beyond the fundamental, which
fits the detector's ripple sampled at a fixed RF phase (DR26); that term is not modelled.

## Comparator noise from .noise in triode

A .noise run of the comparator with its clock high found the input pair's drains at 3 mV, in triode, and gave
5.3 mV of input noise, which is no measure of the decision noise. The noise is now taken where it matters, at
the start of the evaluation: a copy of ta_cmp with its drains held a quarter of the latch threshold below dvdd
and its latch nodes at dvdd, the pair saturated, and the input noise weighted by the integrator's response
over the time the drains take to fall by that threshold (0.12 ns). The estimate is 295 uV rms at tt
(b4fedef).

## Model sweep samples timed out beside CI

`make model-sweep` on b4fedef ran at low priority while CI ran on the same 8 cores. Eight samples at tt (41 to
48) started in CI's busiest minutes, got little processor time and ran past the bench's 15 minutes, so the
sweep's three mismatch rows had no value and the run ended SIGNOFF FAIL. Run again alone with the same seeds,
each took about a minute and met every limit. Long runs outside CI are started only on an idle machine.

## Array bus of 0.13 nH and 0.30 ohm per side

The array was a column 0.65 mm tall fed from its lower end, and the extraction holds capacitance only, so the
bus between the output band and the plates reached no figure. `layout/bus.py` on that column's geometry
(tests/cases/bus_column.txt, from the layout script of 3a87aa2) gives 0.127 nH and 0.303 ohm per side, weighted
by where the capacitance sits at code 15. Its metal 5 ran alone for the lowest 83 um, below the first row of
vias to the metal 4 column. With the estimate in series with the array, `make bus` (a303ffd) moved the code of
highest gain down by up to 5 codes, put S22 at ss_hot band 3 at -5.44 dB and its gain at 5.36 dB, and missed
S22 in 4 and gain in 2 of the 40 corner and band cases. The array is now three short columns side by side above
the power stage, fed from bars on the output band, which brings the estimate to 0.0300 and 0.0296 nH and 0.099 and 0.097 ohm per side (35dbe89). The
inductance meets its 0.03 nH budget and the resistance misses its 0.05 ohm: each milliohm saved in the feed
bars costs 0.5 to 0.8 fF at the node, and the three strips fed from their lower ends hold about 0.019 ohm
themselves. `make bus` now moves the code by at most 2 and keeps S22 at -10.51 dB or better and gain at
6.40 dB or more.

## Band 3 keeps no code below it

Band 3 sits at code 0 at every corner with high or typical capacitance, and with the bus estimate in place at
all ten corners and crossings, while band 0 sits at code 15 at low capacitance without it. The node holds
7.29 pF at code 1 at ss_hot and 11.26 pF at code 14 at ff_cold (`capbank_ac` at 1.8 GHz, extracted, 3a87aa2), a
ratio of 1.54, and the band centres need (2.4/1.8)^2 = 1.78 between band 3 at high capacitance and band 0 at
low capacitance. An off slice holds about 0.43 of an on slice, where the schematic's switch alone gives 0.33,
and the extraction adds the switch's own stripes and gate contacts (2.1 pF to the gates, 1.3 pF to ground and
1.1 pF across the switches in all, both sides). Three attempts were run on the extracted core:

- The tank inductance swept from 0.56 to 0.78 nH (`core` at the corners of each end): band 3 at high
  capacitance takes code 1 only at 0.56 nH (ss_hot) to 0.60 nH (ff, 3.6 V, 105 C), and band 0 at low
  capacitance leaves code 15 only at 0.70 nH (code 13 at ff_cold), so no one inductance serves both ends.
- The capacitance from the switch nodes to the gates, to ground and across the switches cut to 0.3 of its
  extracted value in a copy of the netlist: band 3 at high capacitance takes code 1, and band 0 at ff_cold stays
  at code 15, also with 0.68 nH. Drawing the switch's bus levels without metal 4 and metal 5 cut those
  capacitances by only 5 to 10 %, as most of them are the device's own fingers, so the copy is no layout that
  can be drawn.
- The array redrawn as three short columns (b3a3d62): the node at code 0 holds 6.37 pF at tt (6.33 pF
  before), and band 3 stays at code 0.

A smaller switch lowers the off capacitance but raises the array's loss, and band 0 at ss_hot has little to
spare: the tank's Rp of 59 ohm at 1.8 GHz with the array's 444 ohm at code 15 in parallel leaves 52 ohm, which
the feedback must stay above to match 50 ohm. A smaller inductor lowers Rp likewise. The miss stays on the
pending list.

## Common-source drain past 1.95 V near OP1dB

At 2.4 GHz and 6 dBm out the thin common-source drain peaked at 1.64 V at tt and 1.79 V at ff, 3.6 V, 105 C
with high passives, and at that crossing it reached 1.95 V, the end of the range of the kit's models for the
1.8 V device, at 9.2 dBm, below the datasheet's OP1dB (`comp` and `make ratings`, 0c5ed15 with the old ta_bias).
vcas comes from a diode stack, and at 3.6 V it sat at that stack's own level. MCV in ta_bias is now 1.6 um wide
instead of 1 um, which lowers that level by about 0.25 V at 3.6 V, while at 3.0 V the pmos above the stack runs
out of headroom and sets vcas as before, so ss_hot drops only 40 mV. The DC drain at the crossing fell from
1.44 to 1.19 V and its peak at 6 dBm to 1.54 V, and compression at ss_hot went from 0.209 to 0.224 dB.

## Comparator decision unregistered

The comparator's decision entered the search registers directly, 10 ns after cmp_clk rose. Near a tie the
decision time has no bound, and in the logic bench's metastable case (cmp unknown across the sampling edge,
each register bit that took it settled at random) the last comparison of codes 7 and 8 ended on a third code in
94 of 100 draws. The decision now passes one flop, and the search acts on it a clock later (37 clocks).
