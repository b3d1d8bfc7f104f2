# Results

The datasheet (`datasheet.rst`) gathers the key parameters, pins, operating conditions,
overload and power against LO frequency from the CI run of commit 17232cd.

Every reading and block bench simulates the extracted netlists of the drawn wdac and mixer,
and the other blocks as schematics. The extracted columns come from the clean-clone run of
`.ci/run` on commit b3e7a17 (see CI time below). Two things changed after that run, and the
rows they move were run again with `signoff sim` or by hand on the final cells (below the
table): the unit-source diode went back to its full current, and the on-LO tone's RF phase
moved to 98 degrees. The schematic columns come from `signoff sim` on commit 64e3325,
with the wdac and mixer as schematics and their main wire loads estimated, before the keeper
slice, the comparator's new latch and the cut bias currents. The model's figures are in
their own table below.

| Row | Limit | Schematic typ | Schematic slow | Schematic fast | Extracted typ | Extracted slow | Extracted fast |
|---|---|---|---|---|---|---|---|
| I/Q codes |  | 127/127, 171/85, 127/126, 127/127 | 127/127, 168/77, 127/125, 127/127 | 127/127, 169/96, 127/126, 127/127 | 127/127, 158/87, 127/126, 127/127 | 127/127, 157/83, 127/126, 127/127 | 127/127, 160/102, 128/127, 127/127 |
| function_typical, function: tone_lsb | 40 to 120 at typ, 32 to 127 | 60.828 | 64.661 | 52.202 | 50.606 | 53.254 | 41.400 |
| function_flags: flags | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| rejection: reject_db | at least 26 dB | 35.68 | 30.19 | 34.35 | 34.08 | 34.53 | 32.34 |
| reject_analog_db (diagnostic) |  | 32.74 | 32.52 | 32.93 | 34.18 | 32.99 | 35.32 |
| supply_ripple: ripple_lsb | at most 2 LSB | 0 | 0 | 0 | 0 | 0 | 0 |
| power: power_uw | at most 400 uW at typ | 339.4 | 289.8 (not judged) | 398.7 (not judged) | 332.7 | 283.1 (not judged) | 387.9 (not judged) |
| power_1ghz: power_1ghz_uw | at most 400 uW at typ | not run | not run | not run | 385.7 | 326.5 (not judged) | 453.1 (not judged) |
| iq_balance: iq_ratio | at least 0.7 | 0.955 | 0.82 | 0.738 | 0.775 | 0.682 (missed) | 0.758 |
| iq_gain_balance: iq_gain_ratio | at least 0.9 | not run | not run | not run | 0.988 | 0.990 | 0.967 |

The codes are I/Q for no input, the on-LO tone, the off-LO tone and the ripple reading. The
typical corner is 1.2 V and 27 C, slow is ss, 1.08 V, 0 C with wcs passives, and fast is
ff, 1.32 V, 85 C with bcs passives. In that run the on-LO tone's RF phase was 100 degrees
and the top-plate vector sat at -53.3, -56.7 and -38.0 degrees at typical, slow and fast,
so slow missed iq_balance. The I and Q paths are equal (iq_gain_balance) and only the
vector turns with the corner, over 18.7 degrees of the 20 that a ratio of 0.7 allows.
power_1ghz_uw is power_uw plus the increase of both mixers' LO buffers from 500 MHz to
1 GHz in their own short runs (65.0 to 129.9 uW at typical) over the 64.5 of 79 clocks that
INT is high. A whole-core reading at typical with the LO at 1 GHz, before the bias currents
were cut, drew 434.6 uW against the 437.6 uW that this estimate gave on the same cells
(`failures.rst`, power at the top of the LO band).

On the final cells (commit ee182c2) on-LO readings by hand at 98 degrees read 159/88,
158/84 and 161/102 at typical, slow and fast, so iq_ratio is 0.821, 0.721 and 0.735 against
the no-input codes 127/127 of the run above, and the vectors sit at -51.5, -54.6 and -36.5
degrees. At 97.25 degrees fast read 0.686. The on-LO reading at typical draws 343.5 uW, and
with the buffers' 65.0 and 129.9 uW power_1ghz_uw comes to 396.5 uW. No-input readings by
hand on the same cells read 127/127 at all three corners, and an on-LO reading built by
`pecan_listen.sense` itself matched the hand reading at typical to the microvolt.

