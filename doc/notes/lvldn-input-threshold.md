# lvldn input threshold

The first lvldn had a thick-oxide inverter on VDDD as its input stage. Its threshold is near 0.5 V, so the output switched while the 0 to VDD input ramp was still far below VDD/2. The lvl bench at ff_hot and VDD = 3.6 V (schematic, `signoff sim`) gave dn_rise_ns = 0.006, close to a negative delay that a row with a lone max would reject.

The input stage is now an inverter on VDD, whose threshold is near VDD/2, followed by a thick-oxide inverter on VDDD. The same run gives dn_rise_ns = 0.30 and dn_fall_ns = 0.16.
