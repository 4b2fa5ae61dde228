.subckt ctrl VSS CLK RSTN EN TM1 TM0 OSR1 OSR0 Y
+ DOUT18 DOUT17 DOUT16 DOUT15 DOUT14 DOUT13 DOUT12 DOUT11 DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5
+ DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DMODE3 DMODE2 DMODE1 DMODE0 DRDY BS RSTI CHOP1 CHOP2 SELZ SELR

* INPUTS
ain [%vd(CLK VSS) %vd(RSTN VSS) %vd(EN VSS) %vd(TM1 VSS) %vd(TM0 VSS) %vd(OSR1 VSS) %vd(OSR0 VSS)
+ %vd(Y VSS)]
+ [clk_d rstn_d en_d tm1_d tm0_d osr1_d osr0_d y_d] ctrl_in
.model ctrl_in adc_bridge in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=0.1n fall_delay=0.1n

* LOGIC
* The bits of each vector map in order onto the wrapper's input and output
* vectors, most significant first.
alogic [clk_d rstn_d en_d tm1_d tm0_d osr1_d osr0_d y_d]
+ [dout18_d dout17_d dout16_d dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d
+ dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d dmode3_d dmode2_d dmode1_d
+ dmode0_d drdy_d bs_d rsti_d chop1_d chop2_d selz_d selr_d] null ctrl_logic
.model ctrl_logic d_cosim simulation="$ROOT/build/cosim/clista_ctrl.so" delay=0.3n

* OUTPUTS
aout [dout18_d dout17_d dout16_d dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d
+ dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d dmode3_d dmode2_d dmode1_d
+ dmode0_d drdy_d bs_d rsti_d chop1_d chop2_d selz_d selr_d]
+ [%vd(DOUT18 VSS) %vd(DOUT17 VSS) %vd(DOUT16 VSS) %vd(DOUT15 VSS) %vd(DOUT14 VSS) %vd(DOUT13 VSS)
+ %vd(DOUT12 VSS) %vd(DOUT11 VSS) %vd(DOUT10 VSS) %vd(DOUT9 VSS) %vd(DOUT8 VSS) %vd(DOUT7 VSS)
+ %vd(DOUT6 VSS) %vd(DOUT5 VSS) %vd(DOUT4 VSS) %vd(DOUT3 VSS) %vd(DOUT2 VSS) %vd(DOUT1 VSS)
+ %vd(DOUT0 VSS) %vd(DMODE3 VSS) %vd(DMODE2 VSS) %vd(DMODE1 VSS) %vd(DMODE0 VSS) %vd(DRDY VSS)
+ %vd(BS VSS) %vd(RSTI VSS) %vd(CHOP1 VSS) %vd(CHOP2 VSS) %vd(SELZ VSS) %vd(SELR VSS)] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd}
+ t_rise=0.5n t_fall=0.5n input_load=1f

.ends ctrl
