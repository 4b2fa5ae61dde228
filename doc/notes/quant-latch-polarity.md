# Quantizer latch polarity

The first quant_strobe run at tt (schematic, `signoff sim`) gave five wrong decisions out of six and a margin of -2.4 us. The NAND latch was set through one inverter from each StrongARM output. Both outputs precharge high, so both set inputs were low during precharge and Y and YB were both forced high for the whole reset half of the cycle.

Each StrongARM output now passes two inverters before the latch, so a falling output is an active-low set. The first inverter also keeps the latch state off the regeneration nodes, which would otherwise see a load that depends on the previous decision. The next run at tt gave no wrong decisions.
