int1 phase-2 step: slew time and the error left at the end of phase 2
* The largest step, u = +0.6 with y = -1 (1.2 V a side on 2 pF), taken twice from
* reset: once in a normal 490 ns phase 2 and once in a phase 2 stretched to 5 us.
* The difference between the two is the error that slewing and settling leave.

.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice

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

* INPUT AT +0.6 VREF THROUGH 1 KOHM
vip vip 0 1.95
rip vip vinp 1k
vin vin 0 1.05
rin vin vinn 1k

* CLOCK
* eight regular cycles, then a cycle whose phase 2 lasts 5 us
vclk clks 0 pwl(0 0 2n {vddd} 500n {vddd} 502n 0 1u 0 1.002u {vddd} 1.5u {vddd} 1.502u 0
+ 2u 0 2.002u {vddd} 2.5u {vddd} 2.502u 0 3u 0 3.002u {vddd} 3.5u {vddd} 3.502u 0
+ 4u 0 4.002u {vddd} 4.5u {vddd} 4.502u 0 5u 0 5.002u {vddd} 5.5u {vddd} 5.502u 0
+ 6u 0 6.002u {vddd} 6.5u {vddd} 6.502u 0 7u 0 7.002u {vddd} 7.5u {vddd} 7.502u 0
+ 8u 0 8.002u {vddd} 8.5u {vddd} 8.502u 0 13.5u 0 13.502u {vddd} 14u {vddd})
rclk clks clk 50
xlck vdd vddd 0 clk ckh ckhb lvlup
xclk vdd 0 ckh p1 p1b p1d p1db p2 p2b p2d p2db stb clkgen

* CONTROLS AT VDD LEVEL, AS THE PHASE-1 LATCHES GIVE THEM
* reset except in cycles 5 and 8, decision y = -1, no chopping, normal mode
vrst rsts 0 pwl(0 {vdd} 5.1u {vdd} 5.102u 0 6.1u 0 6.102u {vdd} 8.1u {vdd} 8.102u 0)
rrst rsts rst 1k
vrstb rstbs 0 pwl(0 0 5.1u 0 5.102u {vdd} 6.1u {vdd} 6.102u 0 8.1u 0 8.102u {vdd})
rrstb rstbs rstb 1k
vlo los 0 0
rlo1 los y 1k
rlo2 los chop 1k
rlo3 los selz 1k
rlo4 los selr 1k
vhi his 0 {vdd}
rhi1 his yb 1k
rhi2 his chopb 1k
rhi3 his selzb 1k
rhi4 his selrb 1k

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
.ic v(xint1.xota.cmc)=0.75 v(xint2.xota.cmc)=0.75
.ic v(xquant.op)=0 v(xquant.on)={vdd} v(yq)=0 v(yqb)={vdd}

* Stack nodes between two off transistors float at -40 C, where the device models add
* no gmin, and the operating point fails. 10 Tohm to ground gives each node a DC value.
.option rshunt=1e13
* KLU ran further than the default solver before a step failure
.option klu

.control
option num_threads=1
save v(v1p) v(v1n) v(p2)
* a failed operating point must stop the run, never fall back to a transient one
optran 1 1 1 0 1u 0
* gear stalled at the phase edges here, where trapezoidal ran through, and with the
* first clock generator a maximum step above 1 ns stopped at a phase edge at ss_cold
option method=trap
let tlast = 0
tran 1n 14u 0 1n
strcmp notrun $curplot const
if $notrun = 0
  echo "error: operating point failed"
  quit 1
end
let tlast = time[length(time) - 1]
if tlast < 13.9e-6
  echo "error: transient stopped early"
  quit 1
end

let v1d = v(v1p) - v(v1n)

* STEP IN A NORMAL PHASE 2
meas tran va0 find v1d at=5.45u
meas tran va1 find v1d at=5.985u
* STEP IN A LONG PHASE 2
meas tran vb0 find v1d at=8.45u
meas tran vb1 find v1d at=13.45u
let stepa = va1 - va0
let stepb = vb1 - vb0
let errsigned = (stepa - stepb) / stepb * 100
let err = abs(errsigned)

* SLEW TIME: PHASE 2 START TO 90 % OF THE FULL STEP
meas tran tp2 when v(p2)=1.5 rise=1 from=5.4u
let v90 = va0 + 0.9 * stepb
meas tran t90 when v1d=$&v90 from=5.4u
let slew = (t90 - tp2) * 1e9

echo "step_v = $&stepb"
echo "step_error_signed_pct = $&errsigned"
echo "step_error_pct = $&err"
echo "slew_ns = $&slew"
.endc
.end
