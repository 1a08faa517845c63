Design review
=============

The plan was reviewed before any design work, against the specification only. Each finding
below gives the failing case that the review worked through, its severity, what we did about
it and the test or run that covers it now. Runs named ``signoff run`` are the whole sign-off
in CI (``make test``), which runs every bench at the three corners with every analog leaf as
Magic extracts it, now the OTA core, its sense network and the feedback network too. Figures
quoted here come from the CI run of commit d08edfa unless another run is named beside them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The phase margin was budgeted from the feedback factor at high frequency only. Its pole
       near 7 MHz and zero near 27 MHz cost over 20° at crossover, and Cf of 0.3 pF left 38 to
       54°.
     - high
     - Cf is 0.45 pF and the margin is measured on the closed TIA, with the array, sinks and
       2 pF loads, by double injection at the OTA outputs.
     - Rows ``phase_margin`` and ``settling`` at every corner in ``signoff run`` (loop and tran
       benches). The margin is 71.9° at tt, 79.3° at ss and 63.8° at ff, and a full-scale step
       settles in 48.7, 65.0 and 34.0 ns.
   * - 2
     - At ss with Rf high, TRIM 31 needs each output near 1.6 V on a 1.7 V supply, so a range
       taken from codes 0 and 255 reads the clipping stage, not the trim.
     - high
     - The trim range is taken from the gain between codes 64 and 191, scaled to 255 codes.
       Every bench but trim runs at TRIM 16.
     - Rows ``trim_down`` and ``trim_up`` in ``signoff run`` (trim bench): −23.3 % and +21.9 % at
       tt, −23.3 % and +21.9 % at ss, −23.7 % and +22.4 % at ff.
   * - 3
     - At ss, −40 °C the long pfet_01v8 has |Vt| above 1 V, so VBP and the cell cascode gate
       fall towards ground and the nfet leg that sinks IBP enters triode.
     - high
     - Unit devices of W/L 1.4/7 with a pfet_01v8_lvt cascode and a triode-referenced VCASP
       stack. VBP and VCASP are measured at TRIM 31, where the currents are largest.
     - Own rows ``bias_vbp`` (VBP ≥ 0.35 V) and ``bias_cascode_gate`` (VCASP ≥ 0.25 V) in
       ``signoff run`` (static bench). With two seeds they are at least 0.427 V and 0.475 V,
       both at ss.
   * - 4
     - A binary bank about code 16 gives 16 steps down and 15 up, so ±22 % in steps of 1.6 %
       cannot hold, and 1.6 % steps leave a residual near 1 %.
     - medium
     - Steps of 1/7 µA on an 8 µA fixed part (about 1.4 % of the code-16 current), now 1.04/7 µA
       steps about 1.47 % apart after finding 18.
     - Rows ``full_scale_trimmed``, ``trim_down`` and ``trim_up`` in ``signoff run``. The
       residual is +0.53 % at tt, +0.69 % at ss and −0.11 % at ff, and the range −23.3 to
       +21.9 % at tt.
   * - 5
     - At res low and −40 °C the untrimmed full scale falls to 1.69 V, under the floor of
       ``start_up_full_scale``.
     - medium
     - Code 16 sits above 2.04 V, +3.5 % at tt since the recentring of finding 18.
     - Row ``start_up_full_scale`` at the three corners in ``signoff run`` (2.008 to
       2.289 V). The crossing of res low with −40 °C gives 1.740 V in ``make crossings``
       (``doc/notes/crossings.md``, run R5).
   * - 6
     - A model built from cell currents alone misses the OTA gain falling over the swing, which
       bows INL by most of the agreement allowed.
     - medium
     - The model takes the TIA's static transfer from a block run that steps a differential
       current into the summing nodes of the whole core, and the cells' output conductance
       from a second run with the summing nodes held (``doc/notes/model.md``).
     - Row ``model_agreement`` at tt with two seeds in ``signoff run`` (model bench). The model
       and the static deck on the same netlist differ by at most 0.0092 LSB at any code with
       either seed. The TIA's transfer alone bows INL by only 0.0003 LSB at tt and 0.0007 LSB at ss,
       far less than the review's 0.13 to 0.17 LSB.
   * - 7
     - Kind models has no DRC or LVS, so the drawn array and its layout fault need a
       configuration of kind analog with locked limits.
     - medium
     - ``signoff/leed_array.toml`` (kind analog) holds the drawn array with the locked row
       ``array_dnl`` and the faults ``array_pitch``, ``array_swapped_cells`` and
       ``two_lsb_cell``.
     - drc, lvs, pex, row ``array_dnl`` and the three faults in ``signoff run
       signoff/leed_array.toml``. In a run of it at 5c3c751, with the VBP diode units inside the
       array, the extracted array gave |DNL| of 0.111 to 0.163 LSB over the corners and both
       seeds.
   * - 8
     - An exact 1 MHz tone at 10 MS/s repeats every 10 samples, so the SFDR row would measure
       the quantiser.
     - low
     - A coherent tone of 409 cycles in 4096 samples.
     - Stretch row ``sfdr_gradient`` at every corner in ``signoff run`` (model bench), and a
       unit test that recovers a spur of known level within 0.1 dB. The tour order gives 62.9 dBc
       at worst over the gradient directions, the raster order 50.8 dBc.
   * - 9
     - Tour cells 1 to 8 sit in the left half, so the tour-to-raster INL ratio is about 0.30,
       not the 0.25 of the stretch row.
     - low
     - The claim was corrected. No test assumes 0.25.
     - Stretch row ``tour_over_raster`` at every corner in ``signoff run`` (model bench). It
       prints 0.302 to 0.303 (0.229 against 0.758 LSB at tt), missed as the review expected,
       and stands in ``signoff/pending``.
   * - 10
     - The sinks' thermal and flicker noise alone exceed their share at 125 °C with L = 2 µm.
     - low
     - Sink unit devices of L = 8 µm under one cascode.
     - Row ``noise`` at every corner in ``signoff run``: 195.8 µV at tt, 200.0 µV at ss and
       196.6 µV at ff.
   * - 11
     - The headroom budget placed the switch source at |Vgs|, but with the gate at 0 V it sits
       at VCM plus the on-drop or at |Vgs| at 0.8 µA, whichever is higher.
     - low
     - The static bench prints the unit and cascode drain-source voltages at full scale.
     - Figures ``unit_vds_v`` and ``cascode_vds_v`` of the static bench at every corner in
       ``signoff run``. At tt with seed 1 the unit has 0.390 V.
   * - 12
     - A layout script that placed unary cell k at raster position k would pass DRC, LVS and
       every static row, because LVS compares connections and mismatch does not depend on
       position. The macro would ship in raster order.
     - high
     - The drawn array must be read back, cell coordinates against the T[k] nets, and checked
       against the tour table, with two swapped cells as its planted fault.
     - ``leed/tour_check.py`` in ``make test`` (``make tourcheck`` and its pytest cases) and
       the fault ``array_swapped_cells`` in ``signoff run signoff/leed_array.toml``.
   * - 13
     - With VDDA up first and VCM still at 0 V, the CMFB can drive both outputs low, turn the
       input pair off through Rf and hold the outputs low once VCM arrives.
     - high
     - The powerup bench adds a run with VDDA and VDDD first, then IREF, then VCM rising from
       0 V, at mid-code, and the row holds the worse of the two runs. The bench first found the
       outputs 226 mV low at tt in both runs. A replica of the input pair now feeds the CMFB
       diode, so the fold sources follow the pair's current and fall to the sinks' current when
       the pair is off (``doc/notes/leed_ota.md``).
     - Own row ``start_up_late`` and row ``start_up`` at every corner in ``signoff run``
       (powerup bench): 0.57, 0.26 and 0.98 mV at tt, ss and ff.
   * - 14
     - With the two mismatch seeds the output common mode sat up to 40 mV from VCM (0.866 V at
       tt, 0.926 V at ss), so a trimmed output at 0.39 or 1.41 V came that much nearer its rail.
     - high
     - The fold sources' spread against a single CMFB diode unit set the error, because the
       CMFB needs dI / (Gm k) of input to null it. The mirror is now one to one with seven
       larger units on each side (``doc/notes/leed_ota.md``). The topology is unchanged (the
       same pair, diode, replica and sense network with new sizes), so the plan was not
       reviewed again. The spread mend later split each fold source into three units on the
       diode and four behind a shared resistor, so the CMFB pair could lose most of its
       degeneration, and made the pair W=24 L=1. The plan was not reviewed again for it either.
     - Own row ``output_common_mode`` (codes 0, 128 and 255, both seeds, every corner, at most
       20 mV) in ``signoff run``: at most 4.9 mV. ``make mc`` over 100 seeds at tt and ss, before
       the bias, the sinks and the TIA were drawn: mean + 3 sigma 7.8 and 8.5 mV.
   * - 15
     - The CMFB fix raises the common-mode loop gain or loads the sense node, and the
       common-mode phase margin at ff had only 3° to spare.
     - medium
     - Rdeg and the pair were sized for the same crossover, and the sense capacitors grew to
       8x8 µm. The margin at ff went from 48.0° to 50.3°, to 53.8° with the common-mode mend, to 60.4° with the common-mode spread mend, and to 58.6° with every leaf drawn.
     - Row ``cm_phase_margin`` at every corner in ``signoff run`` (loop bench), and the
       crossings in ``doc/notes/crossings.md``.
   * - 16
     - The VBP settling time after IREF arrives was quoted from a scratch run that was not kept.
     - low
     - The powerup bench prints ``vbp_settle_us`` from its late-reference run.
     - Figure ``powerup.vbp_settle_us`` at every corner in ``signoff run``: 4.67, 4.78 and 4.49 µs at tt, ss and ff.
   * - 17
     - A part trimmed at 27 °C drifts by +9.7 % at 125 °C and −3.2 % at −40 °C with the
       bench's ideal IREF, mostly from the body tempco of res_high_po in Rf.
     - medium
     - No change to the circuit. An IREF made from a res_high_po cancels the tempco, which the
       trim bench shows with a second, poly-referenced IREF (``doc/notes/full_scale_drift.md``).
     - Figure ``trim.drift_polyref_pct`` beside ``trim.drift_pct`` at every corner in
       ``signoff run`` (trim bench).
   * - 18
     - Crossing ff, 125 °C with res and cap high: Rf is 30 % above nominal on a flat IREF, and even
       TRIM 0 leaves the full scale 1.67 % high.
     - medium
     - The trim is recentred and widened. Five trim units stay on, the fixed part is 7 µA and
       each unit is 1.04/7 µA, so I_M = 7 µA + (5 + code) × 1.04/7 µA. The first recentring (six
       units of 1/7 µA) held every crossing without mismatch but missed by +1.01 % with one seed
       at ff, 125 °C, 1.9 V with res high, which the wider step mends.
     - ``make crossings`` (``doc/notes/crossings.md``, runs R3, R6 and R8), outside CI. In R8,
       before the bias and TIA were drawn, every crossing trimmed to within −0.74 and +0.88 % with
       two seeds. On the current design the first seed at ss, −40 °C with res low stays below −1 %
       at TRIM 31.
   * - 19
     - Crossings ff, 125 °C, 1.7 V with res high and ss, −40 °C with res low: the untrimmed full
       scale spans a ratio of 1.51, wider than the 1.50 of the start-up window.
     - medium
     - None in this design. A reference current drawn through res_high_po would cancel most of
       the spread (``doc/notes/full_scale_drift.md``), which the SoC's reference decides.
     - ``make crossings`` (runs R5 and R7), outside CI. Lowering the middle code by 1.4 % (R7)
       still gave 2.583 V against 2.55 V and cost the trim its reach at the other crossing, so
       it was not kept. Listed as ``crossing_start_up_full_scale``.
   * - 20
     - With mismatch at the crossings the trim range fell to +18.8 % and −19.9 %, while the trim
       rows are judged without mismatch.
     - medium
     - The recentring of finding 18 brought the range back (+20.00 % at worst with two seeds,
       R6), and the wider step of 1.04/7 µA gives +20.77 % and −22.07 % at worst.
     - ``make crossings`` (runs R6 and R8), outside CI.
   * - 21
     - The first drawn array coupled each T line to VCASP about ten times as strongly as its TB
       line, so a full-scale step kicked VCASP by 54 mV and the DAC settled in 161 ns at ss.
     - high
     - A met2 shield on VDDA over each position's bottom rail (``doc/notes/leed_array_layout.md``).
     - Row ``settling`` at every corner in ``signoff run`` on the extracted array. 65.0 ns at ss.

