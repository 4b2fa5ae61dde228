* CLOCK AND CONTROLS
.include $ROOT/benches/clock.inc
* RSTN rises at trelease
vrstn rstns 0 pwl(0 0 {trelease} 0 {trelease+2n} {vddd})
rrstn rstns rstn 1k
ven ens 0 {vddd}
ren ens en 1k
* TM is tm1a tm0a until tstep, then tm1b tm0b
vtm1 tm1s 0 pwl(0 {tm1a*vddd} {tstep} {tm1a*vddd} {tstep+2n} {tm1b*vddd})
rtm1 tm1s tm1 1k
vtm0 tm0s 0 pwl(0 {tm0a*vddd} {tstep} {tm0a*vddd} {tstep+2n} {tm0b*vddd})
rtm0 tm0s tm0 1k
vosr1 osr1s 0 {osr1*vddd}
rosr1 osr1s osr1 1k
vosr0 osr0s 0 {osr0*vddd}
rosr0 osr0s osr0 1k

* CONVERTER
xdut vdd 0 vddd vinp vinn vrefp vrefn clk rsti chop1 chop2 selz selr yd clista
xctrl 0 clk rstn en tm1 tm0 osr1 osr0 yd
+ dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4
+ dout3 dout2 dout1 dout0 dmode3 dmode2 dmode1 dmode0 drdy bs rsti chop1 chop2 selz selr ctrl
