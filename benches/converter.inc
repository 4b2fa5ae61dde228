* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
* the reference source, 10 ohm behind 10 nF of board decoupling on each pin
vrp vrp 0 2.25
rrp vrp vrefp 10
crp vrefp 0 10n
vrn vrn 0 0.75
rrn vrn vrefn 10
crn vrefn 0 10n

* INPUTS THROUGH 1 KOHM
* vin1 until tstep, then vin2
vip vip 0 pwl(0 {1.5+vin1/2} {tstep} {1.5+vin1/2} {tstep+10n} {1.5+vin2/2})
rip vip vinp 1k
vin vin 0 pwl(0 {1.5-vin1/2} {tstep} {1.5-vin1/2} {tstep+10n} {1.5-vin2/2})
rin vin vinn 1k

.include $ROOT/benches/converter_core.inc

* the non-overlap loop of clkgen needs its state at t = 0, when CK is low
.nodeset v(xdut.p1d)=0 v(xdut.p2d)={vdd}
* bias starts in its live state
.nodeset v(xdut.xbias.nb)=0.75 v(xdut.xbias.pb)=2.4

* STATE AT T = 0
* The CMFB control nodes connect only to capacitors and gates, so the operating point
* holds them at these values and releases them when the transient starts. The
* comparator strobes at t = 0, so its latch gets a defined side, and so do the
* control latches, which are closed at t = 0 and hold the controller's reset state.
* int1's node, flat in its extraction, is set by the deck that includes this file
.ic v(xdut.xint2.xota.cmc)={0.75+cmfb_offset}
.ic v(xdut.xquant.op)=0 v(xdut.xquant.on)={vdd} v(xdut.y)=0 v(xdut.yb)={vdd}
.ic v(xdut.rst)={vdd} v(xdut.ch1)=0 v(xdut.ch2)=0 v(xdut.sz)=0 v(xdut.sr)=0

* Stack nodes between two off transistors float at -40 C, where the device models add
* no gmin, and the operating point fails. 10 Tohm to ground gives each node a DC value.
.option rshunt=1e13
