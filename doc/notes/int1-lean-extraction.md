# Lean extraction of int1

Magic's extraction of the drawn int1 cost 2.3 times the schematic per converter cycle (design review R24). It writes every finger and multiplier as a device of its own (465 MOS instances), keeps the 32 dummy MIM units shorted to VSS, and adds 1707 capacitors. At that rate CI would pass its 120 minutes.

Every bench that holds int1 now simulates a lean netlist, `build/lean/int1.spice`, named by the `extracted` key of int1 in `signoff/clista.toml`, `signoff/int1.toml` and the long-run configurations. `make layout` writes it in two steps:

- `signoff extract signoff/int1.toml int1 -D lean=` runs Magic on the drawing, capacitance only, into `build/magic/int1.spice`. The empty `lean` takes the `extracted` key away, so the netlist is Magic's own.
- `layout/lean.py` merges MOS fingers that share their four nets, width and length into one instance with `m`, drops cap_cmim units shorted at both ends, and lumps small couplings to ground on both of their nets. Couplings onto the summing nodes (BP, BN, VGA, VGB, OIP, OIN) are kept at any size. Couplings onto the plates of Cs1 and Cf1 (TAP, TBP, TAN, TBN, V1P, V1N), the OTA outputs and every net of ota1 and its bias are kept from 0.1 fF, and all others from 1 fF.

Every cap_cmim unit stays its own instance, because units merged with `m` share one mismatch draw. Merged MOS fingers keep the kit's mismatch, since the kit scales delvto with sqrt(m w l). Magic lowers the case of inner nets (bp, xota_bpc), and the kept set is matched without case.

## Result

At the drawing of commit 27403b1 (extracted layout):

| | Magic | Lean |
|---|---|---|
| MOS instances | 465 | 161 |
| cap_cmim instances | 65 | 33 |
| Capacitors | 1707 | 693 (109 to ground, 584 couplings) |

LVS matches the lean netlist against the schematic (`signoff run signoff/int1.toml --only lvs,pex`: 201 devices and 32 ports, 4997 fF of wiring against Magic's 4905 fF, the difference being couplings counted on both of their nets once lumped).

int1_gain at tt (`signoff sim ... int1_gain --corner tt`, extracted layout of 27403b1, 2026-12-21) checks that the lumping keeps the charge that reaches Cf1:

| Netlist | gain_error_pct |
|---|---|
| Magic's own | 0.0601 |
| lean, every coupling onto the plates and ota1 kept | 0.0605 |
| lean, those from 0.1 fF (the netlist in use) | 0.0607 |
| first version, which compared net names with their case and so kept none of the inner nets | 0.0196 |

## Cost per cycle

`make conv-timing` reads ngspice's `rusage all` after 20 cycles of the conv deck from power-up. The two runs below ran at the same time at tt, on the 8-core machine with eight other ngspice runs sharing it (2026-12-21, drawing of 27403b1):

| int1 | Equations | Points a cycle | Iterations a point | Load time | Factor time | Seconds a cycle |
|---|---|---|---|---|---|---|
| schematic (`--schematic`) | 3185 | 733 | 3.56 | 257 s | 38 s | 15.7 |
| lean extraction | 3192 | 745 | 3.55 | 281 s | 67 s | 18.9 |

The lean netlist costs 1.20 times the schematic. The couplings that stay nearly double the factor time, while the device count and the time points are those of the schematic. These runs used the version that kept every coupling onto the plates and ota1 (1096 couplings).

Later runs on the same machine, each pair at the same time:

| Run | Corner | Load average | Schematic | Lean, 1096 couplings | Lean, 584 couplings |
|---|---|---|---|---|---|
| `make conv-timing` pair | ff_hot | about 8 | 20.5 s | 25.4 s (factor time 95 s against 48 s) | |
| scratch configurations naming each netlist | tt | about 10 | | 30.9 s (factor time 121 s) | 29.6 s (factor time 94 s) |

At ff_hot the lean netlist costs 1.24 times the schematic. Lumping the couplings under 0.1 fF onto the plates and ota1 saves another 4 % at tt. The seconds follow the load of the machine, so only the ratios within one pair compare.

The pair was run again at commit 92659a9 (`signoff sim benches/long.toml conv_timing --corner tt`, with and without `--schematic`, the later session of 2026-12-21), with two to four other ngspice runs sharing the machine:

| int1 | Points a cycle | Iterations a point | Rejected points a cycle | Seconds a cycle |
|---|---|---|---|---|
| schematic | 738 | 3.56 | 198 | 10.3 |
| lean extraction, repaired drawing | 768 | 3.50 | 204 | 12.0 |

The repaired drawing costs 1.16 times the schematic at tt.
