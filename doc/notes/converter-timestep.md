# Converter transient stops with a large maximum step

With a 20 ns maximum step the 32-cycle conv_step run (schematic, `signoff sim`, tt and ff_hot) stopped with "timestep too small" about 35 ns after the first falling clock edge, and a 10 ns step stopped the conv run at tt at 0.54 us. ngspice named vrefp, which is only the first node that it checks, so the name says nothing of the cause. The failures fall where clkgen's RC-delayed clock crosses the inverter threshold that ends phase 1, or just after a rising clock edge.

clkgen and the clock's lvlup alone fail the same way with a 20 ns step, after 7.5 us at tt. Replacing its rppd, its MIM delay capacitor or its small delay capacitors with ideal ones, adding `rshunt` or using the KLU solver each moved the failure later (21 to 180 us) without removing it. Trapezoidal integration ran further than gear. A 5 ns step still stopped conv_step at 5.5 us (tt) and 2.5 us (ff_hot).

The converter decks run trapezoidal integration with the KLU solver and a 2 ns maximum step, with which the 32-cycle conv_step run at tt ran through. The cause inside the solver or the models is not found, and it sets the converter's runtime (doc/runs.md).
