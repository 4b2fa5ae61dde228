# Converter operating point with switched-capacitor CMFB

The first int1_step run at tt (schematic, `signoff sim`) stopped with "The operating point could not be simulated successfully". Dynamic and true gmin stepping and source stepping all failed, and the run printed nan on every node.

The control node of each OTA's switched-capacitor CMFB connects only to capacitors and to gates. It has no DC value, and a nodeset does not help because the nodeset is released before the operating point is final. A run of the same deck with a 1 Gohm resistor from that node to VCM converged, which located the cause.

The converter decks now give both control nodes an `.ic` without `uic`. ngspice holds an `.ic` node at its value while it solves the operating point and releases it when the transient starts, so the circuit itself is unchanged. The start-up cycles of reset then settle the CMFB (the note "Start-up count of the controller"), and tm prints each OTA's output common mode at the first measured cycle.
