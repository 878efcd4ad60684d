# scree-cascade

scree-cascade is a fourth-order 2-2 cascade switched-capacitor sigma-delta modulator on the open SKY130 kit, for digitising phase current and vibration in a motor-drive chip. It samples at 10 MHz with an oversampling ratio of 32 and targets 72 dB SNDR in a 156.25 kHz band from a 1.62 to 1.98 V supply over -40 to 105 C. Finite first-OTA gain moves the first stage's noise-transfer poles off z = 1, so the noise-cancellation filter of the logic has a calibrated pole, H2 = (1 - p z^-1)^2 with p = 1 - 0.001k, and the logic finds k at power-up.

```
   inp/inn ->[INT1]->[INT2]-+->[CMP1]-- y1 --+
      ^ DAC   ^ DAC         |                |
      +-------+---- y1 -----+                +->[modulator_logic: H1 = z^-2, H2(k), d0, d1,
                            | I2 (g3)        |   sinc5/32 -> dout, sinc3/32 -> dfast]
                            v                |
                y1 (g3') ->[INT3]->[INT4]-+->[CMP2]-- y2 --+
                y2 (g3'')-^  y2 (g4')-^
   clk ->[clkgen]-> p1, p1d, p2, p2d and inverses to every switch
   ibias ->[bias]-> cascode and tail biases, OTA input common mode
```

## Results

