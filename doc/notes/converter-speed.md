# Converter simulation speed and the step check

The whole converter was measured at tt on the schematic with benches/conv_step.sp (32 cycles, no controller, chop sign +1, input +0.5 Vref). Every run here used one ngspice thread. The machine was shared with three to seven other ngspice runs, so seconds are only good to about 30 %, and time points and Newton iterations are the firmer figures.

## What a cycle costs

`rusage all` on the first converter gave about 5 ms of device evaluation per Newton iteration (about 3000 circuit equations, almost all of it in the PSP and r3_cmc evaluations) and 3.5 to 4.5 iterations per time point. The run time is set by the time points. A histogram of the accepted points modulo the clock period showed that with a 20 ns maximum step and reltol 1e-4 about 90 % of the points fall in the 10 ns after each of the nine phase edges and the strobe, and only 50 points a cycle are the step cap itself.

## Levers, each alone

The first set of runs replaced clkgen by ideal phase sources (2 ns edges, the same timing), because the drawn clkgen stalled at any step above 2 ns. This is a diagnostic deck kept in the run folder, not a product bench.

| Run (tt, 32 cycles unless noted) | Max step | reltol | Points a cycle | Seconds a cycle | Step check against the 2 ns run |
|---|---|---|---|---|---|
| R0, reference | 2 ns | 1e-4 | 890 | 17.4 | reference |
| R1, tighter reference | 2 ns | 3e-5 | 1100 | 20.0 | v1 71 uV, v2 488 uV apart from R0 |
| T5, stall removed | 20 ns | 1e-4 | 480 | 14.7 | v1 118 uV, v2 790 uV |
| T6 | 20 ns | 3e-4 | 334 | 9.1 | v1 987 uV, v2 6.8 mV |
| G1 | 20 ns | 1e-3 | 218 | 6.4 | v1 580 uV, v2 5.5 mV |
| C3 | 20 ns | 3e-3 | 175 | 3.9 | 14 decisions differ |
| T1, trtol 70 | 20 ns | 1e-4 | 218 | 7.3 | v1 807 uV, v2 7.0 mV |
| L3, 6 cycles | 50 ns | 1e-3 | 200 | 5.6 | not run |
| H1, 6 cycles, bypass on | 20 ns | 3e-3 | 177 | 4.9 | not run (bypass changed nothing) |
| L2, 6 cycles, gear | 20 ns | 1e-3 | 303 | 10.3 | not run |

- The maximum step alone (T5 against R0) saves only 15 %, because the edges take the points.
- reltol is the strong lever: 1e-3 takes 2.2 times fewer points than 1e-4 at the same step.
- Gear takes about 40 % more points than trapezoidal integration at the same tolerance.
- xmu 0.45 (some damping of the trapezoidal rule) and bypass changed neither the points nor the result.

## The step check

The check asks for the same decisions as a 2 ns run and v1 and v2 within 10 uV at every strobe over 32 cycles. No faster setting passed it, but neither does the 2 ns reference itself: tightening reltol from 1e-4 to 3e-5 at the same 2 ns step moved v1 by 71 uV and v2 by 488 uV at the 30th strobe (R1 against R0). Every difference grows steadily from cycle to cycle, so it is a small charge error per cycle, not noise. Against R1, the 20 ns step at reltol 1e-4 (T5) is closer than R0 is (46 uV on v1), and reltol 1e-3 (G1) drifts v1 by about 17 uV a cycle.

A charge error e on v1 each cycle acts on the code like an input offset of e/b, with b = 1/2, so:

- reltol 1e-4 at 2 ns or 20 ns: under 5 uV of input offset,
- reltol 1e-3 at 20 ns: about 35 uV of input offset, about 0.02 LSB at N = 128 and 9 % of the 400 uV offset limit. It cancels in the gain error, which is a difference of two codes.

