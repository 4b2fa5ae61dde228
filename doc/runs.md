# Long converter runs

These benches do not fit in CI. Each was run with `signoff sim benches/long.toml BENCH` (the make targets of the README) on the schematic, one run a corner, on 2026-12-19. Failed runs are kept in the table.

## Runtime and step size

The plan asked for about 0.2 s a cycle. The whole converter has about 510 MOS devices, and a cycle holds some thirty switching events, each of which the solver resolves in many short steps.

| Run | Corner | Maximum step | Result |
|---|---|---|---|
| conv_step, 32 cycles | tt | 20 ns | stopped at 1.54 us, timestep too small |
| conv_step, 32 cycles | ff_hot | 20 ns | stopped at 0.53 us, timestep too small |
| conv | tt | 10 ns | stopped at 0.54 us, timestep too small |
| conv_step, 32 cycles | tt | 5 ns | stopped at 5.54 us, timestep too small |
| conv_step, 32 cycles | ff_hot | 5 ns | stopped at 2.54 us, timestep too small |
| conv_edge | tt | 5 ns | stopped at 47.5 us, timestep too small |
| conv | ss_cold | 5 ns | stopped at 7.54 us, timestep too small |
| conv | tt, ff_hot | 5 ns | not finished within the 30 minutes that signoff then allowed a run |
| conv_step, 32 cycles | tt | 2 ns | ran through, 843 s, so 26 s a cycle |
| conv_step, 32 cycles, KLU | tt | 2 ns | ran through, 836 s |
| conv_step, 32 cycles, KLU | ff_hot | 2 ns | ran through, 833 s |
| int1_step, 14 cycles | tt, ff_hot | 5 ns | tt stopped at 8.54 us in one run and ran through in another with a different option set |
| int1_step, 14 cycles | ss_cold | 2 ns | stopped at 3.56 us, with either solver |
| int1_step, 14 cycles | ss_cold | 1 ns | ran through, 285 s |

The check of a large step against a 2 ns step (same bitstream, v1 and v2 within 10 uV at every strobe) could not be made, because no run with a larger step ran through 32 cycles. The two 2 ns runs at tt, with the default solver and with KLU, gave the same decisions (the 30-bit stream agrees to the six digits that ngspice prints) and v1 and v2 within 10 uV at every strobe. The converter decks use a 2 ns maximum step, trapezoidal integration and the KLU solver, and int1_step uses a 1 ns step.

At 26 s a cycle, conv (324 cycles) takes about 2.4 h a corner and tm (586 cycles) about 4.2 h a seed, so the 60 tm runs of the offset and gain rows would take about 250 core-hours.

## Conversions

| Bench | Corner | Result |
|---|---|---|
| conv, 2 ns, KLU | tt, ss_cold, ff_hot | started together with conv_edge; still running after 2.5 h (146 min of CPU each) when the working session ended, so no result |
| conv_edge, 2 ns, KLU | tt | as conv, no result |
| tm | any | not run: 4.2 h a seed |
