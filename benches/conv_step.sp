converter timing run: 32 cycles with the loop closed, no controller
* Controls come from sources at VDDD level as the controller would drive them: two reset
* cycles, then conversion cycles with chop sign +1. The input is +0.5 Vref. Each strobe's
* decision and the integrator outputs at the strobe are printed, so two runs with different
* maximum steps can be compared.

.include $ROOT/spice/int2.spice
.include $ROOT/spice/clista.spice

.param maxstep=20n rtol=1e-4 ctol=1e-14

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
vip vip 0 1.875
rip vip vinp 1k
vin vin 0 1.125
rin vin vinn 1k

* CLOCK AND CONTROLS
* the clock of the converter benches
.include $ROOT/benches/clock.inc
vrst rsts 0 pwl(0 {vddd} 2.002u {vddd} 2.004u 0)
rrst rsts rsti 1k
vlo los 0 0
rlo1 los chop1 1k
rlo2 los chop2 1k
rlo3 los selz 1k
rlo4 los selr 1k

xdut vdd 0 vddd vinp vinn vrefp vrefn clk rsti chop1 chop2 selz selr yd clista

* the non-overlap loop of clkgen needs its state at t = 0, when CK is low
.nodeset v(xdut.p1d)=0 v(xdut.p2d)={vdd}
* bias starts in its live state
.nodeset v(xdut.xbias.nb)=0.75 v(xdut.xbias.pb)=2.4
* int1's node is xota_cmc in its extraction and xota.cmc in the schematic (--schematic); ngspice skips the absent
* one, which must stand alone on its line to parse
.ic v(xdut.xint1.xota_cmc)=0.75
.ic v(xdut.xint1.xota.cmc)=0.75
.ic v(xdut.xint2.xota.cmc)=0.75
.ic v(xdut.xquant.op)=0 v(xdut.xquant.on)={vdd} v(xdut.y)=0 v(xdut.yb)={vdd}
.ic v(xdut.rst)={vdd} v(xdut.ch1)=0 v(xdut.ch2)=0 v(xdut.sz)=0 v(xdut.sr)=0

.csparam tmax={maxstep}
.csparam rtol={rtol}
.csparam ctol={ctol}

* Stack nodes between two off transistors float at -40 C, where the device models add
* no gmin, and the operating point fails. 10 Tohm to ground gives each node a DC value.
.option rshunt=1e13
* the same solver as the converter benches, whose XSPICE controller makes ngspice set trtol 1
.option sparse trtol=1

.control
option num_threads=1
save v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.y)
optran 1 1 1 0 1u 0
option method=trap
option reltol=$&rtol
option chgtol=$&ctol
let tlast = 0
tran 10n 32u 0 $&tmax
rusage all
strcmp notrun $curplot const
if $notrun = 0
  echo "error: operating point failed"
  quit 1
end
let tlast = time[length(time) - 1]
if tlast < 31.9e-6
  echo "error: transient stopped early"
  quit 1
end
let v1d = v(xdut.v1p) - v(xdut.v1n)
let v2d = v(xdut.v2p) - v(xdut.v2n)
let k = 2
let ybits = 0
while k < 32
  let ts = k * 1u + 480n
  meas tran yk find v(xdut.y) at=$&ts
  meas tran v1k find v1d at=$&ts
  meas tran v2k find v2d at=$&ts
  let v1uv = v1k * 1e6
  let v2uv = v2k * 1e6
  echo "v1_uv_$&k = $&v1uv"
  echo "v2_uv_$&k = $&v2uv"
  let ybit = 0
  if yk > 1.5
    let ybit = 1
    let ybits = ybits + 2^(k-2)
  end
  echo "y_$&k = $&ybit"
  let k = k + 1
end
echo "ybits = $&ybits"
.endc
.end
