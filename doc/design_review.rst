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
     - The logic tests compare dout and dfast bit for bit with an integer reference. The logic bench checks that dout's SNDR on the ideal model is at least the full-rate figure less 1 dB (98.6 against 86.6 dB), and the model bench computes every SNDR from the full-rate word.
   * - R2
     - Trying one pole code after another on sinc3 words picked codes from -29 to +31, with losses up to 17.8 dB.
     - Blocker
     - Every code is scored on the same bits through three sinc5/32 chains (Y0, U, V) and a quartic cost over 1,900 words. The search input is 0.05 FS, never zero.
     - The search is in the logic. The model bench runs it at every corner and at 36 dB first-OTA gain against an exhaustive noiseless search (calibration_loss, worst 0.07 dB at ss_cold in the CI run of db37100), and the logic bench checks its pick at 36, 42 and 50 dB and two seeds.
   * - R3
     - A standard PMOS pair at ss, -40 C with a 0.45 V input common mode has -0.05 to +0.07 V of tail headroom.
     - Blocker
     - pfet_01v8_lvt input pairs with L of 0.35 um or more. Every current source keeps abs(VDS) at least abs(VDSAT) + 0.1 V at ss_cold.
     - ota1_dc prints the least headroom from a transient at every corner, held at 0.1 V by the project row ota1_headroom. int1_step runs at ss_cold.
   * - R4
     - With all four OTAs at 36 dB, calibrated quantisation plus leakage falls to 75.6 to 76.8 dB and the total below 72 dB.
     - Major
     - OTA2 and OTA3 hold at least 45 dB over their own swing at every corner.
     - ota23_dc measures the OTA2 and OTA3 gains at every corner, held at 45 dB by the project rows ota2_gain and ota3_gain, and the model takes them with the measured transfer ratios of all four integrators. sndr_gain36 reads 72.2 dB at ss_hot. A run with OTAs 2 to 4 at the 45 dB floor was not made.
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
     - The model bench at tt prints noise_db (73.9 dB) and hd3_dbc (-96 dBc) beside sndr_db. The stretch row is missed at 73.1 dB, because the thermal term falls short of the 78 dB budget.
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
     - The model bench computes SNDR from the full-rate word flat to 156.25 kHz with a -6 dBFS tone at bin 101 of 65,536 (15.4 kHz), whose third harmonic is in band.
   * - C2
     - A stuck y2, or swapped y1 DAC wires in INT3, leaves a DC conversion within 0.1 % FS, so the conversion and agreement rows pass with a dead second stage.
     - Major
     - The modulator bench checks each cycle's step of INT1 to INT4 against its difference equation, with the bits the comparators gave, and each bit against the sign of the integrator it quantises.
     - The modulator bench prints step_err_max_pct and bit_errors at every corner, held by the project rows step_check (2 % of Vr) and bit_check (none). Its post-processing tests plant a stuck y2, a flipped DAC bit and a halved gain in ideal bit streams. No transistor run with a dead second stage has been made.
   * - C3
     - If phase 1 were made from clk high, the bits would change just after the rising edge that also captures them, and the capture would race the comparators.
     - Major
     - Phase 2 is made from clk high. The comparators decide when phase 2 ends, so the bits change after the falling edge and the logic captures them on the rising edge. The flow constrains y1 and y2 with the comparator's simulated least and greatest delays.
     - The modulator bench prints capture_margin_ns, held at 20 ns or more by the project row capture_margin at every corner. The flow constrains y1 and y2 from the falling clock edge with the comparator bench's least and greatest decision times plus the clock generator's strobe delay (2.89 and 8.00 ns, flow/io_delays.sdc, generated by tools/comparator_delays.py).
   * - C4
     - Only INT1 has a settling bench. INT2 transferring 10 % too little charge at ss_hot leaves 0.1 (1 - z^-1)^2 E1 in the output and takes the total to about 69.6 dB, unseen by the conversion row.
     - Major
     - Full-scale step benches for INT2 to INT4 with their real switches and loads at every corner, whose linear and slewing errors feed the model.
     - int_steps runs INT2 to INT4 in a chain with their real switches, clocks, comparators and loads at every corner, and prints each one's transfer error and its settling at 40 ns. The project rows int_transfer, int2_transfer and int_settling hold the transfer errors at 1 % (INT2 at 0.5 %) and the settling at 0.5 %, and the model takes the transfer ratios of INT2 to INT4 from it. The planted fault that doubles INT2's sampling array fails sndr_gain36.

