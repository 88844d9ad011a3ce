# taitune datasheet

taitune is a differential driver amplifier for 1.8 to 2.4 GHz on SKY130. Its output is matched to 100 ohm by
resistive feedback around a cascoded common-source stage with a parallel resonance at the output, and at start-up
it tunes that resonance itself: a 4-bit MIM array sets the resonance, and a calibration loop finds the code at
which the output swing peaks, which is also where S22 is best. Two band pins switch the feedback resistance for
bands centred at 1.8, 2.0, 2.2 and 2.4 GHz. It runs from avdd (3.0 to 3.6 V), with the comparator and the logic on
dvdd (1.8 V), from -40 to 105 C.

Every figure below names its source and the run that made it. *Extracted* means the core (amplifier and
capacitor array) simulated from the netlist extracted from its layout, with ta_bias, ta_det, ta_cmp and the
control circuits from their schematics; *schematic* means a block simulated from its schematic alone; *model*
means the Python model of the loop.

## Pins

| pin | direction | function |
|---|---|---|
| rf_inp, rf_inn | input | RF input from a 50 ohm source per side, AC-coupled on chip |
| rf_outp, rf_outn | output | tank nodes at avdd DC, driving an AC-coupled 50 ohm load per side (100 ohm differential) |
| ibias | input | 100 uA bias current into the chip |
| clk | input | 50 MHz clock at dvdd levels |
| cal_en | input | high starts a calibration, low holds the logic in reset |
| band[1:0] | input | static band select: 0, 1, 2 and 3 for 1.8, 2.0, 2.2 and 2.4 GHz |
| code[3:0] | output | capacitor code at dvdd levels |
| done | output | high when the calibration has finished |
| avdd, dvdd, gnd | supply | 3.0 to 3.6 V, 1.62 to 1.98 V, ground |

The output inductor (0.665 nH per side, Q of 8) is outside the drawn core and is modelled as a lumped element.

## Operating conditions

| condition | range |
|---|---|
| avdd | 3.0 to 3.6 V |
| dvdd | 1.62 to 1.98 V |
| temperature | -40 to 105 C |
| bias current | 100 uA |
| clock | 50 MHz |
| calibration tone | 0.25 V open-circuit peak per side from 50 ohm at the band centre |
| supply ramp | avdd and dvdd from 0 in 1 us |

The sign-off corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 105 C, high passives), ss_cold (3.0 V, -40 C, high
passives) and ff_cold (3.6 V, -40 C, low passives).

The start-up figure holds for the 1 us supply ramp. A faster ramp overshoots the bias and settles later, and no
testbench covers it.

## Calibration

While cal_en is low the logic is held in reset, done is low and the code is the band's start code (12, 7, 3 and
0 for bands 0 to 3), with or without a clock. When cal_en rises, its release passes two synchroniser flops, and
the loop bisects the array: it holds the output amplitude at two probe codes, compares them, and keeps the half
that holds the larger. The comparator's decision passes one flop before the search acts on it, a clock later,
so a decision still settling at the sampling edge (near a tie) leaves one of the two compared codes and never a
third. Five comparisons of seven clocks each give done at most 37 clocks (740 ns) after cal_en rises, and the code then stays fixed until cal_en falls or the band pins change. A band change while cal_en is
high restarts the calibration; the previous code and done stay on the pins for up to three clocks before the
restart. With no tone at the input the loop still finishes in 37 clocks, at code 0 or code 15.

## Results

