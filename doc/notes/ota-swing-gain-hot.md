# ota1 and ota2 gain at the low end of the swing

Both OTAs now take the gate of their NMOS cascodes (BNC) from a small servo inside the OTA. It holds the source of a replica cascode (node FR) at VCM/4, about 0.38 V, at every corner, and the real sink drains FN and FP follow FR to within 21 mV. With the outputs at 0.75 V and 2.25 V a side, the gain is at least 81.7 dB at every corner, against at most 59.2 dB with the old bias at ff_hot.

## Cause

BNC used to come from a long diode (MB4, 0.5u/10u in ota1, 0.5u/20u in ota2) fed from IB. Its overdrive grows with the bias current, which the constant-gm bias raises to 1.32 times its tt value at ff_hot, and with temperature. The sink drains therefore moved from 0.36 V at ss_cold to 0.57 V at ff_hot. With the output at 0.75 V, this left 0.17 V across the ff_hot cascode, below its saturation voltage of 0.23 V.

The bias was not the only limit. We forced BNC from a source in a scratch copy of the ota1_loop netlist and swept it at each corner. The best sink drain voltage gave 80.3 dB (tt), 80.5 dB (ss_cold) and 78.2 dB (ff_hot). The output conductance of the hv NMOS at a Vds of 0.35 V is about five times the conductance at 1.8 V, for the cascode (60u/4u) and for the 2u/2u sinks. The cascoded sink on the low output therefore set the gain, even with both devices saturated.

## Fix

The servo compares a resistor tap with VCM and sets a current of VCM over 1.5 Mohm (0.93 uA at tt). A copy of that current runs through a replica of MC1 (MRC) into one more unit resistor, so FR = VCM/4. MRC has the channel length of MC1 and its current density at tt. Its source sits at the same voltage as FN, so the body effect cancels too. VCM is a gate input only, so the servo draws no current from the reference divider.

| Device | ota1 | ota2 | Role |
|---|---|---|---|
| MA1, MA2 | 2u/2u | 2u/2u | servo pair, VR against VCM |
| MA3 | 2u/2u | 1u/2u, m=2 | servo tail from BN, 1.25 uA at tt |
| MA4 | 4u/4u | 4u/4u | diode load of MA2 |
| MA5, MA6 | 4u/4u, m=2 | 4u/4u, m=2 | current into R1 to R4, and its copy into MRC and R5 |
| MRC | 3.9u/6u | 3.9u/6u | replica cascode, diode on BNC, source on FR |
| R1 to R5 | rhigh 0.5u/127u | rhigh 0.5u/127u | 375 kohm units, four above VR, one below FR |
| C8 | cmim 26u x 26u | cmim 26u x 26u | 1 pF on VR, dominant pole of the servo |

The old BNC source (MB3) and diode (MB4) are removed. Two resizes in the output branch then brought ff_hot above 80 dB with margin:

- MC1 and MC2 go from 60u/4u to 90u/6u in ota1 and from 21u/4u to 32u/6u in ota2. The width grows with the length, so the saturation voltage is unchanged.
- MN1 and MN2, the fixed share of the sink, go from 2u/2u to 6u/6u in ota1 and from 1u/2u to 3u/6u in ota2, with the same ratio of width to length.

A longer cascode buys more gain but costs common-mode margin, because its gate capacitance loads FN, where the CMFB current enters. In scratch runs of ota2_loop at ff_hot, 42u/8u cascodes gave 82.3 dB at the swing ends but a common-mode margin of 57.8 deg, while 32u/6u gives 81.7 dB and 71.1 deg. The CMFB share of the sink (MN3, MN4) is not lengthened, to keep its gate load on CMC.

The same servo current now also sets the PMOS cascode gate BPC, through MRS and R7 (a copy of MRC and R5) and a replica of MC3 hung from VDD. That branch, the resizes of the PMOS side that came with it and their figures are in the note "OTA cascode headroom at 3.0 V and 85 C". The figures in this note predate it.

