Level shifters lvlup and lvldn at the corner supplies
.csparam vdd_level = {vdd}
.csparam vddd_level = {vddd}

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* UP: CORE-SUPPLY EDGE INTO THE CLOCK GENERATOR
vup upsrc 0 pulse(0 {vddd} 20n 0.5n 0.5n 200n 400n)
rup upsrc upa 100
xup vdd vddd 0 upa upy upyb lvlup
xclk vdd 0 upy p1 p1b p1d p1db p2 p2b p2d p2db stb clkgen
xupload vdd 0 upyb upyb_load hvinv
* Newton alone does not find the phase loop's operating point
.nodeset v(p1d)=0 v(p2d)={vdd}

* DOWN: COMPARATOR DECISION INTO A CORE-SUPPLY GATE
vdn dnsrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 200n 400n)
rdn dnsrc dna 100
xdn vdd vddd 0 dna dny lvldn
xdnload dny dnyb vddd 0 lvinv

* LATCH: CONTROLLER BIT INTO THE PHASE 1 LATCH
* the bit changes while the latch is closed, and must pass only when it opens
vlat latsrc 0 pwl(0 0 50n 0 50.5n {vddd} 250n {vddd} 250.5n 0)
rlat latsrc latd 1k
vlatg latg 0 pulse(0 {vdd} 100n 0.5n 0.5n 80n 200n)
xlat vdd vddd 0 latd latg latq latqb hvlatch
clatq latq 0 30f
clatqb latqb 0 30f
.ic v(latq)=0 v(latqb)={vdd}

.subckt lvinv a y vdd vss
* standard-cell input, about 5 fF
xp y a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

.save v(upa) v(upy) v(upyb) v(dna) v(dny) v(latg) v(latq) v(latqb)

.control
option num_threads=1
* a failed operating point must stop the run, never fall back to a transient one
optran 1 1 1 0 1u 0
tran 20p 400n

let vmid = vdd_level/2
let vdmid = vddd_level/2
meas tran up_rise trig v(upa) val=$&vdmid rise=1 targ v(upy) val=$&vmid rise=1
meas tran up_fall trig v(upa) val=$&vdmid fall=1 targ v(upy) val=$&vmid fall=1
meas tran dn_rise trig v(dna) val=$&vmid rise=1 targ v(dny) val=$&vdmid rise=1
meas tran dn_fall trig v(dna) val=$&vmid fall=1 targ v(dny) val=$&vdmid fall=1

* levels late in each half period
meas tran up_y_high find v(upy) at=200n
meas tran up_yb_low find v(upyb) at=200n
meas tran up_y_low find v(upy) at=390n
meas tran up_yb_high find v(upyb) at=390n
meas tran dn_y_high find v(dny) at=200n
meas tran dn_y_low find v(dny) at=390n

* latch: closed, opened, closed after the bit fell, opened again
meas tran lat_q_closed find v(latq) at=95n
meas tran lat_q_open find v(latq) at=175n
meas tran lat_qb_open find v(latqb) at=175n
meas tran lat_q_kept find v(latq) at=295n
meas tran lat_q_cleared find v(latq) at=375n
meas tran lat_qb_cleared find v(latqb) at=375n
meas tran lat_open trig v(latg) val=$&vmid rise=1 targ v(latq) val=$&vmid rise=1

let up_ok = (up_y_high gt 0.9*vdd_level) * (up_yb_low lt 0.1*vdd_level) * (up_y_low lt 0.1*vdd_level) * (up_yb_high gt 0.9*vdd_level)
let dn_ok = (dn_y_high gt 0.9*vddd_level) * (dn_y_low lt 0.1*vddd_level)
let latch_ok = (lat_q_closed lt 0.1*vdd_level) * (lat_q_open gt 0.9*vdd_level) * (lat_qb_open lt 0.1*vdd_level)
let latch_ok = latch_ok * (lat_q_kept gt 0.9*vdd_level) * (lat_q_cleared lt 0.1*vdd_level) * (lat_qb_cleared gt 0.9*vdd_level)
let latch_open_ns = lat_open*1e9
let up_rise_ns = up_rise*1e9
let up_fall_ns = up_fall*1e9
let dn_rise_ns = dn_rise*1e9
let dn_fall_ns = dn_fall*1e9
echo "up_rise_ns = $&up_rise_ns"
echo "up_fall_ns = $&up_fall_ns"
echo "dn_rise_ns = $&dn_rise_ns"
echo "dn_fall_ns = $&dn_fall_ns"
echo "up_ok = $&up_ok"
echo "dn_ok = $&dn_ok"
echo "latch_open_ns = $&latch_open_ns"
echo "latch_ok = $&latch_ok"
.endc
.end