| figure | limit | worst value | where | source | run |
|---|---|---|---|---|---|
| s22_calibrated | at most -8 dB | -12.96 dB | ss_hot band 3 | extracted | CI of a83b9fe |
| gain | at least 6 dB | 7.15 dB | ss_hot band 0 | extracted | CI of a83b9fe |
| compression | at most 1 dB at 6 dBm, 2.4 GHz | 0.23 dB | ss_hot | extracted | CI of a83b9fe |
| calibration_time | at most 1000 ns | 725.5 ns | ss_hot band 0 | extracted | CI of a83b9fe |
| calibration_gain_loss | at most 0.3 dB | 0.034 dB | ss_cold band 2 | extracted | CI of a83b9fe |
| calibration_gain_loss_mismatch | at most 0.5 dB, 3 sigma | 0.149 dB | tt, 30 samples | model | CI of a83b9fe |
| model_agreement | within 2 dB | 0.0002 dB | ff_cold | model against extracted | CI of a83b9fe |
| s22_temperature_drift | at most -6 dB, stretch | -12.96 dB | ss_hot | model | CI of a83b9fe |
| stability | mu above 1 | 1.0018 | ss_cold | extracted | CI of a83b9fe |
| supply_current | at most 100 mA | 53.3 mA | tt | extracted | CI of a83b9fe |
| function | at least 6 dB after calibration | 7.06 dB | ss_hot band 0 | extracted | CI of a83b9fe |
| startup | at most 1000 ns | 201.1 ns | ss_hot, avdd and dvdd ramping in 1 us | extracted | CI of a83b9fe |
| comparator_offset | sigma at most 3 mV | 1.75 mV | tt, 30 samples | schematic (ta_cmp) | CI of a83b9fe |
| s22_calibrated_stretch | at most -10 dB, stretch | -12.96 dB | ss_hot band 3 | extracted | CI of a83b9fe |
| logic_bench | no failures | 0 |  | RTL | CI of a83b9fe |
| logic_reset | no unknown outputs | 0 |  | RTL | CI of a83b9fe |
| flow_violations | none | 0 |  | routed logic | CI of a83b9fe |
| flow_setup_slack | at least 0 ns | 2.457 ns | slow | routed logic | CI of a83b9fe |
| flow_hold_slack | at least 0 ns | 0.169 ns | fast | routed logic | CI of a83b9fe |
| core_s22 | at most -8 dB | -12.96 dB | ss_hot band 3 | extracted | ta_core configuration, CI of a83b9fe |

## Typical curves

Curves at tt, from `make datasheet` on the tree of 35dbe89 (extracted), where band 2 calibrated to code 2, and
the model against the transistors from the sign-off run of CI of bc804fd; `make plots` draws them.

![S22 and gain against frequency at the calibrated code of each band](s_parameters.png)

![Transducer gain at the band centre against code; the open circle is the code the loop chose](codes.png)

![Calibration in band 1: output and code against time](calibration.png)

![Gain change against output power at the band centre and the chosen code](compression.png)

![Least stability factor over bands and codes against frequency at each corner (make datasheet)](stability.png)

![S22 at 2.0 GHz against code in band 1, model and transistors, and the code each loop chose (sign-off run at tt, CI of bc804fd)](agreement.png)

![Layout of ta_core](ta_core_layout.png)

## Further figures

| figure | band 0 | band 1 | band 2 | band 3 | source |
|---|---|---|---|---|---|
| calibrated code | 11 | 6 | 3 | 0 | extracted |
| S22 at the band centre (dB) | -22.1 | -22.8 | -25.1 | -22.3 | extracted |
| worst S22 within 100 MHz of the centre (dB) | -8.0 | -9.1 | -9.1 | -12.0 | extracted |
| transducer gain at the centre (dB) | 8.85 | 9.05 | 9.17 | 9.25 | extracted |
| output 1 dB compression point (dBm) | 11.1 | 11.4 | 11.6 | 11.7 | extracted |
| output power over avdd power at 6 dBm (%) | 2.32 | 2.32 | 2.32 | 2.32 | extracted |

These are from `make datasheet` at tt on the tree of 35dbe89 (9 min on 8 cores), except band 2's code, S22 and
gain, which are from `cal` at tt in CI of a83b9fe. That `make datasheet` run calibrated band 2 to code 2, and
band 2's other figures in the table were taken at code 2. The efficiency is the
differential output power over the whole avdd power (amplifier, bias and control circuits).

| figure | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|
| supply current, avdd and dvdd (mA) | 53.5 | 52.7 | 53.0 | 53.7 | extracted, `make datasheet` on 35dbe89 |
| least stability factor mu | 1.0020 | 1.0018 | 1.0018 | 1.0021 | extracted, `make datasheet` on 35dbe89 |
| comparator input noise, rms (uV), an estimate from .noise | 295 | 343 | 232 | 255 | schematic (ta_cmp), model bench, CI of bc804fd |
| comparator decision time at 100 uV (ns) | 1.03 | 1.59 | 4.51 | 0.72 | schematic (ta_cmp), `make cmp-decision` on b4fedef |
| comparator decision time at 1 mV (ns) | 0.97 | 1.45 | 1.88 | 0.69 | schematic (ta_cmp), `make cmp-decision` on b4fedef |

