# A converter run without the controller library

The converter decks load the controller from `build/cosim/clista_ctrl.so` through d_cosim. In a worktree where that library had not been built, `signoff sim benches/long.toml conv_timing` and `startup` still ran. ngspice printed "d_cosim failed to load simulation binary" and went on with every controller output at 0 V, so the integrators were never reset and the chop sign never changed. conv_timing at ss_cold printed its figures with no error, and startup failed only because ota1's output common mode did not settle.

The message is not among the fatal patterns that `clista/converter.py` checks in each log, so a run without the controller is not refused.

## Fix

`make cosim` builds the library, and the make targets of the converter runs depend on it. A converter run started with `signoff sim` directly must be preceded by `make cosim`. Adding the d_cosim message to the fatal patterns of `clista/converter.py` would make such a run fail, and has not been done.
