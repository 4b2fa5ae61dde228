# First strobe after the operating point

With the clock starting high, the first strobe of the quant_strobe bench at tt (schematic, `signoff sim`) decided +1 mV as negative. The summing nodes float in phase 1, so at the operating point their voltage is set by leakage and not by the inputs, and the first strobe sees no valid sum.

The bench now starts in phase 2 (clock low), so the summer is reset before the first strobe. The comparator then evaluates at the operating point with equal inputs, which is metastable, so its outputs and the latch get initial conditions that agree with y = 0. The first case (+1 mV) then toggles y like every later case. A top-level deck that starts in phase 1 must discard the first decision.
