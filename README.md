# taitune

taitune is a differential driver amplifier for 1.8 to 2.4 GHz on SKY130 whose output calibrates itself to a
100 ohm match in four bands (1.8, 2.0, 2.2 and 2.4 GHz). The output is matched by resistive feedback around a
common-source stage with a parallel resonance at the output node. The band pins switch the feedback resistance,
and a 4-bit MIM array tunes the resonance. At start-up a calibration loop finds the code at which the output
swing peaks, which is also where S22 is best. It runs from avdd (3.0 to 3.6 V) with the comparator and logic on
dvdd (1.8 V), over -40 to 105 C.

```
              band[1:0]                       avdd
                 |                              |
rf_in --> ta_amp (CS + cascode, Rf bank) --+-- ta_tank (lumped L, Q = 8)
            ^ vgb  ^ vcas                  +-- ta_capbank (4-bit MIM array) <-- code[3:0]
            |      |                       |                                       ^
ibias --> ta_bias -+-- vbdet, vndet        +--> rf_out (ac-coupled 100 ohm load)   |
                         |                 |                                       |
                         +--------> ta_det (follower, holds A and B)               |
                                          |                                        |
                                   ta_cmp (StrongARM) --> ta_cal (SystemVerilog) --+--> done
```

| block | source | function |
|---|---|---|
| ta_amp | xschem/ta_amp.sch | common-source nfet_01v8 with an nfet_g5v0d10v5 cascode, 24 mA per side, switched res_high_po feedback bank behind a MIM block |
| ta_capbank | xschem/ta_capbank.sch | binary-weighted differential cap_mim_m3_1 array with thick-oxide switches and level shifters |
| ta_bias | xschem/ta_bias.sch | cascoded mirror of the 100 uA bench current with a replica of one amplifier finger |
| ta_det | xschem/ta_det.sch | AC-coupled thick-oxide source-follower peak detector with two hold capacitors |
| ta_cmp | xschem/ta_cmp.sch | StrongARM comparator with an SR latch |
| ta_tank | spice/ta_tank.spice | lumped model of the output inductor (0.76 nH per side, Q = 8), outside the drawn core |
| ta_cal | rtl/ta_cal.sv | window-bisection calibration logic, joined to the transistors through d_cosim on Icarus |
| top level | spice/taitune.spice | taitune_core (the analog blocks) and taitune (with the logic, its bridges and standard-cell drivers) |

## Results

Every figure below comes from the whole sign-off run of 2026-12-21 (`signoff run signoff/taitune.toml`, as
`make test` runs it) on the tree of commit 11a43d0, with every block simulated from its schematic (no layout
is drawn yet). Worst means the worst case over the corners tt, ss_hot, ss_cold and ff_cold and the four
bands, unless a corner is named.

| row | limit | worst | where | source |
|---|---|---|---|---|
| calibrated S22 at the band centre | -8 dB or better | -16.7 dB (-31.5 to -16.7) | ss_hot, band 1 | schematic |
| transducer gain at the chosen code | 6 dB or more | 8.2 dB (8.2 to 11.0) | ss_hot, band 0 | schematic |
| compression at 6 dBm out, 2.4 GHz | 1 dB or less | 0.19 dB | ss_hot | schematic |
| calibration time after cal_en | 1000 ns or less | 625.5 ns | ss_hot and ss_cold | schematic |
| gain at the chosen code below the best code's | 0.3 dB or less | 0.095 dB | ss_hot, band 1 | schematic |
| stability factor mu, 10 MHz to 10 GHz, both modes | above 1 | 1.0026 | ff_cold, band 3, code 15, 10 GHz | schematic |
| supply current at 3.3 V, 27 C | 100 mA or less | 52.0 mA | tt | schematic |
| whole circuit, gain after done at tt | 6 dB or more | 9.8 dB | tt, band 0 | schematic |
| whole circuit, gain after done | 6 dB or more | 8.1 dB | ss_hot, band 0 | schematic |
| supply current settled after a 1 us ramp | 1000 ns or less | 185 ns | ss_hot | schematic |
| comparator offset sigma, 30 samples | 3 mV or less | 1.86 mV | tt | schematic |
| calibrated S22, stretch | -10 dB or better | -16.7 dB | ss_hot, band 1 | schematic |
| gain loss at 3 sigma over mismatch | 0.5 dB or less | not measured | | model, not built |
| model against transistors, S22 at 2.0 GHz | 2 dB or less | not measured | | model, not built |
| S22 after warming from -40 to 105 C, stretch | -6 dB or better | not measured | | model, not built |
| logic bench, reset test, flow | no failure, no slack below 0 | not measured | | not built |

The specification binds S22, gain and stability on the extracted core. Until ta_amp and ta_capbank are drawn,
these are schematic figures, and the layouts and the configuration that will judge the extracted core stand on
the pending list (signoff/pending). The model rows and the logic's bench, reset test and flow are not built yet
and are listed there too. The sign-off ended SIGNOFF OPEN: every failed item is on that list.

## Use

`make` builds the netlists and the logic, then runs the whole circuit calibrating itself at tt in each band and
prints its figures. `make test` runs the unit tests, the Icarus test of the search and the sign-off:

```
make
make test
```

The sign-off is `signoff`, a tool that the project needs on the machine (with ngspice 45 with d_cosim, Icarus,
xschem and the sky130A kit under `PDK_ROOT`). `make test` runs `signoff run signoff/taitune.toml` whole and
prints the pending list, signoff/pending. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failed item is on the pending list.

The block runs behind the design review are make targets: `make amp-rfb` (feedback resistance per band at tt
and ss_cold), `make capbank-ac` (C and parallel R per side at every code, tt and ss_hot) and
`make capbank-settle` (switch-end settling after a code step at ss_cold).

## Layout of the tree

| folder | contents |
|---|---|
| xschem | leaf-cell schematics and symbols, written from the size tables in tools by `make schematics` |
| tools | the size tables of the leaf cells and the writer of their schematics |
| spice | the tank model and the top level |
| rtl | the calibration logic and its d_cosim wrapper |
| benches | ngspice testbenches and the command benches of the sign-off |
| taitune | measurement code that the benches use |
| tests | unit tests, the Icarus search test, test inputs (cases) and planted faults |
| signoff | the sign-off configuration, the locked specification table and the pending list |
| doc | the design review table and the design failures |
