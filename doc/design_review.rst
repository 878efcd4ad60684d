Design review
=============

The plan was reviewed before any circuit was drawn, by reading, hand calculation and ideal difference-equation models. Each finding below came with a failing case, and the plan carries its fix. A second reading of the plan and the specification added cases C1 to C4. The last column names the bench, test or run that covers the finding here, or the part that will cover it once built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With an ideal modulator at -6 dBFS, a sinc3/32 output reads 62 to 63 dB against 87.8 dB at full rate, because the cancelled noise (1 - z^-1)^4 folds into the band.
     - Blocker
     - The converter output dout is sinc5/32. A sinc3/32 word (dfast) serves over-current detection and the cycle-200 comparison.
     - The logic tests compare dout and dfast bit for bit with an integer reference. The SNDR figure itself is computed by the model bench, which is not built yet.
   * - R2
     - Trying one pole code after another on sinc3 words picked codes from -29 to +31, with losses up to 17.8 dB.
     - Blocker
     - Every code is scored on the same bits through three sinc5/32 chains (Y0, U, V) and a quartic cost over 1,900 words. The search input is 0.05 FS, never zero.
     - The three-chain form is in the logic now. The search and its calibration_loss bench are not built yet and are listed as pending.
   * - R3
     - A standard PMOS pair at ss, -40 C with a 0.45 V input common mode has -0.05 to +0.07 V of tail headroom.
     - Blocker
     - pfet_01v8_lvt input pairs with L of 0.35 um or more. Every current source keeps abs(VDS) at least abs(VDSAT) + 0.1 V at ss_cold.
     - ota1_dc prints the least headroom from a transient at every corner, held at 0.1 V by the project row ota1_headroom. int1_step runs at ss_cold.
   * - R4
     - With all four OTAs at 36 dB, calibrated quantisation plus leakage falls to 75.6 to 76.8 dB and the total below 72 dB.
     - Major
     - OTA2 and OTA3 hold at least 45 dB over their own swing at every corner.
     - ota_loops prints the OTA2 and OTA3 gains at every corner, held at 45 dB by the project rows ota2_gain and ota3_gain. The model that takes them is not built yet.
   * - R5
     - Standard-Vt transmission gates at ss, -40 C conduct only below threshold between 0.85 and 1.0 V.
     - Major
     - lvt devices in every gate that passes 0.6 to 1.2 V, sized so that worst on-resistance times capacitance is at most 1/7 of the phase at ss_cold.
     - The tgate bench sweeps the passed level from 0.4 to 1.2 V at every corner, and the project row switch_rc holds the ratio at 1/7.
   * - R6
     - In phase 1 the loops cross over 1.37 (INT1) and 2.6 (INT3) times higher than in phase 2, so 55 degrees becomes 46 and 29 degrees.
     - Minor
     - Compensation is sized for the larger loop gain, and the hold-phase margin is held at 45 degrees.
     - ota1_loop and ota_loops print the hold-phase margins beside the integration-phase rows, held at 45 degrees by the project rows ota1_hold_margin and hold_margin.
   * - R7
     - The plan's own lines sum to 74.9 dB at tt against the 76 dB stretch row.
     - Minor
     - The stretch budget takes 78 dB thermal and 85 dB distortion.
     - The model bench at tt, not built yet.
   * - R8
     - Five modulator runs, 40 mismatch samples, four model runs, the decks and the faults come to 110 to 235 core-minutes against 240.
     - Minor
     - CI is budgeted by run count, mismatch samples run their block analyses in one ngspice start, and faults aim at block decks or the model.
     - The modulator run time is recorded at each corner in the design notes.
   * - R9
     - With 2 ns non-overlap and 1 ns bottom-plate delay at ff_cold, the window at ss_hot is 37.4 ns, not 40 ns.
     - Minor
     - Only the falling edges of the bottom-plate phases are delayed. Non-overlap plus twice the delay stays within 9 ns at ss_hot.
     - The clkgen bench prints the non-overlap, the window and the non-overlap plus twice the delay at every corner, held by the project rows clock_nonoverlap, clock_window and clock_budget.
   * - C1
     - Sinc5/32 is 3 dB down at about 64 kHz and 19.6 dB down at 156.25 kHz. SNDR read on dout understates in-band white noise by about 3.7 dB and first-order leakage by about 8 dB, so a modulator limited to 69 dB by thermal noise reads 72.7 dB.
     - Major
     - Every SNDR figure is computed from the full-rate cancelled word, integrated flat to 156.25 kHz, with a tone whose third harmonic lies in the band.
     - The rule is part of the model bench's description. The model is not built yet, so the case stands on the pending list.
   * - C2
     - A stuck y2, or swapped y1 DAC wires in INT3, leaves a DC conversion within 0.1 % FS, so the conversion and agreement rows pass with a dead second stage.
     - Major
     - The modulator bench checks each cycle's step of INT1 to INT4 against its difference equation, with the bits the comparators gave, and each bit against the sign of the integrator it quantises.
     - The modulator bench prints step_err_max_pct and bit_errors at every corner, held by the project rows step_check (2 % of Vr) and bit_check (none). Its post-processing tests plant a stuck y2, a flipped DAC bit and a halved gain in ideal bit streams. No transistor run with a dead second stage has been made.
   * - C3
     - If phase 1 were made from clk high, the bits would change just after the rising edge that also captures them, and the capture would race the comparators.
     - Major
     - Phase 2 is made from clk high. The comparators decide when phase 2 ends, so the bits change after the falling edge and the logic captures them on the rising edge. The flow constrains y1 and y2 with the comparator's simulated least and greatest delays.
     - The modulator bench prints capture_margin_ns, the least time between a change of y1 or y2 and the nearest rising clock edge, held at 20 ns or more by the project row capture_margin at every corner. The flow script is not built yet, so its input constraint stands on the pending list.
   * - C4
     - Only INT1 has a settling bench. INT2 transferring 10 % too little charge at ss_hot leaves 0.1 (1 - z^-1)^2 E1 in the output and takes the total to about 69.6 dB, unseen by the conversion row.
     - Major
     - Full-scale step benches for INT2 to INT4 with their real switches and loads at every corner, whose linear and slewing errors feed the model.
     - int_steps runs INT2 to INT4 in a chain with their real switches, clocks, comparators and loads at every corner, and prints each one's transfer error and its settling at 40 ns. The project rows int_transfer, int2_transfer and int_settling hold the transfer errors at 1 % (INT2 at 0.5 %) and the settling at 0.5 %. Feeding these errors into the model waits for the model.
