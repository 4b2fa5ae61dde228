# Controller outputs before the first clock edge

The first ngspice smoke run of the `ctrl` subcircuit (330 cycles at N = 128, RSTN low until 0.3 us, first CLK edge at 0.5 us) showed RSTI low at 0.2 us, although RSTN was asserted. The integrators would have been released during the first half cycle.

Verilator is two-state and starts every flop at zero. An asynchronous reset acts only on an edge of the reset net, and a reset that is already low at time zero has none, so the flops kept their zero until the first CLK edge applied the reset branch. RSTI resets to one, so it was wrong in that interval.

We now hold the integrator reset in an inverted flop (RSTI is its complement), so that every flop in the controller resets to zero and the two-state start already equals the reset state. The same run then showed RSTI high from 1 ns. Note that the operating point still sees every controller output low, because the output bridges have not yet received a value at time zero, so decks must not rely on controller outputs at t = 0.
