ota1 loop gain in phase 2 inside the extracted int1
* Template of the int1_loop command bench (clista.drawnloop), which fills in the header,
* the extracted int1 with its pair gates split off OIP and OIN, the bias and the gate nets.

.include @header
.include @netlist
.include @bias

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vcm vcm 0 1.5
vrefp vrefp 0 2.25
vrefn vrefn 0 0.75
vinp vinp 0 1.5
vinn vinn 0 1.5
xbias vdd 0 ib1 ib2 bias

* PHASE 2 WITH ITS DELAYED EDGE, DECISION Y = +1, NO CHOPPING, NORMAL MODE
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1d p1d 0 0
vp1db p1db 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vp2d p2d 0 {vdd}
vp2db p2db 0 0
vy y 0 {vdd}
vyb yb 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}
vchop chop 0 0
vchopb chopb 0 {vdd}
vselz selz 0 0
vselzb selzb 0 {vdd}
vselr selr 0 0
vselrb selrb 0 {vdd}

xint1 vdd 0 vinp vinn vrefp vrefn vcm ib1 v1p v1n tap tbp tan tbn
+ p1 p1b p1d p1db p2 p2b p2d p2db y yb rst rstb chop chopb selz selzb selr selrb int1

* LOOP BREAK
* The loop opens at the pair gates, its highest impedance (tens of fF against the several
* pF of the summing node behind the chopper). The gates stay on the driving net through
* the series source, so the break takes no load away. Voltage injection alone reads about
* 1 deg high at tt (pm_voltage_deg), so the margin is taken from voltage and current
* injection together (Middlebrook's double injection), which also counts the gate current.
vbrkp @gate_p xint1.oip dc 0 ac 0
vbrkn @gate_n xint1.oin dc 0 ac 0
iinjp 0 @gate_p dc 0 ac 0
iinjn 0 @gate_n dc 0 ac 0

* SECOND INTEGRATOR INPUT (Cs2 samples v1 in phase 1)
xc2p s2tp s2bp cap_cmim w=12.9u l=12.9u
xc2n s2tn s2bn cap_cmim w=12.9u l=12.9u
xs2a1n s2tp p1 v1p 0 sg13_hv_nmos w=1u l=0.45u
xs2a1p s2tp p1b v1p vdd sg13_hv_pmos w=2u l=0.45u
xs2b1n s2tn p1 v1n 0 sg13_hv_nmos w=1u l=0.45u
xs2b1p s2tn p1b v1n vdd sg13_hv_pmos w=2u l=0.45u
xs2a2n s2tp p2 vcm 0 sg13_hv_nmos w=1u l=0.45u
xs2a2p s2tp p2b vcm vdd sg13_hv_pmos w=2u l=0.45u
xs2b2n s2tn p2 vcm 0 sg13_hv_nmos w=1u l=0.45u
xs2b2p s2tn p2b vcm vdd sg13_hv_pmos w=2u l=0.45u
xs2c1n s2bp p1 vcm 0 sg13_hv_nmos w=1u l=0.45u
xs2c1p s2bp p1b vcm vdd sg13_hv_pmos w=2u l=0.45u
xs2d1n s2bn p1 vcm 0 sg13_hv_nmos w=1u l=0.45u
xs2d1p s2bn p1b vcm vdd sg13_hv_pmos w=2u l=0.45u

* SUMMER (C1 follows v1 in phase 1; Cu and C2 stand on low impedances)
xc1p u1p sump cap_cmim w=16.3u l=16.3u
xc1n u1n sumn cap_cmim w=16.3u l=16.3u
xcrp sump vcm cap_cmim w=18.2u l=18.2u
xcrn sumn vcm cap_cmim w=18.2u l=18.2u
xu1an u1p p1 v1p 0 sg13_hv_nmos w=1u l=0.45u
xu1ap u1p p1b v1p vdd sg13_hv_pmos w=2u l=0.45u
xu1bn u1n p1 v1n 0 sg13_hv_nmos w=1u l=0.45u
xu1bp u1n p1b v1n vdd sg13_hv_pmos w=2u l=0.45u
xu2an u1p p2 vcm 0 sg13_hv_nmos w=1u l=0.45u
xu2ap u1p p2b vcm vdd sg13_hv_pmos w=2u l=0.45u
xu2bn u1n p2 vcm 0 sg13_hv_nmos w=1u l=0.45u
xu2bp u1n p2b vcm vdd sg13_hv_pmos w=2u l=0.45u
xsrpn sump p2 vcm 0 sg13_hv_nmos w=1u l=0.45u
xsrpp sump p2b vcm vdd sg13_hv_pmos w=2u l=0.45u
xsrnn sumn p2 vcm 0 sg13_hv_nmos w=1u l=0.45u
xsrnp sumn p2b vcm vdd sg13_hv_pmos w=2u l=0.45u

* PROBE DC CLOSURE
* The capacitor-only nodes get their settled DC level through 1 TH inductors, open at
* every analysed frequency: each summing node follows its output, and the settled
* switched-capacitor CMFB holds VCM - BN on its refresh capacitors.
lfa v1p xint1.vga 1e12
lfb v1n xint1.vgb 1e12
lsum sump vcm 1e12
lsun sumn vcm 1e12
ecmc ncmc 0 vol='v(xint1.xota_bn) + (v(xint1.oop) + v(xint1.oon))/2 - v(vcm)'
lcmc ncmc xint1.xota_cmc 1e12

* current injection for the common-mode return ratio
iocp 0 xint1.oop dc 0 ac 0
iocn 0 xint1.oon dc 0 ac 0
icmc 0 xint1.xota_cmc dc 0 ac 0

.nodeset v(xint1.xota_cmc)=0.75 v(xbias.nb)=0.75 v(xbias.pb)=2.4
* Stack nodes between two off transistors float at -40 C, where the device models add
* no gmin. 10 Tohm to ground gives each node a DC value.
.option rshunt=1e13

.control
option num_threads=1

* OPERATING POINT
op
let vocm = (v(xint1.oop) + v(xint1.oon))/2
let vsum = (v(xint1.vga) + v(xint1.vgb))/2
let idd_ua = -1e6*i(vdd)
echo "vocm = $&vocm"
echo "vsum = $&vsum"
echo "idd_ua = $&idd_ua"

* DIFFERENTIAL LOOP BY VOLTAGE AND CURRENT INJECTION AT THE PAIR GATES
alter @@vbrkp[acmag] = 0.5
alter @@vbrkn[acmag] = 0.5
alter @@vbrkn[acphase] = 180
ac dec 40 1 1g
let tv = -(v(xint1.oip) - v(xint1.oin))/(v(@gate_p) - v(@gate_n))
let aol = (v(xint1.oop) - v(xint1.oon))/(v(@gate_p) - v(@gate_n))
wrdata loop_voltage.txt tv
wrdata ota_gain.txt aol
alter @@vbrkp[acmag] = 0
alter @@vbrkn[acmag] = 0
alter @@iinjp[acmag] = 0.5
alter @@iinjn[acmag] = 0.5
alter @@iinjn[acphase] = 180
ac dec 40 1 1g
* current from the gate nodes into the driving side, of the unit injected
let iy = vbrkp#branch - vbrkn#branch
wrdata gate_current.txt iy
alter @@iinjp[acmag] = 0
alter @@iinjn[acmag] = 0

* COMMON-MODE LOOP
* return ratio from current injection at the outputs and at the CMFB node
alter @@iocp[acmag] = 0.5
alter @@iocn[acmag] = 0.5
ac dec 40 1 1g
let zoo = (v(xint1.oop) + v(xint1.oon))/2
let zco = v(xint1.xota_cmc)
set planeo = $curplot
alter @@iocp[acmag] = 0
alter @@iocn[acmag] = 0
alter @@icmc[acmag] = 1
ac dec 40 1 1g
let zoc = (v(xint1.oop) + v(xint1.oon))/2
let zcc = v(xint1.xota_cmc)
let zoo = {$planeo}.zoo
let zco = {$planeo}.zco
alter @@icmc[acmag] = 0
let det = zoo*zcc - zoc*zco
let yoo = zcc/det
let ycc = zoo/det
let yoc = -zoc/det
let yco = -zco/det
let tcm = -(yoc - yco)*yco/(yoo*ycc - yco*yco)
wrdata loop_cm.txt tcm
echo "loop_done = 1"
.endc
.end
