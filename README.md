# Clista

Clista is a 16-bit incremental delta-sigma ADC IP for IHP SG13G2. It converts a DC input from a programmable-gain front end in N = 128 to 1024 cycles of a 1 MHz clock, about 1 kS/s at N = 1024. The loop is a fully differential, second-order, single-bit switched-capacitor loop in the cascaded-integrators feed-forward (CIFF) form, reset before every conversion. Both OTAs sit between choppers that follow a Thue-Morse (fractal) sequence, so their offsets cancel in the result. Two test modes let a tester measure offset (TM = 01) and gain (TM = 10) in two short conversions.

The analog core uses sg13_hv devices, cap_cmim and rppd on 3.0 to 3.6 V from -40 to 85 C. The reference is VREFP = 2.25 V and VREFN = 0.75 V. Its midpoint sets VCM, the common mode of both integrators, so the reference must be centred at 1.5 V. The input common mode is 1.5 V.

VREFP and VREFN carry the DC current of the vcm divider (two rppd resistors in series, 50 kohm each at the kit's typical sheet resistance, so about 15 uA at 1.5 V) as well as the sampling charge. The code-error figures hold for a reference source of 10 ohm with 10 nF on each pin, as in the converter benches. A source resistance lowers the reference at the pins by its drop, and the codes follow the reference at the pins. The TM = 10 screen samples the same pins, so it does not see that drop.

The conversion controller is synthesisable SystemVerilog on the 1.2 V digital supply, and runs inside ngspice through d_cosim and Verilator.

## Block diagram

```
             VREFP VREFN                       VDDD domain
               |     |                    +--------------------+
               v     v                    |    clista_ctrl     |
   VINP --->+--------------+  v1  +------+|  reset, count,     |---> DOUT[18:0]
   VINN --->|     int1     |----->| int2 ||  Thue-Morse chop,  |---> DMODE, DRDY
            | bootsw, Cs1  |      |      ||  two-stage sum     |---> BS
            | A/B, ota1,   |  u,v1|  v2  |+--------------------+
            | choppers     |--+   +------+      ^          |
            +--------------+  |      |          | y        | rsti, chop, selz, selr
                 ^  ^         v      v          |          v
                 |  |      +-------------+   lvldn     level-shifting latches
                 |  +------|    quant    |------+          |
                 |    y    | summer 1:4:4|                 |
                 |         | StrongARM,SR|                 |
                 |         +-------------+                 |
                 |                ^ STB                    |
          P1 P1D P2 P2D   +---------------+                |
          ----------------|    clkgen     |<-- CLK (lvlup) |
                          +---------------+                |
          bias (constant gm) -> ota1, ota2     vcm (rppd divider of the reference)
```

## Results

int1 is drawn (`layout/int1.py`) and every block bench that holds it simulates its lean extraction, capacitance only (the note "Lean extraction of int1"). In CI, tm and conv include the schematic int1 with its estimated wire loads, because with the extracted int1 they take CI past its time on this machine (the note "Converter benches in CI on the extracted int1", item converter_extracted of `signoff/pending`). They have been run on the extracted int1 at every corner outside CI. Every figure below says which int1 it comes from.

The runs named are these. CI 3ab8aa0 is the last whole CI (`bash .ci/run` on a clean clone with an empty HOME, 2026-12-21, 95 minutes on 8 cores), in which `signoff run signoff/int1.toml` ended in SIGNOFF PASS. CI d5bdc26 (2026-12-20, schematic int1 everywhere, start-up count 64) and CI d562668 (2026-12-21, stopped after 63 minutes) are earlier ones. `make tm-drawn` and `make conv-drawn` ran tm and conv on the lean extraction of the repaired drawing at commit 92659a9, whose bypass of ota1's cascode bias was 7.8 pF before it was made 1 pF. `signoff sim` names a run of one bench outside CI on the same day, and `make logic-quick` and `make logic-reset` the controller's benches run by hand on it. Rows marked own are the project's rows, not the specification's. Converter runs outside CI are recorded in `doc/runs.md`, and `make crossed` in its section there.

| Row | Limit | Worst figure (corner) | int1 | Run | Status |
|---|---|---|---|---|---|
| Offset, TM=01, N=256, worst of 20 seeds (offset) | 400 uV | 0 uV (every corner, seed 10) | schematic | CI 3ab8aa0 | met |
| | | 91.9 uV (tt and ff_hot, seed 7) | extracted | make tm-drawn | met |
| Gain error (gain_error) | 0.1 % | 0.0245 % (every corner) | schematic | CI 3ab8aa0 | met |
| | | 0.0245 % (ff_hot) | extracted | make tm-drawn | met |
| Code error at +-0.5 Vref, N=128, typical (code_error_tt) | 2 LSB | 0 LSB (tt) | schematic | CI 3ab8aa0 | met |
| | | 0.504 LSB (tt) | extracted | make conv-drawn | met |
| Code error, every corner (code_error) | 3 LSB | 0 LSB (every corner) | schematic | CI 3ab8aa0 | met |
| | | 0.504 LSB (tt and ff_hot, a gain of two counts) | extracted | make conv-drawn | met |
| Supply current, 3.3 V, 27 C (supply_current) | 400 uA | 142.2 uA (tt); 147.6 uA with the extracted int1 | schematic; extracted | CI 3ab8aa0; make conv-drawn | met |
| ota1 phase margin, phase 2 (ota1_pm) | 60 deg min | 94.7 deg (ff_hot) | none (ota1 bench) | CI 3ab8aa0 | met |
| ota1 CM loop phase margin (ota1_cm_pm) | 50 deg min | 86.9 deg (ff_hot) | none | CI 3ab8aa0 | met |
| ota1 phase margin inside the drawn int1 (ota1_pm_drawn) | 60 deg min | 91.1 deg (ff_hot) | extracted | CI 3ab8aa0 | met |
| ota1 CM loop phase margin inside the drawn int1 (own) | 50 deg min | 88.7 deg (ff_hot) | extracted | CI 3ab8aa0 | met |
| ota2 phase margin (ota2_pm) | 60 deg min | 84.7 deg (ff_hot) | none | CI d562668 | met |
| ota2 CM loop phase margin (ota2_cm_pm) | 50 deg min | 69.3 deg (ss_cold) | none | CI d562668 | met |
| Bias start-up, 1 us and 1 ms ramps (bias_startup) | 50 us | 0.26 us (tt, 1 us ramp) | none | CI d5bdc26 | met |
| Controller reset test (logic_reset) | 0 unknown outputs | 0, start-up count 32 | none | `make logic-reset` | met |
| int1 layout: DRC, LVS, couplings and the planted layout fault (`signoff/int1.toml`) | 0 errors, a match | DRC clean, LVS matched (203 devices, 693 x 427 um), fault caught by LVS, SIGNOFF PASS | extracted | CI 3ab8aa0 | met |
| Clock and twin couplings of BP/BN and VGA/VGB, differences (own) | 0.03 fF | 0.0013 fF (clock), 0.0055 fF (twin) | extracted (Magic) | CI 3ab8aa0 | met |
| Ground capacitance of BP/BN and VGA/VGB, difference (own) | 1 fF | 0.064 fF | extracted | CI 3ab8aa0 | met |
| Output coupling onto ota1's cascode bias and folding nodes, differences (own) | 0.9 fF, 0.03 fF | 0.008 fF, 0.0000 fF | extracted | CI 3ab8aa0 | met |
| Offset spread, noise, agreement (model rows) | | model not built | | | pending |
| Controller bench against the model, flow and slack | | not built | | | pending |
| ota1 and ota2 phase margin in hold and reset (own) | 45 deg min | 75.4 deg (ota1 reset, ff_hot) | none | CI d5bdc26 | met |
| ota1 DC gain (own) | 80 dB min | 92.7 dB (ff_hot) | none | CI d5bdc26 | met |
| ota1 and ota2 DC gain with the outputs at 0.75 and 2.25 V (own) | 80 dB min | 82.8 dB (ota2, ff_hot); 81.4 dB at the ff_hot_low crossing | none | CI d5bdc26; make crossed | met |
| ota1 slew current per side (own) | 12.5 uA min | 13.3 uA (ss_cold) | none | CI d5bdc26 | met |
| Bootstrapped switch on-resistance (own) | 500 ohm | 260 ohm (ff_hot) | none | CI d562668 | met |
| Bootstrapped switch, largest oxide and channel voltage (own) | 3.7 V | 3.61 V (ff_hot) | none | CI d562668 | met |
| int1 largest step, error left at the end of phase 2 (own) | 0.01 % | 0.0061 % (ss_cold) | extracted | CI 3ab8aa0 | met |
| int1 largest step, slew to 90 % (own) | 250 ns | 213 ns (ss_cold) | extracted | CI 3ab8aa0 | met |
| int1 gain error from single steps at +0.5 Vref (own) | 0.1 % | 0.037 % (ff_hot) | extracted | CI 3ab8aa0 | met |
| int1 offset from switch charge, 20 mismatch samples (own) | 200 uV | 139.2 uV (tt) | extracted | CI 3ab8aa0 | met |
| Lowest Cs1 plate voltage in the gaps, +-0.6 Vref (own) | -0.3 V min | 0.446 V (ss_cold); 0.081 V (ff_hot) on the schematic | extracted; schematic | CI 3ab8aa0; `signoff sim` | met |
| Chopper paths conducting together at a turn (own) | 0 ns | 7.63 ns (ss_cold); 1.27 ns (ss_cold) with the schematic int1 | extracted; schematic | CI 3ab8aa0; `signoff sim` | pending, three drive stages tried |
| Comparator offset through the loop at N = 256, 20 mismatch samples (own) | 40 uV | 4.6 uV (tt) | schematic | CI d5bdc26 | met |
| Decision reaches the reference drivers before delayed phase 2 (own) | 0 ns min | 17.2 ns (ss_cold) | none | CI d562668 | met |
| Wrong decisions at 10 uV and 1 mV (own) | 0 | 0 | none | CI d562668 | met |
| Non-overlap gap (own) | 5 ns min | 6.9 ns (ss_cold); 5.06 ns at the ff_cold crossing | none | CI d562668; make crossed | met |
| lvlup, lvldn and the phase-1 latches at VDD 3.0 and 3.6 V (own) | works | works at all 6 points | none | CI d5bdc26 | met |
| Controller quick bench failures (own) | 0 | 0 of 34 cases, start-up count 32 | none | `make logic-quick` | met |
| Start-up settling after a 1 us supply ramp (own, long run) | 16 cycles | 14 cycles (ota1, ss_cold); 8 at ff_hot | schematic | make startup | met |
| Code error at +-0.572 Vref (own, long run) | 3 LSB | 0.153 LSB (ss_cold, earlier OTAs) | schematic | make conv-edge | met |
| Codes with a disturbed CMFB start (own, long run) | 1 count | 0 counts (tt, earlier OTAs) | schematic | make cmfb-start | met |

The converter decks run at reltol 1e-3 with trtol 1 and a PWL bench clock. A cycle costs 10.3 s on the schematic int1 and 12.0 s on its extraction at tt with two to four other runs sharing the machine, and 15.7 s and 18.9 s with about seven (`make conv-timing` and `signoff sim`, 2026-12-21), against the 2 s budget of the plan (item cpu_budget). The conv_edge and cmfb-start rows come from runs with the OTAs before their cascode bias servos, and have not been run again.

## Commands

`signoff` is a tool the project needs (it is installed on this machine and on CI's, and `signoff help` describes it). Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason.

| Command | What it does |
|---|---|
| `make` | Builds every view (the xschem netlists, the controller's cosimulation library and the layout of int1) and runs conv at tt (about half an hour to an hour on a shared machine) |
| `make check` | The builds, the Python tests, and `signoff run signoff/clista.toml` and `signoff run signoff/int1.toml` side by side, as CI runs them (never the conversion of `make`) |
| `make layout` | Draws int1 with `layout/int1.py` into `build/gds/int1.gds`, writes `doc/plots/int1_layout.png` and the LVS netlist of int1 without its estimated wire loads, extracts the drawing with Magic into `build/magic/int1.spice` and writes the lean netlist `build/lean/int1.spice` with `layout/lean.py` |
| `make conv CORNER=tt` | Whole converter from power-up at +0.5 Vref and then at -0.5 Vref in the same run, N = 128 (rows code_error_tt, code_error, supply_current) |
| `make tm CORNER=tt` | The 20-seed ranking of the in-situ ota1 offset, then TM = 01 and TM = 10 at N = 256 at the worst seed (rows offset, gain_error) |
| `make tm-drawn CORNER=tt`, `make conv-drawn CORNER=tt` | tm and conv with the extracted int1, outside CI |
| `make conv-edge CORNER=tt` | Whole converter at +-0.572 Vref, where the integrators swing furthest |
| `make cmfb-start` | conv at tt, then again with both CMFB storage nodes started 0.3 V off (design review R5) |
| `make startup CORNER=ss_cold` | Power-up from 0 V with a 1 us supply ramp: the cycles that each OTA's output common mode takes to come within 10 mV of its final value, then the cycle in which the controller releases the integrators |
| `make conv-timing CORNER=tt` | The first 20 cycles of the conv deck with `rusage all`: seconds, time points and Newton iterations a cycle at the settings of conv and tm, and at reltol 1e-4 |
| `make timing CORNER=tt MAXSTEP=20n RTOL=1e-3` | 32 cycles of the closed loop without the controller, with `rusage all` |
| `make step-check CORNER=tt MAXSTEP=20n RTOL=1e-3` | The same 32 cycles at the 2 ns reference and at the setting under test, compared strobe by strobe |
| `make crossed` | Every block bench at six crossings of the supply and temperature ranges that the locked corners leave out (`benches/crossed.toml`), outside CI |
| `make logic-quick`, `make logic-reset` | The controller's quick bench and its reset test in Icarus |

conv and tm are command benches of `signoff/clista.toml` and run in CI. Their runs on the extracted int1, conv_edge, conv_cmfb, conv_step, startup and the timing runs are too long for CI and use `benches/long.toml`, which includes the same locked limits and lists the same cells. Converter runs are recorded in `doc/runs.md`.

`python3 -m clista.screen CODE01 CODE10` is the production screen: it turns the two test-mode codes at N = 256 into offset, gain error and a pass or fail against 400 uV and 0.1 %.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells, one block a file, edited by hand |
| `spice/` | int1, int2 and the top level clista, hand-written above the leaves, and the controller's cosimulation subcircuit |
| `rtl/` | The controller |
| `benches/` | ngspice decks, one bench a file, the cosimulation wrapper and the long-run configuration |
| `clista/` | Python package: code to volts, the production screen, the converter benches' figures, the int1_loop bench on the extracted int1 |
| `layout/` | The KLayout script that draws int1 from IHP's PCells, and the script that writes its lean extraction |
| `signoff/` | `clista.toml` and `int1.toml`, the copies of the locked limits, and `pending` |
| `doc/` | Design review table, design-failure notes, run records, the layout plot |
| `tests/` | Python tests, the controller's Icarus benches, planted faults |

## Documents

The design follows J. Márkus, P. Deval, V. Quiquempoix, J. Silva and G. C. Temes, "Incremental Delta-Sigma Structures for DC Measurement: an Overview" (section III-B for the CIFF loop and its bound, section V-B for fractal sequencing).
