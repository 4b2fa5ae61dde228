# OTA cascode headroom at 3.0 V and 85 C

Both OTAs hold their gain at the common mode at every crossing of the supply and temperature ranges (85.4 dB or more for ota1). At the ends of the output swing (0.75 and 2.25 V a side) the gain drops with temperature, and the drop is largest at ff_hot_low (ff, 3.0 V, 85 C), a point that no locked corner holds.

| Corner | VDD | Temperature | ota1 gain at the swing ends | ota2 gain at the swing ends |
|---|---|---|---|---|
| ss_cold_high | 3.6 V | -40 C | 81.1 dB | 79.9 dB |
| ff_cold | 3.6 V | -40 C | 80.7 dB | 79.3 dB |
| ff_hot (locked) | 3.6 V | 85 C | 59.2 dB | 56.4 dB |
| ss_hot | 3.0 V | 85 C | 61.5 dB | 59.7 dB |
| ff_hot_low | 3.0 V | 85 C | 51.1 dB | 49.5 dB |

These are dc_gain_swing_db of ota1_loop and ota2_loop (schematic, `make crossed` on 2026-12-20, and the ff_hot figures from the note "ota1 and ota2 gain at the low end of the swing, ff_hot"). No row bounds this figure. The pending item ota_swing_gain holds it against the plan's 80 dB.

## Cause

We printed the operating point of ota1 at the swing point of the loop bench (OUTP at 2.25 V, OUTN at 0.75 V) in a scratch copy of ota1_loop run with `signoff sim` at four corners (schematic, 2026-12-20). ota2 gave the same pattern within 15 mV.

| Corner | Sink drain FN | NMOS cascode Vds (OUTN - FN) | Folding node XP | PMOS cascode Vsd (XP - OUTP) | Gain |
|---|---|---|---|---|---|
| tt | 0.474 V | 0.276 V | 2.790 V | 0.540 V | 79.1 dB |
| ff_hot | 0.573 V | 0.172 V | 2.951 V | 0.707 V | 59.2 dB |
| ss_hot | 0.526 V | 0.224 V | 2.444 V | 0.194 V | 61.5 dB |
| ff_hot_low | 0.566 V | 0.181 V | 2.393 V | 0.146 V | 51.1 dB |

For comparison, ota2 at ss_cold keeps 0.347 V on the NMOS cascode and 0.345 V on the PMOS cascode (79.2 dB).

Both cascode gates come from long diodes, BNC from MB4 (0.5u/10u) to ground and BPC from MB6 (1u/9u) to VDD. A long diode runs at a large overdrive, and that overdrive rises when hot, because the mobility falls while the constant-gm bias raises its current. The wide, short cascodes (MC1 and MC2 60u/4u, MC3 and MC4 30u/1u) change their gate-source voltage much less. When hot, the sinks and the folding PMOS sources therefore take more drain voltage than they need, and the cascodes keep less.

On the NMOS side this depends on temperature and process alone, so the low output loses gain at every hot corner, which the earlier note shows at ff_hot. On the PMOS side the folding node sits at a fixed drop below VDD (0.56 V at ss_hot, 0.61 V at ff_hot_low). With the high output at 2.25 V, a 3.0 V supply leaves 0.75 V for the folding PMOS and its cascode together, so the cascode keeps only 0.15 to 0.19 V when hot. At 3.6 V the same drop leaves it 0.7 V, which is why ff_hot loses gain on the low output only. At ff_hot_low both outputs lose gain.

## Proposed fix

Bias both cascode gates so that the source devices keep the same drain voltage at every corner, for example from a replica of the sink and its cascode at the same current density (and a replica of the folding PMOS and its cascode referred to VDD), servoing the replica's source-device drain to about 0.4 V. That is what ss_cold has now, where the source devices keep about 0.4 V, the cascodes about 0.35 V and the gain at the swing ends is 79 to 80 dB. The fix should be checked at ff_hot_low as well as at the locked corners, with ota1_loop, ota2_loop and int1_step, and then with conv_edge at ff_hot_low, where the integrators swing furthest.
