# An initial condition on an absent node stops the deck

The lean extraction of int1 is flat, so the CMFB storage node of ota1 is `xint1.xota_cmc` in it and `xint1.xota.cmc` in the schematic int1 that `signoff sim --schematic` includes. The decks first gave both names on one `.ic` line, so that ngspice would skip whichever is absent.

ngspice does skip an absent node with a warning, but only while the value after it is a plain number. With a parameter expression (`{0.75+cmfb_offset}` in the converter decks) the value is written out with leading blanks, the skip stops short of it, and the line fails with ".ic syntax error". Both conv-timing runs of 2026-12-21 (lean and schematic) stopped there before the transient.

The block decks now give each of the two names on its own `.ic` line, which ngspice parses whichever node is present. The converter decks name the node once: `clista/converter.py` reads the netlist that signoff hands it and writes `xota_cmc` for the extraction or `xota.cmc` for the schematic, with the start value as a plain number.

## The skipped line voids a run

signoff voids a run in which ngspice warns of an initial condition on an absent node, so with the two lines a run with `--schematic` gave no figure (chop_drive at tt, 2026-12-21: "IC on non-existent node - xint1.xota_cmc, ignored"), and the other block decks of int1 held the same two lines. signoff writes a probed name in the schematic's form as its name in the extraction, and it does so on `.ic` lines too: in the extracted run of the same bench both lines read `xint1.xota_cmc`. The block decks of int1 therefore give the node once, by its schematic name `xint1.xota.cmc`, which holds for both netlists.
