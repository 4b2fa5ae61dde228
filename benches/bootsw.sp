bootstrapped input switch: on-resistance over the input range and device voltages
* Three copies at the ends and middle of the input range, each loaded by one half of Cs1.
* During the second on phase OUT is held 50 mV above IN, so the current gives Ron.

.param vlo=1.05 vmid=1.5 vhi=1.95

vdd vdd 0 {vdd}
vck ckd 0 pulse(0 {vdd} 100n 2n 2n 496n 1000n)
vckb ckbd 0 pulse({vdd} 0 100n 2n 2n 496n 1000n)
rck ckd ck 50
rckb ckbd ckb 50

* SWITCHES
x1 vdd 0 in1 out1 ck ckb bootsw
x2 vdd 0 in2 out2 ck ckb bootsw
x3 vdd 0 in3 out3 ck ckb bootsw

* INPUTS AND LOADS
vin1 in1 0 {vlo}
vin2 in2 0 {vmid}
vin3 in3 0 {vhi}
cs1a out1 0 1p
vf1 force1 0 pwl(0 {vlo} 1.1u {vlo} 1.11u {vlo+0.05})
rf1 force1 fx1 10
sf1 fx1 out1 fctl 0 swf
vf2 force2 0 pwl(0 {vmid} 1.1u {vmid} 1.11u {vmid+0.05})
rf2 force2 fx2 10
sf2 fx2 out2 fctl 0 swf
vf3 force3 0 pwl(0 {vhi} 1.1u {vhi} 1.11u {vhi+0.05})
rf3 force3 fx3 10
sf3 fx3 out3 fctl 0 swf
vfctl fctl 0 pwl(0 0 1.1u 0 1.11u 1)
.model swf sw(vt=0.5 vh=0.1 ron=1 roff=1e12)
cs2a out2 0 1p
cs3a out3 0 1p

.control
option num_threads=1
save v(ck) v(ckb) v(vdd) i(vin1) i(vin2) i(vin3) v(in3) v(out3) v(x3.gate) v(x3.boot) v(x3.bottom) v(x3.x) v(x3.stack)
tran 1n 1.6u
if length(time) < 10
  echo "error: transient did not run"
  quit 1
end

* RON AT THE END OF THE SECOND ON PHASE
meas tran i1 avg i(vin1) from=1.45u to=1.55u
meas tran i2 avg i(vin2) from=1.45u to=1.55u
meas tran i3 avg i(vin3) from=1.45u to=1.55u
let ron_lo = 0.05/abs(i1)
let ron_mid = 0.05/abs(i2)
let ron_hi = 0.05/abs(i3)
let ron_max = max(vecmax(ron_lo), max(ron_mid, ron_hi))
echo "ron_lo_ohm = $&ron_lo"
echo "ron_mid_ohm = $&ron_mid"
echo "ron_hi_ohm = $&ron_hi"
echo "ron_max_ohm = $&ron_max"

* DEVICE VOLTAGES AT THE TOP OF THE INPUT RANGE
let g = v(x3.gate)
let bt = v(x3.boot)
let bb = v(x3.bottom)
let xx = v(x3.x)
let st = v(x3.stack)
let ms_gate = max(vecmax(abs(g - v(in3))), vecmax(abs(g - v(out3))))
let m2_gate = max(vecmax(abs(g - v(vdd))), vecmax(abs(g - bt)))
let m3_gate = max(vecmax(abs(g - bb)), vecmax(abs(g - v(in3))))
let m4_gate = max(vecmax(abs(xx - g)), vecmax(abs(xx - bt)))
let m5_gate = max(vecmax(abs(v(vdd) - g)), vecmax(abs(v(vdd) - st)))
let m7_gate = max(vecmax(abs(v(ck) - xx)), vecmax(abs(v(ck) - bb)))
let m8_gate = max(vecmax(abs(g - bt)), vecmax(abs(g - xx)))
let vox = max(max(max(ms_gate, m2_gate), max(m3_gate, m4_gate)), max(max(m5_gate, m7_gate), m8_gate))
let ch1 = max(vecmax(abs(v(in3) - v(out3))), vecmax(abs(v(vdd) - bt)))
let ch2 = max(vecmax(abs(bb - v(in3))), vecmax(abs(g - bt)))
let ch3 = max(vecmax(abs(g - st)), vecmax(abs(st)))
let ch4 = max(vecmax(abs(xx - bb)), vecmax(abs(bt - xx)))
let vch = max(max(ch1, ch2), max(ch3, ch4))
let vgate_peak = vecmax(g)
echo "vox_max = $&vox"
echo "vds_max = $&vch"
echo "vgate_peak = $&vgate_peak"
.endc
.end
