# A converter run without the controller library

The converter decks load the controller from `build/cosim/clista_ctrl.so` through d_cosim. In a worktree where that library had not been built, `signoff sim benches/long.toml conv_timing` and `startup` still ran. ngspice printed "d_cosim failed to load simulation binary" and went on with every controller output at 0 V, so the integrators were never reset and the chop sign never changed. conv_timing at ss_cold printed its figures with no error, and startup failed only because ota1's output common mode did not settle.

## Fix

`make cosim` builds the library, and the make targets of the converter runs depend on it. `clista/converter.py` now counts "failed to load simulation binary" among the fatal messages of a log, so a converter run without the controller fails.
