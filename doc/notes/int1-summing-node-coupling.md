# Clock coupling into the summing nodes of the drawn int1

The drawing of int1 at commit 276f513, the first that we simulated, passed DRC and LVS and gave a gain error of 6.36 % in int1_gain at ff_hot, against 0.027 % for the schematic. Both single steps came out about 23 mV too positive at v1, whatever the sign of the reference, so each cycle added a fixed charge of about 90 fC. A conversion would read that as an input offset near 46 mV, because the charge enters ahead of the input chopper and Thue-Morse sequencing does not remove it.

The extracted netlist showed why. The M4 riser of BN ran beside the riser of P2 for most of its length (20 fF between them), and the riser of BP beside the bootstrapped gate of one input switch. BN floats between the opening of its phase-1 switch and the closing of its phase-2 switch, so the rising P2 edge puts its charge on BN and the phase-2 switch then passes it to VGB and Cf1. The charge of the falling edge goes to VCM in phase 1 and is lost, so the two edges do not cancel.

We changed the drawing in five steps:

- The tracks of the summing nodes (BP, BN, VGA, VGB) keep two free tracks on either side along their whole length, and their risers six free slots (3.6 um). Risers that reach the capacitor array run in the gaps between capacitor columns, never under another net's plate. Port risers run to the lower edge of the block, so that no clock crosses the array (458b498).
- OIP and OIN got the same guard, after RST was found 5.8 fF from OIP against 0.9 fF from OIN (5169637).
- Between capacitor rows the summing nodes take the tracks nearest the top plates, with VSS between them and the bottom-plate tracks. This took the coupling of TAP into VGB from 3.9 fF to 0.6 fF (5fc741f).
- Their order there is BP, VGA, VGB, BN, so that each side couples to itself and VGA to VGB (0c847fe).
- The bootstrapped switches moved to their own rows below the OTA, away from the switches of BP and BN (6a3748a).

Each drawing was extracted with `signoff extract signoff/int1.toml int1`, and the benches ran on scratch copies of their decks that include the extracted int1 in place of `spice/int1.spice` (`signoff sim`, 2026-12-20). Their `.ic` on ota1's CMFB node names it as the flat netlist does (xint1.xota_cmc), because the hierarchical name does not exist there and signoff voids a run on that ngspice message. The schematic figures of int1_step are those of the last clean-clone CI run, and those of int1_gain are from `signoff sim signoff/clista.toml int1_gain --corner ff_hot` on the same day.

| Figure | Schematic | 276f513 | 458b498 | 5169637 | 5fc741f | 0c847fe | 6a3748a |
|---|---|---|---|---|---|---|---|
| int1_gain gain_error_pct, ff_hot | 0.027 | 6.36 | 0.056 | 0.132 | 0.121 | 0.126 | 0.029 |
| int1_gain step_error_pos_pct, ff_hot | -0.061 | -6.44 | 0.109 | -0.109 | -0.129 | -0.133 | -0.067 |
| int1_gain step_error_neg_pct, ff_hot | -0.024 | 2.04 | 0.035 | 0.067 | 0.033 | 0.034 | -0.027 |
| int1_gain vpos0 (v1 after reset), ff_hot | 0.07 uV | -0.81 mV | -7.1 mV | 0.43 mV | 0.44 mV | 0.40 mV | 0.23 mV |
| int1_step step_error_pct, ss_cold | 0.0021 | 0.016 | 0.0031 | 0.0066 | 0.0062 | 0.0062 | 0.0072 |
| int1_step slew_ns, ss_cold | 196 | 213 | 207 | 205 | 206 | 206 | 217 |

The last drawing (6a3748a) at every corner, same scratch decks:

| Corner | int1_gain gain_error_pct | int1_step step_error_pct | int1_step slew_ns |
|---|---|---|---|
| tt | 0.032 | 0.0025 | 156 |
| ss_cold | 0.071 | 0.0072 | 217 |
| ff_hot | 0.029 | 0.0027 | 115 |

The last step was found by leaving groups of capacitors out of the extracted netlist of 0c847fe. Without the wiring capacitance the deck gives 0.028 % (on 458b498), and without the capacitors on BP and BN 0.013 % (on 5fc741f). Without only the couplings of BP and BN to the clocks, VCM, VDD, the inputs, the integrator outputs and the inner nets of the bootstrapped switches it gives 0.031 %, while leaving out their capacitance to VSS, to the sampling nodes, to the other summing nodes or to the OTA changes little. The largest differences in that group were a fraction of a femtofarad (0.41 fF from the X node of the N-side B switch to BN against 0.07 fF to BP, 0.26 fF from P2 to BN against 0.07 fF). A quarter of a femtofarad to a node that moves by 3.3 V while BN floats is 0.8 fC, which is 0.2 mV at v1 and about 0.05 % of these steps. A quiet net weighs far less: in the schematic, 10 fF from BN to ground moves the gain error from 0.027 % to 0.056 %, and 10 fF on both BP and BN leaves it at 0.026 %.

The summing nodes must therefore keep clear of every clock and bootstrapped node, not only be guarded along their tracks. The offset row (TM = 01) has not been run on the extracted int1.
