# Converter runs

Every run here is of the schematic (no block is drawn yet), one ngspice thread a run, on the 8-core development machine while other runs shared it. tm and conv are command benches of `signoff/clista.toml` and run in CI; conv_edge, conv_cmfb and conv_step are in `benches/long.toml` and run by make target. The settings of the converter runs are the table SOLVER in `clista/converter.py`.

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

## Step size and speed

The levers, each measured alone, and the step check are in the note "Converter simulation speed and the step check". The clock generator that removed the systematic stall and its conv_step runs are in the note "Clock generator delay stalls the converter transient".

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
