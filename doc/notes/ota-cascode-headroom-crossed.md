# OTA cascode headroom at 3.0 V and 85 C

Both OTAs now take the gate of their PMOS folding cascodes (BPC) from a replica referred to VDD, in the same way as the NMOS cascode gate (the note "ota1 and ota2 gain at the low end of the swing"). The folding nodes XN and XP sit VCM/4, about 0.38 V, below VDD at every corner. With the high output at 2.25 V, a 3.0 V supply then leaves the PMOS cascode about 0.37 V. The gain at the ends of the output swing (0.75 and 2.25 V a side) is at least 82.3 dB for ota1 and 81.4 dB for ota2 at the three locked corners and the six crossings.

## Cause

BPC used to come from a long diode (MB6, 1u/9u in ota1 and 1u/18u in ota2) fed from BN through MB5. A long diode runs at a large overdrive, and that overdrive rises when hot, because the mobility falls while the constant-gm bias raises its current. The folding PMOS sources (MP1, MP2) therefore took more drain voltage than they need, and the folding node sat 0.56 V (ss_hot) to 0.61 V (ff_hot_low) below VDD. A 3.0 V supply leaves 0.75 V for the folding PMOS and its cascode together at the 2.25 V output, so the cascode kept only 0.15 to 0.19 V when hot. At 3.6 V the same drop leaves it 0.7 V.

We printed the operating point of ota1 at the swing point of the loop bench in a scratch copy of ota1_loop run with `signoff sim` (schematic of commit 3408cf1, before either cascode servo, 2026-12-20). ota2 gave the same pattern within 15 mV.

| Corner | Sink drain FN | NMOS cascode Vds | Folding node XP | PMOS cascode Vsd | Gain |
|---|---|---|---|---|---|
| tt | 0.474 V | 0.276 V | 2.790 V | 0.540 V | 79.1 dB |
| ff_hot | 0.573 V | 0.172 V | 2.951 V | 0.707 V | 59.2 dB |
| ss_hot | 0.526 V | 0.224 V | 2.444 V | 0.194 V | 61.5 dB |
| ff_hot_low | 0.566 V | 0.181 V | 2.393 V | 0.146 V | 51.1 dB |

The NMOS servo then fixed the low output. The high output still lost gain at 3.0 V and 85 C, to 66.9 dB (ota1) and 63.8 dB (ota2) at ss_hot and to 56.2 and 53.7 dB at ff_hot_low.

## Fix

The servo current (VCM over the four units R1 to R4) is copied by MRS and R7, a repeat of MRC and R5 with its gate on BNC. MRS sinks that current from BPC through MRP, a diode-connected replica of MC3, whose source XR hangs from VDD through one more unit (R6). XR therefore sits VCM/4 below VDD, whatever the process, temperature and supply. MRP has the length of MC3 and its current density at tt, and its source and body sit at the voltages of MC3, so XN and XP follow XR. MB5 and MB6 are removed.

| Device | ota1 | ota2 | Role |
|---|---|---|---|
| MRS | 3.9u/6u | 3.9u/6u | copy of MRC, gate on BNC, sinks the servo current from BPC |
| R7 | rhigh 0.5u/127u | rhigh 0.5u/127u | source resistor of MRS, matches R5 |
| R6 | rhigh 0.5u/127u | rhigh 0.5u/127u | VDD to XR, one 375 kohm unit, so XR = VDD - VCM/4 |
| MRP | 2.6u/2u | 2.7u/2u | replica of MC3, diode on BPC, source on XR |
| MC3, MC4 | 60u/2u (was 30u/1u) | 22u/2u (was 11u/1u) | folding cascodes |
| MP1, MP2 | 6u/3u, m=34 (was 2u/1u) | 3u/3u, m=24 (was 1u/1u) | folding sources |
| MB0, MB1 | 6u/3u, m=2 (was 2u/1u) | 3u/3u, m=2 (was 1u/1u) | IB diode and BN feed, kept equal to MP1 for the mirror |

