Crossing corners
================

The five corners of the specification pair slow silicon with low supply and fast silicon with high supply. Before the corners count as closed, every block bench also runs once at the crossings that the specification's ranges allow, outside CI. The corners are in ``benches/crossings.toml``, and ``make crossings`` runs every bench at each of them through ``tools/crossings.py``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_highv_cold
     - ss
     - 1.98 V
     - -40 C
     - low
   * - ff_lowv_hot
     - ff
     - 1.62 V
     - 105 C
     - high
   * - sf_lowv_hot
     - sf
     - 1.62 V
     - 105 C
     - low
   * - sf_highv_cold
     - sf
     - 1.98 V
     - -40 C
     - high
   * - fs_highv_cold
     - fs
     - 1.98 V
     - -40 C
     - low
   * - tt_passives_high
     - tt
     - 1.8 V
     - 27 C
     - high
   * - tt_passives_low
     - tt
     - 1.8 V
     - 27 C
     - low

The passives go against the transistors wherever the locked corners pair them the other way. fs at 1.62 V and 105 C is the locked corner fs_hot and is not repeated here.

Results
-------

The run of 23 December 2026 (``make crossings`` on commit 86d3035, 63 bench runs, 5.2 minutes on five threads beside one sine run) met every row at every crossing corner but one: the OTA1 cascode margin reads 0.0498 V at ff_lowv_hot against 0.05 V, the same PMOS cascodes at the +0.36 V swing end that miss the row at the locked corner fs_hot (0.046 V). The row stays open in signoff/pending with both figures. ota1 and int1_sc were simulated from their extraction, OTA1 with its fingers merged, and every other cell from its schematic. The table gives the worst value of each row over the seven corners. The modulator bench does not run here: its 200-cycle run is a whole-circuit test, and it runs at the five locked corners in CI.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst over the crossings
     - Where
   * - ota1_gain, ota1_gain_rule
     - at least 50 dB, 53 dB
     - 55.87 dB
     - ff_lowv_hot
   * - ota1_headroom
     - at least 0.1 V
     - 0.107 V
     - sf_highv_cold
   * - ota1_cascode_margin
     - at least 0.05 V
     - 0.0498 V, missed
     - ff_lowv_hot
   * - ota1_phase_margin
     - at least 55 deg
     - 76.7 deg
     - fs_highv_cold
   * - ota1_hold_margin
     - at least 45 deg
     - 76.1 deg
     - fs_highv_cold
   * - int1_settling
     - at most 0.1 %
     - 0.027 %
     - tt_passives_high
   * - loop_phase_margin
     - at least 55 deg
     - 90.4 deg
     - fs_highv_cold
   * - cm_loop_phase_margin
     - at least 45 deg
     - 88.5 deg
     - sf_highv_cold
   * - hold_margin
     - at least 45 deg
     - 81.8 deg
     - ss_highv_cold
   * - ota2_gain, ota3_gain
     - at least 45 dB
     - 49.7 dB, 53.2 dB
     - ff_lowv_hot
   * - int_transfer, int2_transfer
     - at most 1 %, 0.5 %
     - 0.59 %, 0.47 %
     - fs_highv_cold, ff_lowv_hot
   * - int_settling
     - at most 0.5 %
     - 0.17 %
     - ff_lowv_hot
   * - clock_nonoverlap, clock_window, clock_budget
     - at least 2 ns, at least 40 ns, at most 9 ns
     - 2.45 ns, 45.2 ns, 6.15 ns
     - fs_highv_cold, sf_lowv_hot, sf_lowv_hot
   * - switch_rc
     - at most 1/7 of the phase
     - 0.032
     - sf_lowv_hot
   * - comparator_resolve, comparator_delay
     - none wrong, at most 5 ns
     - 0, 0.77 ns
     - every corner, sf_lowv_hot

Every run's figure is in the generated table below.

.. include:: crossings_table.rst
