# Crossing runs

`make crossings` runs characterise/crossings.toml outside CI: each block's shortest bench at the four corners of
the specification and at the crossings of its ranges, the long mismatch runs, and the bias sweep of the
compression run. The figures below are from `make crossings` on commit 25750a9 (wall time 16 min on 8 cores);
characterise/table.py prints the tables from that run's build/signoff/crossings/spec/values.csv and its
calibration logs, and the table is pasted here as printed.

Every run simulated the netlist extracted from the drawn core (build/layout/ta_core.spice); signoff's notes name
ta_ctrl, ta_bias, ta_det and ta_cmp as the cells simulated from their schematics. This configuration has no LVS
check, and signoff's own table labels every row "on the schematic".

| corner | process | avdd | temperature | res, cap | dvdd |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 27 C | typical | 1.8 V |
| ss_hot | ss | 3.0 V | 105 C | high | 1.62 V |
| ss_cold | ss | 3.0 V | -40 C | high | 1.62 V |
| x_ss_cold | ss | 3.0 V | -40 C | typical | 1.62 V |
| x_ff_hot_low | ff | 3.0 V | 105 C | typical | 1.62 V |
| x_ss_rclow_cold | ss | 3.0 V | -40 C | low | 1.62 V |
| x_ss_rclow_hot | ss | 3.0 V | 105 C | low | 1.62 V |
| x_ff_rchigh_cold | ff | 3.6 V | -40 C | high | 1.98 V |
| x_ff_rchigh_hot | ff | 3.6 V | 105 C | high | 1.98 V |
| ff_cold | ff | 3.6 V | -40 C | low | 1.98 V |

## Results

Each block's shortest bench by corner (core_match at the code of highest gain in each band, the mismatch rows
as their sigma or per sample):

| row | tt | ss_hot | ss_cold | x_ss_cold | x_ff_hot_low | x_ss_rclow_cold | x_ss_rclow_hot | x_ff_rchigh_cold | x_ff_rchigh_hot | ff_cold |
|---|---|---|---|---|---|---|---|---|---|---|
| cs_drain | 1.343 V | 1.051 V | 1.151 V | 1.151 V | 1.143 V | 1.151 V | 1.051 V | 1.375 V | 1.44 V | 1.375 V |
| side_current | 25.67 mA | 25.21 mA | 25.08 mA | 25.08 mA | 24.95 mA | 25.08 mA | 25.21 mA | 25.72 mA | 26.24 mA | 25.72 mA |
| array_top | 13.12 pF | 14.7 pF | 14.65 pF | 13.1 pF | 13.15 pF | - | - | 14.63 pF | 14.68 pF | - |
| array_step | 0.4172 pF | 0.4882 pF | 0.4902 pF | 0.4144 pF | 0.4184 pF | 0.3457 pF | 0.3443 pF | 0.498 pF | 0.4964 pF | 0.3519 pF |
| array_loss | 819.5 ohm | 443.6 ohm | 743.3 ohm | 943.1 ohm | 617.7 ohm | 1217 ohm | 717.4 ohm | 892.8 ohm | 556.8 ohm | 1458 ohm |
| switch_settle_up | 6.13 ns | 8.406 ns | 6.688 ns | 6.433 ns | 7.074 ns | 6.139 ns | 7.414 ns | 4.949 ns | 6.505 ns | 4.603 ns |
| switch_settle_down | 6.44 ns | 8.932 ns | 7.065 ns | 6.801 ns | 7.476 ns | 6.482 ns | 7.873 ns | 5.128 ns | 6.791 ns | 4.773 ns |
| switch_error_up | -0.0008804 | -0.001506 | -0.0003752 | -0.0002429 | -0.0004408 | 0.0004211 | -0.0002114 | -0.0003722 | -0.003733 | -0.000313 |
| switch_error_down | -0.001616 | -0.002991 | -0.0002831 | -0.0003931 | -0.001966 | 0.0007902 | 0.0003246 | -0.0005685 | -0.008348 | -0.0006125 |
| core_match band=0 | -26.97 dB | -30.02 dB | -25.92 dB | -27.26 dB | -21.45 dB | -27.49 dB | -29.85 dB | -23.84 dB | -26.63 dB | -26.06 dB |
| core_match band=1 | -26.75 dB | -27.93 dB | -34.55 dB | -27.82 dB | -21.55 dB | -42.11 dB | -29.4 dB | -31.94 dB | -31.71 dB | -34.14 dB |
| core_match band=2 | -26.66 dB | -16.24 dB | -23.66 dB | -28.45 dB | -24.92 dB | -24.49 dB | -25.79 dB | -27.3 dB | -22.45 dB | -25.42 dB |
| core_match band=3 | -22.8 dB | -13.74 dB | -16.18 dB | -24.29 dB | -21.52 dB | -27.64 dB | -21.3 dB | -18.62 dB | -15.74 dB | -26.38 dB |
| bias_current | 0.5549 mA | 0.5064 mA | 0.5095 mA | 0.5095 mA | 0.5364 mA | 0.5095 mA | 0.5064 mA | 0.5798 mA | 0.5812 mA | 0.5798 mA |
| bias_drain | 1.383 V | 1.089 V | 1.187 V | 1.187 V | 1.185 V | 1.187 V | 1.089 V | 1.415 V | 1.485 V | 1.415 V |
| bias_loop_overshoot | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % |
| bias_loop_settle | 151.3 ns | 204.2 ns | 164.8 ns | 143.8 ns | 161.8 ns | 124.3 ns | 154.2 ns | 136.8 ns | 173.2 ns | 100.3 ns |
| held_low | 0.9441 V | 0.9294 V | 0.9862 V | 0.9825 V | 0.8997 V | 0.9782 V | 0.9216 V | 0.969 V | 0.9165 V | 0.9593 V |
| held_high | 0.9639 V | 0.9483 V | 1.007 V | 1.003 V | 0.9186 V | 0.998 V | 0.9401 V | 0.9899 V | 0.9358 V | 0.9796 V |
| held_transfer | 0.6615 | 0.6306 | 0.6811 | 0.6716 | 0.6323 | 0.6602 | 0.6167 | 0.6983 | 0.6432 | 0.6788 |
| held_decision | 1.8 V | 1.62 V | 1.62 V | 1.62 V | 1.62 V | 1.62 V | 1.62 V | 1.98 V | 1.98 V | 1.98 V |
| comparator_nominal | 0.003662 mV | -0.003662 mV | 0.003662 mV | 0.003662 mV | -0.003662 mV | 0.003662 mV | -0.003662 mV | -0.003662 mV | 0.003662 mV | -0.003662 mV |
| startup_settle | 195.8 ns | 202.3 ns | 200.6 ns | 152.3 ns | 170.5 ns | 110.9 ns | 116.8 ns | 321.5 ns | 334.6 ns | 163.8 ns |
| detector_offset sigma of 30 samples | 0.06343 mV | - | - | - | - | - | - | - | - | - |
| comparator_offset_cold vcm=0.99, sigma of 300 samples | - | - | 1.6 mV | - | - | - | - | - | - | - |
| comparator_offset_low_cm vcm=0.9, sigma of 300 samples | - | - | - | - | 1.636 mV | - | - | - | - | - |
| calibration_mismatch band=0 sample 1 | - | 0.09878 dB | - | - | - | - | - | - | - | - |
| calibration_mismatch band=0 sample 2 | - | 0 dB | - | - | - | - | - | - | - | - |
| calibration_mismatch band=0 sample 3 | - | 0 dB | - | - | - | - | - | - | - | - |
| calibration_mismatch band=0 sample 4 | - | 0 dB | - | - | - | - | - | - | - | - |
| calibration_mismatch band=0 sample 5 | - | 0 dB | - | - | - | - | - | - | - | - |
| compression_bias ibias_ua=83.3 | - | 0.3072 dB | - | - | - | - | - | - | - | - |
| compression_bias ibias_ua=100 | - | 0.2093 dB | - | - | - | - | - | - | - | - |
| compression_bias ibias_ua=108.3 | - | 0.1894 dB | - | - | - | - | - | - | - | - |

