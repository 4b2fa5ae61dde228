converter power-up from 0 V, held in reset for @hold cycles, then released
* No .ic and no nodeset: the bias, clkgen, the latches and both CMFB loops start from
* the zero state of the ramp. RSTN stays low through the held cycles, in which the
* controller outputs the reset state of its start-up count, so the settling does not
* depend on the count under test.

.include @header
.include @netlist
@int1_include
.include $ROOT/spice/int2.spice
.include $ROOT/spice/clista.spice
.include $ROOT/spice/ctrl.inc

* SUPPLY RAMP
* The reference and the input come from parts on the same board supply, so they
* rise with VDD.
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {tramp} {vddd})
vrp vrp 0 pwl(0 0 {tramp} 2.25)
rrp vrp vrefp 10
crp vrefp 0 10n
vrn vrn 0 pwl(0 0 {tramp} 0.75)
rrn vrn vrefn 10
crn vrefn 0 10n

* INPUTS AT ZERO THROUGH 1 KOHM
vip vip 0 pwl(0 0 {tramp} 1.5)
rip vip vinp 1k
vin vin 0 pwl(0 0 {tramp} 1.5)
rin vin vinn 1k

.include $ROOT/benches/converter_core.inc

* STEP GUARD
* A corner every 2 ns until just after the ramp keeps the step short while the core
* supply writes the latches, where a 20 ns step ends in a Newton failure at ss_cold.
vguard guard 0 pwl(@guard)
rguard guard 0 1meg

.param tramp=@ramp trelease=@trelease tstep=1
.param tm1a=0 tm0a=0 tm1b=0 tm0b=0 osr1=0 osr0=0
.option rshunt=1e13
@options

.control
option num_threads=1
save v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(rsti) v(drdy) v(xdut.rst)
@transient

* OUTPUT COMMON MODES, AT THE END OF PHASE 1 OF EACH CYCLE
let cm1 = (v(xdut.v1p) + v(xdut.v1n)) / 2
let cm2 = (v(xdut.v2p) + v(xdut.v2n)) / 2
@samples

* RELEASE OF THE INTEGRATORS
meas tran rsti_fall when v(rsti)=@vddd_half fall=1
meas tran rst_fall when v(xdut.rst)=@vdd_half fall=1
meas tran drdy_max max v(drdy)
.endc
.end
