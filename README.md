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

RESULTS_TABLE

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
| xschem | leaf-cell schematics and symbols |
| spice | the tank model and the top level |
| rtl | the calibration logic and its d_cosim wrapper |
| benches | ngspice testbenches and the command benches of the sign-off |
| taitune | measurement code that the benches use |
| tests | unit tests, the Icarus search test, test inputs (cases) and planted faults |
| signoff | the sign-off configuration, the locked specification table and the pending list |
| doc | the design review table and the design failures |
