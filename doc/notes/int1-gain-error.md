# First integrator gain error from the summer's input taps

Cs1 is sampled on its bottom plates. The bottom-plate switches open on the falling edge of P1, and the input switches on the top plates (TAP, TBP, TAN, TBN) open about 3.4 ns later with P1D. The charge on the bottom plates is then fixed, and whatever happens on the top plates afterwards does not reach Cf1. quant's passive summer taps the same top plates through its own transmission gates (MT0, MT1, MT4 and MT5, beside MT2, MT3, MT6 and MT7 on v1 and v2). All of them were clocked by P1 and P1B, so they opened together with the bottom-plate switches.

## What was seen

conv_step (schematic, tt, chop sign +1, 2 ns maximum step, no controller) at +0.5 Vref showed every step of v1 with y = +1 about 0.16 % short of b (u - y) Vref and every step with y = -1 about 0.006 % long, so v1 gained 1.8 mV every four cycles. At -0.5 Vref it lost the same. Solved for the two charges, the input charge was 0.088 % high and the reference charge 0.035 % low, a gain error of about 0.12 % against the specification's 0.1 %, with nominal models and no mismatch.

## The bench

int1_gain holds int1 with its real loads (int2 and quant), clocked by lvlup and clkgen, with the input at +0.5 Vref through 1 kohm a side and the reference through 10 ohm and 10 nF. After reset it takes two steps with y forced to +1, then after a second reset one step with y forced to -1, and reads v1 in the hold of phase 1. With step = b (kin Vin - y kref Vref), the sum of the two steps gives the input charge factor kin and their difference the reference charge factor kref. The gain error is kin / kref - 1. The deck also prints the reference at the pins against the 1.5 V of the source.

These figures are from `signoff sim` on the schematic, with the first clock generator (RC-delayed clock, P1 falling 63 ns after the falling clock edge and P1D 3.4 ns after P1). Each run took about 3 minutes.

| Corner | gain_error_signed_pct | input_charge_error_pct | reference_charge_error_pct | step_error_pos_pct | step_error_neg_pct | reference_pin_error_pct |
|---|---|---|---|---|---|---|
| tt | +0.110 | +0.081 | -0.030 | -0.140 | +0.007 | -0.021 |
| ss_cold | +0.027 | +0.006 | -0.021 | -0.048 | -0.012 | -0.020 |
| ff_hot | +0.153 | +0.121 | -0.032 | -0.185 | +0.019 | -0.023 |

The bench reproduces the converter's step errors at tt within 0.02 %.

We checked the arithmetic on a scratch copy of int1 with ideal switches, capacitors and amplifier in the same deck at tt (quant's taps tied to VCM). It gives +0.020 %, all of it from the reference pins. A capacitor that carries input charge only, 8 fF a side (0.4 % of Cs1), moved input_charge_error_pct by +0.400 % and left the reference unchanged. One that carries reference charge only, 4 fF a side (0.2 %), moved reference_charge_error_pct by +0.200 % and gain_error_signed_pct to -0.179 %. Halving Cs1 gave step errors of -50.0 % and left the gain error unchanged.

## Cause

Each mechanism was removed in turn in scratch copies of the deck at tt (schematic, ngspice with the header that signoff writes).

| Copy | gain_error_signed_pct | input_charge_error_pct | reference_charge_error_pct |
|---|---|---|---|
| As drawn | +0.110 | +0.081 | -0.030 |
| quant's taps tied to VCM | +0.022 | -0.009 | -0.031 |
| quant's tap switches ideal, still on P1 | +0.018 | -0.010 | -0.028 |
| quant's four input-tap gates on P1D | +0.017 | -0.013 | -0.029 |
| the same, with ideal Cs1 and Cf1 | +0.017 | -0.012 | -0.029 |
| the same, with an ideal amplifier in place of the chopped ota1 | +0.012 | -0.005 | -0.017 |
| the same, with ideal bottom-plate switches | +0.019 | -0.003 | -0.022 |
| int1 wholly ideal, quant's taps tied to VCM | +0.020 | -0.000 | -0.021 |
| all of quant's tap gates on P1D, with P2 and P2D swapped in int1 | -0.574 | -0.006 | +0.571 |

Almost all of the input error comes from the charge of quant's tap switches. When P1 falls, the transmission gates release their channel charge onto the top plates while the bottom-plate switches are still turning off. The top plates swing by up to 70 mV for about a nanosecond, and part of that swing stays on the bottom plates as they float. A transmission gate's channel charge depends on the voltage that it passes, so the residue follows the input. At +0.5 Vref and tt the bottom plates end up 0.60 mV apart (BP less BN) just after the edge, and the sampled difference is 0.75060 V instead of 0.75000 V, which is +0.080 % of input charge. The residue depends strongly on the corner: 0.006 % at ss_cold and 0.121 % at ff_hot.

The other candidates are small at tt:
- cap_cmim has no voltage coefficient in the kit's model, and ideal capacitors changed nothing.
- The finite gain of ota1 and the charge of the bottom-plate switches each move both factors by about 0.01 %, mostly in common, and the gain error by less than 0.005 %.
- The order of P2 and P2D is right. Swapping them makes the reference switches open while the bottom plates still sit on the virtual ground, so their charge reaches Cf1, and the gain error becomes -0.57 %.
- Settling of the input (1 kohm) and of the reference (10 ohm, 10 nF) leaves less than 0.001 %.

The remaining 0.020 % is outside int1. vcm draws about 15 uA from VREFP to VREFN through its divider, which drops 0.15 mV in each 10 ohm source resistor, so the reference pins sit 0.021 % below the source. This is part of the code error at +-0.5 Vref (0.16 mV, 0.1 LSB at N = 128), but not of the gain error row, because in TM = 10 the input is taken from the same pins. A divider of four times the resistance would cut it to about 0.005 % (scaled from the current, not simulated).

## Fix

quant's P1 and P1B pins drive only its tap switches, so the fix is in the converter netlist: those pins connect to P1D and P1DB. The summer's switches then open with the input switches, after the bottom plates are isolated, and their charge stays on the top plates. The comparator strobes before phase 1 ends, so its decision does not change, and quant's reset switches on P2 still cannot overlap the taps because phase 2 waits for P1D to fall.

Scratch copies of int1_gain with quant on P1D and P1DB (schematic, first clock generator):

| Corner | gain_error_signed_pct | input_charge_error_pct | reference_charge_error_pct | reference_pin_error_pct |
|---|---|---|---|---|
| tt | +0.022 | -0.008 | -0.030 | -0.021 |
| ss_cold | +0.019 | -0.010 | -0.030 | -0.020 |
| ff_hot | +0.027 | -0.007 | -0.034 | -0.023 |

What is left is the reference pin drop and less than 0.005 % from int1 itself. The same deck in TM = 10 (SELR high, so half A samples the reference pins and half B samples VCM, which also gives u = 1/2) shows the mode of the gain error row:

| Corner | As drawn | quant on P1D |
|---|---|---|
| tt | +0.099 % | +0.0003 % |
| ff_hot | +0.139 % | +0.0015 % |

Other benches with quant on P1D and P1DB (scratch copies, schematic, first clock generator):
- quant_strobe at tt: no wrong decision, and a margin to delayed phase 2 of 61.76 ns against 61.74 ns as drawn.
- int1_step at ss_cold: step error -0.0092 % against -0.0102 % as drawn, and the same slew time (196 ns).
