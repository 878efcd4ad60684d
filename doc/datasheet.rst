scree-cascade datasheet
=======================

scree-cascade is a fourth-order 2-2 cascade switched-capacitor sigma-delta modulator on the open SKY130 kit, with the logic that cancels its first stage's quantisation noise and decimates its output. It samples at 10 MHz with an oversampling ratio of 32, so its band is 156.25 kHz, and it runs from one 1.62 to 1.98 V supply over -40 to 105 C. It is meant for phase-current and vibration channels of a motor-drive chip.

Finite gain of the first OTA moves the first stage's noise-transfer poles off z = 1, so that first-order-shaped noise would leak past a fixed cancellation filter. The logic's filter therefore has a pole p = 1 - 0.001k whose signed six-bit code k the logic finds by itself after reset, while the system holds the input at a small DC level.

You receive hand-written SPICE netlists of every analog cell (``spice/``), the gdstk script that draws the first integrator (``layout/int1.py``), the synthesisable SystemVerilog logic (``rtl/modulator_logic.sv``) and a real-number SystemVerilog model of the analog part (``model/``) with which you can simulate the converter at system level.

Block diagram
-------------

::

   inp/inn ->[INT1]->[INT2]-+->[CMP1]-- y1 --+
      ^ DAC   ^ DAC         |                |
      +-------+---- y1 -----+                +->[modulator_logic: H1 = z^-2, H2 = (1 - p z^-1)^2,
                            | I2             |   k search, sinc5/32 -> dout, sinc3/32 -> dfast]
                            v                |
                y1 ------->[INT3]->[INT4]-+->[CMP2]-- y2 --+
                y2 -------^    y2 ---^
   clk ->[clkgen]-> two non-overlapping phases with delayed bottom-plate edges
   ibias ->[bias]-> tail, folding and cascode biases, OTA input common mode

The integrator gains are g1 = g1' = 0.25, g2 = 0.5, g2' = 0.25, g3 = 1, g3' = 0.375, g3'' = 0.25, g4 = 0.5 and g4' = 0.25, and the digital coefficients d0 = -2 and d1 = 2. The first integrator samples on 1 pF and integrates on 4 pF a side.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Condition
   * - Supply vdd
     - 1.62 to 1.98 V, one supply for the analog part
   * - Temperature
     - -40 to 105 C
   * - Clock clk
     - 10 MHz, 50 % duty, edges of 1 ns or less; the integrators transfer while clk is high
   * - References vrefp, vrefn
     - vcm + 0.3 V and vcm - 0.3 V, 0.6 V differential, from a low-impedance source
   * - Common mode vcm
     - 0.8 V
   * - Bias current ibias
     - 10 uA sunk into the bias generator
   * - Input inp, inn
     - common mode vcm; 0 dBFS is 0.6 V peak differential; the second stage overloads near -3 dBFS
   * - Calibration input
     - 0.05 of full scale DC (30 mV differential) from reset release until cal_done rises

Analog ports
------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - input
     - differential signal about vcm
   * - vrefp, vrefn, vcm
     - input
     - references, see above
   * - ibias
     - input
     - 10 uA into the cell
   * - clk
     - input
     - 10 MHz clock
   * - y1, y2
     - output
     - held comparator decisions, full swing, each to one logic input pin

Logic ports
-----------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Meaning
   * - clk
     - input
     - 1
     - the modulator clock; every register is clocked on its rising edge
   * - rst_n
     - input
     - 1
     - asserted low asynchronously, released through a two-flop synchroniser, so the logic acts from the third rising edge after rst_n rises
   * - y1, y2
     - input
     - 1
     - comparator decisions, retimed by two flip-flops
   * - k_force_en, k_force
     - input
     - 1, 6
     - use k_force (signed) and skip the search
   * - dout
     - output
     - 51 (46 significant)
     - sinc5/32 output, the converter's product word
   * - dout_valid
     - output
     - 1
     - one-cycle pulse with each new dout word
   * - dfast
     - output
     - 41 (36 significant)
     - sinc3/32 output of low latency, for over-current detection
   * - k
     - output
     - 6
     - the code in use, signed
   * - calibrating, cal_done
     - output
     - 1, 1
     - search under way, search finished

Output words
------------

Edges are counted from the first rising edge of clk after rst_n rises, starting at 1.

.. list-table::
   :header-rows: 1

   * - Word
     - Full scale (one unit of input, 0.6 V differential)
     - Update
     - Droop at 156.25 kHz
   * - dfast
     - 10^6 x 32^3
     - word m at edge 32 m + 34
     - 11.8 dB
   * - dout
     - 10^6 x 32^5
     - word m at edge 32 m + 37, with dout_valid high for that edge
     - 19.6 dB

The input reaches the comparators as z^-4 X and the logic's full-rate cancelled word as z^-6 X. A dout word covers the cancelled word up to the bits sampled 11 edges before its update. The full-rate word is Y = z^-2 Y1 + H2 (d1 Y2 - d0 z^-2 Y1), scaled by 10^6 so that it is exact in integers. dout's sinc5 droop shapes the noise in the top of the band, so an SNDR computed from dout reads higher than the converter's in-band SNDR, which this datasheet quotes from the full-rate word.