The comparator's noise is taken at the start of its evaluation: its drains are held a quarter of the latch
threshold below dvdd and its latch nodes at dvdd, and the input noise from .noise is weighted by the
integrator's response over the time the drains take to fall by that threshold (0.08 to 0.18 ns). The decision
time runs from the core's cmp_clk pin to its cmp pin through the core's buffers, after a decision of the other
sign; the logic's timing allows 7 ns.

| figure | value | source |
|---|---|---|
| comparator offset, sigma | 1.75 mV (tt, 30 samples), 1.60 mV (ss_cold, 300 samples) | schematic, CI of bc804fd and `make crossings` on 25750a9 |
| detector offset, held A less held B, sigma | 0.063 mV (tt, 30 samples) | schematic, `make crossings` on 25750a9 |
| detector offset without mismatch, band 1, tone at the centre and 6.25 MHz off it | 0.002 and 0.239 mV (tt), 0.014 and 0.151 mV (ss_hot), 0.005 and -0.429 mV (ss_cold), 0.001 and -0.994 mV (ff_cold) | schematic, nominal `model` runs in CI of 6124256 |
| the same from `detos` at 2.0 GHz | -0.0001 and 0.617 mV (tt), -0.0006 and -0.216 mV (ss_hot), 0.000 and -0.371 mV (ss_cold), -0.0001 and 1.043 mV (ff_cold) | schematic, `signoff sim characterise/crossings.toml detos` on 6f8fa62 |
| output noise, differential at 1.8 GHz, band 0 | 2.79 nV/rtHz at code 11 with each on switch's thermal noise added by hand, 1.59 nV/rtHz at code 0; an estimate from .noise | extracted, model bench at tt, CI of bc804fd |
| area of the drawn core | 0.158 mm2 (157,533 um2) | layout, CI of bc804fd |

Every band centre is a multiple of the 50 MHz clock, so with the tone at the centre holds A and B open at the
same RF phase. A tone 6.25 MHz off the centre samples the detector's ripple at another phase in each hold, and
the model's loss takes the worse of the two replays.

`make touchstone` writes the core's S-parameters with its tank at each band's calibrated code (1.0 to 3.5 GHz,
four ports of 50 ohm: inputs 1 and 2, outputs 3 and 4) to build/touchstone after `make datasheet`.

## Into a mismatched load

The loop maximises the output swing into whatever load it sees, so the match holds only as far as the load at
start-up is 100 ohm (50 ohm per side). Into another load the loop moves the code, and the amplifier's own S22 (50
ohm reference) and the gain at that code change. The table is the model's replay of the calibration into loads of
each VSWR at 12 phases, with the corner's own detector and comparator offsets, the worst over the phases and the
four bands (nominal `model` runs in CI of 6124256, from the AC runs of the extracted core).

| corner | VSWR 1.5: S22 (dB), gain (dB), code moved | VSWR 2 | VSWR 3 |
|---|---|---|---|
| tt | -10.74, 8.62, 2 | -7.39, 8.25, 3 | -4.83, 7.46, 5 |
| ss_hot | -10.12, 6.91, 2 | -7.24, 6.34, 3 | -4.37, 5.31, 5 |
| ss_cold | -9.69, 9.50, 2 | -7.63, 8.97, 3 | -4.92, 8.00, 4 |
| ff_cold | -12.66, 9.68, 2 | -8.40, 9.29, 4 | -4.63, 8.49, 6 |

The gain is the transducer gain into the mismatched load. Each run's log lists the code at each phase in every
band.

## Maximum ratings

The kit's documentation (SkyWater PDK, Device details) gives the ranges in which its device models hold: VDS and
VGS of 0 to 1.95 V for the 1.8 V devices, VDS of 0 to 11 V and VGS of 0 to 5.5 V for the g5v0d10v5 devices.
`make ratings` drives band 3 at its code of highest gain at 2.4 GHz in 1 dB steps, from the drive for 6 dBm out
to 10 dB above it, and takes the peak VDS, VGS and VGD of every device of the drawn core's RF path over the last
10 ns of each 40 ns run: the common-source devices, the cascodes, the array switches, their pull-downs and
pull-ups, and the feedback switches (154 devices of the extracted netlist). The rated output is the largest
output power at which every one of them stays within its range.

