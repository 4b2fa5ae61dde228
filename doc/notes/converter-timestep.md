# Converter transient stops with a large maximum step

With a 20 ns maximum step the 32-cycle conv_step run (schematic, `signoff sim`, tt and ff_hot) stopped with "timestep too small" about 35 ns after the first falling clock edge, and a 10 ns step stopped the conv run at tt at 0.54 us. ngspice named vrefp, which is only the first node that it checks, so the name says nothing of the cause. The failures fall where clkgen's RC-delayed clock crosses the inverter threshold that ends phase 1, or just after a rising clock edge.

We reduced the case to clkgen and the clock's lvlup with their phase loads, run at tt with a 20 ns step. It stops at 7.54075 us, 41 ns after a falling clock edge. These were tried on that reduced deck:

- Replacing the inverter after the RC node, the NAND after it or the two non-overlap NOR gates with ideal behavioural gates, widening every long-channel device, or adding leakers to the cascode nodes of lvlup: the run stops at exactly the same time.
- Replacing the rppd of the RC delay, its MIM capacitor or the small delay capacitors with ideal ones, adding `rshunt`, or using KLU: the run stops at a later falling edge (21 to 180 us).
- Driving clkgen straight from a VDD-level clock, without lvlup: 200 cycles ran through.
- Replacing lvlup's LV input devices and cascodes with plain hv NMOS: the run stops at exactly the same time.
- The RC delay and its inverter alone, driven by an ideal clock: 200 cycles ran through in 3 s.

The failure time follows the RC node and not the gates after it, and it needs the real clock edge that lvlup gives. The cause inside the models or the solver is not found. The converter decks run trapezoidal integration with the KLU solver and a 2 ns maximum step, and int1_step a 1 ns step, because the 2 ns step still stopped int1_step at ss_cold at 3.56 us. These settings set the converter's runtime (doc/runs.md).

The stall came from clkgen's RC delay, whose node ramped for about 50 ns after each falling clock edge and then tipped a weak inverter and the gates after it inside one long step. clkgen now takes its strobe lead and non-overlap gap from short inverter chains with no resistor or capacitor, and conv_step then runs 32 cycles with a 20 ns maximum step at tt, ss_cold and ff_hot (schematic). The design, its timing and those runs are in the note "Clock generator delay stalls the converter transient".
