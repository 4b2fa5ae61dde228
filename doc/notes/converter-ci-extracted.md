# Converter benches in CI on the extracted int1

With the lean extraction of int1 in tm and conv, the clean-clone CI of commit d562668 (`bash .ci/run`, empty HOME, 2026-12-21) would not have finished inside CI's 120 minutes, so it was stopped after 63 minutes. tm and conv now include the schematic int1 with its wire loads again, and every other bench that holds int1 simulates its extraction.

## What the stopped run showed

- The twelve converter runs (tm's two test modes and conv's two inputs at three corners) shared the 8 cores with the block benches' mismatch samples, and for the first 28 minutes with a tm run of the earlier drawing. Each converter run got about 0.54 of a core.
- tm's ranking, 20 runs of 3 cycles two at a time, took 19 minutes at each corner.
- After 63 minutes each conv run had used about 1870 s of CPU. The converter runs of the same day cost 19 to 21 s of CPU a cycle on the extracted int1 (conv at tt in 70 minutes for 199 cycles, and the timing runs in the note "Lean extraction of int1"). That puts conv at about 95 of its 167 cycles and the test-mode runs at about 65 of their 295.
- At that rate the converter runs alone hold about 2950 run-cycles, which is about 60000 s of CPU and more than 120 minutes on 8 cores before the block benches, the builds and int1's configuration.

The block benches of that run had finished at all three corners, on the extracted int1 of the repaired drawing. Their figures are in `doc/runs.md`.

## Why it is slower than the day before

The CI of commit d5bdc26 on 2026-12-20 took 73 minutes and 526 core-minutes for about 3340 run-cycles of the schematic converter, about 9.5 s of CPU a cycle. On 2026-12-21 the schematic converter cost 15.7 s a cycle with about seven runs sharing the machine. The lean extraction adds a fifth, and the start-up count of 32 saves a tenth of the cycles, so the change of this day accounts for only part of the difference. The rest is the machine's speed on that day, which we cannot change.

## What would bring it back

The converter's cost a cycle is the whole of it. The step check and the solver levers of the note "Converter simulation speed and the step check" still hold. tm and conv on the extracted int1 wait in `signoff/pending` (item converter_extracted) until the converter costs less, or CI has more time.

## Outside CI

`make tm-drawn` and `make conv-drawn` run the two benches of `benches/long.toml` that list int1, so they simulate its lean extraction. On the repaired drawing (commit 92659a9) they met every row at every corner: offset at most 91.9 uV, gain error at most 0.0245 %, code error at most 0.504 LSB and 147.6 uA at tt (`doc/runs.md`). The three corners ran side by side in about two hours, with six to eight other runs sharing the machine.

The CI of commit 3ab8aa0, with conv converting both inputs in one run and tm ranking its seeds at once, took 95 minutes and 721 core-minutes on the schematic int1. At 1.16 to 1.24 times the cost a cycle for the converter runs, which hold most of that time, the extracted int1 would take it to about 110 minutes, over the 100 aimed at.
