# taitune

taitune is a differential driver amplifier for 1.8 to 2.4 GHz on SKY130 whose output calibrates itself to a
100 ohm match in four bands (1.8, 2.0, 2.2 and 2.4 GHz). The output is matched by resistive feedback around a
common-source stage with a parallel resonance at the output node. The band pins switch the feedback resistance,
and a 4-bit MIM array tunes the resonance. At start-up a calibration loop finds the code at which the output
swing peaks, which is also where S22 is best. It runs from avdd (3.0 to 3.6 V) with the comparator and logic on
dvdd (1.8 V), over -40 to 105 C.

```
                 band[1:0]                          avdd
                     |                                |
                  ta_ctrl (level shifters, drivers)   ta_tank (lumped L, Q = 8)
                     |              |                 |
         +-----------v--------------v-----------------+---------+
rf_in -->| ta_amp (CS + cascode, Rf bank)  ==  ta_capbank (MIM array) |--> rf_out (ac-coupled 100 ohm load)
         |        ta_core, drawn and extracted                  |
         +--------^--------------------------------------+------+
                  | vgb, vcas                            |
ibias --> ta_bias +-- vbdet, vndet --> ta_det (follower, holds A and B)
                                              |
                                       ta_cmp (StrongARM) --> ta_cal (SystemVerilog) --> code[3:0], done
```

| block | source | function |
|---|---|---|
| ta_core | spice/ta_core.spice, layout/ta_core.tcl | the drawn core: ta_amp and ta_capbank joined on the output nodes, laid out in Magic from the kit's device generators |
| ta_amp | xschem/ta_amp.sch | common-source nfet_01v8 with an nfet_g5v0d10v5 cascode, 24 mA per side, switched res_high_po feedback bank behind a MIM block |
| ta_capbank | xschem/ta_capbank.sch | binary-weighted differential cap_mim_m3_1 array with thick-oxide switches and their switch-end network |
| ta_ctrl | xschem/ta_ctrl.sch | level shifters of the band and code pins, switch gate drivers and the pull-up pulse, schematic |
| ta_bias | xschem/ta_bias.sch | cascoded mirror of the 100 uA bench current with a replica of one amplifier finger |
| ta_det | xschem/ta_det.sch | AC-coupled thick-oxide source-follower peak detector with two hold capacitors |
| ta_cmp | xschem/ta_cmp.sch | StrongARM comparator with an SR latch |
| ta_tank | spice/ta_tank.spice | lumped model of the output inductor (0.665 nH per side, Q = 8), outside the drawn core |
| ta_cal | rtl/ta_cal.sv | window-bisection calibration logic, joined to the transistors through d_cosim on Icarus |
| model | model/taitune.py, benches/model_runs.py | the output node's admittance from AC runs of the extracted core, and the calibration replayed over temperature, bands and mismatch |
| top level | spice/taitune.spice | taitune_core (the analog blocks) and taitune (with the logic, its bridges and standard-cell drivers). ngspice does not expand $ROOT in the d_cosim card's path and lowers its case, so the path must be replaced by that of the image that make builds (build/ta_cal.vvp), in lower case, or taitune runs without its logic. The benches link the image into their run folder as ./ta_cal.vvp |

The layout of ta_core is 0.158 mm2: the input network and feedback bank at the bottom, the power stage above it,
the output bus on the power stage's output band, and the capacitor array above that in three short columns fed
from the band, each mirror-symmetric about the differential axis. The extraction holds capacitance only, so the
bus's series inductance and resistance are estimated from the drawn geometry by layout/bus.py, from the file
build/layout/ta_core.bus that the layout script writes beside the GDS.

![ta_core](doc/ta_core_layout.png)

## Results

The rows of the specification with their worst figure over the four corners, all from `.ci/run` on a clean clone
of commit a83b9fe (42 minutes on 8 cores, against an aim of 30; see the pending list). The full datasheet, with the curves and the run behind each figure, is
doc/datasheet.md. The pending list says what is not yet met.

