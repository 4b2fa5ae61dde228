.subckt int2 VDD VSS V1P V1N VCM IB V2P V2N
+ P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB CHOP CHOPB

* SAMPLING
* small gates settle the 0.25 pF of Cs2 in about 1 ns
xmsp V1P P1D TP VSS sg13_hv_nmos w=1u l=0.45u
xmsps V1P P1DB TP VDD sg13_hv_pmos w=2u l=0.45u
xmsn V1N P1D TN VSS sg13_hv_nmos w=1u l=0.45u
xmsns V1N P1DB TN VDD sg13_hv_pmos w=2u l=0.45u
* top plates return to VCM for the integration phase
xmcp TP P2D VCM VSS sg13_hv_nmos w=1u l=0.45u
xmcps TP P2DB VCM VDD sg13_hv_pmos w=2u l=0.45u
xmcn TN P2D VCM VSS sg13_hv_nmos w=1u l=0.45u
xmcns TN P2DB VCM VDD sg13_hv_pmos w=2u l=0.45u

* CAPACITORS
* 0.25 pF sampling and 0.5 pF integrating give c1 = 1/2
xcsp BP TP cap_cmim w=12.86u l=12.86u
xcsn BN TN cap_cmim w=12.86u l=12.86u
xcfa VGA V2P cap_cmim w=18.2u l=18.2u
xcfb VGB V2N cap_cmim w=18.2u l=18.2u

* BOTTOM-PLATE SWITCHES
xmbp1 BP P1 VCM VSS sg13_hv_nmos w=1u l=0.45u
xmbn1 BN P1 VCM VSS sg13_hv_nmos w=1u l=0.45u
xmbp2 BP P2 VGA VSS sg13_hv_nmos w=1u l=0.45u
xmbn2 BN P2 VGB VSS sg13_hv_nmos w=1u l=0.45u

* RESET
xmrsan VGA RST V2P VSS sg13_hv_nmos w=1u l=0.45u
xmrsap VGA RSTB V2P VDD sg13_hv_pmos w=2u l=0.45u
xmrsbn VGB RST V2N VSS sg13_hv_nmos w=1u l=0.45u
xmrsbp VGB RSTB V2N VDD sg13_hv_pmos w=2u l=0.45u

* CHOPPED OTA
xchin VDD VSS VGB VGA OIP OIN CHOP CHOPB chopper
xota VDD VSS OIP OIN OOP OON VCM IB P1 P1B P2 P2B ota2
xchout VDD VSS OOP OON V2P V2N CHOP CHOPB chopper

* WIRE LOADS
xwga VGA VSS cparasitic c=15f
xwgb VGB VSS cparasitic c=15f
xwv2p V2P VSS cparasitic c=30f
xwv2n V2N VSS cparasitic c=30f
.ends int2