The quiet and off-LO readings were also run at reltol 3e-4 at every corner (outside CI, on
commit 5513e2f, whose readings gave the same codes). All 12 codes match those at 3e-3, and
the top-plate differences before the first decision agree within 0.21 mV.

The offset row (10 mismatch samples at typical) is in the block table below. At slow and
fast, `make offset-corners` and the whole-core no-input readings of `make quiet-samples`
are in `offset_corners.rst`.

Block rows from the same clean-clone run of commit b3e7a17, except the four wdac_gain rows,
which come from the clean-clone CI run of commit 17232cd, at reltol 1e-4 with every IF
current read from a charge meter (`failures.rst`, averages of switched currents). Benches that hold the wdac
or a mixer simulate their extracted netlists, and the other blocks are schematics. In the run
of b3e7a17 the unit-source diode ran at a quarter of its current, which moved the IF current
by under 1 percent and the rows below by as little. With the averages that the bench used
before, the final cells read a 1 GHz gain spread of 0.529 dB at fast.

| Row | Limit | typ | slow | fast |
|---|---|---|---|---|
| offset | at most 4 LSB | 0.5 to 2.5 (10 samples) |  |  |
| wdac_gain_spread_500mhz | at most 0.5 dB | 0.136 | 0.17 | 0.173 |
| wdac_phase_spread_500mhz | at most 10 deg | 0.782 | 0.149 | 0.951 |
| wdac_gain_spread_1ghz | at most 0.5 dB | 0.241 | 0.288 | 0.409 |
| wdac_phase_spread_1ghz | at most 10 deg | 1.28 | 0.171 | 1.57 |
| if_drop | at most 0.44 V | 0.315 to 0.333 (1.08 to 1.32 V, 0 to 85 C) | 0.281 to 0.298 (1.08 to 1.32 V, 0 to 85 C) | 0.355 to 0.371 (1.08 to 1.32 V, 0 to 85 C) |
| if_drop_250k | at most 0.44 V | 0.315 to 0.332 (1.08 to 1.32 V, 0 to 85 C) | 0.28 to 0.298 (1.08 to 1.32 V, 0 to 85 C) | 0.355 to 0.37 (1.08 to 1.32 V, 0 to 85 C) |
| if_mirror_drain | at most 50 mV | 1.25 to 14.8 (1.08 to 1.32 V, 0 to 85 C) | 6.23 to 28.4 (1.08 to 1.32 V, 0 to 85 C) | 1.87 to 16.7 (1.08 to 1.32 V, 0 to 85 C) |
| wdac_source_margin_m10 | at least 0 V | 0.254 | 0.0727 | 0.436 |
| wdac_fold_margin_m10 | at least 0 V | 0.111 | 0.124 | 0.0954 |
| wdac_source_margin_m5 | at least 0 V | 0.236 | 0.0561 | 0.418 |
| wdac_fold_margin_m5 | at least 0 V | 0.0573 | 0.0671 | 0.0454 |
| lo_duty | at most 2 % | 0.145 | 0.197 | 0.25 |
| lo_skew | at most 15 ps | 2.71 | 6.07 | 0.498 |
| lo_edge | at most 100 ps | 63.4 | 93.6 | 47.3 |
| cdac_reset_if | at most 0.25 mV | 9.3e-04 | 0.0432 | 4.4e-03 |
| cdac_reset_top | at most 0.25 mV | 7.6e-04 | 0.043 | 5.0e-04 |
| cdac_reset_plate | at most 0.25 mV | 1.2e-03 | 0.0575 | 6.6e-03 |
| cdac_first_cm | at least 0.8 and at most 1.1 V | 0.926 | 0.822 | 1.03 |
| cdac_first_error | at least -0.5 and at most 0.5 LSB | -4.4e-04 | 0.0205 | -0.0254 |
| msb_step_lsb (cdac_settle, diagnostic) |  | 63.4 | 63.4 | 63.3 |
| cdac_first_settle | at most 31.25 ns | 2.55 | 7.15 | 2.1 |
| cdac_msb_settle | at most 15.6 ns | 6.8 | 10.1 | 5.1 |
| cdac_mid_settle | at most 15.6 ns | 3.65 | 6.85 | 2.45 |
| comparator_decision | at most 10 ns | 3.1 | 4.66 | 2.63 |
| comparator_decision_cm_low | at most 10 ns | 3.25 | 4.51 | 2.8 |
| comparator_decision_cm_high | at most 10 ns | 4.78 | 7.55 | 3.66 |
| comparator_sign | at most 0 | 0 | 0 | 0 |
| comparator_offset | at least -3.5 and at most 3.5 mV | -2.45 to 1.95 (10 samples, both comparators) |  |  |
| satdet_threshold_low | at least 0.545 V | 0.608 | 0.608 | 0.599 |
| satdet_threshold_high | at most 0.66 V | 0.608 | 0.608 | 0.599 |
| satdet_false_trip | at most 0 | 0 | 0 | 0 |
| satdet_threshold_low_mismatch | at least 0.545 V | 0.568 to 0.614 (10 samples) |  |  |
| satdet_threshold_high_mismatch | at most 0.66 V | 0.576 to 0.62 (10 samples) |  |  |
| sat_recovery | at most 93.75 ns | 17.9 | 19.4 | 17.6 |
| comparator_kickback | at most 0.25 LSB | 7.5e-05 | 3.8e-05 | 4.2e-04 |
| sat_stop_latency | at least 2.4 and at most 3.6 clocks | 3.23 | 2.63 | 2.8 |
| sat_stop_flag | at least 1 | 1 | 1 | 1 |

