# Converter runs

Every run here is of the schematic unless it names the extracted int1, one ngspice thread a run, on the 8-core development machine while other runs shared it. tm and conv are command benches of `signoff/clista.toml` and run in CI; conv_edge, conv_cmfb and conv_step are in `benches/long.toml` and run by make target. The settings of the converter runs are the table SOLVER in `clista/converter.py`. From commit 27403b1 on, every bench that holds int1 simulates its lean extraction (the note "Lean extraction of int1").

## Whole conversions

| Run | Date | Settings | Result |
|---|---|---|---|
| conv at ff_hot (`signoff sim`, first clkgen replaced, quant's taps still on P1) | 2026-12-20 | 20 ns, reltol 1e-3, trapezoidal, Sparse, XSPICE trtol 1 | ran through in 3810 s (11.8 s a cycle): codes 6101 and 2027 against 6096 and 2032, code error 1.26 LSB (+1.26 and -1.26), 182 uA from VDD |
| conv at tt and ss_cold, same settings | 2026-12-20 | as above | stopped with "timestep too small" at 31.000 us (tt) and 43.000 us (ss_cold) |
| conv at tt and ss_cold, trtol 7 for the bridges | 2026-12-20 | as above with xtrtol 7 | stopped at 4.02 us (tt) and 2.02 us (ss_cold) |
| conv at tt, ss_cold, ff_hot, quant's taps on P1D | 2026-12-20 | xtrtol 7 and cshunt 0.1 fF | stopped at 9.02 us, 10.02 us and 108.50 us |
| conv at tt, quant's taps on P1D | 2026-12-20 | reltol 3e-4, xtrtol 7, cshunt 0.1 fF | stopped at 19.02 us |
| conv at tt, quant's taps on P1D, both inputs back to back in one run | 2026-12-20 | reltol 1e-4, xtrtol 7, cshunt 0.1 fF | ran through in 5120 s (15.8 s a cycle): codes 6096 and 2032, exactly the ideal codes, code error 0 LSB, 137.9 uA from VDD |

The symmetric code error of the ff_hot run is the gain error that quant's taps caused (the note "First integrator gain error from the summer's input taps"): 5 counts at N = 128 is 0.12 %, the figure that int1_gain gave at ff_hot before the fix.

## CI runs

`bash .ci/run` on a clean clone with an empty HOME, on the 8-core machine.

| Commit | Date | Result | Wall time | Core-minutes (user time) |
|---|---|---|---|---|
| 1a85c12 | 2026-12-20 | exit 0, SIGNOFF OPEN; tm stopped in its ranking at every corner and conv at ss_cold (pulse clock, xtrtol 7) | 64 minutes | 324 |
| ac1b690 | 2026-12-20 | exit 0, SIGNOFF OPEN; tm and conv ran through at every corner (PWL clock, trtol 1, reltol 1e-3): offset 0 uV, gain error 0.037 %, code error 0 LSB | 70 minutes | 502 |
| d313816 | 2026-12-20 | exit 0, SIGNOFF OPEN for signoff/clista.toml and signoff/int1.toml; OTAs with their cascode bias servos, two mismatch rows of 20 samples, int1 drawn (DRC clean, LVS matched): offset 0 uV, gain error 0.037 %, code error 0 LSB, 142.2 uA at tt | 68 minutes | 487 |
| d5bdc26 | 2026-12-20 | exit 0, SIGNOFF OPEN for both configurations; the same circuits as d313816 (reason texts added in the OTA schematics) and the same converter codes | 73 minutes | 526 |
| d562668 | 2026-12-21 | stopped by hand after 63 minutes, on course for about 150 minutes with the extracted int1 in tm and conv (the note "Converter benches in CI on the extracted int1"); a tm run of the earlier drawing shared the machine for its first 28 minutes; the block benches had finished at every corner on the extracted int1: int1_step 0.0024, 0.0061 and 0.0017 % (slew 151, 213 and 112 ns) at tt, ss_cold and ff_hot, int1_gain 0.034, 0.035 and 0.038 %, switch_offset at most 108.9 uV over 20 samples, ota1_loop 94.8 deg and ota2_loop 84.7 deg at ff_hot | 63 minutes, stopped | not measured |
| bdd2ee8 | 2026-12-21 | exit 0, SIGNOFF OPEN for signoff/clista.toml with every open item pending, SIGNOFF PASS for signoff/int1.toml; tm and conv on the schematic int1 with its wire loads, every other bench on the extracted int1, both configurations side by side: conv codes 6096 and 2032 at every corner (code error 0 LSB), 142.2, 107.9 and 188.3 uA at tt, ss_cold and ff_hot; tm offset 0 uV and gain error 0.0245 % at every corner | 108 minutes (1:48:13) | 773 |
| 3ab8aa0 | 2026-12-21 | exit 0, SIGNOFF OPEN for signoff/clista.toml with every open item pending, SIGNOFF PASS for signoff/int1.toml; conv converting both inputs in one run and tm ranking its 20 seeds at once, tm and conv on the schematic int1, every other bench on the extracted int1 with the 1 pF bypass: conv codes 6096 and 2032 at every corner (code error 0 LSB), 142.2, 107.9 and 188.3 uA; tm seed 10, offset 0 uV and gain error 0.0245 % at every corner; switch_offset at most 139.2 uV over 20 samples (tt); a scratch conv run on one core shared the machine for the first 25 minutes | 95 minutes (1:35:16) | 721 |

## With the bench fix (PWL clock, trtol 1)

From the afternoon of 2026-12-20 the converter decks use the PWL clock with a corner every 0.4 ns through each edge and trtol 1 (no xtrtol, no cshunt), at reltol 1e-3 for conv and tm alike (the note "Converter transient stops at random"). The first four rows (tm and conv at every corner, conv_edge and cmfb-start at tt) were started together on the 8-core machine, 16 ngspice runs at once for the first 70 minutes; the later rows ran with two to six runs sharing the machine.

| Run | Date | Settings | Result |
|---|---|---|---|
| conv at tt, ss_cold and ff_hot (`signoff sim signoff/clista.toml tm conv`) | 2026-12-20 | 20 ns, reltol 1e-3, trapezoidal, Sparse, trtol 1, PWL clock | all six runs ran through in 68 minutes wall; codes 6096 and 2032 at every corner, exactly the ideal codes, code error 0 LSB; 137.9 uA (tt), 104.7 uA (ss_cold), 182.2 uA (ff_hot) from VDD; v1 swings 1.32, 1.19 and 1.38 Vref |
| tm at tt, ss_cold and ff_hot (the same `signoff sim`) | 2026-12-20 | as above | all 60 ranking runs and all six conversions ran through, 90 minutes wall; seed 10 has the largest in-situ ota1 offset at every corner (-6.88, -6.66 and -7.28 mV); codes 16320 (TM = 01) at every corner and 24477, 24478 and 24477 (TM = 10) against the ideal 16320 and 24480; offset 0 uV, gain error -0.037 %, -0.025 % and -0.037 % (tt, ss_cold, ff_hot); output common mode at the first measured cycle 1.499 V (ota1) and 1.539 V (ota2) at tt |
| conv_edge at tt (`make conv-edge`) | 2026-12-20 | as above | ran through: codes 6389 and 1739 at +-0.572 Vref, code error 0.099 LSB; v1 swings 1.45 Vref, v2 0.63 Vref |
| cmfb-start at tt (`make cmfb-start`) | 2026-12-20 | as above | ran through (two conversions, then two more with both CMFB storage nodes started at 1.05 V instead of 0.75 V): codes 6096 and 2032 in both, shift 0 counts (row cmfb_start, at most 1) |
| conv_edge at ss_cold (`make conv-edge CORNER=ss_cold`) | 2026-12-20 | as above | ran through: codes 6388 and 1740 at +-0.572 Vref, code error 0.153 LSB; v1 swings 1.36 Vref, v2 0.59 Vref; 104.7 uA from VDD |
| conv_edge at ff_hot (`make conv-edge CORNER=ff_hot`) | 2026-12-20 | as above | ran through: codes 6389 and 1739, code error 0.099 LSB; v1 swings 1.53 Vref (1.15 V a side from the common mode, past the 0.75 to 2.25 V range of the ota_swing_gain item), v2 0.60 Vref; 182.1 uA from VDD |
| step check at tt (`make step-check CORNER=tt MAXSTEP=20n RTOL=1e-3`) | 2026-12-20 | conv_step with the PWL clock and trtol 1; 2 ns at reltol 1e-4 against 20 ns at 1e-3 | same 30 decisions; v1 within 9 uV, v2 within 50 uV, so the check fails on v2; 447 s and 216 s |
| conv at tt and ss_cold, tm's two test modes at ss_cold (seed 10), xtrtol 3 (plain ngspice on copies of the decks of the sim above) | 2026-12-20 | as above with xtrtol 3 | six runs side by side: conv at tt ran through with codes 6096 and 2032 (about 4.5 s a cycle); at ss_cold the -0.5 Vref run ran through with 2032, the +0.5 Vref run stopped at 75.517 us with "timestep too small"; TM = 01 ran through with 16320 (4.7 s a cycle), TM = 10 stopped at 181.508 us |
| conv at tt and ss_cold, chgtol 1e-13 | 2026-12-20 | as above with chgtol 1e-13 | the -0.5 Vref run at ss_cold stopped at 12.518 us with "timestep too small"; stopped by hand after that |
| tm at tt, chgtol 1e-13 | 2026-12-20 | as above with chgtol 1e-13 | the ranking run of seed 16 stopped at 0.518 us |

## With the cascode bias servos

After the OTAs got their cascode bias servos (the NMOS side on commit 63ce1e8, both sides on de929f2), the converter ran again outside CI with `signoff sim signoff/clista.toml`, at the settings above, with two to six ngspice runs sharing the machine.

| Run | Date | Commit | Result |
|---|---|---|---|
| conv at tt | 2026-12-20 | 63ce1e8 (NMOS servo only) | ran through in 33 minutes: codes 6096 and 2032, code error 0 LSB, 142.2 uA from VDD, v1 swings 1.30 Vref |
| conv at ff_hot | 2026-12-20 | de929f2 | ran through in 29 minutes: codes 6096 and 2032, code error 0 LSB, 188.3 uA from VDD, v1 swings 1.41 Vref |
| tm at ss_cold | 2026-12-20 | de929f2 | ran through in 50 minutes: seed 10 still has the largest in-situ ota1 offset (-4.20 mV, against -6.66 mV with the earlier OTAs); codes 16320 and 24478, offset 0 uV, gain error -0.025 %; in-situ offsets -4.16 mV (ota1) and -7.89 mV (ota2) |

## With the extracted int1

`signoff sim signoff/clista.toml`, int1 as its lean extraction (capacitance only) at the drawing of commit 27403b1, before the coupling repair, start-up count 64, with seven to ten other ngspice runs sharing the machine. These runs test design review R18 and R19 on the converter.

| Run | Date | Commit | Result |
|---|---|---|---|
| conv at tt | 2026-12-21 | 27403b1 | ran through in 70 minutes (199 cycles, 21 s a cycle): codes 6097 and 2033 against the ideal 6096 and 2032, so both inputs read one count high, an offset of about 0.25 LSB (code error 0.252 LSB); 143.7 uA from VDD; v1 swings 1.31 Vref, v2 0.66 Vref |
| tm at tt | 2026-12-21 | 27403b1 | ran through in 130 minutes (20 ranking runs of 3 cycles, then two runs of 327 cycles side by side, the last 30 minutes beside the CI of d562668): seed 7 has the largest in-situ ota1 offset (-5.11 mV; the extraction renumbers the devices, so the seeds draw other dice than on the schematic); codes 16324 (TM = 01) and 24483 (TM = 10) against the ideal 16320 and 24480, so offset 367.6 uV (row offset, at most 400 uV, met by a margin of one count) and gain error -0.012 %; in-situ offsets -5.08 mV (ota1) and -11.35 mV (ota2) |

`make conv-drawn` and `make tm-drawn` (`signoff sim benches/long.toml conv` and `tm`), int1 as the lean extraction of the repaired drawing (commit 92659a9, with the 7.8 pF bypass of ota1's cascode bias that was later made 1 pF), every other block schematic, the three corners side by side with six to eight other ngspice runs sharing the machine. conv ran its two inputs side by side, each from power-up, as it did before it converted both in one run.

| Run | Date | Commit | Result |
|---|---|---|---|
| conv at tt, ss_cold, ff_hot | 2026-12-21 | 92659a9 | all ran through 167 cycles in about 93 minutes; codes 6098 and 2030 at tt (code error 0.504 LSB), 6097 and 2031 at ss_cold (0.252 LSB), 6098 and 2030 at ff_hot (0.504 LSB), against the ideal 6096 and 2032, so the error is a gain of two counts at most, the same at both inputs; 147.6, 112.8 and 194.4 uA from VDD; v1 swings 1.24 Vref at tt and 1.27 Vref at ff_hot, v2 0.44 Vref |
| tm at tt | 2026-12-21 | 92659a9 | ran through in about 135 minutes (20 ranking runs two at a time, then two runs of 295 cycles side by side): seed 7 has the largest in-situ ota1 offset (-5.09 mV); codes 16321 (TM = 01) and 24482 (TM = 10) against the ideal 16320 and 24480, so offset 91.9 uV (one count) and gain error 0.0123 % |
| tm at ss_cold and ff_hot | 2026-12-21 | e76a991 (the same circuits, the 20 ranking runs at once) | ran through in about 120 minutes each, the ranking in about 9; seed 7 at both (-5.05 and -5.39 mV); codes 16320 and 24481 at ss_cold (offset 0 uV, gain error 0.0123 %), 16321 and 24483 at ff_hot (offset 91.9 uV, gain error 0.0245 %) |

## Power-up and the start-up count

`signoff sim benches/long.toml startup` (the target `make startup`), schematic, with five to seven other ngspice runs sharing the machine. The run from power-up was not timed on its own, since the note "Converter simulation speed and the step check" gives 7.8 to 13.4 s a cycle for the same converter. The cycle counts, the settling and the choice of count are in the note "Start-up count of the controller".

| Run | Date | Commit | Result |
|---|---|---|---|
| startup at ss_cold and ff_hot, side by side | 2026-12-21 | 80434b0 (start-up count 64) | both ran through 111 cycles in 1684 s and 1682 s (15.2 s a cycle); settling 9 cycles (ota1) and 7 (ota2) at ss_cold, 6 and 7 at ff_hot; final common modes 1.5047 and 1.5287 V at ss_cold, 1.4993 and 1.5451 V at ff_hot; the integrators released in cycle 69 after RSTN rose at both corners |
| startup at ss_cold | 2026-12-21 | 9573ba5 (count 32, with a chopper drive stage since taken out) | stopped with "timestep too small" at 0.784 us, in the supply ramp (the note "Chopper drive overlaps at a turn") |
| startup at ss_cold and ff_hot, side by side | 2026-12-21 | 7c518d0 (count 32) | both ran through 79 cycles in 1299 s and 1206 s (16.4 and 15.3 s a cycle); settling and final common modes as in the first row; RSTI fell at 78.002 us and the latched reset in phase 1 of the same cycle, cycle 37 after RSTN rose, at both corners; DRDY stayed low |
| startup at ss_cold | 2026-12-21 | 7d628e3 (skewed-inverter chopper drive, since taken out) | stopped with "timestep too small" at 0.784 us, in the supply ramp (the note "Chopper drive overlaps at a turn") |
| startup at ff_hot | 2026-12-21 | 7d628e3 (skewed-inverter chopper drive, since taken out) | stopped with "timestep too small" at 16.502 us, in the hold |
| startup at ss_cold | 2026-12-21 | 7d628e3 with the chopper of 92659a9 | stopped with "timestep too small" at 0.791 us, in the supply ramp (the note "Power-up run stops in the supply ramp") |
| startup at ff_hot | 2026-12-21 | 7d628e3 with the chopper of 92659a9 | ran through 79 cycles in about 1020 s; settling 19 cycles (ota1) and 17 (ota2), which misses the row startup_settling (the note "Power-up settling at ff_hot is longer than the count allows"); final common modes 1.4994 and 1.5451 V; RSTI fell at 78.002 us and the latched reset at 78.021 us; DRDY stayed low |
| startup at ff_hot | 2026-12-21 | the 1 pF bypass of 7bc8665, before the bench's 2 ns step guard | ran through 79 cycles; settling 7 cycles (ota1) and 8 (ota2); final common modes 1.4993 and 1.5451 V; met startup_settling |
| startup at ss_cold | 2026-12-21 | 7bc8665, the bench stepping at most 2 ns through the ramp | ran through 79 cycles in about 25 minutes; settling 14 cycles (ota1) and 12 (ota2), the output common mode of ota1 held near 0 V in cycles 4 to 8 before it rose; final common modes 1.5047 and 1.5287 V; met startup_settling (at most 16), and twice the worst is 28, so the count of 32 holds |

## Step size and speed

The levers, each measured alone, and the step check are in the note "Converter simulation speed and the step check". conv_timing at ss_cold (`signoff sim benches/long.toml conv_timing --corner ss_cold --schematic`, 2026-12-21, commit 7d628e3 with the skewed-inverter chopper drive since taken out) found the operating point and ran 20 cycles at 15.2 s, 728 time points and 3.57 iterations a point a cycle. The clock generator that removed the systematic stall and its conv_step runs are in the note "Clock generator delay stalls the converter transient".

## Earlier runs (first clock generator)

These runs of 2026-12-19 used the first clkgen, whose RC delay stalled the transient at any maximum step of 5 ns or more.

| Run | Corner | Maximum step | Result |
|---|---|---|---|
| conv_step, 32 cycles | tt | 20 ns | stopped at 1.54 us, timestep too small |
| conv_step, 32 cycles | ff_hot | 20 ns | stopped at 0.53 us, timestep too small |
| conv | tt | 10 ns | stopped at 0.54 us, timestep too small |
| conv_step, 32 cycles | tt | 5 ns | stopped at 5.54 us, timestep too small |
| conv_step, 32 cycles | ff_hot | 5 ns | stopped at 2.54 us, timestep too small |
| conv_edge | tt | 5 ns | stopped at 47.5 us, timestep too small |
| conv | ss_cold | 5 ns | stopped at 7.54 us, timestep too small |
| conv_step, 32 cycles | tt | 2 ns | ran through, 843 s, so 26 s a cycle |
| conv_step, 32 cycles, KLU | tt, ff_hot | 2 ns | ran through, 836 s and 833 s |
| int1_step, 14 cycles | ss_cold | 2 ns | stopped at 3.56 us, with either solver |
| int1_step, 14 cycles | ss_cold | 1 ns | ran through, 285 s |
| conv, 2 ns, KLU | tt, ss_cold, ff_hot | 2 ns | stopped by hand after 2.5 h with no result |

## Crossed corners

The locked corners pair slow with cold and low supply, and fast with hot and high supply. Before the corners count as closed, every block bench runs once at the crossings of the specification's ranges (3.0 to 3.6 V, -40 to 85 C) that those pairs leave out. The crossings are the corners of `benches/crossed.toml`, which holds the block benches and rows of `signoff/clista.toml` and runs outside CI. VDDD follows VDD as in the locked corners. The design holds no HBT, so hbt only follows res and cap.

| Crossing | Process | VDD | Temperature | res, cap, hbt | VDDD | Worst of the six crossings for |
|---|---|---|---|---|---|---|
| ss_hot | ss | 3.0 V | 85 C | wcs | 1.08 V | bootstrapped switch resistance, error left by the largest step |
| ff_cold | ff | 3.6 V | -40 C | bcs | 1.32 V | phase margins in phase 2 and in reset, non-overlap gap, strobe margin, int1 gain error, bias settling on the 1 ms ramp |
| ff_hot_low | ff | 3.0 V | 85 C | bcs | 1.08 V | OTA gain at the ends of the swing |
| ss_cold_high | ss | 3.6 V | -40 C | wcs | 1.32 V | least bias current, so least slew current and the slowest step, common-mode margins in hold, highest booted gate |
| ss_bcs | ss | 3.0 V | -40 C | bcs | 1.08 V | ota1 gain at the common mode |
| ff_wcs | ff | 3.6 V | 85 C | wcs | 1.32 V | largest oxide and channel voltage of the bootstrapped switch |

Run: `make crossed`, which is `signoff sim benches/crossed.toml ota1_loop ota2_loop bias_start lvl quant_strobe bootsw int1_step int1_gain --corner ss_hot,ff_cold,ff_hot_low,ss_cold_high,ss_bcs,ff_wcs -j 2 --out build/crossed`, on 2026-12-20 with the schematic netlists of commit 3408cf1 (the block circuits and benches are unchanged since ac1b690). Two ngspice runs at a time, one thread each. The run exited 0 after 15 minutes wall, and every run of every bench ran through. Every figure below is from the schematic.

Each row is met at every crossing. The last column is the worst of tt, ss_cold and ff_hot in the CI run of commit ac1b690, for comparison.

| Row | Limit | ss_hot | ff_cold | ff_hot_low | ss_cold_high | ss_bcs | ff_wcs | Locked corners |
|---|---|---|---|---|---|---|---|---|
| ota1_pm (deg) | 60 min | 106.1 | 96.7 | 104.0 | 97.5 | 103.0 | 98.9 | 100.2 |
| ota1_cm_pm (deg) | 50 min | 100.0 | 90.3 | 96.4 | 91.7 | 95.6 | 93.2 | 93.6 |
| ota2_pm (deg) | 60 min | 93.6 | 90.9 | 92.6 | 91.2 | 92.5 | 91.6 | 91.7 |
| ota2_cm_pm (deg) | 50 min | 85.7 | 81.3 | 84.1 | 82.1 | 82.6 | 83.8 | 83.1 |
| bias_startup, 1 us and 1 ms ramps (us) | 50 max | 0.13, 0 | 0.27, 9.60 | 0.19, 0 | 0.32, 5.63 | 0.18, 0 | 0.29, 0 | 0.26 |
| ota1_pm_hold (deg, own) | 45 min | 93.8 | 90.0 | 92.1 | 90.7 | 92.0 | 91.2 | |
| ota1_cm_pm_hold (deg, own) | 45 min | 95.7 | 91.6 | 94.8 | 90.9 | 93.6 | 92.5 | |
| ota1_pm_reset (deg, own) | 45 min | 92.9 | 88.8 | 91.0 | 89.8 | 90.9 | 90.2 | |
| ota2_pm_hold (deg, own) | 45 min | 91.9 | 90.8 | 91.5 | 90.8 | 91.5 | 90.9 | |
| ota2_cm_pm_hold (deg, own) | 45 min | 90.5 | 88.0 | 90.0 | 87.8 | 89.0 | 89.0 | |
| ota2_pm_reset (deg, own) | 45 min | 88.9 | 88.0 | 88.2 | 88.5 | 88.3 | 88.4 | 88.0 (all six hold and reset rows) |
| ota1_gain (dB, own) | 80 min | 86.1 | 86.2 | 85.5 | 86.3 | 85.4 | 87.3 | 86.0 |
| ota1_slew (uA, own) | 12.5 min | 18.4 | 19.6 | 23.8 | 15.0 | 19.4 | 18.5 | 14.6 |
| bootsw_ron (ohm, own) | 500 max | 326.2 | 172.6 | 293.9 | 186.7 | 210.3 | 252.8 | 260 |
| bootsw_oxide (V, own) | 3.7 max | 3.02 | 3.61 | 3.01 | 3.61 | 3.01 | 3.61 | 3.61 |
| bootsw_channel (V, own) | 3.7 max | 3.02 | 3.61 | 3.01 | 3.61 | 3.01 | 3.61 | 3.61 |
| int1_step_error (%, own) | 0.01 max | 0.0033 | 0.0004 | 0.0004 | 0.0020 | 0.0009 | 0.0018 | 0.0021 |
| int1_slew (ns, own) | 250 max | 171.4 | 112.1 | 106.8 | 181.9 | 125.5 | 152.2 | 196 |
| int1_gain_error (%, own) | 0.1 max | 0.017 | 0.028 | 0.021 | 0.018 | 0.021 | 0.023 | 0.027 |
| strobe_margin (ns, own) | 0 min | 25.9 | 12.7 | 23.1 | 14.4 | 17.2 | 19.3 | 17.2 |
| strobe_decisions (own) | 0 max | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| phase_gap (ns, own) | 5 min | 10.5 | 5.06 | 9.36 | 5.77 | 6.90 | 7.83 | 6.9 |
| lvlup_works, latch_works, lvldn_works at VDD 3.0 and 3.6 V (own) | 1 min | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

The lvl rows set VDD to 3.0 and 3.6 V themselves, so at each crossing only the process, temperature, passives and VDDD of the crossing apply to them.

bootsw's largest oxide voltage is 3.615 V at ff_wcs, 3.613 V at ss_cold_high and 3.610 V at ff_cold, so the three stand within 5 mV of one another.

Figures that no row bounds:

| Figure | ss_hot | ff_cold | ff_hot_low | ss_cold_high | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| ota1 gain at the ends of the swing, dc_gain_swing_db (dB) | 61.5 | 80.7 | 51.1 | 81.1 | 77.8 | 74.5 |
| ota2 gain at the ends of the swing (dB) | 59.7 | 79.3 | 49.5 | 79.9 | 76.4 | 71.9 |
| ota1 unity-gain frequency in phase 2 (MHz) | 6.34 | 9.84 | 9.34 | 6.56 | 9.43 | 6.53 |
| ota1 bench supply current (uA) | 95.7 | 101.2 | 124.9 | 77.3 | 99.6 | 96.7 |
| Bias current IB1 (uA) | 2.44 | 2.55 | 3.18 | 1.94 | 2.54 | 2.44 |
| Strobe lead before phase 1 ends (ns) | 10.9 | 5.29 | 9.70 | 6.01 | 7.15 | 8.12 |
| Booted gate peak (V) | 4.66 | 4.73 | 4.50 | 5.05 | 4.57 | 4.97 |

### With the cascode bias servos

Both follow-ups of the OTA gain were mended after this run. Each OTA now holds its NMOS sink drains at VCM/4 with a replica servo and its folding nodes at VDD - VCM/4 with a replica hung from the same current, with longer cascodes and current sources (the notes "ota1 and ota2 gain at the low end of the swing, ff_hot" and "OTA cascode headroom at 3.0 V and 85 C"). The benches that hold the OTAs ran again on the new schematics, 2026-12-20:

- ota1_loop and ota2_loop: `signoff sim benches/crossed.toml ota1_loop ota2_loop --corner` (all six crossings) and `signoff sim signoff/clista.toml ota1_loop ota2_loop --corner tt,ss_cold,ff_hot`, on commit 5f75592.
- int1_step and int1_gain: `signoff sim benches/crossed.toml int1_step int1_gain --corner` (all six crossings) on commit fcdb1ba, whose circuits are those of 5f75592.

| Figure | tt | ss_cold | ff_hot | ss_hot | ff_cold | ff_hot_low | ss_cold_high | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|---|
| ota1 gain at the swing ends (dB, row ota1_swing_gain, 80 min) | 86.5 | 86.5 | 83.6 | 84.3 | 86.2 | 82.3 | 86.2 | 85.3 | 85.8 |
| ota2 gain at the swing ends (dB, row ota2_swing_gain, 80 min) | 85.2 | 85.0 | 82.8 | 83.3 | 84.9 | 81.4 | 84.9 | 83.9 | 84.8 |
| int1_step_error (%, 0.01 max) | | | | 0.0026 | 0.0003 | 0.0006 | 0.0018 | 0.0003 | 0.0007 |
| int1_slew (ns, 250 max) | | | | 171.8 | 116.1 | 107.7 | 185.6 | 126.7 | 155.7 |
| int1_gain_error (%, 0.1 max) | | | | 0.017 | 0.029 | 0.022 | 0.018 | 0.023 | 0.023 |

The worst of every other row of the two loop benches over the three locked corners and the six crossings: ota1_pm 91.6 deg (ff_cold), ota1_cm_pm 82.9 deg (ff_cold), ota2_pm 84.2 deg (ff_cold), ota2_cm_pm 65.4 deg (ff_cold), the hold and reset margins 75.1 deg (ota1_pm_reset, ff_cold), ota1_gain 92.4 dB (ff_hot_low) and ota1_slew 13.3 uA (ss_cold). The locked corners of int1_step and int1_gain are in the CI run.

int1_step first stopped at ff_cold with "timestep too small" in this rerun, 0.7 ns into a rising clock edge of its bench clock, which was then a PWL with single 2 ns edge segments. The bench clock now has a corner every 0.4 ns through each edge, as the converter decks have (the note "Converter transient stops at random"), and the figures above come from that bench.

The other benches (bias_start, lvl, quant_strobe, bootsw) hold no OTA, and their figures above stand.

Before the servos, two results needed follow-up, and each has a note:
- The OTA gain at the ends of the swing falls to 51.1 dB (ota1) and 49.5 dB (ota2) at ff_hot_low, against 59.2 and 56.4 dB at ff_hot. At 3.0 V and 85 C both output cascodes, the NMOS one on the low output and the PMOS one on the high output, are left with about 0.15 V (the note "OTA cascode headroom at 3.0 V and 85 C").
- The non-overlap gap is 5.06 ns at ff_cold, 63 ps above its row, where the locked corners give at least 6.9 ns. The gap stages are fastest when cold, and the fast process and the 3.6 V supply add to it (the note "Non-overlap gap at fast and cold").

Apart from these, the closest figures are the oxide and channel voltage of the bootstrapped switch (3.615 V against 3.7 V, the 3.6 V supply plus its edges, as at ff_hot) and the slew current at ss_cold_high (15.0 uA against 12.5 uA, above the 14.6 uA of ss_cold).
