* BENCH CLOCK
* 1 MHz with 2 ns edges, through 50 ohm, as a PWL with a corner every 0.4 ns through each
* edge: every corner is a breakpoint, so no time step spans an edge. A pulse source, or a
* PWL that repeats from 0, sets no breakpoint where an edge starts at a period boundary,
* and one step then takes the whole edge and Newton runs away (the note "Converter
* transient stops at random"). The waveform repeats from 250 ns, in the flat high part.
vclk clks 0 pwl(0 0 0.4n {0.2*vddd} 0.8n {0.4*vddd} 1.2n {0.6*vddd} 1.6n {0.8*vddd} 2n {vddd}
+ 250n {vddd} 500n {vddd} 500.4n {0.8*vddd} 500.8n {0.6*vddd} 501.2n {0.4*vddd} 501.6n {0.2*vddd} 502n 0
+ 1000n 0 1000.4n {0.2*vddd} 1000.8n {0.4*vddd} 1001.2n {0.6*vddd} 1001.6n {0.8*vddd} 1002n {vddd}
+ 1250n {vddd}) r=250n
rclk clks clk 50
