# Chopper drive overlaps at a turn

Each chopper is four transmission gates, a straight pair (A to YA, B to YB) and a crossed pair (A to YB, B to YA). One complementary pair of lines drives all of them, straight from the phase-1 latch (CH1 and CH1B for int1, CH2 and CH2B for int2): CHOP on the straight PMOS and the crossed NMOS gates, CHOPB on the other two. The plan asks for break-before-make (design review R21), and the drive does not give it.

## Cause

The latch pulls one output down through its 6 um write path and the other up through a 0.45/0.7 um PMOS, so at a turn the falling line is fast and the rising one slow, and both lines sit low together for most of a nanosecond. A low CHOPB turns on the crossed PMOS while the low CHOP still holds the straight PMOS on, so both paths conduct and tie the two OTA outputs, and the two summing nodes, together. Sizing alone cannot mend this while one pair of lines drives both paths. The output chopper passes 0.75 to 2.25 V, and for any gate voltage at which the two lines could cross, there is a channel level in that span at which one of the switches conducts.

Each latch output drives four 4 um PMOS and four 2 um NMOS switch gates, about 63 fF by the model's oxide and about 90 fF drawn with the route in int1, where the latch's reason text said 30 fF. The reason text now gives this load.

## Measurement

benches/chop_drive.sp drives int1's CHOP and CHOPB from a phase-1 latch, as at the top level, and turns the chop sign in cycle 2 and back in cycle 4. A path counts as conducting while its NMOS gate is above the NMOS switch threshold or its PMOS gate below the PMOS one. The thresholds are found in the same run as the gate voltage at which a chopper switch conducts 100 nA at 100 mV (1 Mohm), with its channel at the end of the output span where it turns on first (0.75 V for the NMOS, 2.25 V for the PMOS). overlap_ns is the time both paths conduct at the worse of the two turns, and break_ns its negative.

| Corner | NMOS threshold | PMOS threshold | Overlap, schematic | Overlap, extracted |
|---|---|---|---|---|
| tt | 1.45 V | 1.31 V | 0.77 ns | 6.02 ns |
| ss_cold | 1.56 V | 1.27 V | 1.27 ns | not run |
| ff_hot | 1.33 V | 1.36 V | 0.68 ns | not run |

The schematic figures are from `signoff sim signoff/clista.toml chop_drive` on a scratch copy of the deck with the present drive (2026-12-21), and the committed bench gave the same 0.77 ns at tt (commit 7c518d0, and with `--schematic` on the same day). The schematic has no wire load on CHOP. The extracted figure is `signoff sim signoff/clista.toml chop_drive --corner tt` on the lean extraction of the present drawing, built at commit bdd2ee8 (2026-12-21), where both latch lines run to both choppers. The drawing before the coupling repair had given 1.49, 2.20 and 1.29 ns.

## Fixes tried

The first two gave each chopper path its own gate pair (chopper pins STRAIGHT, STRAIGHTB, CROSSED and CROSSEDB), made in int1 and int2 from CHOP and CHOPB by hvnand2 and hvinv cells, with an estimated 30 fF of wire on each new line in int1. None of the three is in the design now.

- Interlock: each NAND of a select line turned its path on only after the other path's NMOS gate had fallen through an inverter. It broke before making by 0.31 ns at tt and 0.30 ns at ff_hot, but the operating point of the conv deck at ss_cold found no solution (gmin and source stepping failed), nor did that of chop_drive.
- Delay: each path's NAND took its select line and the same line two inverters later, so a path turned off one gate delay after its line fell and on two inverter delays after its line rose (commit 9573ba5). It broke before making by 0.43 ns at tt, 0.47 ns at ss_cold and 0.43 ns at ff_hot, with no overlap. The operating point of the conv deck at ss_cold was found. The power-up run (bench startup at ss_cold), however, stopped with "timestep too small" at 0.784 us, in the supply ramp. A 1.5 us copy of that deck stopped at the same time, and the same copy with the chopper and int1 of that time ran through. With a 10 ns maximum step, or at reltol 1e-4, the copy with the stage ran through as well, so this is a Newton stall of the kind in the note "Converter transient stops at random", which the stage brings out at the converter decks' settings (20 ns, reltol 1e-3).
- Skewed inverters (commit 7d628e3, described below): it broke before making by 1.30 to 1.36 ns at every corner, and the conv deck at ss_cold found its operating point, but the power-up run stopped at ff_hot, where it runs through with the present chopper. It stopped at ss_cold too, where the present chopper stops as well. The stage was taken out again.

## Skewed inverters

Each chopper made a gate pair for each path from that path's select line, with two skewed inverters inside the chopper cell, so that the pins S and SB and int1's ports stayed as they are. There was no logic gate and no feedback loop, and only kit devices.

