# Coupling between the two halves of the drawn int1

The drawing of int1 that the design review read (commit 0fc7a99, unchanged since d313816) coupled the clocks, the differential nets and ground to the two halves of the loop unequally. P1 reached BP with 0.277 fF and BN with 0.086 fF, BP had 11 fF less capacitance to ground than BN, and ota1's output OOP coupled 51 fF into its cascode bias BPC against 2.6 fF from OON (design review, findings R18 and R19). A difference between the two top plates of Cs1 is an offset that sequencing cannot remove, and a difference between the outputs' coupling into a servo bias net kicks that bias at every output step.

## Cause

The script placed every row from the left edge in netlist order and packed the tracks of each channel by their left ends. Nothing made the wiring of one side the image of the other's, so each net of one half met other neighbours, at other distances and over other lengths, than its twin did. Guards of free tracks around the summing nodes reduced the couplings but could not equalise them. The array interleaved the two sides (AP, BN, BP, AN), so BP and BN had to cross on their way from the array to their switches.

## Fix

The block is now drawn mirrored about the axis of the capacitor array, with the P side on the left and the N side on the right:

- Each side takes its own half of the array. Within a side, halves A and B of Cs1 sit in the middle two columns in the order AB over BA, with the eight Cf1 units two columns either side, so that Cs1 A, Cs1 B and Cf1 of a side share one centroid. The N half is the mirror image of the P half, down to its bottom-plate strips and top-plate tabs, and so are the bootstrap and CMFB capacitors in the row below.
- Every switch of a summing node (bottom-plate, reset, input chopper), of a sampling node (test-mode and reference switches) and the bootstrapped input switches are placed in rows of their own, each P-side device left of the axis and its N-side twin drawn as its mirror image (drain and source exchanged).
- The core of ota1 (cascodes, sinks, input pair, tail, PMOS loads and the CMFB switches) is drawn the same way about the same axis, with OUTP on the left. A device that both sides share (MT, MB0, MB1, MB2) is split in halves, one each side. The servo devices (MA1 to MA6, MRC, MRS, MRP) serve neither side and take rows of their own below the core, where no output runs.
- In the mirrored rows and between capacitor rows, the two nets of a pair share one track, one on each side of the axis, and rise at mirror images of each other. A net common to both sides (a clock, a supply, VCM, CMC, BPC, BNC) gets a second riser, the mirror image of its first, which lands only in the mirrored rows and the array. Whatever the one crosses on one side, the other crosses on the other.
- The input chopper joins each of OIP and OIN to both sides. In the mirrored rows the part of each right of the axis is wired as a net of its own, and the crossing is made in the channel below the summing-node rows.
- The tracks of OOP, OON, XP, XN, BPC, BNC, CMC and BN of ota1 keep two free tracks on either side, like those of the summing nodes, and their risers three free slots.
- ota1 gets a MIM bypass from BPC to VDD (C9) and from BNC to VSS (C10), placed beyond the array: 7.8 pF at first, 1 pF since the power-up runs (below).

Only the switch drives, the output chopper and the two reference switches of test mode TM = 10 (xmrapp, xmrann, which are a PMOS on one side and an NMOS on the other) remain in rows drawn in netlist order.

The drawing is DRC clean and LVS matched (203 devices), and the planted fault (a sampling unit of half B in the second slot of half A) is still caught by LVS. The block is now 715 um by 430 um, against 666 um by 298 um, because every mirrored row is centred on the array's axis.

## Bypass size

BPC and BNC are diode nodes of about 0.4 Mohm. A 1.1 V output step through a coupling difference dC moves them by dC x 1.1 V / C9. With 7.8 pF the kick stays under 1 mV for any difference up to 7 fF, which covers the whole 6.7 fF that one output couples to BNC in the new drawing, so the bypass holds even if that matching were lost. The other servo nets need none. In the new drawing the outputs couple to GA, FR, FS and XR not at all and to VR 0.1 fF from OOP only, which moves VR, with the 1 pF of C8, by 0.1 mV. The resistor nodes FR, FS and XR carry 6 to 37 fF, so they recover from a kick within about 15 ns.

