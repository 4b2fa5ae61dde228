Chopper drive of int1 at both turns of the chop sign, from the phase-1 latch
* A chopper path conducts while its NMOS gate is above the NMOS switch threshold or its
* PMOS gate is below the PMOS one. The thresholds are taken at the ends of the span that
* the choppers pass (0.75 V for the NMOS, 2.25 V for the PMOS), where each switch turns
* on earliest. break_ns is the time from the moment the old path stops conducting to the
* moment the new one starts, and overlap_ns the time both conduct, at the worse turn.
* The latch lines drive the choppers directly: CHOPB is the NMOS gate of the straight
* path and the PMOS gate of the crossed one, CHOP the other two.


* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vrp vrefp 0 2.25
vrn vrefn 0 0.75
xvcm vrefp vrefn vcm 0 vcm
xbias vdd 0 ib1 ib2 bias
vin vin 0 1.5
rip vin vinp 1k
rin vin vinn 1k

* CLOCK
* phase 1 while CLK is high, phase 2 while it is low
vclk clks 0 pulse(0 {vddd} 0 2n 2n 498n 1000n)
rclk clks clk 50
xlck vdd vddd 0 clk ckh ckhb lvlup
xclk vdd 0 ckh p1 p1b p1d p1db p2 p2b p2d p2db stb clkgen

* CHOP BIT THROUGH THE PHASE-1 LATCH
* The controller's flop changes the bit just after the clock edge of cycles 2 and 4,
* and the latch passes it when phase 1 opens.
vchop chops 0 pwl(0 0 2.002u 0 2.0025u {vddd} 4.002u {vddd} 4.0025u 0)
rchop chops chopd 1k
xqch vdd vddd 0 chopd p1 chop chopb hvlatch

* OTHER CONTROLS
* int1 is held in reset, where each OTA output sits near the common mode
vhi his 0 {vdd}
rrst his rst 1k
ry his y 1k
rselzb his selzb 1k
rselrb his selrb 1k
vlo los 0 0
rrstb los rstb 1k
ryb los yb 1k
rselz los selz 1k
rselr los selr 1k

xint1 vdd 0 vinp vinn vrefp vrefn vcm ib1 v1p v1n tap tbp tan tbn
+ p1 p1b p1d p1db p2 p2b p2d p2db y yb rst rstb chop chopb selz selzb selr selrb int1

* SWITCH THRESHOLDS
* A chopper NMOS with its channel at 0.75 V and a PMOS with its channel at 2.25 V, each
* with its gate swept slowly before the first turn. A switch counts as conducting from
* 100 nA at 100 mV (1 Mohm) on. The sweeps run in the transient because a DC sweep has
* no start for the CMFB storage nodes, and its operating point fails at -40 C.
vtnd tnd 0 0.85
vtns tns 0 0.75
vtng tng 0 pwl(0 0 0.1u 0 1.9u {vdd})
xtn tnd tng tns 0 sg13_hv_nmos w=2u l=0.45u
vtpd tpd 0 2.15
vtps tps 0 2.25
vtpg tpg 0 pwl(0 {vdd} 0.1u {vdd} 1.9u 0)
xtp tpd tpg tps vdd sg13_hv_pmos w=4u l=0.45u

* the non-overlap loop of clkgen needs its state at t = 0, when CK is low
.nodeset v(p1d)=0 v(p2d)={vdd}
.nodeset v(xbias.nb)=0.75 v(xbias.pb)=2.4
* signoff writes the schematic name of int1's node as its name in the extraction
.ic v(xint1.xota.cmc)=0.75
.ic v(chop)=0 v(chopb)={vdd}
.option rshunt=1e13

.control
option num_threads=1
save v(chop) v(chopb) v(tng) v(tpg) i(vtnd) i(vtpd)

* a failed operating point must stop the run, never fall back to a transient one
optran 1 1 1 0 1u 0
option method=gear
let tlast = 0
tran 10p 5.5u 0 1n
strcmp notrun $curplot const
if $notrun = 0
  echo "error: operating point failed"
  quit 1
end
let tlast = time[length(time) - 1]
if tlast < 5.49e-6
  echo "error: transient stopped early or did not run"
  quit 1
end

* THRESHOLDS
let idn = abs(i(vtnd))
let idp = abs(i(vtpd))
meas tran vthn find v(tng) when idn=1e-7 rise=1
meas tran vthp find v(tpg) when idp=1e-7 rise=1
set thn = "$&vthn"
set thp = "$&vthp"

* TURN TO CROSSED IN CYCLE 2
meas tran s_off_n when v(chopb)=$thn fall=1 td=2u
meas tran s_off_p when v(chop)=$thp rise=1 td=2u
meas tran c_on_n when v(chop)=$thn rise=1 td=2u
meas tran c_on_p when v(chopb)=$thp fall=1 td=2u
let s_off = s_off_n
if s_off_p > s_off
  let s_off = s_off_p
end
let c_on = c_on_n
if c_on_p < c_on
  let c_on = c_on_p
end
let break_rise = c_on - s_off

* TURN TO STRAIGHT IN CYCLE 4
meas tran c_off_n when v(chop)=$thn fall=1 td=4u
meas tran c_off_p when v(chopb)=$thp rise=1 td=4u
meas tran s_on_n when v(chopb)=$thn rise=1 td=4u
meas tran s_on_p when v(chop)=$thp fall=1 td=4u
let c_off = c_off_n
if c_off_p > c_off
  let c_off = c_off_p
end
let s_on = s_on_n
if s_on_p < s_on
  let s_on = s_on_p
end
let break_fall = s_on - c_off

* a turn must finish within phase 1
if c_on_n - 2e-6 > 400e-9 or c_on_p - 2e-6 > 400e-9 or s_on_n - 4e-6 > 400e-9 or s_on_p - 4e-6 > 400e-9
  echo "error: a turn did not finish in phase 1"
  quit 1
end

let break_ns = break_rise * 1e9
if break_fall < break_rise
  let break_ns = break_fall * 1e9
end
let overlap_ns = 0
if break_ns < 0
  let overlap_ns = -break_ns
end
let break_rise_ns = break_rise * 1e9
let break_fall_ns = break_fall * 1e9
echo "threshold_n_v = $thn"
echo "threshold_p_v = $thp"
echo "break_to_crossed_ns = $&break_rise_ns"
echo "break_to_straight_ns = $&break_fall_ns"
echo "break_ns = $&break_ns"
echo "overlap_ns = $&overlap_ns"
.endc
.end
