Design review
=============

The first plan was reviewed before any design work, by reviewers who had only the
requirements and the plan. They worked cases by hand and with an ideal behavioural
loop, and ran no circuit simulation. A second review of the plan added cases S1 to S3,
a review of the changed budgets after the first converter runs added R13 to R17,
and a review of the drawn first integrator and the first converter waveforms added
R18 to R24. A review of the documents added R25.
Every case below was taken into the design. The last column names the bench, row or
test that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - Signed figures under rows with a lone max. About half of the seeds give a
       negative offset or gain error, and a figure that meets a max only by being
       negative fails. The supply current prints negative from ngspice.
     - blocker
     - Every such figure is printed as a magnitude, and the signed value under another
       name (``offset_signed_uv``, ``gain_error_signed_pct``, ``code_error_signed_lsb``).
       The supply current is printed as the current drawn from VDD (``iavg_ua``).
     - ``tests/test_codes.py`` and ``tests/test_post.py`` (known answers, both orders,
       garbled and missing input). tm and conv print no negative bounded figure.
   * - R2
     - CPU time. At 0.37 s per cycle and eleven switching instants a cycle, 60 tm runs
       take about 200 core-minutes, past CI's time on two cores.
     - blocker
     - A timed 20-cycle run first, then a large maximum step with the clock edges as
       breakpoints, checked against a 2 ns step. Faults aim only at short benches.
     - ``doc/notes/converter-speed.md`` (make timing and make step-check). The 0.2 s
       target is missed: with the bench clock and trtol that stop the random stalls the
       converter takes 7.8 to 13 s a cycle at reltol 1e-3, depending on how many runs
       share the machine (make conv-timing, tt and ff_hot), and no faster setting passes
       the step check. CI is sized from the
       measured rate, and both are listed in ``signoff/pending``.
   * - R3
     - ota1 slews too slowly at ss_cold. A constant-gm bias gives about 0.6 of its tt
       current cold, and at 60 uA the largest step leaves -0.11 % of gain error.
     - major
     - Slew current at least 12.5 uA a side at ss_cold, about 95 uA for ota1 at tt.
     - ``int1_step`` at every corner (rows ``int1_slew`` and ``int1_step_error``). With
       the second clock generator phase 2 lasts 491 ns at ss_cold, and the step leaves
       0.0021 % there.
   * - R4
     - The comparator decides after phase 2 has begun at ss_cold, so the reference
       switches start from the previous decision.
     - major
     - Strobe 50 ns before the end of phase 1. The decision for 10 uV must reach the
       reference drivers before delayed phase 2.
     - ``quant_strobe`` at every corner (``margin_ns`` and ``wrong_decisions``).
   * - R5
     - The switched-capacitor CMFB is still settling when the first conversion starts,
       and a failed operating point becomes a transient one without a word.
     - major
     - The controller holds both integrators in reset for 64 cycles after RSTN or EN.
       Decks stop on a failed operating point and set nodesets on bias and CMFB nodes.
     - tm prints ``vocm1_v`` and ``vocm2_v`` at the first measured cycle. Every
       converter deck disables the transient fallback of the operating point and fails
       when the transient stops early. The disturbed-start comparison is ``make
       cmfb-start`` (row ``cmfb_start``): at tt both codes were the same with both CMFB
       storage nodes started 0.3 V off (``doc/runs.md``).
   * - R6
     - DRDY pulsed only when DOUT changed, so a host waiting on DRDY stalls at a steady
       input.
     - major
     - DRDY pulses at the end of every completed conversion.
     - The controller's quick bench (three conversions of a constant input give three
       DRDY pulses).
   * - R7
     - TM and OSR read only at the start of a conversion, so a tester gets the old mode's
       code, and a code decoded with another N is off by a factor of four.
     - major
     - TM and OSR are sampled every cycle. A change aborts and restarts the conversion,
       and DMODE tags each result.
     - The controller's quick bench (TM changed after DRDY and in the last cycle, OSR
       changed mid-conversion).
   * - R8
     - lvlup's worst point (ss, -40 C, VDDD 1.08 V with VDD 3.6 V) lies in no locked
       corner, and a bridge at its default level never drives 1.08 V.
     - major
     - The level-shifter bench runs at VDD 3.0 and 3.6 V at every corner. The
       controller's bridges drive at ``{vddd}``.
     - ``lvl`` rows of our own.
   * - R9
     - ota2 as a plain half of ota1 doubles its unity-gain frequency and loses about
       20 degrees.
     - major
     - ota2 is sized for its own load.
     - ``ota2_pm`` and ``ota2_cm_pm`` at every corner.
   * - R10
     - Hold and reset have less margin than integration, and no bench measured them.
     - minor
     - The loop benches print ``pm_hold_deg``, ``cm_pm_hold_deg`` and ``pm_reset_deg``,
       held to 45 degrees.
     - Rows of our own on ``ota1_loop`` and ``ota2_loop``.
   * - R11
     - The gain-error budget left out the quantization of the two N = 256 codes.
     - minor
     - The budget has a line for it, and ota1's gain is at least 80 dB.
     - ``ota1_loop`` prints ``dc_gain_db``. The model's gain error with matching off and
       on is not built yet (listed in ``signoff/pending``).
   * - R12
     - The booted gate reaches VIN + VDD, 5.55 V at ff_hot, and signoff does not check
       voltages across devices.
     - minor
     - The switch keeps every device within VDD across its oxide and channel.
     - ``bootsw`` prints ``vox_max`` and ``vds_max`` at every corner, rows of our own.
   * - S1
     - No transistor run reaches the integrator swing that the ±0.6 Vref span needs.
       At u = 0 and ±0.5 the loop keeps |v1| under 0.5 and |v2| under 0.25, so an ota2
       that clips at ±0.45 V passes every row.
     - major
     - A conversion at ±0.572 Vref, where an ideal loop from reset swings furthest
       (|v1| = 0.88 and |v2| = 0.94 Vref), on a row of our own at every corner
       (``code_error_edge``). Output saturation in the model waits for the model.
     - ``conv_edge`` (``make conv-edge``, outside CI) and ``signoff/pending``.
   * - S2
     - The start-up row passes with a bias that never starts, because a leakage current
       is within 2 % of itself at once.
     - major
     - bias_start measures settling against the live-state current from a nodeset
       operating point at the same corner, and fails the run if the current never gets
       there.
     - ``bias_startup``.
   * - S3
     - The test-mode bench passes when TM leaves the inputs connected, because both
       inputs sit at 1.5 V.
     - major
     - tm holds the inputs at +0.6 Vref through their 1 kohm resistors in both
       conversions.
     - ``offset`` and ``gain_error`` (tm in CI).
   * - R13
     - The kit draws mismatch per instance in netlist order, so seed K in a lone ota1
       deck is another die than seed K in the converter, and converting at the seed
       that is worst for the lone OTA simulates a typical die.
     - blocker
     - tm ranks seeds 1 to 20 by the in-situ ota1 offset of the converter's own netlist
       held in reset, then converts at the worst seed.
     - ``tm`` prints the chosen seed, its offset and the 20 ranked offsets.
       ``tests/test_converter.py`` tests the mismatch header, the ranking (known answer,
       both orders, garbled and missing input) and that the ranking and tm decks share
       one netlist.
   * - R14
     - A post script gets no ``$SIGNOFF_HEADER``, so a conv post that runs block benches
       and the model would fail at every corner.
     - major
     - conv is a command bench, like tm, and will print ``agree_lsb`` beside
       ``code_error_lsb`` once the model exists.
     - The rows ``code_error_tt``, ``code_error`` and ``supply_current`` at every corner.
       ``agreement`` is listed in ``signoff/pending`` until the model exists.
   * - R15
     - The levers of the CPU budget do not multiply, and the profile explains only 17 of
       the 26 s measured a cycle.
     - major
     - Each lever is measured alone once the stall is gone, and the CI budget is sized
       again from the measured rate.
     - ``doc/notes/converter-speed.md`` (each lever at tt, the step check, seconds a
       cycle at tt and ff_hot).
   * - R16
     - CI costs about 95 + 50 t core-minutes at t seconds a cycle, past CI's time on two
       cores above 3 s a cycle.
     - major
     - No row limits seconds. tm and conv set minutes to twice their measured time, and
       the wall time and core-minutes of CI are recorded with every change to them.
     - ``doc/notes/converter-speed.md`` and ``doc/runs.md``.
   * - R17
     - If ``make check`` built through the conversion of ``make``, CI would pay for one
       more conversion that no budget holds.
     - minor
     - ``make`` runs conv at tt after the builds. ``make check`` runs the builds, the
       Python tests and ``signoff run``, never that conversion.
     - The Makefile.
   * - R18
     - Clock coupling into the top plates of Cs1 is unequal in the first drawing: BP
       0.277 fF to P1 and BN 0.086 fF, which leaves about 0.44 fC more on BP every
       cycle, ahead of the input chopper, so sequencing keeps it. int1_offset gave
       272.6 uV of switch offset on that extraction against 7.3 uV on the schematic, and
       BP and BN differed by 12 fF to VSS.
     - blocker
     - int1 is drawn mirrored about the axis of the capacitor array, each side with its
       own half of Cs1 and Cf1, twin nets on mirrored tracks and nets common to both
       sides with mirrored risers. P1 now couples 0.073 fF to both BP and BN.
     - The bench ``coupling`` of ``signoff/int1.toml`` prints the differences from the
       extraction, held by rows of our own (clock pairs and twins within 0.03 fF, ground
       within 1 fF). ``switch_offset`` (int1_offset, 20 samples) runs on the extracted
       int1. tm and conv at tt on the first drawing read 4 and 1 counts high
       (``doc/runs.md``). tm and conv in CI still include the schematic int1, because
       the extracted int1 took CI past its 120 minutes (item converter_extracted of
       ``signoff/pending``).
   * - R19
     - The first drawing couples ota1's output OOP into its own cascode bias (BPC 51 fF
       to OOP against 2.6 fF to OON, BNC 36.7 fF against 6.4 fF), both servo nets of
       about 0.4 Mohm without decoupling.
     - major
     - OOP and OON pass the bias nets symmetrically, and BPC and BNC each have a 1 pF
       MIM bypass (7.8 pF at first, which slowed the servos at power-up). The slow part
       of the extracted step came from elsewhere: ota1's BN ran beside its CMC node
       (81 fF), and is now guarded like the outputs.
     - Rows ``bias_output_coupling`` and ``folding_output_coupling`` of
       ``signoff/int1.toml``; ``int1_step`` and ``int1_loop`` on the extracted int1 at
       every corner; the notes on the coupling repair and on the step error.
   * - R20
     - The bootstrapped switch's channel charge drops the floating Cs1 pair by about
       1.3 V when delayed phase 1 opens, and at -0.6 Vref the top plate might reach
       -0.3 V.
     - major
     - None needed. The lowest plate stays above 0 V at every corner: the drop grows
       with the input level, and the lowest plate is the bottom plate of the side with
       the higher input, not TAP.
     - ``int1_plate`` (row ``plate_min_v``, at least -0.3 V) at -0.6 and +0.6 Vref and
       every corner, on the extracted int1.
   * - R21
     - The chopper drive overlaps: the latch pulls one line down fast and the other up
       slowly, so the straight and crossed switches conduct together at a turn.
     - minor
     - Open. Three drive stages with a gate pair per path broke before making (an
       interlock, a delayed select, and skewed inverters inside the chopper by 1.3 ns at
       every corner), but the first left the ss_cold operating point without a solution
       and the other two stopped the power-up run at the converter settings, so all were
       taken out. None reduced the jump of v1 at a turn in int1_offset. On the extracted
       int1 of the repaired drawing the overlap is 6.02 ns at tt. The latch's reason
       text gives its real load.
     - ``chop_drive`` (row ``chop_overlap``, pending in ``signoff/pending``) and the note
       "Chopper drive overlaps at a turn".
   * - R22
     - The controller's 64 start-up cycles are 21 % of every tm run and 35 % of every conv
       run in CI, while the output common modes settle in about 8 cycles.
     - major (CI cost)
     - Power-up runs from a 1 us supply ramp gave 9 cycles at worst (ota1, ss_cold), so
       the count is 32, the next power of two above twice that. The 7.8 pF bypass of
       R19 later made it 19 cycles at ff_hot, and the 1 pF bypass brought it back to 8.
       The bench steps at most 2 ns through the ramp, where a 20 ns step stopped at
       ss_cold.
     - ``make startup`` (``benches/long.toml``, row ``startup_settling``, recorded in
       ``doc/runs.md``) and the start-up cases of the controller's quick bench.
   * - R23
     - The xschem leaves are grids of devices with a label on every pin and no wires.
     - minor (style)
     - Every leaf is redrawn as a wired drawing with the same netlist text, ota1 last.
     - A one-off comparison of each netlist before and after, given in the commit of each
       cell, and each cell's bench before and after. The planted ota1 fault was made
       again against the new drawing and changes the same two devices.
   * - R24
     - Magic's extraction of int1 costs 2.3 times the schematic per converter cycle, which
       would take CI past its 120 minutes.
     - blocker (CI)
     - The benches simulate a lean extraction of the project's own (``layout/lean.py``):
       MOS fingers merged into one instance with ``m``, every cap_cmim unit its own
       instance, shorted dummies dropped, small couplings lumped to ground while every
       coupling onto the summing nodes stays.
     - ``make conv-timing`` on both netlists, in the note "Lean extraction of int1"
       (1.20 times the schematic at tt, 1.24 at ff_hot); ``tests/test_lean.py``. The
       block benches simulate it in CI. tm and conv simulate it only outside CI
       (``make tm-drawn``, ``make conv-drawn``, every row met at every corner), because
       CI with the extracted int1 in them would have taken about 150 minutes on the
       machine of 2026-12-21 (note "Converter benches in CI on the extracted int1").
   * - R25
     - The documents gave neither the reference levels, which set VCM, nor the reference
       pins' DC load and the source that the code-error figures assume.
     - minor (documents)
     - The README states both.
     - ``benches/converter.inc``, the reference source of tm and conv.