The figures below come from one CI run of `.ci/run` on a clean clone of commit db37100, on 23 December 2026 (ngspice 45, the kit's combined models, one thread a run). ota1 and int1_sc, the drawn first integrator, were simulated from their capacitance-only extraction, and every other cell from its hand-written SPICE with junction areas and estimated wire loads. "Model" means the real-number model of `model/`, with its parameters from block benches that the same bench ran at the same corner (extracted first integrator). The value is the worst over the corners the row names (tt, ss_hot, ss_cold, fs_hot, ff_cold), and the corner column gives where it fell. The datasheet, [`doc/datasheet.rst`](doc/datasheet.rst), gives the ports, the power-up sequence and every row at every corner, with the main plots.

| Figure | Limit | Value | Worst corner | Source |
|---|---|---|---|---|
| Calibrated SNDR, -6 dBFS tone, 156.25 kHz | at least 72 dB | 72.25 dB (72.25 to 74.28) | fs_hot | model |
| Calibrated SNDR at typical (stretch) | 76 dB | 73.10 dB, missed | tt | model |
| Calibrated SNDR with the first OTA forced to 36 dB | at least 72 dB at ss_hot | 72.22 dB | ss_hot | model |
| Share of 40 mismatch samples with calibrated SNDR of 70 dB or more | at least 0.95 | 1 (40 of 40, 72.24 to 73.39 dB) | ss_hot | model, block benches of each sample |
| Cycles from reset release to cal_done | at most 65,535 | 61,602 | every corner | model and logic |
| Calibrated SNDR below that of the best code of a noiseless search | at most 0.5 dB | 0.07 dB | ss_cold | model and logic |
| OTA1 DC gain over +-0.72 V differential | at least 50 dB | 54.66 dB | fs_hot | extracted |
| OTA1 phase margin, integration-phase load | at least 55 deg | 81.9 deg | ff_cold | extracted |
| First integrator settling, 40 ns after a full-scale step | at most 0.1 % | 0.087 % | fs_hot | extracted |
| Least loop phase margin of OTAs 2 to 4 | at least 55 deg | 88.1 deg | ff_cold | schematic |
| Least common-mode loop phase margin of OTAs 1 to 4 | at least 45 deg | 87.2 deg | ff_cold | extracted OTA1, schematic OTAs 2 to 4 |
| Cycle-200 sinc3 word against a +0.5 FS DC input | at most 1 % FS | 0.220 % FS | ff_cold | transistors, extracted first integrator |
| Cycle-200 sinc3 word against -0.5 and +0.5 FS at tt | at most 1 % FS | 0.177 % FS | tt, +0.5 FS | transistors, extracted first integrator |
| Model against transistors, cycle-200 sinc3 word | at most 1 % FS | 0.195 % FS | ss_cold | model and transistors |
| Start-up, cycles until every OTA output common mode stays within 50 mV | at most 64 | 36 | ss_cold | transistors, extracted first integrator |
| Power of modulator, clock generator and bias | at most 2.6 mW at tt | 1.252 mW | tt | transistors, extracted first integrator |
| Failed checks of the logic bench, checks made, unknown outputs after reset | 0, at least 1, 0 | 0, 15, 0 | | logic with the model, Icarus |
| Routed logic: DRC and antenna violations, setup and hold slack at the slow and fast corners with 5 % derate | 0, at least 0 ns | 0, 33.06 ns, 0.198 ns | | OpenROAD flow on sky130_fd_sc_hd |

The drawn first integrator is also judged in `signoff/int1.toml` (same run): zero DRC errors in KLayout and Magic, an LVS match and a capacitance-only extraction of both cells, and the layout fault caught by LVS. Its settling row reads 0.087 % at fs_hot there too, but stays open, because the bench's bias, clock and switch cells are not drawn and signoff counts such a run as the schematic's.

The same run holds the plan's design rules and the review cases as rows of the project's own, all met: OTA1 gain rule 54.66 dB (53 dB), current-source headroom 0.105 V, OTA1 hold-phase margin 75.8 deg, OTAs 2 to 4 hold-phase margin 74.8 deg, OTA2 and OTA3 gains 51.1 and 56.7 dB, integrator steps against their difference equations 0.43 % of Vr, the model's equations run one cycle from the transistors' states 0.45 % of Vr (1 %), no decision against the sign of its integrator, 41.7 ns from a bit change to the capturing edge, INT2 to INT4 transfer 0.72 % and settling 0.26 %, non-overlap 2.31 ns, transfer window 44.8 ns, non-overlap plus bottom-plate delays 6.77 ns, switch RC 0.091 of the phase, no wrong comparator decision on +-1 mV and 2.31 ns decision time, and in 40 mismatch samples OTA1 gain of 55.07 dB or more and no wrong comparator decision. The three planted faults (OTA2 cascode bias, a doubled INT2 sampling array, an unsigned register in the k search) each failed their row.

Noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The first integrator's thermal term is 72.9 to 75.2 dB over the corners, and it, not quantisation or leakage, sets the SNDR. The margin on the 72 dB row is 0.25 dB at fs_hot, so the noise estimate carries the row; the design notes say where the noise comes from.

In that run the bench times, summed over their runs in seconds of one thread, were: mismatch 7,213 (40 samples), modulator 3,853 (6 runs), flow 1,535 (on two threads, 25.6 minutes wall), model 854 (5), ota_loops 601, int1_step 324, int_steps 243, ota1_dc 193, comparator 127, ota23_dc 69, clkgen 53, logic 43, ota1_loop 23 and tgate 2. The whole run took 52.6 minutes and 242 core-minutes of user time on a machine shared with other runs, over the 30-minute and 200-core-minute targets. The mismatch samples and the modulator bench have since dropped the block benches that their figures barely use, and the flow maps multipliers without the Kogge-Stone adders and routes on four threads; a run after those changes is not recorded in this file.

Rows that are not met, and every part not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Using it

You need the machine image's tools: ngspice 45 with its XSPICE code models and the d_cosim Icarus shim (`ivlng.so`), Icarus Verilog 13, Verilator, Yosys with read_slang, Magic, Netgen and KLayout, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, the sky130A kit under `PDK_ROOT`, Python 3.11 with `venv`, and `signoff`, the sign-off tool that the project needs. `make` creates `build/venv` from `requirements.txt` by itself, and `.ci/run` also installs the Debian packages that the project uses.

Run the tests that CI runs:

    make test

Run the self-checking logic bench, which drives the logic with the real-number model and runs its reset test in Icarus (about 20 seconds), and print its checks:

    make logic

Run one bench at one corner while designing, for example:

    make bench BENCH=ota1_dc CORNER=ss_cold

Other targets: `make model` runs the block fixtures and the calibrated model at one corner (`CORNER=tt` by default, about 3 minutes), `make modulator` runs the 200-cycle transistor modulator at typical with the model beside it (about 10 minutes), `make flow` takes the logic through the stock OpenROAD flow (about 15 minutes on four threads), `make datasheet-plots RUN=...` draws the datasheet's model plots from a `make model` run, `make layout` draws the first integrator into `build/gds`, `make layout-png` renders the pictures in `doc/img` (with the klayout module of `$PYTHON_EXE`), and `make crossings` runs every block bench at the crossing corners and writes `doc/crossings_table.rst` (about 15 minutes on 8 cores, outside CI).

`signoff run signoff/modulator.toml` judges the whole design over the five corners, and `signoff run signoff/int1.toml` judges the drawn first integrator (DRC, LVS, extraction and its settling row). The last line of each run decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, `signoff/pending`, which CI prints.

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | One leaf cell a file (bias, clkgen, ota1, ota2, ota3, comparator, tgate, int1_sc) and the parents int2, int3, int4 and modulator |
| `layout/` | `int1.py`, the gdstk script that draws ota1 and int1_sc from their netlists, and `render.py`, which renders the pictures |
| `benches/` | ngspice decks of the benches, the crossing corners, the logic's Icarus testbench and its d_cosim wrapper |
| `rtl/` | `modulator_logic`, the cancellation filter, the decimators and the power-up search of k |
| `model/` | The real-number SystemVerilog model of the analog part and its Verilator testbench with the logic |
| `flow/` | The OpenROAD flow settings and constraints of the logic, with the comparator-timed input delays that `tools/comparator_delays.py` generates |
| `gmid/` | gm/ID tables of the four core devices, generated by `make gmid` (`tools/gmid.py`) |
| `tools/` | gm/ID sweeps, the wire-load rule, the parameter script and the model's parameter map, the model, modulator, mismatch, logic and flow benches, the datasheet plots, the crossing runs |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `doc/` | The datasheet, the design review table, the design notes, the crossing runs and the pictures |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |

Sizes come from the gm/ID tables, and the reason for each size is written beside the device. Every net of a schematic cell carries an estimated wire load of 1 fF plus 0.5 fF for each device terminal on it, written by `tools/wireload.py`, which `make build` checks. The drawn cells, ota1 and int1_sc, carry none: they are simulated from their extraction.