The 7.8 pF bypass slowed the servos at power-up: with the time constant of 7.8 pF and 0.4 Mohm, about 3 us, the output common modes took 19 cycles (ota1) and 17 (ota2) to settle at ff_hot, against 6 and 7 without it (the note "Power-up settling at ff_hot is longer than the count allows"). Since the mirrored drawing matches the outputs' coupling to within 0.008 fF, C9 and C10 are now 1 pF (26 x 26 um). The kick stays under 1 mV for a coupling difference up to 0.9 fF, the limit of the row bias_output_coupling, and is 0.009 mV at the drawn difference.

The bypass is outside the servo loop (VR, MA1 and MA2, GA, MA5), so it does not move that loop's margin. `signoff sim signoff/clista.toml ota1_loop` on the schematic with C9 and C10 (2026-12-21) met every row:

| Row | tt, without bypass | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ota1_pm (deg) | 96.45 | 96.45 | 97.15 | 94.71 |
| ota1_cm_pm (deg) | 87.98 | 88.01 | 88.82 | 86.71 |
| ota1_pm_hold (deg) | 78.63 | 78.63 | 81.00 | 76.51 |
| ota1_pm_reset (deg) | 77.61 | 77.61 | 80.05 | 75.41 |
| ota1_gain (dB) | 93.93 | 93.93 | 93.92 | 92.72 |
| ota1_swing_gain (dB) | 86.48 | 86.48 | 86.46 | 83.57 |
| ota1_slew (uA) | 17.69 | 17.68 | 13.33 | 23.13 |

With 1 pF (`signoff sim signoff/clista.toml ota1_loop --corner tt,ss_cold,ff_hot`, schematic, commit 7bc8665) every figure is within 0.2 of these: ota1_pm 94.71 deg and ota1_cm_pm 86.86 deg at ff_hot, ota1_gain 92.72 dB, ota1_slew 13.33 uA at ss_cold. `signoff run signoff/int1.toml` on the redrawn int1 (693 um by 427 um) passed: DRC clean, LVS matched, bias-output difference 0.008 fF, int1_loop 91.1 deg at ff_hot.

## Coupling figures

The bench `coupling` of `signoff/int1.toml` prints these figures from the extracted int1 (`python3 -m clista.coupling` on the netlist of `signoff extract signoff/int1.toml int1`, Magic, capacitance only). It simulates nothing, so it runs once, with no corner. Couplings to VSS, VDD, VCM, IB and ota1's bias nets count as ground.

| Figure | Row limit | Commit 0fc7a99, extracted | Commit 7447d36, extracted |
|---|---|---|---|
| clock_pair_diff_ff, any clock or control net to BP and BN, or to VGA and VGB | 0.03 fF | 0.628 (ota1's CMC, 0.668 on BP against 0.041 on BN) | 0.0013 (ota1's CMC, 0.0440 on BP against 0.0428 on BN) |
| twin_pair_diff_ff, a differential net to BP (VGA) against its twin to BN (VGB) | 0.03 fF | 1.575 (OIP 3.430 on VGA against OIN 1.855 on VGB) | 0.0055 (the bottom plate of xbap's bootstrap capacitor 0.0765 on BP against xban's 0.0710 on BN) |
| ground_pair_diff_ff, BP against BN and VGA against VGB | 1 fF | 11.26 (BP 22.68, BN 33.94) | 0.064 (BP 26.14, BN 26.20) |
| bias_output_diff_ff, OOP against OON onto BPC or BNC | 7 fF | 48.37 (BPC 51.01 from OOP, 2.65 from OON) | 0.008 (BNC 6.674 from OOP, 6.666 from OON) |
| folding_output_diff_ff, OOP to XP against OON to XN, and crossed | 0.03 fF | 41.07 (OON 43.95 on XN, OOP 2.87 on XP) | 0.0000 |

Single couplings and totals from the same two extractions:

