# int1 LVS refuses the wire-load estimates

The first LVS of the drawn int1 (`signoff run signoff/int1.toml --only drc,lvs`, 2026-12-20) failed before any comparison with "the schematic holds ideal elements, which can't be drawn: xota/XC5, xota/XC6, xota/XC7, xwga, xwgb and 6 more". These are the cparasitic wire loads of the schematic, eight in int1 and three in ota1. They stand in for wiring while int1 is simulated as a schematic, and the drawn wiring replaces them.

`make layout` therefore also writes `build/lvs/int1.spice`, which is int1 and its five leaves with the cparasitic lines removed, and `signoff/int1.toml` compares the layout with that file. Once the converter benches take the extracted int1, the wire loads should leave `spice/int1.spice` and ota1 themselves, and the configuration can then name the sources directly.

The estimates are well below what the drawing gives. Totals per net from `signoff extract signoff/int1.toml int1` at commit 6a3748a (Magic, capacitance only, every capacitor on the net including coupling to other signals, 2026-12-20, extracted layout):

| Net | Estimate in the schematic | Drawing |
|---|---|---|
| VGA, VGB (OTA side of Cf1) | 30 fF | 150 fF, 153 fF |
| V1P, V1N | 50 fF | 216 fF, 206 fF |
| BP, BN | 20 fF | 58 fF, 67 fF |
| OIP, OIN | 10 fF | 22 fF, 16 fF |
| ota1 XP, XN | 5 fF | 72 fF, 50 fF |
| ota1 CMC | 5 fF | 78 fF |

Most of it is M3 tracks and M4 risers, which run beside other nets for up to 250 um. VGA and VGB couple 64 fF to each other, because they share the tracks between the capacitor rows, and about 42 fF each to VSS. V1P and V1N also carry the Metal5 bottom plates of eight Cf1 units each.
