test mode TM=@tm1@tm0 from power-up, N = @n
* The input is held at +0.6 Vref through its 1 kohm resistors, so a test mode that
* leaves an input switch closed shows up in the code.

.include @header
.include @netlist
@int1_include
.include $ROOT/spice/int2.spice
.include $ROOT/spice/clista.spice
.include $ROOT/spice/ctrl.inc
.include $ROOT/benches/converter.inc
.ic v(xdut.xint1.@int1_cmc)=@cmfb_start

.param vin1=0.9 vin2=0.9 tm1a=@tm1 tm0a=@tm0 tm1b=@tm1 tm0b=@tm0 osr1=@osr1 osr0=@osr0
.param tstep=1 trelease=250n cmfb_offset=0
@options

.control
option num_threads=1
save v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
@transient

@readout

* IN-SITU OTA OFFSETS AND OUTPUT COMMON MODE
* in the start-up reset each OTA is a unity-gain buffer with chop sign +1, so the
* differential output at the end of phase 1 is its offset
let v1d = v(xdut.v1p) - v(xdut.v1n)
let v2d = v(xdut.v2p) - v(xdut.v2n)
meas tran vos1 find v1d at=@treset
meas tran vos2 find v2d at=@treset
meas tran first_v1p find v(xdut.v1p) at=@tfirst
meas tran first_v1n find v(xdut.v1n) at=@tfirst
meas tran first_v2p find v(xdut.v2p) at=@tfirst
meas tran first_v2n find v(xdut.v2n) at=@tfirst
.endc
.end
