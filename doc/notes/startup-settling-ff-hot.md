# Power-up settling at ff_hot is longer than the count allows

The power-up run at ff_hot (`signoff sim benches/long.toml startup --corner ff_hot --schematic`, 2026-12-21, the tree of commit 7d628e3 with the chopper of commit 92659a9, the design of that day with the 7.8 pF bypass) ran through all 79 cycles, but settled more slowly than at commit 7c518d0:

| Figure | 7c518d0 | 2026-12-21 |
|---|---|---|
| ota1 settling | 6 cycles | 19 cycles |
| ota2 settling | 7 cycles | 17 cycles |
| ota1 final common mode | 1.4993 V | 1.4994 V |
| ota2 final common mode | 1.5451 V | 1.5451 V |

That run missed the row startup_settling (16 cycles, half the start-up count of 32), and the count that the bench derived from its worst settling was 64. The final common modes are those of the earlier run, so the end state has not moved, only the way to it. The run at ss_cold stopped in the supply ramp (the note "Power-up run stops in the supply ramp"), so it gave no settling to compare.

## Cause and fix

The change since 7c518d0 was the 7.8 pF MIM bypass on ota1's cascode bias nets BPC and BNC (C9 and C10), diode nodes of about 0.4 Mohm, so they charge with a time constant of about 3 us after the ramp. C9 and C10 are now 1 pF, which the mirrored drawing allows (the note "Coupling between the two halves of the drawn int1"). The same run with 1 pF (the ota1 of commit 7bc8665, `--schematic`, before the bench's step guard of that commit) settled in 7 cycles (ota1) and 8 (ota2) at ff_hot, with the same final common modes, 1.4993 V and 1.5451 V, and met startup_settling.
