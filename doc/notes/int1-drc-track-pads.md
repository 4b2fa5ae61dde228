# int1 DRC on via pads and short wires

The first drawings of int1 failed the kit's DRC deck (`signoff run signoff/int1.toml --only drc,lvs`, 2026-12-20) on three rules, all in the wiring that the script draws between the PCells:

- M4.d (128 shapes): the Metal4 landing between Via3 and Via4 in the capacitor array was a 0.29 um square, 0.084 um^2 against 0.144 um^2.
- M3.b (18) and M3.d (15): two via pads 0.44 um apart on one 0.2 um track leave a 0.15 um notch between them, and a track with a single via is only its pad.
- Offgrid (52): a short track centred on its via landed off the 5 nm grid.

We now draw every M3 track as wide as the via pads (0.29 um), at least 0.6 um long, and every Via3 and Via4 stack with a 0.5 um Metal4 square. Every coordinate is snapped to 5 nm. The same run then passed DRC with no error and LVS matched.
