# Clock generator operating point

The first lvl run at tt (schematic, `signoff sim`, lvl bench with clkgen as the load of lvlup) stopped with "The operating point could not be simulated successfully". Newton iteration, dynamic and true gmin stepping and source stepping all failed. With the transient fallback left on, ngspice reported success and hid the failure.

The cause is the loop through the non-overlap gates. P1D feeds the phase 2 NOR and P2D feeds the phase 1 NOR, with eighteen inversions around the loop. The request signal breaks the loop at DC, but Newton does not find that state from a zero start.

We give every deck that holds clkgen a nodeset on its delayed phases, matched to the clock level at t = 0:

- CK low at t = 0: `.nodeset v(p1d)=0 v(p2d)={vdd}`
- CK high at t = 0: `.nodeset v(p1d)={vdd} v(p2d)=0`

With the nodeset the operating point converges directly at every corner. Decks disable the transient fallback with `optran 1 1 1 0 1u 0` in .control, so a failed operating point fails the run.