A drift of v2 is shaped by the second integrator and does not reach the code. The 10 uV criterion is therefore tighter than the simulator's own tolerance, and it stays open as a listed item (step_check in signoff/pending) with these figures.

The runs above used trtol 7 (conv_step has no XSPICE models) and the pulse clock. With the bench fix, conv_step takes the PWL clock and trtol 1 of the converter decks, and the check was run again at tt (`make step-check CORNER=tt MAXSTEP=20n RTOL=1e-3`, schematic, 2026-12-20): the 20 ns run at reltol 1e-3 made the same 30 decisions as the 2 ns run at reltol 1e-4 and stayed within 9 uV on v1, but moved 50 uV on v2, so the check still fails, on v2 alone. The reference took 447 s (14 s a cycle, 2059 points a cycle) and the run under test 216 s (6.8 s a cycle, 747 points a cycle), three to five runs sharing the machine. On v1, which sets the code, the loose setting is now within the limit over 32 cycles, where at trtol 7 it drifted about 17 uV a cycle, so the estimate of 35 uV of input offset above belongs to trtol 7, not to the settings now in use.

## The product converter

With the new clock generator (the note "Clock generator delay stalls the converter transient"), conv_step runs 32 cycles at a 20 ns maximum step at every corner. At reltol 1e-4 with KLU it took 405 s at tt, 393 s at ss_cold and 399 s at ff_hot (12.7, 12.3 and 12.5 s a cycle, about 600 points a cycle, of which 36 are the step cap and 530 fall in the 30 ns after the two clock edges). The leaner periphery (391 MOS devices instead of 510) is worth about 20 %: the same deck with the first lvlup and hvlatch took 544 s at tt.

The decks of tm and conv hold the controller, and ngspice cuts trtol to 1 for the XSPICE bridges, which made a conv cycle at reltol 1e-3 cost 11.8 s (ff_hot, 3810 s for 324 cycles) against about 6 s in conv_step. `.option xtrtol=7` gives the bridges the ordinary trtol back; the converter benches used it until the bench fix below, and no longer do. conv_step has no controller and ran at trtol 7 until then; it now sets trtol 1, like the converter decks.

## With the bench fix

The random stalls came from steps that spanned a fast edge (the note "Converter transient stops at random"). Since the bench clock became a PWL with a corner every 0.4 ns through each edge and the solver keeps the trtol of 1 that ngspice sets for the XSPICE bridges (no xtrtol), the converter decks take short steps through every edge, at about twice the cost of xtrtol 7.

20 cycles of the conv deck from power-up (`make conv-timing`, schematic, 20 ns maximum step, trapezoidal, Sparse, trtol 1, 2026-12-20), run twice: first with five to nine ngspice runs sharing the 8-core machine, then with four:

| Corner | reltol | Seconds a cycle, 5 to 9 runs sharing | Seconds a cycle, 4 runs sharing | Time points a cycle | Rejected a cycle | Newton iterations a point |
|---|---|---|---|---|---|---|
| tt | 1e-3 | 13.4 | 7.8 | 732 | 196 | 3.58 |
| ff_hot | 1e-3 | 12.8 | 7.8 | 729 | 191 | 3.59 |
| tt | 1e-4 | 27.6 | 13.7 | 1628 | 455 | 3.41 |
| ff_hot | 1e-4 | 27.2 | 13.3 | 1561 | 427 | 3.37 |

The time points and iterations are the same in both runs, so the seconds depend on how many runs share the machine: a run slows by up to 1.8 times when eight or more share it, which points at the memory and the shared cache rather than the cores. A profile (`perf`, 3 cycles at tt) puts 54 % of the time in the PSP103 evaluation, 12 % in the maths library and 28 % in ngspice itself.

These are start-up cycles, in which the integrators are held in reset and the comparator strobes; a converting cycle has the same phase edges. In the 10-cycle run of the trtol 1 row in the table below, loading the matrix (the device evaluation) took 98 s of the 124 s, 3.7 ms a Newton iteration, with 3025 circuit equations.

