bias start-up on a supply ramp

* SUPPLY RAMP
vsup vsrc 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsup vsrc vdd 10

* BIAS AND THE OTA BIAS DIODES IT FEEDS
xbias vdd 0 ib1 ib2 bias
vmeas1 ib1l ib1 0
vmeas2 ib2l ib2 0
xd1 ib1l ib1l vdd vdd sg13_hv_pmos w=2u l=1u m=2
xd2 ib2l ib2l vdd vdd sg13_hv_pmos w=1u l=1u m=2
* gate area of the mirrors that hang on each diode
xg1 vdd ib1l cap_cmim w=20u l=20u
xg2 vdd ib2l cap_cmim w=12u l=12u

.nodeset v(xbias.nb)=0.75 v(xbias.pb)=2.4 v(ib1l)=2.4 v(ib2l)=2.4
.csparam ramp={tramp}
.csparam vddc={vdd}

.control
option num_threads=1

* LIVE STATE AT FULL SUPPLY
op
let ilive = i(vmeas1)
let ilive2 = i(vmeas2)
if ilive < 0.5e-6
  echo "error: the operating point at full supply is not the live state"
  quit 2
end
set ilive1 = "$&ilive"
set ilive2 = "$&ilive2"

* RAMP
let tstop = ramp + 200e-6
let tmax = ramp/200
if tmax > 0.5e-6
  let tmax = 0.5e-6
end
let tstep = tmax/5
tran $&tstep $&tstop 0 $&tmax
let ib = i(vmeas1)
let ilive = $ilive1
let err = abs(ib/ilive - 1)
let ifinal = ib[length(ib) - 1]
let ifinal2 = i(vmeas2)[length(ib) - 1]
if abs(ifinal/ilive - 1) > 0.02
  echo "error: bias ends at $&ifinal A, live state is $&ilive A"
  quit 3
end
meas tran t90 when v(vdd)=$&vddc*0.9 rise=1
meas tran tout when err=0.02 cross=last
let settle = (tout - t90)*1e6
if settle < 0
  let settle = 0
end

let ilive_ua = ilive*1e6
let ifinal_ua = ifinal*1e6
let ib1_ua = ifinal*1e6
let ib2_ua = ifinal2*1e6
echo "settle_us = $&settle"
echo "ilive_ua = $&ilive_ua"
echo "ifinal_ua = $&ifinal_ua"
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
.endc
.end
