# Converter transient stops at random

The conv bench simulates the whole converter (schematic) with the controller as a Verilator cosimulation, two conversions at N = 128 and their reset cycles, 329 clock cycles in all. It ran with trapezoidal integration, reltol 1e-3, a 20 ns maximum step and the Sparse solver. With these settings it stopped at random with "timestep too small", always with a step of 2.5e-20 s, 1313 Newton iterations at the last point and vrefp as the trouble node:

- at 31.000 us at tt and 43.000 us at ss_cold, at the start of a rising clock edge, with the trtol of 1 that ngspice sets when XSPICE models are present,
- at 4.017 us at tt, 17 ns after a rising clock edge, with `xtrtol=7` ,
- in a scratch deck with ideal phase sources and no controller, about once in 150 cycles, during a phase edge or the strobe.

The failures moved with any change of a setting, so none of the settings tried could be shown to fix them.

## Cause

Each stop is a Newton failure in one step that spans a fast, strongly driven edge, followed by a retry that cannot recover. We found this with an instrumented run of the same deck (schematic, tt). It loads the shared ngspice library, wraps the evaluation function of the PSP103 and r3_cmc models, and traps floating-point exceptions.

At 4.017 us the solver tried a 2.13 ns step from a point where the second gap inverter of clkgen (GAP1B) was at 2.4 V and falling. Inside that step PRE1, P1B, P1 and P1D all switch. Newton moved as follows:

| Iteration | Largest change (schematic, tt) |
|---|---|
| 2 | GAP1B to -2.4 V |
| 3 | PRE1 to 3.1 V |
| 4 | P1B to -15 V |
| 7 | P1 to 61 V |
| 9 | P1D to 579 V |
| 15 | internal bulk nodes of the phase drivers near 1e5 V |
| 24 | bulk node of one driver at -2.6e7 V, PSP103 returns NaN |

The PSP103 model as compiled for ngspice has no voltage limiting, so a Newton step is the full linearised step. At iteration 4 the 4 um NMOS of the P1B inverter carries about 1 mA in saturation into roughly 50 fF, and a 2 ns trapezoidal step turns that into a 19 V move. From there the iterates run away, mostly through the bulk resistor network of each PSP103 instance (nodes BP, BI, BS and BD), until the model takes the log of a negative number and returns NaN.

A failed step would normally recover with a shorter step, but ngspice evaluates OSDI devices at the last Newton iterate and does not return to the last accepted solution before it retries. Once that iterate holds NaN, every retry starts from NaN and fails after its 101 iterations. Thirteen retries take the step from 2 ns to 2.5e-20 s, which gives the 1313 iterations. The convergence test then reports the first node that it checks, which is vrefp. With the retry started from the last accepted solution (a change made only in the instrumented run) the same deck ran on through this point and through the next NaN event at 7.016 us.

Newton failures of this kind are common, and only those that reach NaN are fatal. The instrumented runs below restart a failed step from the last accepted solution and count the failures, so they show the margin of a setting rather than one chaotic outcome.

## Where the long steps came from

Two settings let a single step cover a whole fast edge.

- `xtrtol=7` lets the truncation-error control take 1.5 to 2.8 ns steps on the slow ramp of a clkgen gap inverter. When that ramp crosses the threshold of the next inverter, the squaring inverter and the phase driver switch inside the step. Every failure with this setting was 15 to 20 ns after a clock edge, in the gap, phase and delayed-phase inverters of clkgen.
- The pulse source starts each rising edge at a period boundary, where it finds its place in the period from time - PER·floor(time/PER). When the accumulated time rounds just below a whole period, it requests no breakpoint at the end of the rise, and the step after the boundary is cut to a tenth of the distance to some later breakpoint, 2 ns here. That step takes the clock from 0 to VDDD at once, and lvlup switches inside it. With trtol 1 every failure was at a rising clock edge, in lvlup, and the one at 31.000 us reached NaN. A PWL source that repeats from its start has the same fault, because it requests no breakpoint at the repeat point.

## Fix