Power-up and calibration
------------------------

Hold rst_n low while the supply and references come up, and release it after the analog part has started, which takes at most 64 clock cycles from the supply ramp. With k_force_en low the logic then searches k, and calibrating is high. You must hold the input at 0.05 of full scale DC during the search. A noiseless one-bit loop at exactly zero input locks into a pattern, so do not use zero.

The search lets 16 words pass while the modulator and the filters settle, then accumulates the products of the third differences of the three decimated words from which dout is built, over 1,900 words. A third difference is a word less three times the word before, plus three times the one before that, less the third word back. The in-band power at each code is a quartic in k with those sums as coefficients. The logic evaluates it for k = -32 to 31 on one shared multiplier and keeps the least, and the first code found on a tie. The sum of the squared Y0 differences is the same for every code, so it is not accumulated, and the two sums that multiply k^2 share one accumulator. cal_done rises at edge 61,602, k is loaded at the next word boundary and stays until the next reset, and dout_valid stays low for 5 more words while the filters flush. With k_force_en high there is no search, calibrating and cal_done stay low, and dout_valid pulses from word 5.

Performance
-----------

The table gives every row of the specification and of the project's own design rules at each corner, from the CI run of commit b9881ca on 23 December 2026. The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 105 C), ss_cold (1.62 V, -40 C), fs_hot (fast NMOS and slow PMOS, 1.62 V, 105 C) and ff_cold (1.98 V, -40 C), with resistors and capacitors high at the slow corners and low at ff_cold. The source column says what was simulated. "Model" rows come from the real-number model, whose parameters the same bench took from block benches of the drawn and extracted first integrator and of the schematic cells at that corner. Rows of the modulator bench are 200-cycle transistor runs at +0.5 FS DC (and -0.5 FS at tt), and a cell gives the worst over the conditions or samples at that corner. The logic and flow rows are at no analog corner. sndr_typical is a stretch row that gates nothing, and it is missed.

.. include:: datasheet_table.rst

The main figures, in words: the calibrated SNDR at -6 dBFS is 74.98 to 77.04 dB over the corners (model), 74.62 dB with the first OTA forced to 36 dB at ss_hot, and 74.64 to 75.76 dB in 40 mismatch samples at ss_hot. Calibration ends at cycle 61,602 and costs at most 0.016 dB against the best code on the noisy record; on the noiseless record the code picked at tt loses 1.37 dB, which the project's row does not allow (signoff/pending). The modulator, clock generator and bias draw 1.95 mW at tt (transistors).

Noise is an estimate from .noise, because ngspice has no periodic noise analysis. For the first integrator, .noise of the voltage across each sampling capacitor in the transfer phase gives the charge that phase 2 leaves on it, with OTA1 and the phase-2 switches each counted once, and 2kT/Cs adds the sampling of phase 1; OTA1's in-band part, mostly 1/f, is taken whole. This thermal term is 77.71 to 79.66 dB over the corners (78.46 dB at tt; model bench with the extracted first integrator, same run), and it sets the SNDR, while HD3 lies under -98 dBc. OTAs 2 and 3 add their own .noise, referred through their stages and weighted by the noise shaping that follows them.

Plots
-----

The three model plots were drawn by ``tools/datasheet_plots.py``, which ``make datasheet-plots`` runs, from the parameters of the model bench at tt in the CI run of commit b9881ca, and the layout pictures by ``make layout-png`` (``layout/render.py``).

.. figure:: img/spectrum_tt.png

   Full-rate cancelled word at tt, -6 dBFS tone at 15.4 kHz after calibration (model). The dashed line is the band edge at 156.25 kHz.

.. figure:: img/sndr_level_tt.png

   SNDR in 156.25 kHz against input level at tt, at the code the search picked (model). The peak is 77.8 dB at -3 dBFS, and the second stage overloads above it.

.. figure:: img/code_sweep_tt.png

   In-band noise and distortion against the pole code on a noiseless -6 dBFS record at tt, with the code the search picked (model).

.. figure:: img/int1_sc_layout.png

   The drawn first integrator's capacitor array and switches (int1_sc, 159.2 x 188.6 um).

.. figure:: img/ota1_layout.png

   The drawn first OTA (ota1, 210.0 x 139.5 um).

Limitations
-----------

The first integrator is drawn and extracted. The other cells are simulated from their schematics with estimated wire loads. The settling row of the drawn integrator stays open in its own configuration for that reason, although it is met at every corner on the extraction. The 76 dB stretch figure is missed by 0.3 dB at tt: the first integrator's thermal term is 78.46 dB there, and the noise of integrators 2 to 4 takes the rest. The common-mode rows of cm_steps, the OTA1 cascode margin at fs_hot, the noiseless calibration loss at tt and the INT2 leak agreement at fs_hot are open. A 3-bit last-stage quantiser is not built. Every open item is listed with its reason in ``signoff/pending``.
