# Start-up count of the controller

After RSTN or EN rises, the controller holds both integrators in reset for a fixed count of start-up cycles, so that the bias and both CMFB loops have settled before the first conversion. The count was 64 cycles, a first guess. It is now 32 (STARTUP_LAST = 31 in the controller), set from power-up runs at ss_cold and ff_hot as the next power of two above twice the worst settling (design review R22).

## The power-up run

`make startup CORNER=ss_cold` runs the bench startup of `benches/long.toml`, whose deck `benches/startup.sp` is written by `clista/converter.py`. The whole converter and the controller start from 0 V:

- VDD, VDDD, the reference and the input rise together over the first 1 us cycle.
- The deck has no `.ic` and no nodeset, so the bias comes up through its own start-up device, and clkgen, the latches and both CMFB loops start from the zero state of the ramp.
- RSTN stays low for the 40 cycles after the ramp. The controller then outputs its reset state, which is the analog state of its start-up count (integrators shorted, chop sign +1), so the settling does not depend on the count under test.

The bench samples each OTA's output common mode, (v1p + v1n)/2 for ota1 and (v2p + v2n)/2 for ota2, at the comparator strobe of every cycle, 450 ns after the clock edge. The sample of cycle 40 is the final value, and the bench fails unless the last 10 samples lie within 1 mV of it. The settling is the last cycle after the ramp whose sample lies more than 10 mV from the final value. RSTN then rises in cycle 41, and the bench fails unless the controller releases the integrators (RSTI falls) exactly FIRST_CYCLE cycles later, the phase-1 latch passes the release in phase 1 of the same cycle, and DRDY stays low.

## Settling

Schematic, 2026-12-21, commit 80434b0 (count still 64), `signoff sim benches/long.toml startup`, one ngspice thread each, the two corners side by side with five to seven other runs sharing the machine. Each run took 28 minutes for 111 cycles (15 s a cycle).

| Corner | ota1 settling | ota1 final common mode | ota2 settling | ota2 final common mode |
|---|---|---|---|---|
| ss_cold | 9 cycles | 1.5047 V | 7 cycles | 1.5287 V |
| ff_hot | 6 cycles | 1.4993 V | 7 cycles | 1.5451 V |

Both runs released the integrators in cycle 69 after RSTN rose, as the count of 64 gives.

The common modes do not rise smoothly. ota1's falls to 9 mV and 71 mV in cycles 3 and 4 at ss_cold (12 mV in cycle 2 at ff_hot), then the CMFB pulls it to 1.613 V in cycle 5 and it decays to its final value with a little over half of the error left each cycle. ota2's dips to 0.43 V in cycle 2 at ss_cold. We have not looked into the dips, because they fall well inside the settling and the integrators are shorted throughout.

## The count

The worst settling is 9 cycles (ota1 at ss_cold). Twice that is 18 cycles, and the next power of two above it is 32. The first conversion cycle after RSTN rises is now cycle 37 (two synchroniser flops, one idle cycle, 32 start-up cycles and two reset cycles) instead of 69. `clista/converter.py` derives it from the one constant STARTUP_CYCLES, and the controller's quick bench checks the count from RSTN and from EN.

The same bench with the count of 32 (commit 7c518d0, ss_cold and ff_hot side by side, 79 cycles in 22 and 20 minutes) gave the same settling and final common modes, and both runs released the integrators in cycle 37 after RSTN rose, with DRDY low throughout.

conv now runs 167 cycles from power-up instead of 199, and tm's two conversions 295 instead of 327.

## With the bypass of ota1's cascode bias

ota1's 7.8 pF bypass on BPC and BNC (design review R19) slowed the settling to 19 cycles at ff_hot, more than the count allows. With the bypass at 1 pF (schematic) the settling is 14 cycles (ota1) and 12 (ota2) at ss_cold, with the bench stepping at most 2 ns through the ramp (commit 7bc8665), and 7 and 8 at ff_hot, in a run made before that step guard. Twice the worst is 28, so the count stays 32, with two cycles to spare on the row startup_settling (the notes "Power-up settling at ff_hot is longer than the count allows" and "Power-up run stops in the supply ramp").
