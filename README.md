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

All figures below come from one CI run of `.ci/run` on a clean clone of commit c1f2a9b, on 23 December 2026 (ngspice 45, the kit's combined models, one thread a run). ota1 and int1_sc, the drawn first integrator, were simulated from their capacitance-only extraction, and every other cell from its hand-written SPICE with junction areas and estimated wire loads. The source column says which figures that covers: "extracted" means the first integrator is extracted and the bias, clock and switch cells around it are schematics; signoff prints such mixed runs as "met on the schematic". The value is the worst over the corners the row names (tt, ss_hot, ss_cold, fs_hot, ff_cold), and the corner column gives where it fell.

| Figure | Limit | Value | Worst corner | Source |
|---|---|---|---|---|
| OTA1 DC gain over +-0.72 V differential, least of 20 mV segments at 0, +-0.36 and +-0.72 V | at least 50 dB | 54.66 dB | fs_hot | extracted |
| OTA1 phase margin, integration-phase load | at least 55 deg | 81.9 deg | ff_cold | extracted |
| First integrator settling, 40 ns after a full-scale step | at most 0.1 % | 0.087 % | fs_hot | extracted |
| Least loop phase margin of OTAs 2 to 4 | at least 55 deg | 88.1 deg | ff_cold | schematic |
| Least common-mode loop phase margin of OTAs 1 to 4 | at least 45 deg | 87.2 deg | ff_cold | extracted OTA1, schematic OTAs 2 to 4 |
| Cycle-200 sinc3 word against a +0.5 FS DC input | at most 1 % FS | 0.201 % FS (0.140 to 0.201) | tt | transistors, extracted first integrator |
| Cycle-200 sinc3 word against DC inputs of -0.5 and +0.5 FS | at most 1 % FS at tt | 0.201 % FS | tt, +0.5 FS | transistors, extracted first integrator |
| Start-up, cycles until every OTA output common mode, averaged over 10 ns, stays within 50 mV | at most 64 | 36 | ss_cold | transistors, extracted first integrator |
| Power of modulator, clock generator and bias, cycles 100 to 200 | at most 2.6 mW at tt | 1.252 mW | tt | transistors, extracted first integrator |
| Calibrated SNDR, SNDR at 36 dB first-OTA gain, mismatch yield of SNDR, calibration time and loss, model agreement | see `signoff/modulator.limits.toml` | not measured | | the model and the k search are not built yet |

The drawn first integrator is also judged in `signoff/int1.toml` (same run): zero DRC errors in KLayout and Magic, an LVS match and a capacitance-only extraction of both cells, and the layout fault caught by LVS. Its settling row reads 0.087 % at fs_hot there too, but stays open, because the bench's bias, clock and switch cells are not drawn and signoff counts such a run as the schematic's. ota1 covers 52.6 x 146.2 um and int1_sc 159.2 x 188.6 um.

The same run holds the plan's design rules and the review cases as rows of the project's own:

| Figure | Limit | Value | Worst corner | Source |
|---|---|---|---|---|
| OTA1 gain rule, as above | at least 53 dB | 54.66 dB | fs_hot | extracted |
| OTA1 current-source headroom over vdsat, at zero and both swing ends | at least 0.1 V | 0.105 V | ff_cold | extracted |
| OTA1 hold-phase margin | at least 45 deg | 75.8 deg | ss_cold | extracted |
| Hold-phase margin of OTAs 2 to 4 | at least 45 deg | 74.8 deg | ss_cold | schematic |
| OTA2 and OTA3 gain, 18 mV segments at 0 and the swing limits | at least 45 dB | 51.1 and 56.7 dB | fs_hot | schematic |
| Integrator step against its difference equation, cycles 100 to 200 | at most 2 % of Vr | 0.43 % | ff_cold | transistors, extracted first integrator |
| Decisions against the sign of their integrator | 0 | 0 | every corner | transistors, extracted first integrator |
| Bit change to nearest capturing clock edge | at least 20 ns | 41.3 ns | ss_cold | transistors, extracted first integrator |
| Charge-transfer error of integrators 2 to 4, full-scale steps | at most 1 % | 0.72 % | ff_cold | schematic |
| Charge-transfer error of integrator 2, full-scale steps | at most 0.5 % | 0.35 % | ff_cold | schematic |
| Settling of integrators 2 to 4, 40 ns into the window | at most 0.5 % | 0.26 % | fs_hot | schematic |
| Non-overlap of phases 1 and 2 | at least 2 ns | 2.31 ns | ff_cold | schematic |
| Charge-transfer window | at least 40 ns | 44.8 ns | ss_hot | schematic |
| Non-overlap plus twice the bottom-plate delay | at most 9 ns | 6.77 ns | ss_cold | schematic |
| Worst switch RC as a share of the phase | at most 1/7 | 0.091 | ss_cold | schematic |
| Wrong comparator decisions on +-1 mV about each one's trip point | 0 | 0 | every corner | schematic |
| Comparator decision time on 1 mV | at most 5 ns | 2.31 ns | ss_cold | schematic |
| OTA1 gain in 40 fixed-seed mismatch samples at ss_hot | at least 50 dB in every sample | 55.07 dB (55.07 to 56.95) | sample 8 | extracted |
| Wrong comparator decisions in the same 40 samples | 0 in every sample | 0 | every sample | schematic |

The mismatch samples also print the block parameters that the model will take. Over the 40 samples the comparator offsets ranged from -12.9 to +7.2 mV, the OTA input offsets from -2.9 to +2.8 mV (OTA1), -6.0 to +6.2 mV (OTA2) and -7.3 to +7.8 mV (OTA3), and the full-scale transfer errors of INT2 to INT4, which include those offsets and the capacitor ratio errors, reached 1.6, 4.0 and 2.8 %. One sample took 155 s of one thread (ota1_dc 34 s, int1_step 48 s, int_steps 31 s, ota23_dc 17 s, comparator 25 s), 103 core-minutes for the 40. The 200-cycle modulator runs took 8.3 to 10.2 minutes each. The whole CI run took 26.0 minutes on 8 cores and 180 core-minutes of user time.

Every block bench also ran at seven crossing corners outside CI (slow silicon at high supply and cold, fast silicon at low supply and hot, both skews at both ends, and typical silicon with passives high and low), and met every row there; the runs are recorded in `doc/crossings.rst`. Noise is not simulated yet. When it is, it will be an estimate from .noise, because ngspice has no periodic noise analysis. Rows that are not met, and every part not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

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
