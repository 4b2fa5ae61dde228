int1 offset from switch charge: four steps at zero input, the chop sign turned once between them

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

* INPUT THROUGH 1 KOHM
* vshift is a known input difference, which the reading must return
.param vshift=0
vip vip 0 {1.5 + vshift / 2}
rip vip vinp 1k
vin vin 0 {1.5 - vshift / 2}
rin vin vinn 1k

* CLOCK
* phase 1 while CLK is high, phase 2 while it is low
vclk clks 0 pulse(0 {vddd} 0 2n 2n 498n 1000n)
rclk clks clk 50
xlck vdd vddd 0 clk ckh ckhb lvlup
xclk vdd 0 ckh p1 p1b p1d p1db p2 p2b p2d p2db stb clkgen

* CONTROLS AT VDD LEVEL, AS THE PHASE-1 LATCHES GIVE THEM
* The reset is released in cycle 2, then y = +1, -1, +1, -1 and the chop sign 0, 0, 1, 1
* in cycles 2 to 5. Every change falls in phase 1. The reference charge cancels in each
* pair of steps, and the OTA offset between the two pairs, so the charge of the bottom-plate
* and reference switches stays. The turn of the chop sign moves v1 by twice the OTA offset,
* and it is read apart. It happens while v1 is back at zero, because a turn with v1 away
* from zero also moves v1 by about 3e-4 of its value (the note on the chopper turn).
vrst rsts 0 pwl(0 {vdd} 2.1u {vdd} 2.102u 0)
rrst rsts rst 1k
vrstb rstbs 0 pwl(0 0 2.1u 0 2.102u {vdd})
rrstb rstbs rstb 1k
vy ys 0 pwl(0 {vdd} 3.4u {vdd} 3.402u 0 4.4u 0 4.402u {vdd} 5.4u {vdd} 5.402u 0)
ry ys y 1k
vyb ybs 0 pwl(0 0 3.4u 0 3.402u {vdd} 4.4u {vdd} 4.402u 0 5.4u 0 5.402u {vdd})
ryb ybs yb 1k
vchop chops 0 pwl(0 0 4.4u 0 4.402u {vdd})
rchop chops chop 1k
vchopb chopbs 0 pwl(0 {vdd} 4.4u {vdd} 4.402u 0)
rchopb chopbs chopb 1k
vlo los 0 0
rlo2 los selz 1k
rlo3 los selr 1k
vhi his 0 {vdd}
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
save v(v1p) v(v1n)
* a failed operating point must stop the run, never fall back to a transient one
optran 1 1 1 0 1u 0
option method=trap
let tlast = 0
tran 20n 6.4u 0 20n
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
let vstart = 100
let vpair = 100
let vturn = 100
let vend = 100
meas tran vstart find v1d at=2.3u
meas tran vpair find v1d at=4.3u
meas tran vturn find v1d at=4.48u
meas tran vend find v1d at=6.3u
if abs(vstart) > 10 or abs(vpair) > 10 or abs(vturn) > 10 or abs(vend) > 10
  echo "error: a reading failed"
  quit 1
end

* OFFSETS
* each step is b (vin - y Vref) plus the switch charge, with b = 1/2
let b = 0.5
let pair0 = vpair - vstart
let pair1 = vend - vturn
* Near zero input a pair of steps moves v1 by millivolts. More means the input or the
* reference is wrong, and the reading means nothing.
if abs(pair0) > 0.1 or abs(pair1) > 0.1
  echo "error: a pair of steps moved v1 by more than 100 mV"
  quit 1
end
let offset = (pair0 + pair1) / (4 * b)
let offset_uv = abs(offset) * 1e6
let offset_signed_uv = offset * 1e6
let ota_uv = (pair0 - pair1) / (4 * b) * 1e6
let turn_uv = (vturn - vpair) * 1e6
echo "switch_offset_uv = $&offset_uv"
echo "switch_offset_signed_uv = $&offset_signed_uv"
echo "ota_offset_uv = $&ota_uv"
echo "chop_turn_v1_uv = $&turn_uv"
.endc
.end
