# Clock coupling into the summing nodes of the drawn int1

The drawing of int1 at commit 276f513, the first that we simulated, passed DRC and LVS and gave a gain error of 6.36 % in int1_gain at ff_hot, against 0.027 % for the schematic. Both single steps came out about 23 mV too positive at v1, whatever the sign of the reference, so each cycle added a fixed charge of about 90 fC. A conversion would read that as an input offset near 46 mV, because the charge enters ahead of the input chopper and Thue-Morse sequencing does not remove it.

The extracted netlist showed why. The M4 riser of BN ran beside the riser of P2 for most of its length (20 fF between them), and the riser of BP beside the bootstrapped gate of one input switch. BN floats between the opening of its phase-1 switch and the closing of its phase-2 switch, so the rising P2 edge puts its charge on BN and the phase-2 switch then passes it to VGB and Cf1. The charge of the falling edge goes to VCM in phase 1 and is lost, so the two edges do not cancel.

We changed the routing of the summing nodes (BP, BN, VGA, VGB) and of the OTA inputs (OIP, OIN) in three steps:

- Their tracks keep two free tracks on either side along their whole length, and their risers six free slots (3.6 um). Risers that reach the capacitor array run in the gaps between capacitor columns, never under another net's plate. Port risers run to the lower edge of the block, so that no clock crosses the array (458b498).
- OIP and OIN got the same guard, after RST was found 5.8 fF from OIP against 0.9 fF from OIN (5169637).
- Between capacitor rows the summing nodes take the tracks nearest the top plates, with VSS between them and the bottom-plate tracks. This took the coupling of TAP into VGB from 3.9 fF to 0.6 fF (5fc741f).
- Their order there is BP, VGA, VGB, BN, so that each side couples to itself and VGA to VGB (0c847fe).

The coupling to switching nets that differs between the P and N summing nodes is now under 5 fF in total for each pair, and no single net differs by more than 1.8 fF. Each drawing was extracted with `signoff extract signoff/int1.toml int1`, and the benches ran on scratch copies of their decks that include the extracted int1 in place of `spice/int1.spice` (`signoff sim`, int1_gain at ff_hot and int1_step at ss_cold, 2026-12-20):

| Figure | Schematic | 276f513 | 458b498 | 5169637 | 5fc741f | 0c847fe |
|---|---|---|---|---|---|---|
| int1_gain gain_error_pct, ff_hot | 0.027 | 6.36 | 0.056 | 0.132 | 0.121 | 0.126 |
| int1_gain step_error_pos_pct, ff_hot | -0.061 | -6.44 | 0.109 | -0.109 | -0.129 | -0.133 |
| int1_gain step_error_neg_pct, ff_hot | -0.024 | 2.04 | 0.035 | 0.067 | 0.033 | 0.034 |
| int1_gain vpos0 (v1 after reset), ff_hot | 0.07 uV | -0.81 mV | -7.1 mV | 0.43 mV | 0.44 mV | 0.40 mV |
| int1_step step_error_pct, ss_cold | 0.0021 | 0.016 | 0.0031 | 0.0066 | 0.0062 | 0.0062 |
| int1_step slew_ns, ss_cold | 196 | 213 | 207 | 205 | 206 | 206 |

The last drawing (0c847fe) at every corner, same scratch decks:

| Corner | int1_gain gain_error_pct | int1_step step_error_pct | int1_step slew_ns |
|---|---|---|---|
| tt | 0.116 | 0.0016 | 148 |
| ss_cold | 0.130 | 0.0062 | 206 |
| ff_hot | 0.126 | 0.0014 | 110 |

The schematic figures of int1_step are those of the last clean-clone CI run. The int1_gain schematic figures are from `signoff sim signoff/clista.toml int1_gain --corner ff_hot` on the same day.

The gain error of the last drawing misses the 0.1 % of our own row. The deck of 458b498 with only the extracted devices and no wiring capacitance gives 0.028 %, so the wiring causes all of the difference. The deck of 5fc741f with the capacitors on BP and BN left out gives 0.013 %, and with those on OIP and OIN left out the gain error stays and only vpos0 returns to zero. Leaving out only one group of their capacitors changes little: to VSS 0.121 %, to the sampling nodes TAP to TBN 0.119 % (both on 5fc741f), to each other and the other summing nodes 0.112 %, to the OTA outputs and ota1's inner nets 0.155 % (both on 0c847fe). The error therefore comes from the wiring of BP and BN as a whole. The schematic shows how sensitive it is: 10 fF from BN to ground added in the int1_gain deck at ff_hot moves the gain error from 0.027 % to 0.056 %, and 10 fF on both BP and BN leaves it at 0.026 %. What matters is the difference between the two nodes, about 0.003 % a femtofarad to a quiet net. A net that swings by the supply while BP or BN floats weighs far more. Leaving out only the couplings of BP and BN to the clocks, VCM, VDD, the inputs, the integrator outputs and the inner nets of the bootstrapped switches brings the gain error of 0c847fe to 0.031 %, and leaving out those to VSS and the sampling nodes together leaves 0.103 %. The largest differences in that group are small:

| Net | To BP | To BN |
|---|---|---|
| xbbn X (bootstrapped switch) | 0.07 fF | 0.41 fF |
| P2 | 0.07 fF | 0.26 fF |
| V1P | 0.35 fF | 0.93 fF |
| VCM | 1.76 fF | 0.65 fF |

A quarter of a femtofarad to a node that moves by 3.3 V is 0.8 fC, which is 0.2 mV at v1 and about 0.05 % of these steps, so the summing nodes must keep clear of every clock and bootstrapped node, not only be guarded along their tracks. A mirror-symmetric drawing of the two summing nodes, their switches and the OTA is the next step, and the offset row (TM = 01) must be run on the extracted int1 before the layout is taken as done.