## Results

The rows ota1_swing_gain and ota2_swing_gain (at least 80 dB) judge dc_gain_swing_db. The figures below come from `signoff sim signoff/clista.toml ota1_loop --corner C` and the same for ota2_loop, on the schematic, 2026-12-20. The old figures are from the same command on commit 3408cf1 and the new ones on commit 94a379b.

| Figure | Corner | ota1 old | ota1 new | ota2 old | ota2 new |
|---|---|---|---|---|---|
| dc_gain_swing_db | tt | 79.1 | 84.6 | 77.1 | 83.6 |
| dc_gain_swing_db | ss_cold | 80.3 | 84.2 | 79.2 | 83.0 |
| dc_gain_swing_db | ff_hot | 59.2 | 82.4 | 56.4 | 81.7 |
| dc_gain_db | worst corner | 86.0 | 90.0 | 84.8 | 88.8 |
| cm_pm_deg | worst corner | 93.6 | 87.1 | 83.1 | 69.8 |
| cm_pm_hold_deg | worst corner | 92.5 | 81.0 | 88.6 | 80.1 |
| islew_ua | ss_cold | 14.6 | 13.9 | | |
| idd_ua | tt | 97.5 | 99.3 | 39.6 | 42.1 |

The other loop-bench margins moved by less than one degree. The servo adds 1.9 uA to ota1 and 2.5 uA to ota2 at tt, about 4.4 uA on the converter.

The output common mode in the loop benches moves down by up to 25 mV (vocm 1.475 V for ota1 at ff_hot). The 6u/6u sinks no longer match the 2u/2u BN diode exactly, and the CMFB share makes up the difference through a small offset of CMC from BN, which the switched-capacitor CMFB turns into the same offset at the output. The swing-end gain above includes this shift.

int1_step, int1_gain and bias_start, run with the same command at the three corners on commit 94a379b, stay met: step error 0.0027 % and slew 197 ns (ss_cold), gain error 0.027 % (ff_hot), start-up 0.26 us (tt, 1 us ramp). bias_start holds the bias block alone, so the servo is not part of it.

## Servo loop

The loop was checked in scratch copies of the final ota1_loop and ota2_loop netlists, with an AC source in series with the gate of MA1. That gate is a high impedance, so the ratio of the two sides of the source gives the loop gain directly.

| Corner | Loop gain | Unity gain | Phase margin | FR | FN |
|---|---|---|---|---|---|
| tt | 22.6 dB | 1.17 MHz | 71.9 deg | 0.384 V | 0.389 V |
| ss_cold | 24.9 dB | 0.98 MHz | 73.3 deg | 0.384 V | 0.381 V |
| ff_hot | 20.0 dB | 1.44 MHz | 71.3 deg | 0.381 V | 0.402 V |

These are the ota1 figures. ota2 is within 0.2 deg and 2 mV of them. In an earlier scratch run without C8 the margin was 30 to 38 deg, because the gates of MA4 to MA6 put a pole near 10 MHz.

The low loop gain leaves VR about 35 mV above VCM (FR 9 mV above VCM/4), which the resistor ratio absorbs.

The servo has no zero-current state. With VR at ground, MA1 is off and MA2 takes the whole tail, which turns on MA5. A scratch run of bias, ota1 and ota2 on a 1 us supply ramp settled FR in both OTAs to within 2 % of its final value at most 2.3 us (tt), 3.7 us (ss_cold) and 2.2 us (ff_hot) after the supply reached 90 %, with VCM fixed at 1.5 V or rising with the supply. On a 1 ms ramp FR had settled before the supply reached 90 %.

Mismatch was checked at ff_hot in a scratch copy of the swing operating point with the kit's mismatch libraries, seeds 1 to 6. FR stayed between 0.380 and 0.387 V, FN between 0.392 and 0.414 V, and the swing-end gain between 81.5 and 83.1 dB.