The crossed corners of the specification's ranges are in `crossings.rst`. There the satdet
threshold leaves its rows at six crossings, counting mismatch samples, which is listed in
`signoff/pending`. The first-step error of `cdac_settle` stays within -0.027 to +0.022 LSB
at all 11 crossings.

## Real-number model

The model (`model/sensor_core_model.sv`) is fitted at each corner from the block runs of the
`model` bench on the extracted wdac and mixer, and driven by the controller in Icarus. The
figures below come from the clean-clone CI run of commit 17232cd (see CI time), `model` at
the three corners and over 10 mismatch samples at typical. The noise in the
dynamic range is an estimate from .noise of the first stage and mirrors, chopped by the
square LO and integrated over the window, with the quantization of both codes.

| Figure | Limit | typical | slow | fast |
|---|---|---|---|---|
| dr_db, 250 kHz mode, mean over 0.1 to 1.0 GHz | at least 25 (stretch 28) | 45.75 | 44.29 | 45.15 |
| p1db_dbm, lowest over the band | stretch, at least -3 | -5.78 | -7.22 | -4.72 |
| p1db at 500 MHz, 500 kHz mode (dBm / LSB) | | -5.65 / 78.1 | -6.36 / 76.3 | -4.46 / 75.3 |
| reject_db, 500 MHz, 500 kHz mode, worst of 8 tone phases | at least 26 (10 samples: 31.03 to 31.57) | 31.18 | 31.70 | 29.72 |
| reject_band_db, codes / top plates, 250 kHz mode | | 28.31 / 33.38 | 28.06 / 33.75 | 27.31 / 33.34 |
| gain at 0.1 and 1.0 GHz against 500 MHz (dB) | | +2.55 / -4.30 | +3.07 / -5.69 | +2.55 / -4.82 |
| On-LO codes, model / extracted core | | 159/87 / 159/88 | 159/83 / 158/84 | 160/99 / 161/102 |
| agree_db, model less transistors, on-LO I² + Q², top plates / codes (dB) | at most 0.5 | +0.120 / +0.133 | +0.169 / +0.226 | +0.250 / +0.371 |

The last row is `sense` in the same run, with the model from its own block runs at each corner
and the RF phase of 98 degrees. The on-LO codes row compares the model bench with whole-core
readings of the same cells run by hand. The controller's OVF
level, 5670 LSB² (75.3 LSB), is the model's 1 dB compression magnitude at 500 MHz at the fast
corner.