| Line | Made from | Drives | PMOS | NMOS | Fast edge |
|---|---|---|---|---|---|
| STRAIGHT_P | SB | M2, M4 | 2/0.45 um | 0.45/2 um | rise, turns off |
| STRAIGHT_N | STRAIGHT_P | M1, M3 | 0.45/1 um | 1/0.45 um | fall, turns off |
| CROSSED_P | S | M6, M8 | 2/0.45 um | 0.45/2 um | rise, turns off |
| CROSSED_N | CROSSED_P | M5, M7 | 0.45/1 um | 1/0.45 um | fall, turns off |

The strong devices were sized from their loads, two 4 um PMOS gates (about 21 fF by the model's oxide) or two 2 um NMOS gates (about 10 fF). Each latch output then drove one inverter in each chopper, about 21 fF by the oxide against 63 fF.

A path turned off on a fast edge and on through a slow one, but what made the drive break before making was the order of the latch's lines. Every turn-off followed the latch's falling line and every turn-on its rising line, and the latch cannot raise one output before the other has fallen, because the cross-coupled pair holds the rising side low until then. A first version made each NMOS line from the opposite latch line (STRAIGHT_N from S), whose turn-off then waited for the slow rising line. Its crossed NMOS turned on 0.49 ns (tt) before the straight NMOS turned off, and 0.15 ns with a 0.45/3 um pull-up.

The bench read the four gate lines inside each of int1's choppers (commit 7d628e3), and break_ns was taken at the worse turn of the worse chopper. `signoff sim signoff/clista.toml chop_drive --corner CORNER --schematic`, 2026-12-21:

| Corner | Break, input chopper | Break, output chopper | overlap_ns |
|---|---|---|---|
| tt | 1.31 ns | 1.31 ns | 0 |
| ss_cold | 1.30 ns | 1.30 ns | 0 |
| ff_hot | 1.36 ns | 1.36 ns | 0 |

The two turns agreed within 0.05 ns. In a scratch copy of the bench at tt the old path stopped conducting 0.18 ns after the latch's falling line crossed 1.5 V, and the new path started, through its PMOS, 0.85 ns after the rising line did.

The converter decks at ss_cold, schematic, commit 7d628e3:

- `signoff sim benches/long.toml conv_timing --corner ss_cold --schematic` found the operating point of the conv deck and ran its first 20 cycles at the converter settings, 15.2 s and 728 time points a cycle.
- `signoff sim benches/long.toml startup --corner ss_cold --schematic` stopped with "timestep too small" at 0.784 us, in the supply ramp. The same run with the present chopper stopped at 0.791 us (the note "Power-up run stops in the supply ramp"), so at ss_cold the stop is not the stage's own.
- `signoff sim benches/long.toml startup --corner ff_hot --schematic` stopped with "timestep too small" at 16.502 us, 2 ns after the clock's falling edge in cycle 17, while the chop sign was held. The same run with the present chopper ran through all 79 cycles, so at ff_hot the stop is the stage's, as the ramp stop of the delay stage was.

int1_offset at tt with nominal models (`--samples 0`) and int1_step at tt, `signoff sim signoff/clista.toml BENCH --corner tt --schematic` on the benches of commit 7d628e3 (2026-12-21):

| Drive | Switch offset | OTA offset | Jump of v1 at the turn | Step error | Slew to 90 % |
|---|---|---|---|---|---|
| Present | 6.75 uV | -4.69 uV | -29.6 uV | 0.0013 % | 139.9 ns |
| Skewed inverters | 7.69 uV | -6.42 uV | -33.7 uV | 0.0011 % | 139.9 ns |

Earlier runs of int1_offset at tt (schematic, with the ota1 of that time) read:

| Drive | Switch offset | Jump of v1 at the turn |
|---|---|---|
| Present | 7.3 uV | -29.2 uV |
| Interlock | 6.1 uV | -40.1 uV |
| Delay | 7.7 uV | -41.8 uV |

None of the three stages reduced the jump at a turn with v1 at zero, which makes it the chopper's own charge rather than the overlap (the note "A turn of the chop sign moves v1"). The part that grows with v1 was not measured with any of them.

## Still open

A drive stage must also run through the power-up ramp and the converter decks at every corner, at their solver settings, before it goes back in, and the power-up run at ss_cold does not get through the ramp with the present drive either. The skewed inverters are the simplest of the three stages and the only one whose break-before-make does not rest on a delay, so they are the one to take up again once the power-up run passes. The drawing of int1 then needs 16 more devices (four inverters in each chopper) and four gate lines in each chopper in place of CHOP and CHOPB on the switches. A trial run of `layout/int1.py` placed them in the rows of the other control devices (219 devices, 715 x 444 um), and was not checked by DRC or LVS.
