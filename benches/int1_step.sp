int1 phase-2 step: slew time and the error left at the end of phase 2
* The largest step, u = +0.6 with y = -1 (1.2 V a side on 2 pF), taken twice from
* reset: once in a normal 490 ns phase 2 and once in a phase 2 stretched to 5 us.
* The difference between the two is the error that slewing and settling leave.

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
* A corner every 0.4 ns through each 2 ns edge makes every corner a breakpoint, so no time
* step spans an edge and the level shifter switches over several steps (the note on the
* random stall).
vclk clks 0 pwl(0n 0 0.4n {0.2*vddd} 0.8n {0.4*vddd} 1.2n {0.6*vddd} 1.6n {0.8*vddd} 2n {vddd}
+ 500n {vddd} 500.4n {0.8*vddd} 500.8n {0.6*vddd} 501.2n {0.4*vddd} 501.6n {0.2*vddd} 502n 0
+ 1000n 0 1000.4n {0.2*vddd} 1000.8n {0.4*vddd} 1001.2n {0.6*vddd} 1001.6n {0.8*vddd}
+ 1002n {vddd} 1500n {vddd} 1500.4n {0.8*vddd} 1500.8n {0.6*vddd} 1501.2n {0.4*vddd}
+ 1501.6n {0.2*vddd} 1502n 0 2000n 0 2000.4n {0.2*vddd} 2000.8n {0.4*vddd} 2001.2n {0.6*vddd}
+ 2001.6n {0.8*vddd} 2002n {vddd} 2500n {vddd} 2500.4n {0.8*vddd} 2500.8n {0.6*vddd}
+ 2501.2n {0.4*vddd} 2501.6n {0.2*vddd} 2502n 0 3000n 0 3000.4n {0.2*vddd} 3000.8n {0.4*vddd}
+ 3001.2n {0.6*vddd} 3001.6n {0.8*vddd} 3002n {vddd} 3500n {vddd} 3500.4n {0.8*vddd}
+ 3500.8n {0.6*vddd} 3501.2n {0.4*vddd} 3501.6n {0.2*vddd} 3502n 0 4000n 0 4000.4n {0.2*vddd}
+ 4000.8n {0.4*vddd} 4001.2n {0.6*vddd} 4001.6n {0.8*vddd} 4002n {vddd} 4500n {vddd}
+ 4500.4n {0.8*vddd} 4500.8n {0.6*vddd} 4501.2n {0.4*vddd} 4501.6n {0.2*vddd} 4502n 0 5000n 0
+ 5000.4n {0.2*vddd} 5000.8n {0.4*vddd} 5001.2n {0.6*vddd} 5001.6n {0.8*vddd} 5002n {vddd}
+ 5500n {vddd} 5500.4n {0.8*vddd} 5500.8n {0.6*vddd} 5501.2n {0.4*vddd} 5501.6n {0.2*vddd}
+ 5502n 0 6000n 0 6000.4n {0.2*vddd} 6000.8n {0.4*vddd} 6001.2n {0.6*vddd} 6001.6n {0.8*vddd}
+ 6002n {vddd} 6500n {vddd} 6500.4n {0.8*vddd} 6500.8n {0.6*vddd} 6501.2n {0.4*vddd}
+ 6501.6n {0.2*vddd} 6502n 0 7000n 0 7000.4n {0.2*vddd} 7000.8n {0.4*vddd} 7001.2n {0.6*vddd}
+ 7001.6n {0.8*vddd} 7002n {vddd} 7500n {vddd} 7500.4n {0.8*vddd} 7500.8n {0.6*vddd}
+ 7501.2n {0.4*vddd} 7501.6n {0.2*vddd} 7502n 0 8000n 0 8000.4n {0.2*vddd} 8000.8n {0.4*vddd}
+ 8001.2n {0.6*vddd} 8001.6n {0.8*vddd} 8002n {vddd} 8500n {vddd} 8500.4n {0.8*vddd}
+ 8500.8n {0.6*vddd} 8501.2n {0.4*vddd} 8501.6n {0.2*vddd} 8502n 0 13500n 0 13500.4n {0.2*vddd}
+ 13500.8n {0.4*vddd} 13501.2n {0.6*vddd} 13501.6n {0.8*vddd} 13502n {vddd} 14000n {vddd})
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
* signoff writes the schematic name of int1's node as its name in the extraction
.ic v(xint1.xota.cmc)=0.75
.ic v(xint2.xota.cmc)=0.75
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
