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

Lengthen the channels of the six gap-stage inverters (MG1A to MG1C and MG2A to MG2C) from 4 to 4.5 um. The delay of those stages grows about with the square of the length, and they set most of the gap, so the smallest gap would rise to roughly 6 ns and the largest, at ss_hot, to roughly 13 ns, which phase 2 can spare. This is scaled from the length and not simulated. quant_strobe must then run at ff_cold and ss_hot, and int1_gain at ff_cold, because the strobe lead and the phase 2 length move with it.
