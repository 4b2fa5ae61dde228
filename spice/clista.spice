.subckt clista VDD VSS VDDD VINP VINN VREFP VREFN CLK RSTI CHOP1 CHOP2 SELZ SELR YD

* CLOCK
xlck VDD VDDD VSS CLK CKH CKHB lvlup
xclk VDD VSS CKH P1 P1B P1D P1DB P2 P2B P2D P2DB STB clkgen

* CONTROL BITS
* each passes a latch that is open in phase 1 only, so a chopper never toggles while its integrator integrates
xlrst VDD VDDD VSS RSTI RSTH RSTHB lvlup
xlch1 VDD VDDD VSS CHOP1 CH1H CH1HB lvlup
xlch2 VDD VDDD VSS CHOP2 CH2H CH2HB lvlup
xlsz VDD VDDD VSS SELZ SZH SZHB lvlup
xlsr VDD VDDD VSS SELR SRH SRHB lvlup
xqrst VDD VSS RSTH P1 P1B RST RSTB hvlatch
xqch1 VDD VSS CH1H P1 P1B CH1 CH1B hvlatch
xqch2 VDD VSS CH2H P1 P1B CH2 CH2B hvlatch
xqsz VDD VSS SZH P1 P1B SZ SZB hvlatch
xqsr VDD VSS SRH P1 P1B SR SRB hvlatch

* REFERENCES AND BIAS
xvcm VREFP VREFN VCM VSS vcm
xbias VDD VSS IB1 IB2 bias

* LOOP
xint1 VDD VSS VINP VINN VREFP VREFN VCM IB1 V1P V1N TAP TBP TAN TBN
+ P1 P1B P1D P1DB P2 P2B P2D P2DB Y YB RST RSTB CH1 CH1B SZ SZB SR SRB int1
xint2 VDD VSS V1P V1N VCM IB2 V2P V2N
+ P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB CH2 CH2B int2
xquant VDD VSS TAP TBP TAN TBN V1P V1N V2P V2N VCM P1 P1B P2 P2B STB Y YB quant
xldn VDD VDDD VSS Y YD lvldn

* WIRE LOADS
xwstb STB VSS cparasitic c=20f
xwp1 P1 VSS cparasitic c=50f
xwp2 P2 VSS cparasitic c=50f
xwp1d P1D VSS cparasitic c=50f
xwp2d P2D VSS cparasitic c=50f
.ends clista