- The bench clock is a PWL with a corner every 0.4 ns through each 2 ns edge. Every corner is a breakpoint, so no step can be longer than 0.4 ns inside an edge, and the step after each corner is cut to a tenth of that. The waveform repeats from 250 ns, in the flat high part, so the repeat point never falls on an edge. It differs from the pulse by under 30 pV over 330 us.
- The solver options drop `xtrtol=7` (and `cshunt=1e-16`, which did not help), so trtol is the value of 1 that ngspice sets for a deck with XSPICE models.

Both changes are in the bench and the solver settings, and the converter circuit is unchanged. They are in `benches/converter.inc` and the table SOLVER of `clista/converter.py` since 2026-12-20 (afternoon), and conv_step uses the same clock and trtol.

## What looser settings do

The trtol of 1 roughly doubles the time points of a cycle against the xtrtol of 7 (the note on simulation speed), so two other ways of loosening the step were tried on the product deck (schematic, tt, PWL clock, reltol 1e-3):

- chgtol 1e-13 C (ten times the default) loosens the truncation-error control only on charges under 0.1 pC, which are the logic and the phase drivers. It halved the time points, but the transient stopped again with "timestep too small": in a tm ranking run (seed 16) at 0.518 us and in conv at ss_cold (the -0.5 Vref run) at 12.518 us, both 18 ns after a falling clock edge. chgtol 1e-12 C stopped at 2.518 us.
- `itl4` does not bound the iterations that reach NaN: with itl4 8 and 10 the same ranking deck stopped at the same point after 12 attempts of 101 iterations each. The Newton loop of this ngspice does at least 100 iterations per attempt.

All these stops have the same place. At 0.518 us the step before the failure was 0.6 ns long and carried GAP2C, the output of the last long-channel gap inverter of phase 2, from 3.36 V to 2.60 V, across the threshold of the squaring inverter MF2, which then switches PRE2, P2B and P2 inside the same step. GAP2C had been pushed to 3.65 V, 0.35 V above VDD, by the Miller charge of its input's slow ramp through the weak 1 um / 4 um PMOS. A slow ramp into a fast inverter is the structure that needs the short steps of trtol 1. A delay made only of fast inverters might run at looser settings, but each fast edge costs about as many time points as a slow one under the truncation-error control, so the gain is uncertain, and it was not tried.

## Runs

Instrumented runs, schematic, trapezoidal, reltol 1e-3, maximum step 20 ns, Sparse, each failed step restarted from the last accepted solution:

| Run | Netlist | Clock | trtol | Corner | Cycles | Newton failures | Of these NaN |
|---|---|---|---|---|---|---|---|
| A7 | clkgen with two 5 um gap stages | pulse | 7 | tt | 50 | 72 | 20 |
| A1 | clkgen with two 5 um gap stages | pulse | 1 | tt | 50 | 4 | 1 |
| R2 | clkgen with three 4 um gap stages | PWL from 0 | 7 | tt | 50 | 18 | 9 |
| R3 | clkgen with three 4 um gap stages | PWL from 250 ns | 1 | tt | 100 | 0 | 0 |
| R4 | clkgen with three 4 um gap stages | PWL from 250 ns | 1 | ss_cold | 100 | 0 | 0 |

Product runs with the fix (`signoff sim` of tm and conv at tt, ss_cold and ff_hot, make conv-edge and make cmfb-start at tt, 2026-12-20, schematic): 60 ranking runs of 2.5 cycles, six test-mode runs of 327 cycles and twelve conversions of 196 cycles, about 4500 cycles in all, ran through with no stop (doc/runs.md).

## The same stall in int1_step

int1_step kept a PWL clock whose edges were single 2 ns segments. After the OTAs got their cascode servo, it stopped at the ff_cold crossing with "timestep too small" at 13.5007 us, 0.7 ns into the last rising clock edge, with vrefp as the trouble node (`signoff sim benches/crossed.toml int1_step --corner ff_cold`, schematic, 2026-12-20). The same bench had run through at every locked corner and crossing before the change. Its clock now has a corner every 0.4 ns through each edge, as the converter decks have, and the same run went through (step error 0.0007 %, slew 115 ns). The other block benches still use pulse clocks with 2 ns edges and have not stopped at any corner or crossing.
