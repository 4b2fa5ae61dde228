# ota1 and ota2 gain at the low end of the swing, ff_hot

The NMOS cascode gate (BNC) comes from a long diode. It puts the sink drains at 0.36 V at ss_cold, which gives every device at least 200 mV above Vdsat with the outputs at 0.75 V and 2.25 V. At ff_hot the bias current is 1.32 times the tt value and the same diode puts the sink drains at 0.57 V, so the cascode on the output at 0.75 V drops out of saturation.

| Corner | ota1 gain at the swing ends | ota2 gain at the swing ends |
|---|---|---|
| tt | 79.1 dB | 77.1 dB |
| ss_cold | 80.3 dB | 79.2 dB |
| ff_hot | 59.2 dB | 56.4 dB |

These are dc_gain_swing_db from ota1_loop and ota2_loop on the schematic (signoff sim). The gain at the common mode stays above 84 dB at every corner. The low gain at ff_hot only applies near the ends of the swing, but it makes the integrator leak depend on the signal, so the model and int1_step should check it. A cascode bias that holds the sink drains near 0.38 V at every corner (a replica sink and cascode in a servo loop) is the likely fix.