| corner | OP1dB at 2.4 GHz (dBm) | rated output (dBm) | limited by | common-source drain at 6 dBm (V) | at OP1dB (V) |
|---|---|---|---|---|---|
| tt | 11.8 | above 13.7 | none in the sweep | 1.50 | 1.77 |
| ss_hot | 9.9 | 11.75 | common-source gate, VGS (n side) | 1.38 | 1.63 |
| ss_cold | 11.4 | above 13.6 | none in the sweep | 1.37 | 1.60 |
| ff_cold | 12.1 | above 14.0 | none in the sweep | 1.41 | 1.63 |
| ff, 3.6 V, 105 C, high passives | 11.0 | above 13.2 | none in the sweep | 1.54 | 1.81 |

These come from `make ratings` on 35dbe89 (extracted), and the drain at 6 dBm from `comp` in CI of bc804fd (the
crossing from `signoff sim characterise/crossings.toml comp` on 35dbe89). The crossing is ff, 3.6 V, 105 C
with high passives, where before the cascode gate was lowered (0c5ed15 with the earlier ta_bias) the drain
reached 1.95 V at 9.2 dBm, below OP1dB. Not checked: bulk and junction voltages, the detector's followers,
ta_ctrl, ta_bias, ta_cmp and the standard cells, the capacitors and resistors, and bands 0 to 2.

## Output bus

The extraction holds capacitance only. The array's output bus is estimated from the drawn geometry by
`layout/bus.py` at 0.0300 nH and 0.099 ohm on the p side and 0.0296 nH and 0.097 ohm on the n side, weighted by
where the capacitance sits at code 15 (35dbe89). With the estimate in series with the array, `make bus` at the
four corners and six crossings of the specification's ranges moves the code of highest gain down by at most 2,
and keeps S22 at -10.51 dB or better (ss_hot band 3) and the gain at 6.40 dB or more (x_ss_rclow_hot band 0).
Band 3 then sits at code 0 at every corner and crossing, with no code to spare below it. The whole table is in
doc/crossings.md.

## The model over mismatch

`make model-sweep` on b4fedef ran the model over 300 mismatch samples at each corner (characterise/model.toml;
the tables come from `python3 characterise/table.py model_sweep`). Each sample simulates its own comparator
and detector offsets and the output node's admittance at -40, 27 and 105 C and replays the calibration of all
four bands; the loss is the worst over bands and temperatures, and the offsets are at the corner's temperature.

| corner | samples with figures | mean loss (dB) | loss, 3 sigma (dB) | largest loss (dB) | comparator offset, sigma (mV) | detector offset, sigma (mV) |
|---|---|---|---|---|---|---|
| tt | 292 of 300, and 8 run again | 0.0228 | 0.094 | 0.126 | 1.62 | 0.057 |
| ss_hot | 300 | 0.0375 | 0.153 | 0.118 | 1.63 | 0.033 |
| ss_cold | 300 | 0.0375 | 0.153 | 0.118 | 1.66 | 0.070 |
| ff_cold | 300 | 0.0371 | 0.135 | 0.163 | 1.61 | 0.076 |

The limits are 0.5 dB (3 sigma), 3 mV and 1.5 mV. The nominal runs give the model against the transistors
within 0.0003 dB and a drift of -13.74 dB at worst (ss_hot and ss_cold). The run failed on 8 samples at tt
(41 to 48): they ran past the bench's 15 minutes while CI ran beside them at a higher priority, and the run's
verdict is SIGNOFF FAIL. Those eight were run again alone with the same seeds (`signoff sim`, 48 samples at
tt), all met, and the tt line includes them. ss_hot and ss_cold differ only in temperature, and each sample
replays at all three temperatures with the same seed, so their losses are the same runs'.

## Open items

Every row of the specification is met. These are still open, from the pending list:

- The last `make model-sweep` ended SIGNOFF FAIL on eight time-outs at tt, caused by CI running beside it;
  those samples, run again alone, meet every limit, but a whole clean run has not been repeated, and the sweep
  predates the redrawn array and the lowered cascode gate.
- Five design budgets of the review are missed while the rows they serve are met: the array's loss at code 15
  at ss_hot (438 ohm against 500 ohm), the gain at ss_hot (7.15 dB against a 9 dB target), the swing during
  calibration at ss_hot (0.25 to 0.29 V against a 0.3 V floor), the output bus's resistance (0.099 and
  0.097 ohm per side against 0.05 ohm) and a code to spare below band 3, which sits at code 0 at tt, ss_hot
  and ss_cold.
- The sign-off sees no inductance or resistance of the output bus; `make bus` stands in for it.
