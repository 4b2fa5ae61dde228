.subckt int1 VDD VSS VINP VINN VREFP VREFN VCM IB V1P V1N TAP TBP TAN TBN
+ P1 P1B P1D P1DB P2 P2B P2D P2DB Y YB RST RSTB CHOP CHOPB SELZ SELZB SELR SELRB

* SWITCH DRIVES
* normal mode is neither test mode
xtsel VDD VSS SELZB SELRB TSEL hvnand2
xnorm VDD VSS TSEL NORM hvinv
xckn VDD VSS P1D NORM CKNB hvnand2
xcknb VDD VSS CKNB CKN hvinv
xcka VDD VSS P1D SELZ CKZAB hvnand2
xckai VDD VSS CKZAB CKZA hvinv
xckb VDD VSS P1D TSEL CKZBB hvnand2
xckbi VDD VSS CKZBB CKZB hvinv
xckr VDD VSS P1D SELR CKRB hvnand2
xckri VDD VSS CKRB CKR hvinv
xrefh VDD VSS P2D Y REFHB hvnand2
xrefhi VDD VSS REFHB REFH hvinv
xrefl VDD VSS P2D YB REFLB hvnand2
xrefli VDD VSS REFLB REFL hvinv

* INPUT SAMPLING
xbap VDD VSS VINP TAP CKN CKNB bootsw
xbbp VDD VSS VINP TBP CKN CKNB bootsw
xban VDD VSS VINN TAN CKN CKNB bootsw
xbbn VDD VSS VINN TBN CKN CKNB bootsw

* TEST-MODE SAMPLING
* half A to VCM in TM=01, to the reference in TM=10; half B to VCM in both
* gates of about 2 kohm settle a 1 pF half in a few ns of the 440 ns phase
xmzapn TAP CKZA VCM VSS sg13_hv_nmos w=1u l=0.45u
xmzapp TAP CKZAB VCM VDD sg13_hv_pmos w=2u l=0.45u
xmzann TAN CKZA VCM VSS sg13_hv_nmos w=1u l=0.45u
xmzanp TAN CKZAB VCM VDD sg13_hv_pmos w=2u l=0.45u
xmzbpn TBP CKZB VCM VSS sg13_hv_nmos w=1u l=0.45u
xmzbpp TBP CKZBB VCM VDD sg13_hv_pmos w=2u l=0.45u
xmzbnn TBN CKZB VCM VSS sg13_hv_nmos w=1u l=0.45u
xmzbnp TBN CKZBB VCM VDD sg13_hv_pmos w=2u l=0.45u
xmrapp TAP CKRB VREFP VDD sg13_hv_pmos w=4u l=0.45u
xmrann TAN CKR VREFN VSS sg13_hv_nmos w=2u l=0.45u

* REFERENCE SWITCHES
* PMOS alone passes VREFP and NMOS alone VREFN, each with at least 2 V of drive
* 4 um and 2 um give under 1 kohm, so the reference settles each half in a few ns
xmhap TAP REFHB VREFP VDD sg13_hv_pmos w=4u l=0.45u
xmhbp TBP REFHB VREFP VDD sg13_hv_pmos w=4u l=0.45u
xmlap TAP REFL VREFN VSS sg13_hv_nmos w=2u l=0.45u
xmlbp TBP REFL VREFN VSS sg13_hv_nmos w=2u l=0.45u
xmlan TAN REFLB VREFP VDD sg13_hv_pmos w=4u l=0.45u
xmlbn TBN REFLB VREFP VDD sg13_hv_pmos w=4u l=0.45u
xmhan TAN REFH VREFN VSS sg13_hv_nmos w=2u l=0.45u
xmhbn TBN REFH VREFN VSS sg13_hv_nmos w=2u l=0.45u

