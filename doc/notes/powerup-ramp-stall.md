# Power-up run stops in the supply ramp

The power-up run (`signoff sim benches/long.toml startup --corner ss_cold --schematic`) stopped with "timestep too small" in the 1 us supply ramp, at 0.791 us, with a step of 2.5e-20 s, before the fix below. The run of 2026-12-21 on the tree of commit 7d628e3 with the chopper of commit 92659a9, the design of that day, stopped there. So did the same run with the skewed-inverter chopper drive, at 0.784 us (the note "Chopper drive overlaps at a turn"), and the delay stage of commit 9573ba5 before it. The run at commit 7c518d0 had gone through all 79 cycles at ss_cold and ff_hot, and we have not searched for the change since then that brings out the stop.

## What happens in the ramp

A 1.5 us copy of the deck with the skewed-inverter drive stops at the same point. With reltol 1e-4 it stops at 0.788 us, with vrefp named as the trouble node. With a 2 ns maximum step it runs through.

In the copy with the 2 ns step, no node switches between 0.775 and 0.80 us. The core supply is at 0.85 V there. The chop latches (CH1, CH2) and the select latch SR power up opposite to the controller's reset state, and phase 1 writes them slowly from the core supply, so their outputs fall by about 15 mV in each 2 ns step. lvlup's inner node XB falls by up to 40 mV a step in the same way. A 20 ns step therefore spans no edge, and the stop is the Newton failure of the note "Converter transient stops at random", which ngspice cannot recover from once PSP103 has returned NaN.

## Fix

The startup bench now holds a PWL source on a node of its own with a corner every 2 ns until 100 ns after the ramp, so ngspice takes no step over 2 ns while the core supply writes the latches, and the 20 ns step of the converter settings after that. The run at ss_cold then went through all 79 cycles (commit 7bc8665, `--schematic`, with the 1 pF bypass of ota1's cascode bias): settling 14 cycles (ota1) and 12 (ota2). The conv and tm decks start from their operating point with the supplies up, so they have no ramp.
