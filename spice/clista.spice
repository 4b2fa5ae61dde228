.subckt clista VDD VSS VDDD VINP VINN VREFP VREFN CLK RSTI CHOP1 CHOP2 SELZ SELR YD

* CLOCK
xlck VDD VDDD VSS CLK CKH CKHB lvlup
xclk VDD VSS CKH P1 P1B P1D P1DB P2 P2B P2D P2DB STB clkgen

* CONTROL BITS
* each is shifted to VDD by a latch that is open in phase 1 only, so a chopper never toggles while its integrator integrates
xqrst VDD VDDD VSS RSTI P1 RST RSTB hvlatch
xqch1 VDD VDDD VSS CHOP1 P1 CH1 CH1B hvlatch
xqch2 VDD VDDD VSS CHOP2 P1 CH2 CH2B hvlatch
xqsz VDD VDDD VSS SELZ P1 SZ SZB hvlatch
xqsr VDD VDDD VSS SELR P1 SR SRB hvlatch

* REFERENCES AND BIAS
xvcm VREFP VREFN VCM VSS vcm
xbias VDD VSS IB1 IB2 bias

* LOOP
xint1 VDD VSS VINP VINN VREFP VREFN VCM IB1 V1P V1N TAP TBP TAN TBN
+ P1 P1B P1D P1DB P2 P2B P2D P2DB Y YB RST RSTB CH1 CH1B SZ SZB SR SRB int1
xint2 VDD VSS V1P V1N VCM IB2 V2P V2N
+ P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB CH2 CH2B int2
* the summer taps Cs1 on the input side, so its tap switches open with the delayed phase, after the bottom plates
xquant VDD VSS TAP TBP TAN TBN V1P V1N V2P V2N VCM P1D P1DB P2 P2B STB Y YB quant
xldn VDD VDDD VSS Y YD lvldn

* WIRE LOADS
xwstb STB VSS cparasitic c=20f
xwp1 P1 VSS cparasitic c=50f
xwp2 P2 VSS cparasitic c=50f
xwp1d P1D VSS cparasitic c=50f
xwp2d P2D VSS cparasitic c=50f
.ends clista
