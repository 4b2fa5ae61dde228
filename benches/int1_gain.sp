int1 charge gain: input and reference charge of single steps at +0.5 Vref
* The ratio of the two charge factors is the gain error that a conversion shows.

.include $ROOT/spice/int2.spice

.param u=0.5
.csparam u={u}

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
* Two steps with y = +1 from a reset released in cycle 2, then one step with y = -1
* from a reset released in cycle 5. Every change falls in phase 1, and y changes
* while the integrator is held in reset.
vrst rsts 0 pwl(0 {vdd} 2.1u {vdd} 2.102u 0 4.35u 0 4.352u {vdd} 5.1u {vdd} 5.102u 0)
rrst rsts rst 1k
vrstb rstbs 0 pwl(0 0 2.1u 0 2.102u {vdd} 4.35u {vdd} 4.352u 0 5.1u 0 5.102u {vdd})
rrstb rstbs rstb 1k
vy ys 0 pwl(0 {vdd} 4.4u {vdd} 4.402u 0)
ry ys y 1k
vyb ybs 0 pwl(0 0 4.4u 0 4.402u {vdd})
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

.control
option num_threads=1
save v(v1p) v(v1n) v(vrefp) v(vrefn)
* a failed operating point must stop the run, never fall back to a transient one
optran 1 1 1 0 1u 0
* trapezoidal with a 1 ns maximum step, as int1_step, which runs at every corner
option method=trap
let tlast = 0
tran 1n 6.4u 0 1n
strcmp notrun $curplot const
if $notrun = 0
  echo "error: operating point failed"
  quit 1
end
* A failed operating point can also leave an empty transient plot. The expression
* below then fails, and tlast keeps the zero set before the run.
let tlast = time[length(time) - 1]
if tlast < 6.39e-6
  echo "error: transient stopped early or did not run"
  quit 1
end

* READINGS IN THE HOLD OF PHASE 1
* A failed measure keeps the value before it, so each reading starts far out of range.
let v1d = v(v1p) - v(v1n)
let vpos0 = 100
let vpos2 = 100
let vneg0 = 100
let vneg1 = 100
meas tran vpos0 find v1d at=2.3u
meas tran vpos2 find v1d at=4.3u
meas tran vneg0 find v1d at=5.3u
meas tran vneg1 find v1d at=6.3u
let vrefpins = v(vrefp) - v(vrefn)
let vrefend = 100
meas tran vrefend find vrefpins at=5.99u
if abs(vpos0) > 10 or abs(vpos2) > 10 or abs(vneg0) > 10 or abs(vneg1) > 10 or vrefend > 10
  echo "error: a reading failed"
  quit 1
end

* STEPS AGAINST b (u - y) Vref
let b = 0.5
let vind = 1.5 * $&u
let vrefd = 1.5
let steppos = (vpos2 - vpos0) / 2
let stepneg = vneg1 - vneg0
let errpos = (steppos / (b * (vind - vrefd)) - 1) * 100
let errneg = (stepneg / (b * (vind + vrefd)) - 1) * 100

* CHARGE FACTORS
* step = b (kin Vin - y kref Vref), so the sum of the two steps holds the input alone
* and their difference the reference alone
let kin = (steppos + stepneg) / (2 * b * vind)
let kref = (stepneg - steppos) / (2 * b * vrefd)
if abs(kref) < 0.1
  echo "error: no reference step"
  quit 1
end
let errin = (kin - 1) * 100
let errref = (kref - 1) * 100
let gain = (kin / kref - 1) * 100
let gainmag = abs(gain)

* The reference pins sit below the source by the divider current of vcm through 10 ohm.
* In TM=10 the input comes from the same pins, so this part is not seen there.
let errpins = (vrefend / vrefd - 1) * 100

echo "step_pos_v = $&steppos"
echo "step_neg_v = $&stepneg"
echo "step_error_pos_pct = $&errpos"
echo "step_error_neg_pct = $&errneg"
echo "input_charge_error_pct = $&errin"
echo "reference_charge_error_pct = $&errref"
echo "reference_pin_error_pct = $&errpins"
echo "gain_error_signed_pct = $&gain"
echo "gain_error_pct = $&gainmag"
.endc
.end