The new branch closes no loop. It hangs on BNC, which is an output of the servo and not part of its loop, so the servo margins of the earlier note stand.

The bias alone was not enough. With the old MC3 and MP1 sizes, `signoff sim benches/crossed.toml ota1_loop --corner ff_hot_low` (schematic, 2026-12-20) gave 76.6 dB, and ota2_loop 76.0 dB. Both PMOS devices then sit near 0.38 V, where the output conductance of a short hv PMOS is high. Moving XR did not help. With R6 set for drops of 0.30, 0.34, 0.39 and 0.46 V, ota1 gave 75.5, 76.6, 76.6 and 74.2 dB at ff_hot_low.

We swept the lengths in scratch copies of the swing section of ota1_loop and ota2_loop at all nine corners, widths scaled with the lengths. The worst corner was ff_hot_low in every case.

| MC3, MC4 length | MP1, MP2 length | ota1 worst | ota2 worst | ota1 pm_hold at ff_cold |
|---|---|---|---|---|
| 1u | 1u | 76.6 dB | 76.0 dB | 89.9 deg |
| 2u | 1u | 80.1 dB | 79.4 dB | |
| 3u | 1u | 81.4 dB | 80.6 dB | |
| 1u | 2u | 79.2 dB | 78.5 dB | 88.8 deg |
| 2u | 2u | 81.8 dB | 81.0 dB | 77.2 deg |
| 2u | 3u | 82.3 dB | 81.4 dB | 76.2 deg |
| 3u | 2u | 82.7 dB | 81.8 dB | 60.4 deg |

The longer cascode costs differential phase margin in hold and reset, because its gate capacitance loads the folding node. The length of MP1 and MP2 costs about 1 deg. We kept 2u cascodes with 3u sources. The 3u cascodes gave 0.4 dB more but only 60 deg in hold and reset.

## Results

All figures are from the schematic, run on 2026-12-20. The new figures come from `signoff sim benches/crossed.toml ota1_loop ota2_loop --corner ss_hot,ff_cold,ff_hot_low,ss_cold_high,ss_bcs,ff_wcs -j 2` and `signoff sim signoff/clista.toml ota1_loop ota2_loop int1_step int1_gain --corner tt,ss_cold,ff_hot -j 2` on commit 5f75592. The old figures come from scratch runs of the swing section of the same decks with the schematics of commit b918fc8.

| Corner | ota1 old | ota1 new | ota2 old | ota2 new |
|---|---|---|---|---|
| tt | 84.6 | 86.5 | 83.6 | 85.2 |
| ss_cold | 84.2 | 86.5 | 83.0 | 85.0 |
| ff_hot | 82.4 | 83.6 | 81.7 | 82.8 |
| ss_hot | 66.9 | 84.3 | 63.8 | 83.3 |
| ff_cold | 85.3 | 86.2 | 84.1 | 84.9 |
| ff_hot_low | 56.2 | 82.3 | 53.7 | 81.4 |
| ss_cold_high | 85.2 | 86.2 | 84.1 | 84.9 |
| ss_bcs | 81.3 | 85.3 | 79.8 | 83.9 |
| ff_wcs | 84.8 | 85.8 | 84.0 | 84.8 |

These are dc_gain_swing_db in dB, judged by ota1_swing_gain and ota2_swing_gain (at least 80 dB).

Every other row of ota1_loop, ota2_loop, int1_step and int1_gain is met at the locked corners and at the crossings. The worst figures:

