# Clock coupling into the Cs1 top plates of the drawn int1

The first drawing of int1 that passed DRC and LVS gave a gain error of 6.36 % in int1_gain at ff_hot, against 0.027 % for the schematic. Both single steps came out about 23 mV too positive at v1, whatever the sign of the reference, so each cycle added a fixed charge of about 90 fC. A conversion would read that as an input offset near 46 mV, because the charge enters ahead of the input chopper and Thue-Morse sequencing does not remove it.

The extracted netlist showed why. The M4 riser of BN ran beside the riser of P2 for most of its length (20 fF between them), and the riser of BP beside the bootstrapped gate of one input switch. BN floats between the opening of its phase-1 switch and the closing of its phase-2 switch, so the rising P2 edge puts its charge on BN and the phase-2 switch then passes it to VGB and Cf1. The charge of the falling edge goes to VCM in phase 1 and is lost, so the two edges do not cancel.

We changed the routing of the four summing nodes (BP, BN, VGA and VGB):

- Their tracks keep two free tracks on either side along their whole length.
- Their risers keep six free slots (3.6 um) on either side and run in the gaps between capacitor columns, never under another net's plate.
- Port risers run to the lower edge of the block, so that no clock crosses the capacitor array.

The clock coupling that differs between the P and N summing nodes fell from 31 fF to under 4 fF in total (no single net above 1.2 fF). The same benches on the new extraction, with the extracted int1 included in place of `spice/int1.spice` in scratch copies of the decks (`signoff sim` of int1_gain at ff_hot and int1_step at ss_cold, 2026-12-20):

| Figure | Schematic | First drawing | Summing nodes guarded |
|---|---|---|---|
| int1_gain gain_error_pct, ff_hot | 0.027 | 6.36 | 0.056 |
| int1_gain step_error_pos_pct, ff_hot | -0.061 | -6.44 | 0.109 |
| int1_gain step_error_neg_pct, ff_hot | -0.024 | 2.04 | 0.035 |
| int1_step step_error_pct, ss_cold | 0.0021 | 0.016 | 0.0031 |
| int1_step slew_ns, ss_cold | 196 | 213 | 207 |

The schematic figures of int1_step are those of the last clean-clone CI run. The int1_gain schematic figures are from `signoff sim signoff/clista.toml int1_gain --corner ff_hot` on the same day.

Both step errors of the guarded drawing are still larger than the schematic's by about 0.1 % of a step. Read as a gain and an offset, that is 0.09 % more integrator gain and -0.3 mV a step at v1. The differential output after the reset is released (vpos0) is -7 mV against under 1 uV in the schematic. Neither has been traced yet. A mirror-symmetric drawing of the two summing nodes, their switches and the OTA is the next step, and the offset row (TM = 01) must be run on the extracted int1 before the layout is taken as done.
