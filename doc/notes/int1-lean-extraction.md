# Lean extraction of int1

Magic's extraction of the drawn int1 cost 2.3 times the schematic per converter cycle (design review R24). It writes every finger and multiplier as a device of its own (465 MOS instances), keeps the 32 dummy MIM units shorted to VSS, and adds 1707 capacitors. At that rate CI would pass its 120 minutes.

Every bench that holds int1 now simulates a lean netlist, `build/lean/int1.spice`, named by the `extracted` key of int1 in `signoff/clista.toml`, `signoff/int1.toml` and the long-run configurations. `make layout` writes it in two steps:

- `signoff extract signoff/int1.toml int1 -D lean=` runs Magic on the drawing, capacitance only, into `build/magic/int1.spice`. The empty `lean` takes the `extracted` key away, so the netlist is Magic's own.
- `layout/lean.py` merges MOS fingers that share their four nets, width and length into one instance with `m`, drops cap_cmim units shorted at both ends, and lumps each coupling below 1 fF to ground on both of its nets. Couplings onto the summing nodes (BP, BN, VGA, VGB, OIP, OIN), the plates of Cs1 and Cf1 (TAP, TBP, TAN, TBN, V1P, V1N), the OTA outputs and every net of ota1 are kept at any size.

Every cap_cmim unit stays its own instance, because units merged with `m` share one mismatch draw. Merged MOS fingers keep the kit's mismatch, since the kit scales delvto with sqrt(m w l). Magic lowers the case of inner nets (bp, xota_bpc), and the kept set is matched without case.

## Result

At the drawing of commit 27403b1 (extracted layout):

| | Magic | Lean |
|---|---|---|
| MOS instances | 465 | 161 |
| cap_cmim instances | 65 | 33 |
| Capacitors | 1707 | 1205 (109 to ground, 1096 couplings) |

LVS matches the lean netlist against the schematic (`signoff run signoff/int1.toml --only lvs,pex`: 201 devices and 32 ports, 4977 fF of wiring against Magic's 4905 fF, the difference being couplings counted on both of their nets once lumped).

The first version compared net names with their case, kept no coupling onto the inner nets, and moved int1_gain at tt from 0.060 % (Magic's netlist) to 0.020 %. With the case ignored the two agree: 0.0605 % on the lean netlist against 0.0601 % on Magic's (`signoff sim ... int1_gain --corner tt`, extracted layout of 27403b1, 2026-12-21).

## Cost per cycle

`make conv-timing` reads ngspice's `rusage all` after 20 cycles of the conv deck from power-up. The two runs below ran at the same time at tt, on the 8-core machine with eight other ngspice runs sharing it (2026-12-21, drawing of 27403b1):

| int1 | Equations | Points a cycle | Iterations a point | Load time | Factor time | Seconds a cycle |
|---|---|---|---|---|---|---|
| schematic (`--schematic`) | 3185 | 733 | 3.56 | 257 s | 38 s | 15.7 |
| lean extraction | 3192 | 745 | 3.55 | 281 s | 67 s | 18.9 |

The lean netlist costs 1.20 times the schematic. The couplings that stay nearly double the factor time, while the device count and the time points are those of the schematic.