Where the points go, from the accepted points of a 10-cycle run at tt and reltol 1e-3 taken modulo the clock period: 480 of 535 a cycle fall in the 30 ns after the two clock edges, in three bursts after each: the clock edge and lvlup (0 to 3 ns, about 58 points), the gap stage (9 to 13 ns, about 52) and the delayed phase (19 to 23 ns, about 72). The step cap and the settling in between take about 55.

Other settings, each alone, 10 cycles of the same deck at tt (five runs side by side):

| Setting | Time points a cycle | Seconds a cycle | Result |
|---|---|---|---|
| trtol 1 (the product setting) | 738 | 12.4 | ran 10 cycles |
| trtol 1, chgtol 1e-13 | 376 | 6.7 | ran 10 cycles, but longer runs stopped (the note on the random stall) |
| trtol 1, chgtol 1e-12 | | | stopped at 2.518 us |
| xtrtol 3 | 452 | 8.0 | ran 10 cycles; in six longer runs (conv at tt and ss_cold, tm at ss_cold, about 4.5 s a cycle with six runs sharing) two stopped, at 75.517 us and 181.508 us (doc/runs.md) |
| xtrtol 7 | | | stopped at 0.019 us |

## Attempts at the 2 s budget

Five attempts are on record, and the budget stays missed:

1. The systematic stall removed, 20 ns maximum step, reltol 1e-4: 12.5 s a cycle (conv_step).
2. The leaner periphery on top of it: about 20 % less, as above.
3. reltol 1e-3 with trtol 7 for the bridges: about 6 s a cycle, but the transient stopped at random.
4. The bench fix with trtol 1 and reltol 1e-3: 7.8 s a cycle at tt and ff_hot with four runs sharing the machine, 13 s with more; loosening chgtol to halve the time points, or xtrtol 3 to save a third of them, brought the stalls back.
5. The Newton and matrix settings below, each alone: at most 6 % less.

A fifth attempt left the step control alone and tried the Newton and matrix settings, each alone, on 10 cycles of the conv deck from power-up (schematic, tt, reltol 1e-3, trtol 1, four runs side by side, 2026-12-20, scratch copies of the `make conv-timing` deck):

| Setting | Time points | Newton iterations | Transient analysis time |
|---|---|---|---|
| product (Sparse, abstol 1e-12, vntol 1e-6) | 7380 | 26379 | 92.3 s |
| abstol 1e-10 | 7360 | 26202 | 92.0 s |
| abstol 1e-9, vntol 1e-5 | 7319 | 25026 | 88.8 s |
| KLU | 7380 | 26379 | 86.8 s |

None of them saves more than 6 %, so the time points set the cost. In the same deck 535 points a cycle are accepted, 414 of them in the 3.5 ns after each clock edge and in the two bursts of about 5 ns that follow it about 10 and 20 ns later (60, 69 and 76 points after the rising edge, 71, 72 and 66 after the falling one, cycles 4 to 10), and about 2.5 points a nanosecond track the slow gap ramps in between. Those bursts are chains of fast gates, which the truncation-error control follows in 40 ps steps at trtol 1, so no setting that keeps trtol 1 and chgtol 1e-14 can remove much of them.

Closing the gap needs the looser truncation-error control (trtol 3 to 7 or chgtol 1e-13), which fails only because ngspice retries a failed step from the last Newton iterate. With the kit's compiled PSP103, which has no voltage limiting, that iterate can hold NaN, and no shorter step recovers (the note "Converter transient stops at random"). The transient loop in ngspice's source (dctran.c in a public copy of the repository, read for this note) cuts the step by 8 after a Newton failure and starts the next attempt from the failed iterate, which matches what the instrumented runs of that note saw in the installed ngspice-45.