Review of the first cut
-----------------------

The first-cut netlists, benches, post-processing, logic and documents were read, and short benches were run at single corners. Findings F1 to F12 came with a failing case each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - OTA1's gain at fs, 1.62 V, 105 C was 48.9 dB, below the specification's 50 dB.
     - Blocker
     - fs_hot is a fifth corner of every row. OTA1 was resized for at least 53 dB on the schematic at every corner (see the design notes, "OTA1 gain at the swing limits").
     - ota1_dc at five corners, held at 53 dB by the project row ota1_gain_rule and at 50 dB by the locked row ota1_gain on the extracted OTA. The crossing runs (Crossing corners).
   * - F2
     - ota1_dc took the slope over 0.66 to 0.73 V, so its figure was the gain near 0.69 V.
     - Blocker
     - The slope is taken over 20 mV segments centred on 0, +-0.36 and +-0.72 V. A servo places each segment on its target, and no gain is printed when a centre is more than 5 mV off.
     - ota1_dc prints the centres beside the gains.
   * - F3
     - OTA2 and OTA3 gains came from AC with an ideal common-mode point, which leaves out the switched CMFB capacitor's load.
     - Major
     - The gains are read by transient with the switched-capacitor CMFB and the next stage's switched sampling network running, from the last 7 ns of each phase.
     - ota23_dc, held at 45 dB by the project rows ota2_gain and ota3_gain.
   * - F4
     - The headroom rule was read at the quiescent level only.
     - Major
     - Headroom is read at zero and at both swing ends, against the vdsat of the bias replicas, and the cascodes' margins are printed beside the current sources'.
     - ota1_dc, held at 0.1 V by the project row ota1_headroom at every corner.
   * - F5
     - The comparator bench drove 1 mV from an ideal source into lumped loads.
     - Major
     - Each comparator is driven through the output impedance of OTA2 into the real DAC steering gates, and decides +-1 mV about its own trip point, whose offset is printed.
     - comparator bench at every corner and in each mismatch sample (project rows comparator_resolve and comparator_mismatch).
   * - F6
     - The modulator deck ran at the default reltol.
     - Major
     - A run at reltol = 1e-4 was compared with the default (design notes, "Modulator tolerance").
     - Recorded run at tt.
   * - F7
     - Start-up sampled each common mode once a cycle, so an excursion inside phase 1 was missed.
     - Major
     - Start-up is judged on the continuous waveform, and the clock period and edges are read from the simulated clock.
     - tests/test_modulator_post.py (a phase-1 excursion, a stretched clock cycle).
   * - F8
     - Settling took its final value 6.6 ns after the 40 ns point, and no step ended at the swing limit.
     - Minor
     - int1_step stretches phase 2 of each measured cycle to 150 ns and int_steps to 200 ns, and both read the final value at its end. INT1 takes steps of 0.075, 0.15 and 0.3 V and INT2 five steps of 0.15 to 0.51 V, with full-scale steps ending at +0.72 and -0.72 V.
     - int1_step and int_steps at every corner, and in each mismatch sample.
   * - F9
     - The README's make test failed on a fresh machine.
     - Major
     - make creates the Python environment itself, and .ci/run calls the README's two commands.
     - .ci/run on a clean clone with an empty HOME.
   * - F10
     - The logic tests passed with shortened sinc5 chains and a truncated k product.
     - Major
     - Full-scale streams, extreme k and a direct H2 reference.
     - tests/test_logic.py checks full-scale and worst-case streams at k = -32 and 31 bit for bit against a direct H2 reference, and the leaky-stage answer (95.7, 75.3 and 69.4 dB at k = 10, 0 and -10). The logic bench checks dout against its own direct reference at four codes.
   * - F11
     - Scaling, latency and the valid pulse of dout and dfast were written nowhere.
     - Major
     - A ports table of the logic.
     - The datasheet's logic ports and output words tables, with widths, full scales, update edges, the valid pulse and the droop. The design notes correct the latency to z^-6 at the logic.
   * - F12
     - rst_n released 1,322 flops asynchronously, and the three word-rate multipliers took 29 % of the area.
     - Minor
     - A two-flop reset synchroniser and one shared multiplier.
     - Both are in the logic. The logic bench's Icarus reset test finds no unknown output, and the routed logic has no violation and no negative slack.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The cycle-200 agreement row barely depends on the model: A1 must fall to 28 dB before it moves by 1 %.
     - Major
     - A project row replays the transistor run's input and bits through the model's integrator equations from cycle 100 to 200.
     - The modulator bench runs the model's equations one cycle from the transistors' own states over cycles 100 to 200 (replay_check, 0.45 % of Vr at most, against 1 %) and prints INT1 and INT2 leak and gain fitted from the run beside the block benches'.
   * - P2
     - One circuit holding every fixture simulates all of them in every transient, 211 to 590 core-minutes for 40 samples.
     - Blocker for the CI budget
     - Each fixture runs in its own ngspice start, one after another, in tools/params.py.
     - The mismatch bench took 155 s of one thread a sample, 103 core-minutes for 40, in the CI run of commit c1f2a9b.
   * - P3
     - A deck's post script gets no $SIGNOFF_HEADER, so the modulator deck cannot run the parameter script.
     - Major
     - The modulator bench becomes a command bench that lists its cells.
     - The modulator bench is a command bench that lists its cells and prints model_err_pct_fs (0.195 % FS at most).
   * - P4
     - OTA noise integrated over the band alone misses folding, 10.3 dB more in band.
     - Major
     - .noise integrated over the closed-loop band in each phase, 1/OSR of it in band, plus the in-band 1/f part.
     - int1_noise integrates OTA1's output noise in the transfer phase above and inside the band, and the model takes the first over 32 and the second whole. Only the first integrator's OTA is simulated, and the others carry kT/C (pending as model_noise_ota2_ota3).
   * - P5
     - The model's only nonlinearity was A(v), so a circuit with HD3 of -78 dBc would pass.
     - Major
     - A level-dependent transfer error fitted to steps of three or more sizes up to the swing limit.
     - The model fits an odd polynomial to the steps of int1_step and int_steps, keeping the cubic where it stands out of the scatter, and prints hd3_dbc (-95.6 dBc at most).
   * - P6
     - Multiplying the measured transfer ratio by b(A) counts the finite-gain error twice.
     - Minor
     - The model takes the measured ratio in place of b(A).
     - The model's integrator takes transfer_1 from the step benches and the leak alone from A. The forced 36 dB run rescales the ratio by the finite-gain factors.

