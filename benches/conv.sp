converter at @vin1 V, then @vin2 V, N = @n
* The start-up reset, then two conversions.

.include @header
.include @netlist
@int1_include
.include $ROOT/spice/int2.spice
.include $ROOT/spice/clista.spice
.include $ROOT/spice/ctrl.inc
.include $ROOT/benches/converter.inc
.ic v(xdut.xint1.@int1_cmc)=@cmfb_start

.param vin1=@vin1 vin2=@vin2 tm1a=0 tm0a=0 tm1b=0 tm0b=0 osr1=@osr1 osr0=@osr0
.param tstep=@tstep trelease=250n cmfb_offset=@cmfb_offset
@options

.control
option num_threads=1
save i(vdd) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
@transient

@readout

* SUPPLY CURRENT OVER THE FIRST CONVERSION AND ITS RESET CYCLES
meas tran ivdd avg i(vdd) from=@tstart to=@tdone

* LARGEST SWING OF EACH INTEGRATOR, OVER BOTH CONVERSIONS
let v1swing = vecmax(abs(v(xdut.v1p) - v(xdut.v1n)))
let v2swing = vecmax(abs(v(xdut.v2p) - v(xdut.v2n)))
print v1swing v2swing
.endc
.end