CI is therefore sized from the measured rate (design review R16). conv runs its two inputs side by side and tm its two test modes side by side, each from power-up, all at reltol 1e-3 and trtol 1: conv is 64 + 130 cycles (about 43 minutes at the 13.4 s of a crowded machine), tm 20 ranking runs of 2.5 cycles and then 64 + 258 cycles (about 80 minutes). Their minutes were 100 and 160, a little over twice the measured time for conv and twice for tm; conv has 160 since it converts both inputs in one run.

The first CI run with these settings (commit ac1b690, clean clone, 8 cores) took 70 minutes wall and 502 core-minutes, with tm the last bench to finish, against the 45 minutes that the plan aims at. At 502 core-minutes, 8 cores cannot finish in under 63 minutes, so a CI of 45 minutes needs at least a third less CPU time per converter cycle. The CI of commit d313816, with the OTAs' cascode bias servos, two mismatch rows of 20 samples and signoff/int1.toml added, took 68 minutes wall and 487 core-minutes.

With the start-up count of 32 (the note "Start-up count of the controller") the same plan made conv 2 x 167 and tm 2 x 295 cycles, about 2950 run-cycles over the three corners with the ranking, and the clean-clone CI of commit bdd2ee8 took 108 minutes wall and 773 core-minutes. Two changes then cut the CPU time and the wait before the longest runs start:

- conv converts +0.5 Vref and then -0.5 Vref in one run from power-up, 37 + 130 + 130 cycles. The second start-up of 37 cycles cost more CPU time than running the two inputs side by side saved in wall time, now that the machine is full for most of CI. The input turns in the first reset cycle after the first result, 1.75 us before the second conversion samples it. The whole converter work falls to about 2840 run-cycles.
- tm starts its 20 ranking runs at once instead of two at a time, so that its two test-mode runs, the longest chain in CI, start within minutes.

The clean-clone CI of commit 3ab8aa0 with both changes took 95 minutes wall and 721 core-minutes, with a scratch run on one core beside it for its first 25 minutes. tm's ranking took about 8 minutes, and the two test-mode runs and the three conversions ran to the end side by side, each at about 0.7 of a core while the block benches ran and about 0.9 after.

## Random stalls before the bench fix

These runs used the pulse clock. Their cause and the fix are in the note "Converter transient stops at random". With the systematic stall gone, the whole converter still stopped at random with "timestep too small", always within a few nanoseconds of a phase edge: the rising edge of delayed phase 1 (which turns on the bootstrapped switches), the strobe, or a clock edge. Once the first attempt at a time point fails, no smaller step recovers, down to 2.5e-20 s. Runs at tt of benches/conv.sp (schematic, 20 ns maximum step, trapezoidal, Sparse):

| reltol | Options | Stopped at |
|---|---|---|
| 1e-3 | XSPICE trtol 1 | 31.000 us (tt), 43.000 us (ss_cold); ran through at ff_hot |
| 1e-3 | xtrtol 7 | 4.02 us (tt), 2.02 us (ss_cold) |
| 1e-3 | xtrtol 7, cshunt 0.1 fF | 9.02 us (tt), 10.02 us (ss_cold), 108.50 us (ff_hot) |
| 3e-4 | xtrtol 7, cshunt 0.1 fF | 19.02 us |
| 1e-4 | xtrtol 7, cshunt 0.1 fF | see doc/runs.md |

A trace of the Newton updates at such a point showed steps of tens of volts on the phase drivers and on the booted gates of bootsw within four iterations, and sometimes a NaN. The device models are compiled Verilog-A and do not limit their terminal voltages between iterations as the built-in SPICE models do, so a chain of gates that flips inside one step can throw Newton far off. KLU failed in more of the diagnostic runs than Sparse, gear did not help, and 0.1 fF from every node to ground (cshunt) moved the failures later. The trapezoidal rule also rang from point to point on the drivers of the reference switches (about 15 mV) in the steps before a failure.
