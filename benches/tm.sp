test modes: offset (TM=01) then gain (TM=10), N = 256
* The input is held at +0.6 Vref through its 1 kohm resistors in both conversions, so a
* test mode that leaves an input switch closed shows up in the codes. TM steps to 10
* in the first reset cycle after the TM=01 result.

.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/clista.spice
.include $ROOT/spice/ctrl.inc

.param vin=0.9 tstep=325.5u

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
vip vip 0 {1.5+vin/2}
rip vip vinp 1k
vin vin 0 {1.5-vin/2}
rin vin vinn 1k

* CLOCK AND CONTROLS
vclk clks 0 pulse(0 {vddd} 0 2n 2n 498n 1000n)
rclk clks clk 50
vrstn rstns 0 pwl(0 0 250n 0 252n {vddd})
rrstn rstns rstn 1k
ven ens 0 {vddd}
ren ens en 1k
vtm1 tm1s 0 pwl(0 0 {tstep} 0 {tstep+2n} {vddd})
rtm1 tm1s tm1 1k
vtm0 tm0s 0 pwl(0 {vddd} {tstep} {vddd} {tstep+2n} 0)
rtm0 tm0s tm0 1k
vosr1 osr1s 0 0
rosr1 osr1s osr1 1k
vosr0 osr0s 0 {vddd}
rosr0 osr0s osr0 1k

* CONVERTER
xdut vdd 0 vddd vinp vinn vrefp vrefn clk rsti chop1 chop2 selz selr yd clista
xctrl 0 clk rstn en tm1 tm0 osr1 osr0 yd
+ dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4
+ dout3 dout2 dout1 dout0 dmode3 dmode2 dmode1 dmode0 drdy bs rsti chop1 chop2 selz selr ctrl

* the non-overlap loop of clkgen needs its state at t = 0, when CK is low
.nodeset v(xdut.p1d)=0 v(xdut.p2d)={vdd}
* bias starts in its live state
.nodeset v(xdut.xbias.nb)=0.75 v(xdut.xbias.pb)=2.4

* STATE AT T = 0
* The CMFB control nodes connect only to capacitors and gates, so the operating point
* holds them at these values and releases them when the transient starts. The
* comparator strobes at t = 0, so its latch gets a defined side, and so do the
* control latches, which are closed at t = 0 and hold the controller's reset state.
.ic v(xdut.xint1.xota.cmc)=0.75 v(xdut.xint2.xota.cmc)=0.75
.ic v(xdut.xquant.op)=0 v(xdut.xquant.on)={vdd} v(xdut.y)=0 v(xdut.yb)={vdd}
.ic v(xdut.rst)={vdd} v(xdut.ch1)=0 v(xdut.ch2)=0 v(xdut.sz)=0 v(xdut.sr)=0

* Stack nodes between two off transistors float at -40 C, where the device models add
* no gmin, and the operating point fails. 10 Tohm to ground gives each node a DC value.
.option rshunt=1e13
* KLU ran further than the default solver before a step failure
.option klu

.control
option num_threads=1
save v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(drdy) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8)
+ v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(dout16) v(dout17) v(dout18)

* a failed operating point must stop the run, never fall back to a transient one
optran 1 1 1 0 1u 0
* gear stalls at the phase edges here, where trapezoidal runs through, and a
* maximum step of 5 ns or more still stops at some phase edge
option method=trap
tran 2n 586u 0 2n
strcmp notrun $curplot const
if $notrun = 0
  echo "error: operating point failed"
  quit 1
end
let tlast = time[length(time) - 1]
if tlast < 585e-6
  echo "error: transient stopped early"
  quit 1
end

* CODES AT EACH DRDY
meas tran tdrdy1 when v(drdy)=0.6 rise=1
meas tran tdrdy2 when v(drdy)=0.6 rise=2
let k = 0
let c01 = 0
let c10 = 0
let t01 = tdrdy1 + 300n
let t10 = tdrdy2 + 300n
while k < 19
  meas tran bit01 find v(dout$&k) at=$&t01
  meas tran bit10 find v(dout$&k) at=$&t10
  if bit01 > 0.6
    let c01 = c01 + 2^k
  end
  if bit10 > 0.6
    let c10 = c10 + 2^k
  end
  let k = k + 1
end

* IN-SITU OTA OFFSETS AND OUTPUT COMMON MODE
* in the start-up reset each OTA is a unity-gain buffer with chop sign +1, so the
* differential output at the end of phase 1 is its offset
let v1d = v(xdut.v1p) - v(xdut.v1n)
let v2d = v(xdut.v2p) - v(xdut.v2n)
meas tran v1r find v1d at=60.45u
meas tran v2r find v2d at=60.45u
let vos1 = v1r * 1e3
let vos2 = v2r * 1e3
meas tran v1pc find v(xdut.v1p) at=69.45u
meas tran v1nc find v(xdut.v1n) at=69.45u
meas tran v2pc find v(xdut.v2p) at=69.45u
meas tran v2nc find v(xdut.v2n) at=69.45u
let vocm1 = (v1pc + v1nc) / 2
let vocm2 = (v2pc + v2nc) / 2

echo "osr_n = 256"
echo "vref_v = 1.5"
echo "code01 = $&c01"
echo "code10 = $&c10"
echo "vos1_mv = $&vos1"
echo "vos2_mv = $&vos2"
echo "vocm1_v = $&vocm1"
echo "vocm2_v = $&vocm2"
let tdrdy1_us = tdrdy1 * 1e6
let tdrdy2_us = tdrdy2 * 1e6
echo "tdrdy1_us = $&tdrdy1_us"
echo "tdrdy2_us = $&tdrdy2_us"
.endc
.end
