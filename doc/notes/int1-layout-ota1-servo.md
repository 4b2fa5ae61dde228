# int1 drawing after the cascode bias servo of ota1

The int1 layout script was last DRC clean and LVS matched at commit 6a3748a. ota1 then gained its cascode bias servo and PMOS replica (see the notes on the swing gain when hot and on the crossed cascode headroom), and `signoff run signoff/int1.toml` failed on the next drawing in both DRC and LVS.

## Cause

The drawing of the unchanged script (`signoff run signoff/int1.toml --only drc,lvs` on a clean copy of commit 8ba97ff, 2026-12-20) failed as follows:

| Check | Result |
|---|---|
| DRC, off-grid shapes | 13 layers and purposes, from 64 (NWell) to 48784 (Vmim) errors each |
| DRC, pSD.b | 44 |
| DRC, TM1.b | 2 |
| LVS | 14 cap_cmim against 15 (parallel ones as one), 0 rhigh against 4, 99 nets against 100 |

- The script folds a device into fingers no wider than 4 um by dividing its width by the smallest count that allows it. For the new 90u cascodes (MC1, MC2) that gave 23 fingers of 3.913 um. The finger width also sets the row height, so every row above the cascode row and the whole capacitor array came off the 5 nm grid.
- The pSD.b errors lay along one row (y = 124.7 um) and went away with the grid fix. We did not look for their exact cause.
- The script knew only MOS devices and cap_cmim, so the seven rhigh resistors of ota1 were never drawn.
- The bias capacitor C8 (26 um square) went into the row of small capacitors like the bootstrap and CMFB units. It ran into the unit above it, which merged it with that unit in LVS and put its top-plate tab within 1.64 um of the other's (TM1.b).

## Fix

- A device gets more fingers until each finger is a whole number of grid steps. MC1 and MC2 now have 24 fingers of 3.75 um. The other new sizes already divided evenly.
- The rhigh resistors are drawn with the kit's PCell (b = 0, as in the schematic), turned on their side in a row of their own above the OTA's PMOS row. They lie in two lines, R1 to R4 (the VR divider) in the lower one, tapped from the channel below, and R5 to R7 in the upper one, tapped from the channel above.
- A capacitor larger than a slot is placed beyond the last column of the array, in the row nearest the transistors. Its top-plate strip passes the empty column of the next row and lands on the gap above it.
- The OTA row lists name the servo devices. MA1 to MA3, MRC and MRS follow the tail in the NMOS row, and MA4 to MA6 and MRP follow MC4 in the PMOS row.

The sampling and feedback array, the switch rows and the routing rules are unchanged.

## Results

`signoff run signoff/int1.toml` (2026-12-20) gives zero DRC errors, an LVS match of 201 devices, and the planted fault (a sampling unit of half B moved into the second slot of half A) caught by LVS on the areas of xcap1 and xcbp1. The block is 667 um by 299 um, and its width is set by the cascode and PMOS load rows.

The benches below ran on scratch copies of their decks that include `build/extracted/int1.spice` (from `signoff extract signoff/int1.toml int1`) in place of `spice/int1.spice`, with the `.ic` on the CMFB node named xint1.xota_cmc (`signoff sim`, 2026-12-20, extracted layout). The earlier figures are those of the drawing at 6a3748a with the earlier ota1, from the note on clock coupling into the summing nodes. The schematic column is the current ota1 in the unchanged decks (`signoff sim signoff/clista.toml BENCH --corner CORNER`, 2026-12-20, schematic).

| Figure | Limit | Corner | 6a3748a, extracted | Schematic | This drawing, extracted |
|---|---|---|---|---|---|
| int1_gain gain_error_pct | 0.1 % | tt | 0.032 | 0.021 | 0.060 |
| | | ss_cold | 0.071 | 0.019 | 0.090 |
| | | ff_hot | 0.029 | 0.026 | 0.075 |
| int1_step step_error_pct | 0.01 % | tt | 0.0025 | 0.0010 | 0.0056 |
| | | ss_cold | 0.0072 | 0.0015 | 0.0147 |
| | | ff_hot | 0.0027 | 0.0007 | 0.0098 |
| int1_step slew_ns | 250 ns | tt | 156 | 140 | 166 |
| | | ss_cold | 217 | 198 | 232 |
| | | ff_hot | 115 | 102 | 124 |

The step error at ss_cold misses its limit, and the one at ff_hot meets it by 2 %. The gain error meets its limit at every corner, with 10 % left at ss_cold.

## Open: step error of the extracted int1 at ss_cold

The schematic gives a step error of 0.0015 % at ss_cold, so the error comes from the drawing. In the extracted int1 the step taken in the 5 us phase 2 is about 0.18 mV larger than the one taken in the normal phase, and v1 after reset sits about 0.4 mV from zero against 6 uV in the schematic. The error is therefore a slow component of the step, not slewing.

The long rows add wiring to ota1's inner nets. The outputs carry about 280 fF each, XP and XN about 200 fF, CMC 307 fF, and the cascode bias BNC and BPC 400 fF and 230 fF, of which up to 51 fF couples to one output only. We tried two drawings at ss_cold on the same scratch decks, neither of which is kept:

| Drawing | int1_gain gain_error_pct | int1_step step_error_pct | int1_step slew_ns |
|---|---|---|---|
| As kept (fingers up to 4 um) | 0.090 | 0.0147 | 232 |
| OTA fingers up to 8 um, rows about half as long | 0.021 | 0.0212 | 224 |
| The same, with BNC, BPC, GA and VR guarded like the summing nodes | 0.020 | 0.0246 | 225 |

The wider fingers halved the wiring on the OTA nets and cut the gain error to about a quarter, close to the schematic figure, and the guards cut the coupling of BNC and BPC to the outputs from 37 fF and 51 fF to 9 fF and 5 fF. The step error grew in both, so neither wiring load nor that coupling explains it, and its cause is still open. The tt and ff_hot corners were not run on these two drawings.
