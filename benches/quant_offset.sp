Quantizer input offset by successive approximation, one decision a cycle
.csparam vdd_level = {vdd}

* SUPPLIES
vdd vdd 0 {vdd}

* PHASES
* The quantizer alone, clocked at 4 MHz in the order of the clock generator's phases. It
* starts in phase 2, so the summer is reset at the operating point, and the strobe rises
* 7 ns before delayed phase 1 ends.
vp2 p2s 0 pulse({vdd} 0 100n 1n 1n 148n 250n)
vp2b p2bs 0 pulse(0 {vdd} 100n 1n 1n 148n 250n)
vp1d p1ds 0 pulse(0 {vdd} 110n 1n 1n 129n 250n)
vp1db p1dbs 0 pulse({vdd} 0 110n 1n 1n 129n 250n)
vstb stbs 0 pulse({vdd} 0 105n 1n 1n 126n 250n)
rp1d p1ds p1d 50
rp1db p1dbs p1db 50
rp2 p2s p2 50
rp2b p2bs p2b 50
rstb stbs stb 50

* COMMON MODE
* the vcm divider seen from the summer, 25 kohm and 10 pF
vcmsrc cmsrc 0 1.5
rcm cmsrc vcm 25k
ccm vcm 0 10p

* INPUTS
* Every summer input carries the same difference vd, so the summer difference equals it.
* The search alters vd during phase 2, between decisions.
* vshift adds a known difference, which the search must return with its sign turned
.param vshift=0
* The search steps vdp, and 10 ns of RC turn each step into a ramp, so the transient never
* meets a jump when it resumes.
vdp dps 0 dc 0
rdp dps dp 1k
cdp dp 0 10p
bsp inps 0 v = 1.5 + (v(dp) + {vshift}) / 2
bsn inns 0 v = 1.5 - (v(dp) + {vshift}) / 2
rua inps uap 500
rub inps ubp 500
rv1p inps v1p 500
rv2p inps v2p 500
run inns uan 500
rubn inns ubn 500
rv1n inns v1n 500
rv2n inns v2n 500

* QUANTIZER
* its latch output loaded as in the converter, by the reference switch drivers and lvldn
xq vdd 0 uap ubp uan ubn v1p v1n v2p v2n vcm p1d p1db p2 p2b stb y yb quant
cy y 0 20f
cyb yb 0 20f
.ic v(y)=0 v(yb)={vdd} v(xq.op)=0 v(xq.on)={vdd}

.control
option num_threads=1
* a failed operating point must stop the run, never fall back to a transient one
optran 1 1 1 0 1u 0
let vmid = vdd_level / 2
let vd = 0
let step = 0.016
let decisions = 12
let k = 0
stop when time = 300n
tran 0.5n 3.1u 0 1n
strcmp notrun $curplot const
if $notrun = 0
  echo "error: operating point failed"
  quit 1
end
while k < decisions
  let ynow = v(y)[length(v(y)) - 1]
  if ynow > vmid
    let vd = vd - step
  else
    let vd = vd + step
  end
  let step = step / 2
  let k = k + 1
  alter vdp dc = $&vd
  let tnext = k * 250n + 300n
  stop when time = $&tnext
  resume
end
* A search that never turned has hit the end of its range.
if abs(vd) > 0.0318
  echo "error: no decision change within 32 mV"
  quit 1
end
* EFFECT ON THE CODE
* The loop turns a quantizer offset vc into a shift of the v2 residue by vc Csum/C2, and the
* CoI filter reads the residue in counts of (b c1) Vref. Referred to the input at N = 256:
* vc (Csum/C2) / (b c1 N (N + 1) / 2), with Csum/C2 = 0.9/0.4 pF and b c1 = 1/4.
let offset_mv = abs(vd) * 1e3
let offset_signed_mv = vd * 1e3
let effect_uv = abs(vd) * (0.9 / 0.4) / (0.25 * 256 * 257 / 2) * 1e6
echo "quant_offset_mv = $&offset_mv"
echo "quant_offset_signed_mv = $&offset_signed_mv"
echo "quant_offset_input_uv = $&effect_uv"
.endc
.end
