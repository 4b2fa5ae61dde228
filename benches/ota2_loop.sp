ota2 loop gain in its integrator load: integrate, hold and reset

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vcm vcm 0 1.5
vrefp vrefp 0 2.25
vrefn vrefn 0 0.75
xbias vdd 0 ib1 ib2 bias

* SWITCH CONTROLS (static levels for the AC analysis, altered per state)
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vrs rs 0 0
vrsb rsb 0 {vdd}
vchop chop 0 0
vchopb chopb 0 {vdd}

* OTA BETWEEN ITS CHOPPERS
* vbrk sources break the differential loop at the OTA gates for voltage injection.
xcin vdd 0 vgp vgn cinp cinn chop chopb chopper
vbrkp inp cinp dc 0 ac 0
vbrkn inn cinn dc 0 ac 0
xota vdd 0 inp inn outp outn vcm ib2 p1 p1b p2 p2b ota2
xcout vdd 0 outp outn vop von chop chopb chopper

* FEEDBACK CAPACITORS AND RESET SWITCHES
xcfa vop vgn cap_cmim w=18.2u l=18.2u
xcfb von vgp cap_cmim w=18.2u l=18.2u
xrsan vop rs vgn 0 sg13_hv_nmos w=1u l=0.45u
xrsap vop rsb vgn vdd sg13_hv_pmos w=2u l=0.45u
xrsbn von rs vgp 0 sg13_hv_nmos w=1u l=0.45u
xrsbp von rsb vgp vdd sg13_hv_pmos w=2u l=0.45u

* SAMPLING CAPACITORS
xcsp tap bp cap_cmim w=12.9u l=12.9u
xcsn tan bn cap_cmim w=12.9u l=12.9u
* top plates: VCM in phase 2, v1 (a low impedance at VCM here) in phase 1
xt2pn tap p2 vcm 0 sg13_hv_nmos w=1u l=0.45u
xt2pp tap p2b vcm vdd sg13_hv_pmos w=2u l=0.45u
xt2nn tan p2 vcm 0 sg13_hv_nmos w=1u l=0.45u
xt2np tan p2b vcm vdd sg13_hv_pmos w=2u l=0.45u
xt1pn tap p1 vcm 0 sg13_hv_nmos w=1u l=0.45u
xt1pp tap p1b vcm vdd sg13_hv_pmos w=2u l=0.45u
xt1nn tan p1 vcm 0 sg13_hv_nmos w=1u l=0.45u
xt1np tan p1b vcm vdd sg13_hv_pmos w=2u l=0.45u
* bottom plates: virtual ground in phase 2, VCM in phase 1
xb2pn bp p2 vgp 0 sg13_hv_nmos w=1u l=0.45u
xb2pp bp p2b vgp vdd sg13_hv_pmos w=2u l=0.45u
xb2nn bn p2 vgn 0 sg13_hv_nmos w=1u l=0.45u
xb2np bn p2b vgn vdd sg13_hv_pmos w=2u l=0.45u
xb1pn bp p1 vcm 0 sg13_hv_nmos w=1u l=0.45u
xb1pp bp p1b vcm vdd sg13_hv_pmos w=2u l=0.45u
xb1nn bn p1 vcm 0 sg13_hv_nmos w=1u l=0.45u
xb1np bn p1b vcm vdd sg13_hv_pmos w=2u l=0.45u

* SUMMER (C2 follows v2 in phase 1; Cu and C1 stand on low impedances)
xc2p u2p sump cap_cmim w=16.3u l=16.3u
xc2n u2n sumn cap_cmim w=16.3u l=16.3u
xcrp sump vcm cap_cmim w=18.2u l=18.2u
xcrn sumn vcm cap_cmim w=18.2u l=18.2u
xu1an u2p p1 vop 0 sg13_hv_nmos w=1u l=0.45u
xu1ap u2p p1b vop vdd sg13_hv_pmos w=2u l=0.45u
xu1bn u2n p1 von 0 sg13_hv_nmos w=1u l=0.45u
xu1bp u2n p1b von vdd sg13_hv_pmos w=2u l=0.45u
xu2an u2p p2 vcm 0 sg13_hv_nmos w=1u l=0.45u
xu2ap u2p p2b vcm vdd sg13_hv_pmos w=2u l=0.45u
xu2bn u2n p2 vcm 0 sg13_hv_nmos w=1u l=0.45u
xu2bp u2n p2b vcm vdd sg13_hv_pmos w=2u l=0.45u
xsrpn sump p2 vcm 0 sg13_hv_nmos w=1u l=0.45u
xsrpp sump p2b vcm vdd sg13_hv_pmos w=2u l=0.45u
xsrnn sumn p2 vcm 0 sg13_hv_nmos w=1u l=0.45u
xsrnp sumn p2b vcm vdd sg13_hv_pmos w=2u l=0.45u
xcmpp sump 0 cparasitic c=20f
xcmpn sumn 0 cparasitic c=20f

* WIRE LOADS
xwvgp vgp 0 cparasitic c=50f
xwvgn vgn 0 cparasitic c=50f
xwvop vop 0 cparasitic c=50f
xwvon von 0 cparasitic c=50f

* PROBE DC CLOSURE
* The capacitor-only nodes get their settled DC level through 1 TH inductors, open at every
* analysed frequency. vsw puts the outputs at the ends of the swing for the gain check.
lfa vop fa 1e12
vswa fa vgn dc 0
lfb von fb 1e12
vswb fb vgp dc 0
lsum sump vcm 1e12
lsun sumn vcm 1e12
* settled switched-capacitor CMFB: its refresh capacitors hold VCM - BN
ecmc ncmc 0 vol='v(xota.bn) + (v(outp) + v(outn))/2 - v(vcm)'
lcmc ncmc xota.cmc 1e12
* current injection for the common-mode return ratio
iocp 0 outp dc 0 ac 0
iocn 0 outn dc 0 ac 0
icmc 0 xota.cmc dc 0 ac 0
.nodeset v(xota.cmc)=0.75 v(xbias.nb)=0.75 v(xbias.pb)=2.4

