converter held in reset, for the offset of each mismatch seed
* The same converter and controller as the tm deck, so that a seed draws the same die.
* RSTN stays low, so the integrators stay shorted with chop sign +1 and each OTA is a
* unity-gain buffer whose differential output at the end of phase 1 is its offset.

.include @header
.include @netlist
@int1_include
.include $ROOT/spice/int2.spice
.include $ROOT/spice/clista.spice
.include $ROOT/spice/ctrl.inc
.include $ROOT/benches/converter.inc
.ic v(xdut.xint1.@int1_cmc)=@cmfb_start

.param vin1=0.9 vin2=0.9 tm1a=0 tm0a=1 tm1b=0 tm0b=1 osr1=0 osr0=1
.param tstep=1 trelease=1 cmfb_offset=0
@options

.control
option num_threads=1
save v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
@transient

* IN-SITU OTA OFFSETS
let v1d = v(xdut.v1p) - v(xdut.v1n)
let v2d = v(xdut.v2p) - v(xdut.v2n)
meas tran vos1 find v1d at=@tmeasure
meas tran vos2 find v2d at=@tmeasure
.endc
.end