The five calibration samples at ss_hot band 0:

| calibration run | done_ns | code | best_code | loss_db | s22_db | swing_v |
|---|---|---|---|---|---|---|
| ss_hot_band_0_sample_1 | 625.5 | 8 | 9 | 0.09878 | -15.31 | 0.2182 |
| ss_hot_band_0_sample_2 | 625.5 | 9 | 9 | 0 | -30.11 | 0.2174 |
| ss_hot_band_0_sample_3 | 625.5 | 9 | 9 | 0 | -30.02 | 0.2186 |
| ss_hot_band_0_sample_4 | 625.5 | 9 | 9 | 0 | -30.04 | 0.2182 |
| ss_hot_band_0_sample_5 | 625.5 | 9 | 9 | 0 | -30.02 | 0.2184 |

## Reading

- Every row is met at every corner and crossing but one: the array's parallel loss at code 15 is 444 ohm at
  ss_hot against the 500 ohm budget of the review (pending: budget_array_loss).
- The crossing of fast transistors with high passives at 3.6 V and 105 C (x_ff_rchigh_hot) sets the worst
  figure of six rows: the common-source drain (1.485 V in bias_op and 1.44 V in amp_rfb, against 1.5 V; the
  worst corner of the specification, ff_cold, gives 1.415 V), the side current (26.2 mA), the bias current
  (0.58 mA), the capacitance error after a code step (0.0083 LSB) and the start-up (334.6 ns). The drain is the
  one with little margin left, so this crossing is worth a corner of its own for the thin device.
- Slow transistors with low passives at 105 C (x_ss_rclow_hot) set the least array step (0.344 pF) and the least
  detector transfer (0.617); slow transistors with typical passives at -40 C (x_ss_cold) set the least top
  capacitance (13.10 pF). All keep their margins.
- The lowest held level of the detector, 0.90 V, comes at ff with typical passives at 3.0 V and 105 C
  (x_ff_hot_low). The comparator's sigma there is 1.64 mV over 300 samples, and 1.60 mV at ss_cold.
- With mismatch, the whole circuit's calibration at ss_hot band 0 chose the best code in 4 of 5 samples; sample
  1 chose code 8 over code 9 and lost 0.099 dB, with S22 of -15.3 dB, inside both rows.
- Compression at 6 dBm at ss_hot grows from 0.21 dB at the nominal bench current to 0.31 dB at 83.3 uA
  (nominally 20 mA a side) and falls to 0.19 dB at 108.3 uA, so the 24 mA of the review keeps its headroom.
