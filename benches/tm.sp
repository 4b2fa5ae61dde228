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
vrp vrp 0 2.25
rrp vrp vrefp 2
vrn vrn 0 0.75
rrn vrn vrefn 2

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

.control
option num_threads=1
save v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(drdy) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8)
+ v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(dout16) v(dout17) v(dout18)

* OPERATING POINT
* a failed operating point must stop the run, never fall back to a transient one
op
if $curplot eq 'const'
  echo "error: operating point failed"
  quit 1
end

tran 10n 586u 0 20n
if length(time) < 100
  echo "error: transient did not finish"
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
meas tran v1r find v(xdut.v1p,xdut.v1n) at=60.45u
meas tran v2r find v(xdut.v2p,xdut.v2n) at=60.45u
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