| row | limit | worst figure | where | source, run |
|---|---|---|---|---|
| s22_calibrated | at most -8 dB | -12.96 dB | ss_hot band 3 | extracted, CI of a83b9fe |
| gain | at least 6 dB | 7.15 dB | ss_hot band 0 | extracted, CI of a83b9fe |
| compression | at most 1 dB at 6 dBm, 2.4 GHz | 0.23 dB | ss_hot | extracted, CI of a83b9fe |
| calibration_time | at most 1000 ns | 725.5 ns | ss_hot band 0 | extracted, CI of a83b9fe |
| calibration_gain_loss | at most 0.3 dB | 0.034 dB | ss_cold band 2 | extracted, CI of a83b9fe |
| calibration_gain_loss_mismatch | at most 0.5 dB, 3 sigma | 0.149 dB | tt, 30 samples | model, CI of a83b9fe |
| model_agreement | within 2 dB | 0.0002 dB | ff_cold | model against extracted, CI of a83b9fe |
| s22_temperature_drift | at most -6 dB, stretch | -12.96 dB | ss_hot | model, CI of a83b9fe |
| stability | mu above 1 | 1.0018 | ss_cold | extracted, CI of a83b9fe |
| supply_current | at most 100 mA | 53.3 mA | tt | extracted, CI of a83b9fe |
| function | at least 6 dB after calibration | 7.06 dB | ss_hot band 0 | extracted, CI of a83b9fe |
| startup | at most 1000 ns | 201.1 ns | ss_hot, avdd and dvdd ramping in 1 us | extracted, CI of a83b9fe |
| comparator_offset | sigma at most 3 mV | 1.75 mV | tt, 30 samples | schematic (ta_cmp), CI of a83b9fe |
| s22_calibrated_stretch | at most -10 dB, stretch | -12.96 dB | ss_hot band 3 | extracted, CI of a83b9fe |
| logic_bench | no failures | 0 | | RTL, CI of a83b9fe |
| logic_reset | no unknown outputs | 0 | | RTL, CI of a83b9fe |
| flow_violations | none | 0 | | routed logic, CI of a83b9fe |
| flow_setup_slack | at least 0 ns | 2.457 ns | slow | routed logic, CI of a83b9fe |
| flow_hold_slack | at least 0 ns | 0.169 ns | fast | routed logic, CI of a83b9fe |
| core_s22 | at most -8 dB | -12.96 dB | ss_hot band 3 | extracted, ta_core configuration, CI of a83b9fe |

The start-up figure is for avdd and dvdd ramping from 0 in 1 us, as in the start-up testbench. A faster ramp
overshoots the bias and settles later, and no testbench covers it.

The runs outside CI, at the crossings of the specification's ranges and over mismatch, are recorded in
doc/crossings.md.

## Use

`make` builds the netlists, the logic and the layout with its extracted netlist, then runs the whole circuit
calibrating itself at tt in each band, the four bands at once, each into build/cal/band_N, and prints each
band's figures as that band ends. It fails if any band fails. `make test` runs the unit tests, the Icarus
benches of the logic and the sign-off of both configurations:

```
make
make test
```

The sign-off is `signoff`, a tool that the project needs on the machine (with ngspice 45 with d_cosim, Icarus,
xschem, Magic, Netgen, KLayout and the sky130A kit under `PDK_ROOT`). `make test` runs `signoff run` whole on
signoff/ta_core.toml (the drawn core: DRC, LVS and its S22 with the tank) and on signoff/taitune.toml (every row
of the specification), then prints the pending list, signoff/pending. Only a run whose last line is SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failed item is on the pending list.

`make layout` writes build/layout/ta_core.gds and the netlist that the benches simulate,
build/layout/ta_core.spice. The layout picture above comes from `make doc/ta_core_layout.png`.

`make flow` takes the calibration logic (rtl/ta_cal.sv) through the stock OpenROAD flow under `FLOW_HOME` on
sky130hd to a routed GDS in build/flow, with a 20 ns clock, the slow and fast corners and a 5 % derate. The
sign-off's `flow` bench runs it and prints its routing and antenna violations and its worst setup and hold slack.

Runs outside CI are make targets: `make datasheet` (the curves of the datasheet, from characterise/datasheet.toml),
`make plots` (the datasheet's plots in doc/), `make touchstone` (the core's S-parameters at each band's calibrated
code, in build/touchstone), `make model-sweep` (the model over 100 samples at every corner, from
characterise/model.toml, whose tables `python3 characterise/table.py model_sweep` prints), `make crossings` (each block's shortest bench at the crossings of the
specification's ranges, the long mismatch runs and the bias sweep, from characterise/crossings.toml, recorded in
doc/crossings.md from the tables of `python3 characterise/table.py`), `make amp-rfb`, `make capbank-ac` (extracted
and schematic), `make capbank-settle`, `make bias-loop`, `make cmp-decision` (the comparator's decision time
at each corner), `make bus` (the core at every corner and crossing with and without the bus estimate in series
with the array, from characterise/bus.toml; `BUS=` names another geometry file; the table is
`python3 characterise/table.py bus`) and `make ratings` (the output power swept at 2.4 GHz with every device of
the RF path against its kit range at the four corners and the crossing ff, 3.6 V, 105 C, high passives, from
characterise/ratings.toml; the table is `python3 characterise/table.py ratings`).

## Layout of the tree

| folder | contents |
|---|---|
| xschem | leaf-cell schematics and symbols |
| layout | the Magic script of ta_core, its extraction and the KLayout picture |
| spice | the drawn core's netlist, the tank model and the top level |
| rtl | the calibration logic and its d_cosim wrapper |
| flow | the OpenROAD flow settings and constraints of the calibration logic |
| model | the Python model of the output node and the replayed calibration |
| benches | ngspice testbenches and the command benches of the sign-off |
| taitune | measurement code that the benches use |
| tests | unit tests, the Icarus benches of the logic, test inputs (cases) and planted faults |
| signoff | the sign-off configurations, the locked specification tables and the pending list |
| characterise | the configurations of the runs outside CI, and the scripts that print their tables and draw the datasheet's plots |
| doc | the datasheet and its plots, the design review table, the design failures and the crossing runs |
