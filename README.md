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

All figures below come from one `signoff run signoff/modulator.toml` on 22 December 2026, on the circuits of this commit, simulated from the schematic (hand-written SPICE with junction areas and estimated wire loads, ngspice 45, the kit's combined models). The value is the worst over the corners the row names, and the corner column gives where it fell.

| Figure | Limit | Value | Worst corner | Source |
|---|---|---|---|---|
| Cycle-200 sinc3 word against a DC input of -0.5 and +0.5 FS | at most 1 % FS at tt | 0.031 % FS | tt, +0.5 FS | schematic |
| Cycle-200 sinc3 word against a +0.5 FS DC input | at most 1 % FS | 0.031 % FS (0.006 to 0.031) | tt | schematic |
| Start-up, cycles until every OTA output common mode stays within 50 mV | at most 64 | 24 | ss_cold | schematic |
| Power of modulator, clock generator and bias, cycles 100 to 200 | at most 2.6 mW at tt | 1.126 mW | tt | schematic |
| OTA1 DC gain over +-0.72 V differential | at least 50 dB | 50.55 dB | ss_hot | schematic (the row is set on the extracted layout, which is not drawn yet) |
| OTA1 phase margin, integration-phase load | at least 55 deg | 86.1 deg | ff_cold | schematic (as above) |
| First integrator settling, 40 ns after a full-scale step | at most 0.1 % | 0.026 % | ff_cold | schematic (as above) |
| Least loop phase margin of OTAs 2 to 4 | at least 55 deg | 90.2 deg | ff_cold | schematic |
| Least common-mode loop phase margin of OTAs 1 to 4 | at least 45 deg | 84.8 deg | ff_cold | schematic |
| Calibrated SNDR, SNDR at 36 dB first-OTA gain, mismatch yield, calibration time and loss, model agreement | see `signoff/modulator.limits.toml` | not measured | | the model and the k search are not built yet |

The same run holds the plan's design rules and the review cases as rows of the project's own:

| Figure | Limit | Value | Worst corner |
|---|---|---|---|
| Integrator step against its difference equation, cycles 100 to 200 | at most 2 % of Vr | 0.36 % | ss_hot |
| Decisions against the sign of their integrator | 0 | 0 | every corner |
| Bit change to nearest capturing clock edge | at least 20 ns | 41.3 ns | ss_cold |
| Charge-transfer error of integrators 2 to 4 | at most 1 % | 0.74 % | ff_cold |
| Settling of integrators 2 to 4, 40 ns into the window | at most 0.5 % | 0.36 % | ss_hot |
| Non-overlap of phases 1 and 2 | at least 2 ns | 2.31 ns | ff_cold |
| Charge-transfer window | at least 40 ns | 44.8 ns | ss_hot |
| Worst switch RC as a share of the phase | at most 1/7 | 0.091 | ss_cold |
| Comparator decision on 1 mV | at most 5 ns | 2.50 ns | ss_cold |

The 200-cycle modulator run took 347 to 440 s of one thread per corner in that run.

Nothing is drawn or extracted yet, and the real-number model is not built yet. Rows that are not met, and every part not built yet, are listed with their reasons in `signoff/pending`, which CI prints. Noise is not simulated yet; when it is, it will be an estimate from .noise, because ngspice has no periodic noise analysis.

## Using it

You need the machine image's tools: ngspice 45 with its XSPICE code models and the d_cosim Icarus shim (`ivlng.so`), Icarus Verilog 13, Verilator, Yosys with read_slang, Magic, Netgen and KLayout, the sky130A kit under `PDK_ROOT`, Python 3.11 with `venv`, and `signoff`, the sign-off tool that the project needs. `make` creates `build/venv` from `requirements.txt` by itself, and `.ci/run` also installs the Debian packages that the project uses.

Run the typical modulator (200 cycles from power-up with the logic in the loop and the first integrator extracted from its layout, about 8 minutes) and print its figures:

    make modulator

Run the tests that CI runs:

    make test

Run one bench at one corner while designing, for example:

    make bench BENCH=ota1_dc CORNER=ss_cold

Other targets: `make layout` draws the first integrator into `build/gds`, `make layout-png` renders the pictures in `doc/img` (with the klayout module of `$PYTHON_EXE`), and `make crossings` runs every block bench at the crossing corners and writes `doc/crossings_table.rst` (about 15 minutes on 8 cores, outside CI).

`signoff run signoff/modulator.toml` judges the whole design over the five corners, and `signoff run signoff/int1.toml` judges the drawn first integrator (DRC, LVS, extraction and its settling row). The last line of each run decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, `signoff/pending`, which CI prints.

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | One leaf cell a file (bias, clkgen, ota1, ota2, ota3, comparator, tgate, int1_sc) and the parents int2, int3, int4 and modulator |
| `layout/` | `int1.py`, the gdstk script that draws ota1 and int1_sc from their netlists, and `render.py`, which renders the pictures |
| `benches/` | ngspice decks of the benches, the crossing corners, the logic's Icarus testbench and its d_cosim wrapper |
| `rtl/` | `modulator_logic`, the cancellation filter and decimators |
| `gmid/` | gm/ID tables of the four core devices, generated by `make gmid` (`tools/gmid.py`) |
| `tools/` | gm/ID sweeps, the wire-load rule, the modulator bench's post-processing, the parameter script and mismatch bench, the crossing runs |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `doc/` | The design review table, the design notes, the crossing runs and the layout pictures |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |

Sizes come from the gm/ID tables, and the reason for each size is written beside the device. Every net of a schematic cell carries an estimated wire load of 1 fF plus 0.5 fF for each device terminal on it, written by `tools/wireload.py`, which `make build` checks. The drawn cells, ota1 and int1_sc, carry none: they are simulated from their extraction.
