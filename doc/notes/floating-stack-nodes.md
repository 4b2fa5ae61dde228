# Operating point fails at ss_cold

The CI-configuration run of int1_step (schematic, `signoff run`) converged at tt and ff_hot but not at ss_cold, where gmin and source stepping both failed. Removing quant from the deck made the operating point converge, and with it in place the stack node between the two series NMOS of the SR latch's NAND gate had both transistors off at t = 0. The device models add no gmin across their junctions, and at -40 C the junction leakage is too small to define such a node.

Every converter deck sets `.option rshunt=1e13`, 10 Tohm from each node to ground. With it the same ss_cold deck converged. The current it adds is a few hundred fA at 3 V and is the same on both sides of every differential node.
