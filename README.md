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

The figures below come from the CI run of commit b9881ca on a clean clone on 23 December 2026 (ngspice 45, the kit's combined models, one thread a run), which ended SIGNOFF OPEN for both configurations: every row that failed is on the pending list. That run took 29.5 minutes on 8 cores and 187.7 core-minutes, inside the 30 minutes and 200 core-minutes that CI is held to, but the two runs before it with the same benches took 31.2 and 31.5 minutes, so the limit has no margin and stays open in `signoff/pending`. ota1 and int1_sc, the drawn first integrator, were simulated from their capacitance-only extraction, OTA1 with its parallel fingers merged, and every other cell from its hand-written SPICE with junction areas and estimated wire loads. "Model" means the real-number model of `model/`, with its parameters from block benches that the same bench ran at the same corner. The datasheet gives every row at every corner from the same run.

| Figure | Limit | Value | Corner | Source, run |
|---|---|---|---|---|
| Calibrated SNDR, -6 dBFS tone, 156.25 kHz | at least 72 dB (74 dB as a project row) | 75.70 dB, 74.98 dB | tt, fs_hot | model, model bench |
| Calibrated SNDR at typical (stretch) | 76 dB | 75.70 dB, missed | tt | model, model bench |
| Calibrated SNDR in 40 mismatch samples | at least 70 dB in 95 % | 74.64 to 75.76 dB, all 40 | ss_hot | model and block benches of each sample |
| First integrator's thermal term (2kT/Cs and the charge trapped on Cs, from .noise) | at least 78 dB at tt, 76 dB | 78.46 dB, 77.71 dB | tt, fs_hot | model with extracted OTA1, model bench; an estimate |
| Calibrated SNDR with the first OTA forced to 36 dB | at least 72 dB | 74.62 dB | ss_hot | model, model bench |
| The plan's R4 case (36 dB first OTA, OTAs 2 to 4 at 45 dB) | listed case | 74.44 dB, 73.46 dB | tt, fs_hot | model, model bench |
| Calibration loss, noisy and noiseless record | at most 0.5 dB | 0.016 dB; 1.37 dB, open | tt | model, model bench |
| OTA1 DC gain at the swing limits | at least 53 dB (rule) | 54.83 dB | fs_hot | extracted, ota1_dc |
| OTA1 current-source headroom | at least 0.1 V | 0.105 V | ff_cold | extracted, ota1_dc |
| OTA1 cascode margin | at least 0.05 V | 0.046 V, open | fs_hot | extracted, ota1_dc |
| OTA1 phase margin | at least 55 deg | 76.9 deg | ff_cold | extracted, ota1_loop |
| First integrator settling, 40 ns after a full-scale step | at most 0.1 % | 0.037 % | ss_cold | extracted OTA1 and int1_sc, int1_step |
| Start-up on the raw common mode | at most 64 cycles | 40 | ss_cold | transistors, modulator bench |
| Power of modulator, clock generator and bias | at most 2.6 mW | 1.955 mW | tt | transistors, modulator bench |
| Model replay residual against the ideal equations' | at most 0.5 | 0.228 | fs_hot | model and transistors, modulator bench |
| INT1 and INT2 leak and gain, transistors against the model's replay | at most 1 | 1.108, open | fs_hot | model and transistors, modulator bench |
| Routed logic: violations, setup and hold slack | 0, at least 0 ns | 0, 3.69 ns, 0.208 ns | slow and fast Liberty | OpenROAD flow |

The drawn first integrator is clean in DRC (KLayout and Magic) and LVS and is extracted in `signoff/int1.toml` (signoff run of the same CI run). Its settling row stays open there, because the bench's bias, clock and switch cells are not drawn and signoff counts such a run as the schematic's.

Noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The design notes give the four first-OTA designs that were tried for it. The common-mode rows of cm_steps, the OTA1 cascode margin at fs_hot, the noiseless calibration loss at tt, INT2's leak agreement at fs_hot and the stretch row are not met, and `signoff/pending` gives each with its figure. The long transistor sine check of the model is recorded in doc/sine_check.rst.

Rows that are not met, and every part not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Using it

You need the machine image's tools: ngspice 45 with its XSPICE code models and the d_cosim Icarus shim (`ivlng.so`), Icarus Verilog 13, Verilator, Yosys with read_slang, Magic, Netgen and KLayout, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, the sky130A kit under `PDK_ROOT`, Python 3.11 with `venv`, and `signoff`, the sign-off tool that the project needs. `make` creates `build/venv` from `requirements.txt` by itself, and `.ci/run` also installs the Debian packages that the project uses.

Run the tests that CI runs:

    make test

Run the self-checking logic bench, which drives the logic with the real-number model and runs its reset test in Icarus (about 20 seconds), and print its checks:

    make logic

Run one bench at one corner while designing, for example:

    make bench BENCH=ota1_dc CORNER=ss_cold

Other targets: `make model` runs the block fixtures and the calibrated model at one corner (`CORNER=tt` by default, about 3 minutes), `make modulator` runs the 200-cycle transistor modulator at typical with the model beside it (about 10 minutes), `make flow` takes the logic through the stock OpenROAD flow on every core (about 11 minutes on four threads), `make datasheet-plots RUN=...` draws the datasheet's model plots from a `make model` run, `make layout` draws the first integrator into `build/gds`, `make layout-png` renders the pictures in `doc/img` (with the klayout module of `$PYTHON_EXE`), and `make crossings` runs every block bench at the crossing corners and writes `doc/crossings_table.rst` (about 5 minutes on 8 cores, outside CI).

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

Sizes come from the gm/ID tables, and the reason for each size is written beside the device. Every net of a schematic cell carries an estimated wire load of 1 fF plus 0.5 fF for each device terminal on it, written by `tools/wireload.py`, which `make build` checks. The drawn cells, ota1 and int1_sc, carry none: they are simulated from their extraction, OTA1 with its parallel fingers merged into one instance each by `tools/merge_fingers.py`, which `make layout` runs.
