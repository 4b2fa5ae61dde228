Quantizer decision timing with the clock generator and the reference switch drivers
.csparam vdd_level = {vdd}

* SUPPLIES
* one source per group, to split the average current
vddq vddq 0 {vdd}
vddk vddk 0 {vdd}
vddl vddl 0 {vdd}
vddr vddr 0 {vdd}
vddd vddd 0 {vddd}

* CLOCK
* starts in phase 2, so the summer is reset before the first strobe
vclk clksrc 0 pulse(0 {vddd} 500n 2n 2n 498n 1000n)
rclk clksrc clk 50
xup vddl vddd 0 clk ck ckb lvlup
xclk vddk 0 ck p1 p1b p1d p1db p2 p2b p2d p2db stb clkgen
.nodeset v(p1d)=0 v(p2d)={vdd}

* CLOCK LOADS
* int1, int2 and the common-mode feedback, about 0.5 pF a phase
xl1 p1 cm_load nload
xl1d p1d cm_load nload
xl2 p2 cm_load nload
xl2d p2d cm_load nload
xl1b p1b cm_load vddk pload
xl1db p1db cm_load vddk pload
xl2b p2b cm_load vddk pload
xl2db p2db cm_load vddk pload
vcmload cm_load 0 1.5

.subckt nload g sd
xn sd g sd 0 sg13_hv_nmos w=10u l=0.45u ng=1 m=16
.ends
.subckt pload g sd well
xp sd g sd well sg13_hv_pmos w=10u l=0.45u ng=1 m=16
.ends

* COMMON MODE
* the vcm divider seen from the summer, 25 kohm and 10 pF
vcmsrc cmsrc 0 1.5
rcm cmsrc vcm 25k
ccm vcm 0 10p

* INPUTS
* every summer input carries the same difference, so the summer difference equals it
* whatever the capacitor ratios: +1 mV, -10 uV, +10 uV, -1 mV, +10 uV, -10 uV
vinp inpsrc 0 pwl(0 1.5005 1300n 1.5005 1310n 1.499995 2300n 1.499995 2310n 1.500005
+ 3300n 1.500005 3310n 1.4995 4300n 1.4995 4310n 1.500005 5300n 1.500005 5310n 1.499995)
vinn innsrc 0 pwl(0 1.4995 1300n 1.4995 1310n 1.500005 2300n 1.500005 2310n 1.499995
+ 3300n 1.499995 3310n 1.5005 4300n 1.5005 4310n 1.499995 5300n 1.499995 5310n 1.500005)
rua inpsrc uap 500
rub inpsrc ubp 500
rv1p inpsrc v1p 500
rv2p inpsrc v2p 500
run innsrc uan 500
rubn innsrc ubn 500
rv1n innsrc v1n 500
rv2n innsrc v2n 500

* QUANTIZER
* the tap switches run on the delayed phase 1, as in the converter
xq vddq 0 uap ubp uan ubn v1p v1n v2p v2n vcm p1d p1db p2 p2b stb y yb quant
* the comparator evaluates at the operating point, so it and the latch start from y = 0
.ic v(y)=0 v(yb)={vdd} v(xq.op)=0 v(xq.on)={vdd}

* REFERENCE SWITCH DRIVERS
* each drives four reference transmission gates of int1
xnandp vddr 0 y p2d onpb hvnand2
xinvp vddr 0 onpb onp hvinv
xnandn vddr 0 yb p2d onnb hvnand2
xinvn vddr 0 onnb onn hvinv
xgp onp onpb vref vddr refgates
xgn onn onnb vref vddr refgates
vref vref 0 1.5

.subckt refgates on onb sd well
xn sd on sd 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=4
xp sd onb sd well sg13_hv_pmos w=8u l=0.45u ng=1 m=4
.ends

* DECISION TO THE CONTROLLER
xdn vddl vddd 0 y yd lvldn
xctl yd ydb vddd 0 lvinv

.subckt lvinv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

.save v(stb) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(y) v(yb)
.save i(vddq) i(vddk) i(vddl) i(vddr)

.control
option num_threads=1
* a failed operating point must stop the run, never fall back to a transient one
optran 1 1 1 0 1u 0
tran 0.2n 6500n 0 1n

let vmid = vdd_level/2
let vhigh = 0.9*vdd_level
let vlow = 0.1*vdd_level