Review of the drawn first integrator, the model and the logic
-------------------------------------------------------------

The drawn first integrator, the model and its benches, and the logic, flow and documents were read after a whole CI run of commit e98ffa0, and single runs were made of OTA1's .noise with a per-device summary, of the model with changed parameters and of an independent SNDR script on the model's bits. Findings D1 to D14 came with a failing case each. D5, D6 and D12 to D14 belong to the next round of work, with the drawn bias, clock and switch cells.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The 72 dB row held by 0.25 dB, set by the first integrator's noise (thermal term 72.9 dB at fs_hot); the four folding sinks gave 94 % of the in-band and 63 % of the wideband noise.
     - Blocker for margin
     - OTA1 resized for noise: long sinks at nine tenths of the tail, a wider pair at 150 uA a side, 1 pF of load a side.
     - int1_noise in the model bench at five corners and the rows noise_typical (78 dB at tt), noise_floor (76 dB) and sndr_margin (74 dB); the design notes give the four designs tried.
   * - D2
     - The noise conversion counted the phase-2 switches twice and the capacitance across Ci as grounded Cp.
     - Minor
     - .noise of the voltage across Cs, 2kT/Cs for phase 1 alone; Cp from capacitance to fixed nets only.
     - int1_noise and tools/model_params.py, with tests of both in tests/test_model_params.py.
   * - D3
     - Sinks below the tail current let the folding node of the side that takes the whole tail collapse on a large step, kicking the common mode by 44 to 60 mV.
     - Major
     - OTA1 sinks at nine tenths of the tail, OTA2 and OTA3 at the whole tail; start-up judged on the raw common mode.
     - cm_steps and its four rows, which stay open (signoff/pending); the startup row on the raw waveform.
   * - D4
     - The swing-end gain depended on two triode bias devices, and only the current sources' margin was held.
     - Major
     - A row on every OTA1 cascode, with vdsat from a copy of one finger of each device at its own voltages; the crossings rerun.
     - ota1_dc (ota1_cascode_margin, open at fs_hot, 0.046 V) and the crossing table of commit 86d3035 (0.0498 V at ff_lowv_hot, missed).
   * - D5
     - The drawn pair has no end dummies, the sinks are not common-centroid, and Ci of both sides is not interleaved.
     - Major
     - Next round, with the drawn bias, clock and switch cells.
     - Not covered yet.
   * - D6
     - The comparator bench drives an ideal source, not INT2 with INT3's sampling network.
     - Minor
     - Next round.
     - Not covered yet.
   * - D7
     - INT1's level-dependent transfer never reached the model, and transfers were read after stretched phases.
     - Major
     - Transfers fitted on ordinary 100 ns cycles at several start levels with a constant term; a long noiseless transistor sine run.
     - int1_step and int_steps with the cycle fit; ``make sine`` on commit 86d3035, recorded in doc/sine_check.rst: met at ss_hot, missed at tt by 2.78 dB beyond the 2 dB rule (signoff/pending).
   * - D8
     - The replay row scored the step error itself, and the leak fitted from the transistors had no constant term.
     - Major
     - The model's replay residual held at half that of the ideal equations; leak and gain fitted with a constant and held against the model's replay.
     - The modulator bench (replay_ratio, leak_gain_agreement); leak_gain_agreement is open at fs_hot, 1.108 against 1, on INT2's leak (CI run of commit 86d3035, signoff/pending).
   * - D9
     - At ss_cold the search picked k = 1 where the noiseless search finds 0, and the noiseless loss was not held.
     - Major
     - The search scores third differences; the noiseless loss is a row.
     - The model bench (calibration_loss_noiseless), open at tt, 1.37 dB against 0.5 dB at the bench's noise seed (CI run of commit 86d3035, signoff/pending); the design notes give the scatter over seeds.
   * - D10
     - The plan's R4 case, 36 dB first OTA with the others at 45 dB, read 71.91 dB and was recorded nowhere.
     - Major
     - A listed case of the model bench.
     - model.sndr_r4_db at every corner.
   * - D11
     - OTAs 2 and 3 added no noise in the model.
     - Minor
     - .noise of each, referred through its stage.
     - int23_noise in the model bench.
   * - D12
     - The logic bench's search checks cannot tell a search stuck at 0.
     - Major
     - Next round.
     - Not covered yet.
   * - D13
     - The routed logic's slow Liberty is 100 C and 1.60 V, and one path's margin was not stated.
     - Minor
     - Next round.
     - Not covered yet.
   * - D14
     - The README and datasheet quoted an older commit, and the datasheet missed several facts of the logic.
     - Major
     - Tables regenerated from one named CI run; next round for the datasheet's logic text.
     - The README's results name their run; the datasheet text is not covered yet.