Review of the whole-macro plan
------------------------------

The plan for power-down, the rest of the core drawn and the macro assembled was reviewed once
more, with the built design to read. Its findings keep the review's own numbers, 12 to 15, so
they are marked W12 to W15 here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W12
     - EN low, CLK stopped, IREF left connected. The 23 kΩ reference resistor runs from the
       IREF pin to the diode gate, so pulling that gate to VSS alone still sinks the whole
       10 µA with the pin near 0.25 V.
     - high
     - A transmission gate opens the IREF pin from the resistor and the diode, and the trim
       reference gate is clamped too (``doc/notes/power_down.md``). The idle current is
       counted into VDDA, VDDD and IREF together with IREF fed by a pfet mirror, and the
       wake-up starts from the pin at that mirror's compliance.
     - Row ``power_down_current`` at tt (0.0793 µA), ``power_down_current_corners``
       printed at every corner, and the fault ``iref_switch`` (the resistor tied to the pin,
       ahead of the switch) in ``signoff run`` (powerdown bench). Rows ``wake_up`` and
       ``wake_up_common_mode`` at every corner (wakeup bench), which starts from the pin at its
       source's compliance: 7.07 µs at worst, at ss and TRIM 0. The CI run of af2dcda missed
       ``iref_switch``, because its patch changed only the bias schematic. The patch now makes
       the same slip in the drawn bias (``doc/notes/faults.md``), and the CI run of d08edfa
       caught it with 10.09 µA at tt.
   * - W13
     - LVS of the whole macro with the logic from the Yosys netlist. The stock flow adds clock
       and hold buffers, ties, taps and decaps, so the drawn logic could never match.
     - high
     - The logic's SPICE for the decks and for LVS is to be written from the flow's final
       netlist. Until the macro is assembled the decks use the Yosys netlist, now with
       junction areas on every device.
     - Not built yet: it comes with the assembled macro (``leed_macro`` in
       ``signoff/pending``).
   * - W14
     - The macro's LVS against ``spice/leed.spice``, which holds ideal ``cw_*`` wire
       capacitors, would fail on the ideal elements.
     - medium
     - The estimated wire loads move to a file that only the decks include.
     - The move is built: ``spice/leed.spice`` holds instances alone, and every deck instances
       ``spice/leed_wires.spice`` on the macro's inner nets (``tests/test_wires.py`` checks
       that each load lands on a net of the macro). The LVS of the whole macro comes with the
       assembled macro (``leed_macro`` in ``signoff/pending``).
   * - W15
     - The output pull-downs in ``leed_tia`` and an EN inverter pair with no block would be
       drawn loose and missed by the TIA's extracted phase-margin row.
     - low
     - The EN inverter pair, the IREF switch and the bias clamps sit in ``leed_bias``, and the
       output pull-downs and the OTA's own clamps in ``leed_ota_core``. Rf and Cf sit in
       ``leed_feedback``, so ``leed_tia`` holds wiring only.
     - The drawn ``leed_bias`` and ``leed_ota_core`` as Magic extracts them, which every
       whole-DAC bench in ``signoff run`` simulates. Rows ``phase_margin`` and
       ``cm_phase_margin`` (loop bench) and ``tia_phase_margin`` in ``signoff run
       signoff/leed_tia.toml`` include the pull-downs.