.csparam vddc={vdd}

.control
option num_threads=1

* INTEGRATE, HOLD AND RESET
foreach state 0 1 2
  if $state = 0
    alter vp1 dc = 0
    alter vp1b dc = $&vddc
    alter vp2 dc = $&vddc
    alter vp2b dc = 0
    alter vrs dc = 0
    alter vrsb dc = $&vddc
  end
  if $state = 1
    alter vp1 dc = $&vddc
    alter vp1b dc = 0
    alter vp2 dc = 0
    alter vp2b dc = $&vddc
  end
  if $state = 2
    alter vrs dc = $&vddc
    alter vrsb dc = 0
  end

  * operating point, checked so that a failed or wrong one stops the run
  op
  let vocm = (v(outp) + v(outn))/2
  let iddop = -i(vdd)
  if abs(vocm - 1.5) > 0.1
    echo "error: output common mode $&vocm V in state $state"
    quit 2
  end
  if iddop < 15e-6
    echo "error: supply current $&iddop A in state $state, the bias is not alive"
    quit 2
  end
  if $state = 0
    set vocm_int = "$&vocm"
    set idd_int = "$&iddop"
  end

  * differential loop by voltage injection at the gates
  alter @vbrkp[acmag] = 0.5
  alter @vbrkn[acmag] = 0.5
  alter @vbrkn[acphase] = 180
  ac dec 20 1 1g
  let tdm = -(v(cinp) - v(cinn))/(v(inp) - v(inn))
  let tdb = db(tdm)
  let tph = 180/pi*cph(tdm)
  meas ac fu when tdb=0 fall=1
  meas ac phu find tph at=fu
  let pm = 180 + phu - 360*floor((tph[0] + 180)/360)
  if $state = 0
    let aol = (v(outp) - v(outn))/(v(inp) - v(inn))
    let gdc = db(aol[0])
    set dc_gain = "$&gdc"
    let fumhz = fu/1e6
    set ugf = "$&fumhz"
    set pm_int = "$&pm"
  end
  if $state = 1
    set pm_hold = "$&pm"
  end
  if $state = 2
    set pm_reset = "$&pm"
  end
  alter @vbrkp[acmag] = 0
  alter @vbrkn[acmag] = 0

  * common-mode loop: return ratio from current injection at the outputs and at the CMFB node
  if $state < 2
    alter @iocp[acmag] = 0.5
    alter @iocn[acmag] = 0.5
    ac dec 20 1 1g
    let zoo = (v(outp) + v(outn))/2
    let zco = v(xota.cmc)
    set planeo = $curplot
    alter @iocp[acmag] = 0
    alter @iocn[acmag] = 0
    alter @icmc[acmag] = 1
    ac dec 20 1 1g
    let zoc = (v(outp) + v(outn))/2
    let zcc = v(xota.cmc)
    let zoo = {$planeo}.zoo
    let zco = {$planeo}.zco
    alter @icmc[acmag] = 0
    let det = zoo*zcc - zoc*zco
    let yoo = zcc/det
    let ycc = zoo/det
    let yoc = -zoc/det
    let yco = -zco/det
    let tcm = -(yoc - yco)*yco/(yoo*ycc - yco*yco)
    let tcdb = db(tcm)
    let tcph = 180/pi*cph(tcm)
    meas ac fcu when tcdb=0 fall=1
    meas ac phcu find tcph at=fcu
    let cmpm = 180 + phcu - 360*floor((tcph[0] + 180)/360)
    if $state = 0
      set cm_pm_int = "$&cmpm"
    end
    if $state = 1
      set cm_pm_hold = "$&cmpm"
    end
  end
end

* GAIN AT THE ENDS OF THE SWING (0.75 V and 2.25 V per side)
alter vp1 dc = 0
alter vp1b dc = $&vddc
alter vp2 dc = $&vddc
alter vp2b dc = 0
alter vrs dc = 0
alter vrsb dc = $&vddc
alter vswa dc = 0.75
alter vswb dc = -0.75
op
let vodiff = v(vop) - v(von)
if abs(vodiff - 1.5) > 0.05
  echo "error: swing operating point at $&vodiff V differential"
  quit 2
end
alter @vbrkp[acmag] = 0.5
alter @vbrkn[acmag] = 0.5
alter @vbrkn[acphase] = 180
ac dec 2 1 10
let aol = (v(outp) - v(outn))/(v(inp) - v(inn))
let gsw = db(aol[0])
set dc_gain_swing = "$&gsw"
alter @vbrkp[acmag] = 0
alter @vbrkn[acmag] = 0
alter vswa dc = 0
alter vswb dc = 0

echo "pm_deg = $pm_int"
echo "cm_pm_deg = $cm_pm_int"
echo "pm_hold_deg = $pm_hold"
echo "cm_pm_hold_deg = $cm_pm_hold"
echo "pm_reset_deg = $pm_reset"
echo "dc_gain_db = $dc_gain"
echo "dc_gain_swing_db = $dc_gain_swing"
echo "ugf_mhz = $ugf"
echo "vocm = $vocm_int"
let idd_ua = 1e6*$idd_int
echo "idd_ua = $&idd_ua"
.endc
.end
