# Step error of the extracted int1 at ss_cold

On the extracted int1 the largest step left 0.0147 % at the end of phase 2 at ss_cold, against 0.01 % for the row int1_step_error and 0.0016 % for the schematic, and slewed for 232 ns against 198 ns. The design review suspected the kick of ota1's cascode bias BPC by the outputs (R19). In the mirrored drawing of commit 501778d, with BPC and BNC matched to 0.06 fF and bypassed by 7.8 pF, the step error stayed at 0.0147 %, so that was not the cause.

## Cause

We left groups of capacitors out of a copy of the extraction of 501778d and ran int1_step at ss_cold on each (scratch copy of the deck that includes it, `signoff sim`, 2026-12-21, nominal models):

| Capacitors left out | step_error_pct | slew_ns |
|---|---|---|
| none | 0.0147 | 232 |
| every one | 0.0020 | 194 |
| those of ota1's nets and of OOP, OON, OIP, OIN | 0.0026 | 200 |
| those of OIP and OIN | 0.0145 | 232 |
| those of ota1's inner nets | 0.0036 | 204 |
| those of ota1's CMC | 0.0119 | 232 |
| those of ota1's BN and TAIL | 0.0047 | 207 |

BN is the diode node that sets ota1's tail and its current sinks. In the drawing it ran next to CMC, the CMFB control node, along the gate channel of the cascode row (82.6 fF between them in 0fc7a99, 81.3 fF in 501778d), and in 501778d next to VCM too (94 fF). CMC moves with the output common mode during a step, so it pulls BN, and with it the tail and sink currents. That slows the slew and leaves a slow part in the step.

## Fix

CMC and BN keep two free tracks on either side and three free riser slots, like ota1's outputs (commit 7447d36). CMC couples 17.8 fF to BN, and VCM 19.4 fF. On its extraction the same bench gives 0.0062 % and 213 ns at ss_cold. Only ss_cold was run on this drawing, and the offset from switch charge rose there (note on the coupling between the two halves of the drawn int1).