| Capacitance (fF) | 0fc7a99 | 7447d36 |
|---|---|---|
| P1 to BP, to BN | 0.277, 0.086 | 0.073, 0.073 |
| P2 to BP, to BN | 0.072, 0.079 | 0.073, 0.073 |
| BP, BN to ground | 22.68, 33.94 | 26.14, 26.20 |
| VGA, VGB to ground | 42.99, 48.64 | 46.38, 46.39 |
| OOP, OON to BPC | 51.01, 2.65 | 2.66, 2.66 |
| OOP, OON to BNC | 36.69, 6.42 | 6.67, 6.67 |
| OOP, OON, every capacitor on the net | 274, 283 | 124, 124 |
| ota1's XP, XN, every capacitor on the net | 207, 184 | 61, 60 |
| ota1's CMC, BN, every capacitor on the net | 307, 532 | 171, 293 |
| ota1's CMC to BN | 82.6 | 17.8 |
| TAP, TAN, every capacitor on the net | 164, 139 | 85, 88 |
| P1, P2, every capacitor on the net | 34, 37 | 145, 147 |
| CHOP, CHOPB, every capacitor on the net | 38, 33 | 121, 171 |
| CKN, CKNB, every capacitor on the net | 42, 50 | 100, 138 |
| All capacitors of the netlist | 4905 | 4913 |

The clocks carry more wiring than before, because a common net now runs across both sides of every mirrored row that it serves and has two risers. By hand, the 10 um and 4 um drivers of P1, P2 and their complements in clkgen add about 0.2 ns to an edge. CKN and CKNB come from the small gates of int1 itself (hvinv, hvnand2), so their edges into the bootstrapped switches slow by up to about 1 ns by hand.

## Extracted int1 in the block benches

The benches below ran on scratch copies of their decks that include the extracted int1 in place of `spice/int1.spice`, with the `.ic` on the CMFB node named xint1.xota_cmc (`signoff sim`, 2026-12-21, one run each, nominal models). The schematic column uses the unchanged decks on the schematic with C9 and C10 (same day). The int1_gain and int1_step figures of 0fc7a99 are those of the note on the int1 drawing after the cascode bias servo of ota1, from the same drawing.

| Figure | Limit | Corner | Schematic | 0fc7a99, extracted | 501778d, extracted | 7447d36, extracted |
|---|---|---|---|---|---|---|
| int1_offset switch_offset_uv | 200 uV | tt | 6.7 | 272.6 | 13.6 | 58.6 |
| int1_gain gain_error_pct | 0.1 % | ff_hot | 0.027 | 0.075 | 0.035 | not run |
| int1_step step_error_pct | 0.01 % | ss_cold | 0.0016 | 0.0147 | 0.0147 | 0.0062 |
| int1_step slew_ns | 250 ns | ss_cold | 198 | 232 | 232 | 213 |

Mirroring took the offset from switch charge down by a factor of 20 (501778d) and halved the gain error at ff_hot. The step error at ss_cold did not move although BPC and BNC were matched and bypassed, so the kick of the cascode bias was not its cause. It came from ota1's BN, and guarding CMC and BN (7447d36) brought it within its row (note on the step error of the extracted int1). That change moved the tracks in the channel below the summing-node rows, where OIP and OIN join, and REFLB now couples 1.30 fF to OIP against 0.50 fF to OIN (1.34 and 1.29 fF in 501778d). REFLB follows the decision, and the offset rose to 58.6 uV. The coupling rows do not see it, because they judge BP, BN, VGA and VGB only.

An intermediate drawing with only the summing-node switches and ota1 mirrored (commit d0e15e0) gave 86.3 uV of switch offset. On a copy of its extraction in which every coupling of TAP, TAN, TBP and TBN was replaced by the mean of it and its twin, the same bench gave 20.8 uV, which is why the sampling-node switches and the bootstrapped switches were mirrored too.

## Left open

- The input pair of ota1 is no longer interleaved: MI2 sits left of the axis and MI1 right. A gradient across the pair is an offset of ota1, which the choppers remove.
- The centroid of Cs1 on one side now sits 126 um from that of the other. A gradient of the MIM density then moves the ratio of the two sides, not the ratio Cs1/Cf1 of either, because each side's units share one centroid.
- The switch drives, the output chopper and the reference switches of TM = 10 are still drawn in netlist order, so OOP, OON, V1P and V1N still meet them unequally there (in 501778d V1P coupled 8.6 fF to TAP, V1N 12.1 fF to TAN, and REFLB 0.2 fF to OOP against 11.7 fF to OON).
- OIP and OIN still meet REFLB unequally where they join below the mirrored rows (above). The join, the switch drives and the output chopper are the next to mirror.
- No converter bench, no mismatch run and no other corner than those in the table has used this extraction.