* SAMPLING CAPACITORS
* 0.5 pF units, one instance each so that every unit draws its own mismatch; top plates on the OTA side
xcap1 BP TAP cap_cmim w=18.2u l=18.2u
xcap2 BP TAP cap_cmim w=18.2u l=18.2u
xcbp1 BP TBP cap_cmim w=18.2u l=18.2u
xcbp2 BP TBP cap_cmim w=18.2u l=18.2u
xcan1 BN TAN cap_cmim w=18.2u l=18.2u
xcan2 BN TAN cap_cmim w=18.2u l=18.2u
xcbn1 BN TBN cap_cmim w=18.2u l=18.2u
xcbn2 BN TBN cap_cmim w=18.2u l=18.2u

* BOTTOM-PLATE SWITCHES
* both sit near VCM, so a lone NMOS has 1.5 V of drive and signal-free injection
* 2 um gives about 1 kohm, 2 ns against the 2 pF of Cs1
xmbp1 BP P1 VCM VSS sg13_hv_nmos w=2u l=0.45u
xmbn1 BN P1 VCM VSS sg13_hv_nmos w=2u l=0.45u
xmbp2 BP P2 VGA VSS sg13_hv_nmos w=2u l=0.45u
xmbn2 BN P2 VGB VSS sg13_hv_nmos w=2u l=0.45u

* INTEGRATING CAPACITORS
* eight 0.5 pF units a side give b = 1/2
xcfa1 VGA V1P cap_cmim w=18.2u l=18.2u
xcfa2 VGA V1P cap_cmim w=18.2u l=18.2u
xcfa3 VGA V1P cap_cmim w=18.2u l=18.2u
xcfa4 VGA V1P cap_cmim w=18.2u l=18.2u
xcfa5 VGA V1P cap_cmim w=18.2u l=18.2u
xcfa6 VGA V1P cap_cmim w=18.2u l=18.2u
xcfa7 VGA V1P cap_cmim w=18.2u l=18.2u
xcfa8 VGA V1P cap_cmim w=18.2u l=18.2u
xcfb1 VGB V1N cap_cmim w=18.2u l=18.2u
xcfb2 VGB V1N cap_cmim w=18.2u l=18.2u
xcfb3 VGB V1N cap_cmim w=18.2u l=18.2u
xcfb4 VGB V1N cap_cmim w=18.2u l=18.2u
xcfb5 VGB V1N cap_cmim w=18.2u l=18.2u
xcfb6 VGB V1N cap_cmim w=18.2u l=18.2u
xcfb7 VGB V1N cap_cmim w=18.2u l=18.2u
xcfb8 VGB V1N cap_cmim w=18.2u l=18.2u

* RESET
* small gates, because the reset lasts two whole cycles
xmrsan VGA RST V1P VSS sg13_hv_nmos w=1u l=0.45u
xmrsap VGA RSTB V1P VDD sg13_hv_pmos w=2u l=0.45u
xmrsbn VGB RST V1N VSS sg13_hv_nmos w=1u l=0.45u
xmrsbp VGB RSTB V1N VDD sg13_hv_pmos w=2u l=0.45u

* CHOPPED OTA
* straight: VGA on the inverting input, whose output OOP drives V1P through Cf
xchin VDD VSS VGB VGA OIP OIN CHOP CHOPB chopper
xota VDD VSS OIP OIN OOP OON VCM IB P1 P1B P2 P2B ota1
xchout VDD VSS OOP OON V1P V1N CHOP CHOPB chopper

* WIRE LOADS
* estimates for the converter benches that simulate this schematic; the drawing's own
* wiring replaces them in the extraction, and LVS leaves them out
xwga VGA VSS cparasitic c=30f
xwgb VGB VSS cparasitic c=30f
xwoip OIP VSS cparasitic c=10f
xwoin OIN VSS cparasitic c=10f
xwv1p V1P VSS cparasitic c=50f
xwv1n V1N VSS cparasitic c=50f
xwbp BP VSS cparasitic c=20f
xwbn BN VSS cparasitic c=20f
.ends int1
