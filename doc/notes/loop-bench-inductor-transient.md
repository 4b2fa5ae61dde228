# Loop bench transient stalls on the closure inductors

The loop benches close the DC path of the capacitor-only nodes (virtual grounds, summer node, CMFB node) through 1 TH inductors, which stand open at every AC frequency. The slew transient in ota1_loop then stopped at ff_hot with "timestep too small" on node vgp at t = 18 fs (scratch run of ota1_loop at ff_hot). L/dt of 1 TH at femtosecond steps makes the matrix too stiff to start.

The deck now lowers those inductors to 10 H before the transient. At the frequencies of the step they are still above 25 Mohm, far above the 4 pF feedback capacitors, so the slew current is not disturbed. The AC results are unchanged because the change comes after them.
