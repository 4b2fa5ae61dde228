int1 floating plates: lowest voltage of the Cs1 plates in the gaps between phases
* Inputs of +-0.6 Vref (u), with steps of y = +1 and y = -1 from reset. After delayed phase 1
* opens the bootstrapped switches, each Cs1 pair floats until phase 2 closes its switches.

.include $ROOT/spice/int2.spice

.param u=-0.6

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
xvcm vrefp vrefn vcm 0 vcm
xbias vdd 0 ib1 ib2 bias

* INPUT THROUGH 1 KOHM
vip vip 0 {1.5 + 0.75 * u}
rip vip vinp 1k
vin vin 0 {1.5 - 0.75 * u}
rin vin vinn 1k

* CLOCK
* phase 1 while CLK is high, phase 2 while it is low
vclk clks 0 pulse(0 {vddd} 0 2n 2n 498n 1000n)
rclk clks clk 50
xlck vdd vddd 0 clk ckh ckhb lvlup
xclk vdd 0 ckh p1 p1b p1d p1db p2 p2b p2d p2db stb clkgen

* CONTROLS AT VDD LEVEL, AS THE PHASE-1 LATCHES GIVE THEM
* A step with y = +1 from a reset released in cycle 2, and one with y = -1 from a reset
* released in cycle 4. Every change falls in phase 1, and y changes in reset.
vrst rsts 0 pwl(0 {vdd} 2.1u {vdd} 2.102u 0 3.1u 0 3.102u {vdd} 4.1u {vdd} 4.102u 0 5.1u 0 5.102u {vdd})
rrst rsts rst 1k
vrstb rstbs 0 pwl(0 0 2.1u 0 2.102u {vdd} 3.1u {vdd} 3.102u 0 4.1u 0 4.102u {vdd} 5.1u {vdd} 5.102u 0)
rrstb rstbs rstb 1k
vy ys 0 pwl(0 {vdd} 3.4u {vdd} 3.402u 0)
ry ys y 1k
vyb ybs 0 pwl(0 0 3.4u 0 3.402u {vdd})
ryb ybs yb 1k
vlo los 0 0
rlo1 los chop 1k
rlo2 los selz 1k
rlo3 los selr 1k
vhi his 0 {vdd}
rhi1 his chopb 1k
rhi2 his selzb 1k
rhi3 his selrb 1k

* DEVICE AND ITS LOADS
xint1 vdd 0 vinp vinn vrefp vrefn vcm ib1 v1p v1n tap tbp tan tbn
+ p1 p1b p1d p1db p2 p2b p2d p2db y yb rst rstb chop chopb selz selzb selr selrb int1
xint2 vdd 0 v1p v1n vcm ib2 v2p v2n p1 p1b p1d p1db p2 p2b p2d p2db rst rstb chop chopb int2
xquant vdd 0 tap tbp tan tbn v1p v1n v2p v2n vcm p1d p1db p2 p2b stb yq yqb quant

* the non-overlap loop of clkgen needs its state at t = 0, when CK is low
.nodeset v(p1d)=0 v(p2d)={vdd}
* bias starts in its live state
.nodeset v(xbias.nb)=0.75 v(xbias.pb)=2.4

* STATE AT T = 0
* The CMFB control nodes connect only to capacitors and gates, so the operating point
* holds them at these values and releases them when the transient starts. The
* comparator strobes at t = 0, so its latch gets a defined side.
* signoff writes the schematic name of int1's node as its name in the extraction
.ic v(xint1.xota.cmc)=0.75
.ic v(xint2.xota.cmc)=0.75
.ic v(xquant.op)=0 v(xquant.on)={vdd} v(yq)=0 v(yqb)={vdd}

* Stack nodes between two off transistors float at -40 C, where the device models add
* no gmin, and the operating point fails. 10 Tohm to ground gives each node a DC value.
.option rshunt=1e13
.option klu

.csparam vddc={vdd}

.control
option num_threads=1
save v(tap) v(tbp) v(tan) v(tbn) v(xint1.bp) v(xint1.bn) v(p1d) v(p2d)
* a failed operating point must stop the run, never fall back to a transient one
optran 1 1 1 0 1u 0
* trapezoidal with a 1 ns maximum step, as int1_step, which runs at every corner
option method=trap
let tlast = 0
tran 1n 5.6u 0 1n
strcmp notrun $curplot const
if $notrun = 0
  echo "error: operating point failed"
  quit 1
end
* A failed operating point can also leave an empty transient plot. The expression
* below then fails, and tlast keeps the zero set before the run.
let tlast = time[length(time) - 1]
if tlast < 5.59e-6
  echo "error: transient stopped early or did not run"
  quit 1
end

* GAPS
* Both delayed phases low: from delayed phase 1 opening the bootstrapped switches to
* delayed phase 2 closing the reference switches, and back. Outside them each plate
* reads 100 V higher. Cycle 0 holds the power-up and is left out.
let gap = (v(p1d) lt $&vddc/2) & (v(p2d) lt $&vddc/2) & (time ge 1u)
let out = 100*(1 - gap)
let wtap = v(tap) + out
let wtbp = v(tbp) + out
let wtan = v(tan) + out
let wtbn = v(tbn) + out
let wbp = v(xint1.bp) + out
let wbn = v(xint1.bn) + out

* LOWEST PLATES
let worst = 100
let worst_t = 0
foreach plate tap tbp tan tbn bp bn
  let low = vecmin(w{$plate})
  if low > 10
    echo "error: no gap found for {$plate}"
    quit 1
  end
  echo "{$plate}_min_v = $&low"
  if low < worst
    let worst = low
    let worst_t = vecmax(time*(w{$plate} eq low))
  end
end
let worst_us = worst_t*1e6

echo "plate_min_v = $&worst"
echo "plate_min_at_us = $&worst_us"
.endc
.end
