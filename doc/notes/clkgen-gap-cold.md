# Non-overlap gap at fast and cold

The gap between the phases comes from three inverter stages with 4 um channels in each request path of clkgen. Their delay is shortest with fast devices, when cold, and at the highest supply, because the mobility rises as the temperature falls. The locked corners never combine these, and there the smallest gap is 6.9 ns (ss_cold). At the ff_cold crossing (ff, 3.6 V, -40 C) quant_strobe gives a gap of 5.06 ns, 63 ps above the 5 ns of the phase_gap row (schematic, `make crossed` on 2026-12-20).

| Corner | Gap | Strobe lead | Decision margin to delayed phase 2 |
|---|---|---|---|
| ff_cold | 5.06 ns | 5.29 ns | 12.7 ns |
| ss_cold_high | 5.77 ns | 6.01 ns | 14.4 ns |
| ss_bcs | 6.90 ns | 7.15 ns | 17.2 ns |
| ss_hot | 10.53 ns | 10.88 ns | 25.9 ns |

The row is met, but with 1 % of margin, so any extra load on the phase lines or a faster gap stage could break it at this crossing. The same three stages set the strobe lead, which is 5.3 ns at ff_cold.

## Proposed fix

Lengthen the channels of the six gap-stage inverters (MG1A to MG1C and MG2A to MG2C) from 4 to 4.5 um. Their delay grows about with the square of the length, and they set most of the gap. We tried this on a scratch copy of the clkgen netlist (schematic, `signoff sim` of quant_strobe and int1_gain on 2026-12-20), and left the schematic as it is:

| Figure | ff_cold, as drawn | ff_cold, 4.5 um | ss_hot, as drawn | ss_hot, 4.5 um |
|---|---|---|---|---|
| Gap | 5.06 ns | 6.27 ns | 10.53 ns | 13.01 ns |
| Strobe lead | 5.29 ns | 6.49 ns | 10.88 ns | 13.35 ns |
| Decision margin to delayed phase 2 | 12.7 ns | 15.1 ns | 25.9 ns | 30.9 ns |
| Phase 2 length | 493.7 ns | 492.6 ns | 486.4 ns | 484.1 ns |
| Wrong decisions | 0 | 0 | 0 | 0 |
| int1 gain error (signed) | +0.028 % | +0.030 % | +0.017 % | +0.018 % |

Phase 2 loses 2.3 ns at most. The change must still pass the locked corners, and int1_step at ss_hot, where the largest step leaves the most error, before it lands.
