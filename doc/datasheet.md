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

The sign-off corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 105 C, high passives), ss_cold (3.0 V, -40 C, high
passives) and ff_cold (3.6 V, -40 C, low passives).

## Calibration

While cal_en is low the logic is held in reset, done is low and the code is the band's start code (12, 7, 3 and
0 for bands 0 to 3), with or without a clock. When cal_en rises, its release passes two synchroniser flops, and
the loop bisects the array: it holds the output amplitude at two probe codes, compares them, and keeps the half
that holds the larger. Five comparisons of six clocks each give done at most 32 clocks (640 ns) after cal_en
rises, and the code then stays fixed until cal_en falls or the band pins change. A band change while cal_en is
high restarts the calibration; the previous code and done stay on the pins for up to three clocks before the
restart. With no tone at the input the loop still finishes in 32 clocks, at code 0 or code 15.

## Results

| figure | limit | worst value | where | source | run |
|---|---|---|---|---|---|
RESULTS

## Typical curves

Curves at tt, from `make datasheet` on commit b81c887 unless named otherwise; `make plots` draws them.

![S22 and gain against frequency at the calibrated code of each band](s_parameters.png)

![Transducer gain at the band centre against code; the open circle is the code the loop chose](codes.png)

![Calibration in band 1: output and code against time](calibration.png)

![Gain change against output power at the band centre and the chosen code](compression.png)

![Least stability factor over bands and codes against frequency at each corner (make datasheet)](stability.png)

MODELPLOT

![Layout of ta_core](ta_core_layout.png)

## Further figures

| figure | band 0 | band 1 | band 2 | band 3 | source |
|---|---|---|---|---|---|
| calibrated code | 11 | 6 | 3 | 0 | extracted |
| S22 at the band centre (dB) | -20.8 | -20.8 | -26.7 | -22.8 | extracted |
| worst S22 within 100 MHz of the centre (dB) | -7.8 | -8.8 | -11.4 | -12.7 | extracted |
| transducer gain at the centre (dB) | 8.95 | 9.14 | 9.28 | 9.34 | extracted |
| output 1 dB compression point (dBm) | 11.2 | 11.5 | 11.7 | 11.9 | extracted |
| output power over avdd power at 6 dBm (%) | 2.31 | 2.31 | 2.32 | 2.32 | extracted |

These are from `make datasheet` at tt on commit b81c887. The efficiency is the differential output power over
the whole avdd power (amplifier, bias and control circuits), 52.0 mA at 3.3 V.

| figure | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|
| supply current, avdd and dvdd (mA) | 53.7 | 52.8 | 53.0 | 53.9 | extracted, `make datasheet` on b81c887 |
| least stability factor mu | 1.0022 | 1.0021 | 1.0020 | 1.0023 | extracted, `make datasheet` on b81c887 |

| figure | value | source |
|---|---|---|
| comparator offset, sigma | 1.75 mV (tt, 30 samples), 1.60 mV (ss_cold, 300 samples) | schematic, CI of 1757b70 and `make crossings` on 25750a9 |
| detector offset, held A less held B, sigma | 0.063 mV (tt, 30 samples) | schematic, `make crossings` on 25750a9 |
NOISEROW
| area of the drawn core | 0.168 mm2 (167,570 um2) | layout, CI of 1757b70 |

`make touchstone` writes the core's S-parameters with its tank at each band's calibrated code (1.0 to 3.5 GHz,
four ports of 50 ohm: inputs 1 and 2, outputs 3 and 4) to build/touchstone after `make datasheet`.

## Open items

OPENITEMS
