# vlnggen library name and exit status

The first build of the controller's cosimulation library ran `ngspice vlnggen` on the wrapper and the controller, both SystemVerilog files, with `--top-module clista_ctrl_cosim`. It produced a library called `.so` and an object folder called `_obj_dir`, and no `clista_ctrl.so`.

vlnggen names its output after the last argument that ends in `.v`. With only `.sv` sources it falls through to an empty name. It also exits with status 0 when Verilator fails, so a broken source would leave an old library in place and the build would still look good.

We now build in a fresh `build/cosim/work`, rename `.so` to `build/cosim/clista_ctrl.so`, and fail the target when the library is missing. A controller with a syntax error was built this way to check that `make cosim` then exits non-zero.
