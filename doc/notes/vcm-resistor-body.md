# VCM divider stalls the transient

The first int1_step run at tt (schematic, `signoff sim`) stopped with "timestep too small" at the end of the second phase 1, naming the node vrefp. The same deck ran through with trapezoidal integration, with plain resistors in place of the rppd divider, or with the divider's 10 pF decoupling removed. ngspice also warned that the rppd terminal-to-body voltage of the divider exceeded the model's vmax, because the body was VSS and the resistors sit at 0.75 to 2.25 V.

We moved both divider resistors into an nwell tied to VREFP. Their terminal-to-body voltage is then 0 to -1.5 V, and the same run at tt finished with gear integration. The well also keeps substrate noise off VCM.