| Figure | Limit | Locked corners | Crossings |
|---|---|---|---|
| ota1 pm_deg | 60 deg min | 94.7 (ff_hot) | 91.6 (ff_cold) |
| ota1 cm_pm_deg | 50 deg min | 86.8 (ff_hot) | 82.9 (ff_cold) |
| ota1 pm_hold_deg | 45 deg min | 76.5 (ff_hot) | 76.2 (ff_cold) |
| ota1 cm_pm_hold_deg | 45 deg min | 80.6 (ss_cold) | 78.1 (ff_cold) |
| ota1 pm_reset_deg | 45 deg min | 75.4 (ff_hot) | 75.1 (ff_cold) |
| ota1 dc_gain_db | 80 dB min | 92.7 (ff_hot) | 92.4 (ff_hot_low) |
| ota1 islew_ua | 12.5 uA min | 13.3 (ss_cold) | 14.0 (ss_cold_high) |
| ota2 pm_deg | 60 deg min | 84.7 (ff_hot) | 84.2 (ff_cold) |
| ota2 cm_pm_deg | 50 deg min | 69.3 (ss_cold) | 65.4 (ff_cold) |
| ota2 pm_hold_deg | 45 deg min | 82.4 (ff_hot) | 82.4 (ff_cold) |
| ota2 cm_pm_hold_deg | 45 deg min | 79.6 (ss_cold) | 77.8 (ff_cold) |
| ota2 pm_reset_deg | 45 deg min | 78.5 (ff_hot) | 78.6 (ff_hot_low) |
| int1_step step_error_pct | 0.01 % max | 0.0015 (ss_cold) | 0.0026 (ss_hot) |
| int1_step slew_ns | 250 ns max | 198 (ss_cold) | 185.6 (ss_cold_high) |
| int1_gain gain_error_pct | 0.1 % max | 0.026 (ff_hot) | 0.029 (ff_cold) |

Against the figures before the change, the phase margins in hold and reset fell from 88 to 90 deg to 75 deg (ota1) and 78 deg (ota2), for the reason above. The ss_cold slew current of ota1 fell from 13.9 to 13.3 uA. The gain at the common mode rose from 90.0 to 92.4 dB (ota1) and from 88.8 to 91.0 dB (ota2), worst of all corners. The supply current at tt is 99.0 uA for the ota1 bench and 42.3 uA for the ota2 bench, against 99.3 and 42.1 uA. MRS draws the servo current (about 0.93 uA at tt) in place of MB5, which drew 1.25 uA in ota1 and 0.625 uA in ota2.

## Start-up

BPC now waits for BNC, which waits for the servo. We ran bias, ota1 and ota2 in a scratch deck with a 1 us supply ramp, VCM rising with the supply, phase 1 held and the inputs tied to the outputs. The settled CMFB of the loop benches was replaced by a controlled source, clamped at ground, driving CMC through 100 kohm. The table gives the time from 90 % of the supply until XP is within 2 % of its final value.

| Corner | ota1 | ota2 | ota1 before |
|---|---|---|---|
| tt | 5.9 us | 3.0 us | 1.3 us |
| ss_cold | 8.3 us | 4.4 us | 1.8 us |
| ff_hot | 4.0 us | 2.0 us | |
| ff_hot_low | 4.2 us | 2.1 us | |

Every node settled. In ota1 at ss_cold, BN reached its final value about 1.5 us later than before, because MP1 and MP2 now put a larger gate load on IB. BNC then charges the gates of the 90u/6u NMOS cascodes with the servo current before MRS can pull BPC down. The old circuit in the same deck settled FR in 3.75 us at ss_cold, and the new one in 7.7 us.

## Not yet run, or run later

- The mismatch run at the swing operating point was not repeated with the new branch.
- int1_step and int1_gain at the crossings came later, from `signoff sim benches/crossed.toml int1_step int1_gain` at all six crossings on commit fcdb1ba (schematic, 2026-12-20, the same circuits), with int1_step's bench clock given a corner every 0.4 ns through each edge. Their figures are in the crossings column above and in the crossed corners section of doc/runs.md.
- conv_edge at ff_hot_low, where the first integrator swings furthest, was not run.
