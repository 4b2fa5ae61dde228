converter near the ends of the span, +0.572 Vref then -0.572 Vref, N = 128
* An ideal loop from reset reaches |v1| = 0.88 and |v2| = 0.94 Vref at these inputs, the
* largest swing of any input within 0.55 to 0.6 Vref, so an integrator that clips
* shows up here and not at +-0.5 Vref.

.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/clista.spice
.include $ROOT/spice/ctrl.inc

.param vin=0.858 tstep=197.5u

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
vip vip 0 pwl(0 {1.5+vin/2} {tstep} {1.5+vin/2} {tstep+10n} {1.5-vin/2})
rip vip vinp 1k
vin vin 0 pwl(0 {1.5-vin/2} {tstep} {1.5-vin/2} {tstep+10n} {1.5+vin/2})
rin vin vinn 1k

* CLOCK AND CONTROLS
vclk clks 0 pulse(0 {vddd} 0 2n 2n 498n 1000n)
rclk clks clk 50
vrstn rstns 0 pwl(0 0 250n 0 252n {vddd})
rrstn rstns rstn 1k
ven ens 0 {vddd}
ren ens en 1k
vtm tms 0 0
rtm1 tms tm1 1k
rtm0 tms tm0 1k
rosr1 tms osr1 1k
rosr0 tms osr0 1k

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
tran 2n 330u 0 2n
strcmp notrun $curplot const
if $notrun = 0
  echo "error: operating point failed"
  quit 1
end
let tlast = time[length(time) - 1]
if tlast < 329e-6
  echo "error: transient stopped early"
  quit 1
end

* CODES AT EACH DRDY
meas tran tdrdy1 when v(drdy)=0.6 rise=1
meas tran tdrdy2 when v(drdy)=0.6 rise=2
let k = 0
let codepos = 0
let codeneg = 0
let tpos = tdrdy1 + 300n
let tneg = tdrdy2 + 300n
while k < 19
  meas tran bitpos find v(dout$&k) at=$&tpos
  meas tran bitneg find v(dout$&k) at=$&tneg
  if bitpos > 0.6
    let codepos = codepos + 2^k
  end
  if bitneg > 0.6
    let codeneg = codeneg + 2^k
  end
  let k = k + 1
end

* LARGEST SWING OF EACH INTEGRATOR, IN UNITS OF VREF
let v1max = vecmax(abs(v(xdut.v1p) - v(xdut.v1n))) / 1.5
let v2max = vecmax(abs(v(xdut.v2p) - v(xdut.v2n))) / 1.5

echo "osr_n = 128"
echo "vref_v = 1.5"
echo "vin_pos_v = 0.858"
echo "vin_neg_v = -0.858"
echo "code_pos = $&codepos"
echo "code_neg = $&codeneg"
echo "v1_swing_vref = $&v1max"
echo "v2_swing_vref = $&v2max"
.endc
.end