* DECISIONS AND MARGIN TO DELAYED PHASE 2
* case k strobes near (k + 1) us, and y must be high for even k
let margin = 1
let wrong = 0
foreach k 0 1 2 3 4 5
  let edge = $k + 1
  meas tran stb_$k when v(stb)=$&vmid rise=$&edge
  let tstb = stb_$k
  meas tran p2d_$k when v(p2d)=$&vmid rise=1 from=$&tstb
  let check = $k*1u + 1450n
  meas tran y_$k find v(y) at=$&check
end
foreach k 0 2 4
  let tstb = stb_$k
  meas tran ya_$k when v(y)=$&vhigh rise=1 from=$&tstb
  meas tran yb_$k when v(yb)=$&vlow fall=1 from=$&tstb
  if y_$k lt vmid
    let wrong = wrong + 1
  end
end
foreach k 1 3 5
  let tstb = stb_$k
  meas tran ya_$k when v(y)=$&vlow fall=1 from=$&tstb
  meas tran yb_$k when v(yb)=$&vhigh rise=1 from=$&tstb
  if y_$k gt vmid
    let wrong = wrong + 1
  end
end
foreach k 0 1 2 3 4 5
  let settle = ya_$k
  let settle_b = yb_$k
  if settle_b gt settle
    let settle = settle_b
  end
  let case_margin = p2d_$k - settle
  if case_margin lt margin
    let margin = case_margin
  end
end

* GAPS AND STROBE LEAD, THIRD CYCLE
let tstb = stb_2
meas tran p1_fall when v(p1)=$&vmid fall=1 from=$&tstb
meas tran p1d_fall when v(p1d)=$&vmid fall=1 from=$&tstb
meas tran p1db_rise when v(p1db)=$&vmid rise=1 from=$&tstb
meas tran p2_rise when v(p2)=$&vmid rise=1 from=$&tstb
meas tran p2b_fall when v(p2b)=$&vmid fall=1 from=$&tstb
meas tran p2d_fall when v(p2d)=$&vmid fall=1 from=$&p2_rise
meas tran p2db_rise when v(p2db)=$&vmid rise=1 from=$&p2_rise
meas tran p1_rise when v(p1)=$&vmid rise=1 from=$&p2_rise
meas tran p1b_fall when v(p1b)=$&vmid fall=1 from=$&p2_rise
meas tran p2_fall when v(p2)=$&vmid fall=1 from=$&p2_rise
let gap = p2_rise - p1d_fall
if p2b_fall - p1db_rise lt gap
  let gap = p2b_fall - p1db_rise
end
if p1_rise - p2d_fall lt gap
  let gap = p1_rise - p2d_fall
end
if p1b_fall - p2db_rise lt gap
  let gap = p1b_fall - p2db_rise
end

* SLOWEST PHASE EDGE, 10 TO 90 %
let edge = 0
foreach signal p1 p1b p1d p1db p2 p2b p2d p2db
  meas tran rise_$signal trig v($signal) val=$&vlow td=2400n rise=1 targ v($signal) val=$&vhigh td=2400n rise=1
  meas tran fall_$signal trig v($signal) val=$&vhigh td=2400n fall=1 targ v($signal) val=$&vlow td=2400n fall=1
  let this_rise = rise_$signal
  let this_fall = fall_$signal
  if this_rise gt edge
    let edge = this_rise
  end
  if this_fall gt edge
    let edge = this_fall
  end
end

* AVERAGE CURRENTS, FIVE WHOLE CYCLES
meas tran iq avg i(vddq) from=500n to=5500n
meas tran ik avg i(vddk) from=500n to=5500n
meas tran il avg i(vddl) from=500n to=5500n
meas tran ir avg i(vddr) from=500n to=5500n

let margin_ns = margin*1e9
let wrong_decisions = wrong
let gap_ns = gap*1e9
let strobe_lead_ns = (p1_fall - stb_2)*1e9
let phase2_ns = (p2_fall - p2_rise)*1e9
let phase_edge_ns = edge*1e9
let quant_iavg_ua = -iq*1e6
let clock_iavg_ua = -(ik + il + ir)*1e6
echo "margin_ns = $&margin_ns"
echo "wrong_decisions = $&wrong_decisions"
echo "gap_ns = $&gap_ns"
echo "strobe_lead_ns = $&strobe_lead_ns"
echo "phase2_ns = $&phase2_ns"
echo "phase_edge_ns = $&phase_edge_ns"
echo "quant_iavg_ua = $&quant_iavg_ua"
echo "clock_iavg_ua = $&clock_iavg_ua"
.endc
.end