## Controller

The controller's rows come from `make flow` and `make logic` on `rtl/sensor_ctrl.sv` of
commit 39c0b72, with the overload level at 6400 LSB² (80 LSB), since moved to 5670 LSB². The flow is the kit's stock
ORFS flow with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty and a 5% derate on
cell and net delays, and it took 5.5 to 9.5 minutes on two cores in our runs, the longest
beside the readings of a CI run.

| Row | Limit | Figure |
|---|---|---|
| logic_setup_slack | at least 0 ns | 1.816 (slow), 2.936 (fast) |
| logic_hold_slack | at least 0 ns | 0.288 (slow), 0.122 (fast) |
| logic_violations | at most 0 | 0 routing DRC, 0 antenna, 0 KLayout markers |
| logic_reset | at most 0 | 0 unknown output bits in 179,416 clocks (25,835,832 bits) |
| logic_reset_checks | at most 0 | 0 |
| logic_overload | at most 0 | 0 failed of 5,170 checks |

The routed controller has 935 cells and 103 flip-flops, 13,185 um² of cells on a die of
40,369 um². The KLayout deck also reports the seven global density rules (AFil.g, GFil.g,
M1.j to M5.j), which are judged over the whole chip and are not counted. The overload level
and the saturated readings behind it are in `overload.rst`, and `sat_stop` shows SAT
ending an integration through the controller at every corner (INT falls 2.67, 3.20 and 3.16
clocks after SAT at typical, slow and fast, OVF set, `signoff sim` on the deck of commit
1b86d7b).

![routed controller](controller.png)

## Drawn blocks

| Figure | wdac | mixer |
|---|---|---|
| DRC (PDK KLayout deck) | 0 errors | 0 errors |
| LVS | matched | matched |
| Area | 24,478 um² | 2,844 um² (131 by 22 um) |
| Block rows, typ / slow / fast | wdac_feedthrough 0.086 / 0.049 / 0.229 slices (at most 0.5) | mixer_mirror_k 0.0499 / 0.0491 / 0.0508 (0.0475 to 0.0525), mixer_lag 40.5 / 55.3 / 39.4 deg (at most 60) |

`signoff run signoff/wdac.toml` and `signoff run signoff/mixer.toml` end in SIGNOFF PASS on
the layout script, wdac, mixer and bias of commit ee182c2 (run from a working copy before
that commit, with the replicas at a quarter current and the lighter LO first stage), with
the planted layout fault caught by LVS. The clean-clone run of commit b3e7a17 ended in
SIGNOFF PASS for the mixer. The wdac was 24,774 um² with its replicas at full current.


## CI time

The clean-clone run of `.ci/run` on commit 17232cd, with an empty HOME and nothing else on
the machine, took 56.5 minutes (3,391 s) on the 8 cores and ended in SIGNOFF PASS for
`signoff/mixer.toml`, `signoff/sensor.toml` and `signoff/wdac.toml`. CPU minutes by bench,
read from the CPU time of the ngspice and vvp processes in the run folders every 5 s (about
415 in all; the Python drivers and the flow, which runs in its own folder, are not in it):

| Bench | CPU minutes |
|---|---|
| `sense`, 15 readings, 6 LO buffer runs and the model's block runs at 3 corners | 251.8 |
| `model`, 3 corners and 10 samples | 70.6 |
| `offset`, 10 samples | 42.2 |
| `wdac_gain`, 3 corners at reltol 1e-4 | 18.4 |
| `sat_stop`, 3 corners | 8.0 |
| `comparator_offset`, 10 samples of both comparators | 7.9 |
| `if_common_mode` | 2.8 |
| `wdac_headroom`, `comparator_kickback`, `cdac_settle` | 2.4, 2.3, 2.0 |
| `logic` (three Icarus benches) and the planted faults | 1.0 and 1.0 |
| `lo_buffer`, `comparator_decision`, `satdet_threshold`, `signoff/mixer.toml`, `signoff/wdac.toml` | 1.3 |

The earlier run of commit ef4b22f, also alone on the machine, took 46 minutes (344.5 CPU
minutes) with a third of the model's rows not yet built.
