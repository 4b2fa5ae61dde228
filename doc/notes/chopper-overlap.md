# Chopper drive overlaps at a turn

Each chopper is four transmission gates, a straight pair (A to YA, B to YB) and a crossed pair (A to YB, B to YA). One complementary pair of lines drives all of them, straight from the phase-1 latch (CH1 and CH1B for int1, CH2 and CH2B for int2): CHOP on the straight PMOS and the crossed NMOS gates, CHOPB on the other two. The plan asks for break-before-make (design review R21), and the drive does not give it.

## Cause

The latch pulls one output down through its 6 um write path and the other up through a 0.45/0.7 um PMOS, so at a turn the falling line is fast and the rising one slow, and both lines sit low together for most of a nanosecond. A low CHOPB turns on the crossed PMOS while the low CHOP still holds the straight PMOS on, so both paths conduct and tie the two OTA outputs, and the two summing nodes, together. Sizing alone cannot mend this while one pair of lines drives both paths. The output chopper passes 0.75 to 2.25 V, and for any gate voltage at which the two lines could cross, there is a channel level in that span at which one of the switches conducts.

Each latch output drives four 4 um PMOS and four 2 um NMOS switch gates, about 63 fF by the model's oxide and about 90 fF drawn with the route in int1, where the latch's reason text said 30 fF. The reason text now gives this load.

## Measurement

benches/chop_drive.sp drives int1's CHOP and CHOPB from a phase-1 latch, as at the top level, and turns the chop sign in cycle 2 and back in cycle 4. A path counts as conducting while its NMOS gate is above the NMOS switch threshold or its PMOS gate below the PMOS one. The thresholds are found in the same run as the gate voltage at which a chopper switch conducts 100 nA at 100 mV (1 Mohm), with its channel at the end of the output span where it turns on first (0.75 V for the NMOS, 2.25 V for the PMOS). overlap_ns is the time both paths conduct at the worse of the two turns, and break_ns its negative. The schematic has no wire load on CHOP, so the drawn overlap is longer.

Schematic, `signoff sim signoff/clista.toml chop_drive` on a scratch copy of the deck with the present drive, 2026-12-21. The committed bench gave the same 0.77 ns at tt (commit 7c518d0).

| Corner | NMOS threshold | PMOS threshold | Overlap |
|---|---|---|---|
| tt | 1.45 V | 1.31 V | 0.77 ns |
| ss_cold | 1.56 V | 1.27 V | 1.27 ns |
| ff_hot | 1.33 V | 1.36 V | 0.68 ns |

## Fixes tried

Both gave each chopper path its own gate pair (chopper pins STRAIGHT, STRAIGHTB, CROSSED and CROSSEDB), made in int1 and int2 from CHOP and CHOPB by hvnand2 and hvinv cells, with an estimated 30 fF of wire on each new line in int1. Neither is in the design now.

- Interlock: each NAND of a select line turned its path on only after the other path's NMOS gate had fallen through an inverter. It broke before making by 0.31 ns at tt and 0.30 ns at ff_hot, but the operating point of the conv deck at ss_cold found no solution (gmin and source stepping failed), nor did that of chop_drive.
- Delay: each path's NAND took its select line and the same line two inverters later, so a path turned off one gate delay after its line fell and on two inverter delays after its line rose (commit 9573ba5). It broke before making by 0.43 ns at tt, 0.47 ns at ss_cold and 0.43 ns at ff_hot, with no overlap. The operating point of the conv deck at ss_cold was found. The power-up run (bench startup at ss_cold), however, stopped with "timestep too small" at 0.784 us, in the supply ramp. A 1.5 us copy of that deck stopped at the same time, and the same copy with the present chopper and int1 ran through. With a 10 ns maximum step, or at reltol 1e-4, the copy with the stage ran through as well, so this is a Newton stall of the kind in the note "Converter transient stops at random", which the stage brings out at the converter decks' settings (20 ns, reltol 1e-3). The stage was taken out again.

int1_offset at tt with nominal models (`--samples 0`, schematic) read:

| Drive | Switch offset | Jump of v1 at the turn |
|---|---|---|
| Present | 7.3 uV | -29.2 uV |
| Interlock | 6.1 uV | -40.1 uV |
| Delay | 7.7 uV | -41.8 uV |

Removing the overlap therefore did not reduce the jump at a turn with v1 at zero, which makes it the chopper's own charge rather than the overlap (the note "A turn of the chop sign moves v1"). The part that grows with v1 was not measured with either stage.

## Still open

A drive stage must also run through the power-up ramp and the converter decks at every corner, at their solver settings, before it goes back in. When it does, the drawing of int1 needs the stage's cells next to its choppers and four drive lines to both choppers instead of two.
