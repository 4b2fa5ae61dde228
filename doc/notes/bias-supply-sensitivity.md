# Bias current followed the supply ramp

The first bias generator used 2 um devices in its mirrors. On the 1 ms supply ramp, bias_start gave settle_us = 32.7 at tt (scratch run): the start-up was immediate, but IB1 only came within 2 % of its live value when VDD reached 93 % of its final value. The output resistance of the mirrors and of the IB1 sink, whose drain moves one for one with VDD, made IB1 move by about 9 % per volt.

All bias devices are now 4 um long at the same width-to-length ratio. IB1 is within 2 % before the supply crosses 90 %, so settle_us is 0 on the 1 ms ramp and below 0.3 us on the 1 us ramp at every corner.

The bench compares the final current with the live state from a nodeset operating point and stops with a non-zero exit when they differ by more than 2 %. With the start-up device disabled in a scratch copy, the 1 us ramp at ss_cold ended at -0.1 pA and the run exited with status 3. The 1 ms ramp at tt still started from leakage, but took 90 us, so the row catches it as well.
