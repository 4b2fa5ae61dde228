# Clock generator delay stalls the converter transient

The first clkgen ended phase 1 through an RC delay, an rppd of 125 um by 0.5 um into a 0.6 pF cap_cmim that a long-channel inverter (W 0.45 um, L 2 um) read. The non-overlap gap and the delayed phases came from L = 3 um inverters loaded by 4 um by 4 um MIM capacitors, and a cross-coupled NOR pair closed the loop between the phases.

## Failure

The RC node falls for about 50 ns after each falling clock edge, smoothly and while the rest of the converter holds still, so the solver lets the time step grow to about 11 ns on it. When the node reaches the threshold of the weak inverter, that inverter and the gates after it all have to switch inside one such step, and Newton no longer converges. With a 20 ns maximum step the conv_step run at tt (schematic, `signoff sim`) stopped 37.6 ns after a falling clock edge, with 1313 Newton iterations at the last point. The same deck with ideal phase sources in place of clkgen ran 10.6 cycles without a step failure.

Slow ramps are the cause, not the RC parts themselves. Two earlier versions of the new clkgen below, with two gap stages of 4 um or 5 um channels (edges up to 6 and 9 ns), ran 32 cycles at every corner. In 12-cycle copies of conv_step at tt we slowed the phase 1 gap stages of the 5 um version further:

- 8 um channels (edges of about 20 ns) stopped at 6.026 us, 26 ns after a falling edge.
- 10 um channels stopped at 1.034 us, 34 ns after a falling edge.

Both stops had the signature of the first one, 1313 iterations at the last point and a last step of 2.5e-20 s. The 5 um version with its phase logic clocked from an ideal source 45 ns late, which gives a 51 ns strobe lead with sharp edges, ran the 12 cycles through. We did not find out why even the smallest step does not recover, so the fix removes the slow ramps rather than explaining them.

## Fix

The new clkgen has no resistor and no capacitor, and no node in it ramps for longer than about 5 ns:

- STB is the inverted clock, so the comparator strobes at the falling edge.
- A NAND of CK and P2DB requests phase 1, and a NOR of CK and P1D requests phase 2. Each phase turns on only after the delayed version of the other phase is off.
- Each request passes three inverters with 4 um channels, loaded only by the next gate (about 2.5 ns a stage), then a small inverter that squares the edge, then the two phase drivers. The three stages set the non-overlap gap and, for phase 1, the strobe lead.
- P1 drives P1B, so P1B rises only after P1 has fallen, and P2B drives P2.
- The delayed phases come from one inverter with 2 um channels after each phase.

The loop through both phases has a single state for each clock level, but Newton does not find it from zero at ss_cold, so the decks keep their nodesets on P1D and P2D.

The strobe lead drops from 44 to 57 ns to about 8 ns. The comparator decides a 10 uV input in under 1 ns at ss_cold, and its decision still reaches the reference drivers 17 ns before delayed phase 2 closes them. The 51 ns lead of the ideal-source run above left v1 within 35 uV of the same clock with a 6 ns lead, so the comparator's kickback has settled by the time the phase 1 switches open. Phase 2 gains 37 to 51 ns.

| Figure (schematic, quant_strobe) | ss_cold | tt | ff_hot |
|---|---|---|---|
| Strobe lead | 7.2 ns | 7.7 ns | 8.1 ns |
| Non-overlap gap, smallest of four | 6.9 ns | 7.5 ns | 7.8 ns |
| Decision margin to delayed phase 2 | 17.2 ns | 18.5 ns | 19.3 ns |
| Wrong decisions at 10 uV and 1 mV | 0 | 0 | 0 |
| Slowest phase edge, 10 to 90 % | 0.80 ns | 0.91 ns | 0.99 ns |
| Phase 2 length | 491.0 ns | 490.6 ns | 490.2 ns |
| Clock current (clkgen, level shifters, reference drivers) | 7.1 uA | 8.9 uA | 11.2 uA |
| First clkgen: strobe lead | 57.1 ns | 50.2 ns | 43.6 ns |
| First clkgen: gap | 7.5 ns | 7.4 ns | 7.1 ns |
| First clkgen: phase 2 length | 439.6 ns | 446.5 ns | 453.1 ns |

Each column is one `signoff sim` run of quant_strobe. The rows of the first clkgen come from the same bench with the first clkgen and lvlup netlists.

An intermediate version drove P1B one inverter ahead of P1, as the first clkgen did. With quant's taps still on P1 and P1B, v1 then drifted from its ideal values by 466 uV a cycle in conv_step at tt, against 115 uV a cycle with P1 first, because the PMOS halves of the taps opened before the bottom plates (the cause is in the note "First integrator gain error from the summer's input taps"). With the taps on P1D and P1DB as now, the drift is 81 uV a cycle.

## Level shifters and phase 1 latches

The LV pull-downs of lvlup sat under thick-oxide cascodes whose gates were at VDDD, so the cascodes set the pull-down current anyway. lvlup now pulls down with plain hv NMOS (6 um at VDDD gate drive) and uses minimum cross-coupled PMOS. At ss, -40 C, VDDD 1.08 V and VDD 3.6 V the pull-down holds its node at 0.22 V against a fully open PMOS, and every internal edge is under 0.65 ns, where the weak 1.5 um PMOS used to take up to 2.3 ns. These two figures come from scratch decks (schematic, 40 fF load). The fall delay in the lvl bench drops from 1.8 to 1.1 ns at ss_cold and 3.0 V. lvlup has 10 devices and now drives only the clock.

Each control bit used an lvlup and an hvlatch (20 devices). hvlatch now shifts the level itself. The bit and its inverse on the core supply drive two hv NMOS, which write a cross-coupled latch at VDD through one tail NMOS gated by P1, and nine devices hold the bit statically through phase 2. The lvl bench changes the bit while the latch is closed, opens it, and prints latch_ok, which is 1 at every corner at VDD 3.0 and 3.6 V. It falls to 0 with a latch that never opens, one that never closes, and one with its data inputs swapped.

The converter holds 391 MOS devices instead of 474 (clkgen 46 instead of 72, the level shifters and latches 55 instead of 112).

## Converter runs

conv_step, 32 cycles, 20 ns maximum step, trapezoidal integration, KLU, reltol 1e-4, schematic, `signoff sim` of a copy of the long-run configuration. Each run had one thread and shared the machine with other ngspice runs.

| Corner | Run time | Accepted points | Rejected points | Newton iterations | Iterations at the last point |
|---|---|---|---|---|---|
| tt | 405 s | 19163 | 7812 | 101354 | 0 |
| ss_cold | 393 s | 18920 | 7753 | 99488 | 0 |
| ff_hot | 399 s | 19130 | 7796 | 101567 | 0 |

Every run reached 32 us with no step failure and gave the same 30 decisions (23 ones). The earlier 4 um version also ran through at tt with the first lvlup and hvlatch, so clkgen alone was the cause. About 600 points fall in each cycle, 36 of them at the 20 ns cap and 530 in the 30 ns after the two clock edges, in bursts at the clock edge and strobe, at the end of one phase and at the start of the other. The step is no longer what limits the run time.
