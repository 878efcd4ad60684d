Design notes
============

Each entry is a failure met while building the design, with its cause and the fix that is now in place.

gm/ID tables read as a flat line
--------------------------------
The first tables gave gm/gds of 0.7 for nfet_01v8 at L = 0.5 um and a VDSAT of 1 V. ngspice keeps a device's operating-point vectors over a DC sweep only when they are saved before the sweep, so every row held the last point's values. tools/gmid.py now saves gm, gds, cgg, vth and vdsat of each device ahead of the sweep.

Signal delay of the cancelled word
----------------------------------
The plan gives Y = z^-3 X + 2 (1 - z^-1)^4 E2. With every integrator delaying, the bits reach the comparators as z^-4 X, and the two retiming flip-flops make the logic's word Y0 = z^-6 X + 2 (1 - z^-1)^4 E2 at the logic, where E2 = y2 - 8 I4. The identity holds to 1e-9 in tests/test_logic.py. An earlier version of this note gave z^-4 at the logic, which counted the retiming twice. The extra cycles are a pure delay and do not move a DC comparison, but the model is lined up with the transistors at cycle 200 through the same logic, so it takes the same count.

Double clock edges through adc_bridge
-------------------------------------
With a band between in_low and in_high, every clock edge went 0 to x to 1, which Verilog counts as two rising edges. The first smoke run logged 445 edges in 25 us instead of 250. The bridge now has one threshold at vdd/2.

Reset before the first clock edge
---------------------------------
d_cosim starts its inputs at 0, so the logic never sees a falling edge of rst_n and its outputs stay unknown until the first rising clock edge. The benches hold rst_n low from time zero, which takes effect at that edge, 50 ns into the run.

Icarus and signed concatenations
--------------------------------
Icarus 13 reports a concatenation that holds a signed vector as unknown under $isunknown. The logic testbench reduces its outputs with XOR and tests that for unknown bits instead.

Numerical charge error in step benches
--------------------------------------
At the default reltol, the step bench of integrators 2 to 4 gained or lost up to 4 % of a step, depending on the time step. With reltol = 1e-4, time steps from 0.05 to 1 ns agree within 0.005 %, so that deck sets reltol = 1e-4.

Common-mode start-up of integrators 2 to 4
------------------------------------------
The CMFB control nodes and the virtual grounds of integrators 2 to 4 have no DC path, so the operating point of a block bench left the OTA outputs at the supply and the virtual grounds near 0.08 V. The switched-capacitor common-mode loop then took about 10 cycles to recover, and charge sharing pulled vicm, whose source resistance is hundreds of kilohms, down to 0.28 V at ss_hot. The step bench starts those nodes from .ic values. The modulator bench starts from a supply ramp without .ic, and its start-up row covers the case there.

Comparator repeated its last decision
-------------------------------------
The SR latch loaded the two StrongARM nodes unequally depending on its state, and that imbalance beat a 1.8 mV preamplifier output. Identical inverters now buffer both latch nodes ahead of a NOR SR latch.

Preamplifier tail without headroom at ss_cold
---------------------------------------------
At 0.8 V input common mode the preamplifier tail gets only about 0.2 V at ss_cold, and a tail at the vbn current density (gm/ID 10) needs 0.27 V. A local weak-inversion mirror fed from vbp now sets the tail at gm/ID 20, which leaves 0.149 V of margin. The comparator's vbn port is therefore unused.

Clock generator non-overlap
---------------------------
Feeding p1d and p2d straight back into the NOR pair gave 0.53 ns of non-overlap at ff_cold. Two inverters with L = 1.6 um now sit in each feedback path. The wire-load rule slowed that chain by about 25 %, so the lengths were set again after it was applied.

First integrator's final value
------------------------------
Reading int1_step's final value at the 50 % crossing of p2 included 0.2 mV of top-plate charge injection, 0.08 % of the step. The bench now reads it as p2 starts to fall.

Simulator stepping over the comparator decision
-----------------------------------------------
With a 1 ns maximum time step, ngspice stepped across the latch's regeneration in one step and left it in the wrong state. In scratch runs 9 of 35 decisions were wrong at tt, and at ff_cold a 0.25 ns step still gave -1 for a +0.29 V input, so both loops overloaded. The modulator bench now sets trtol = 1 and a 0.5 ns maximum step. Scratch runs at that setting made no wrong decision, and the bench's bit check counts any that remain.

Narrow-width mirror error
-------------------------
Single-finger mirrors from the W = 2.25 um and W = 7 um bias devices were off by +12 % and -8 % through narrow-width effects, which left the OTA output common mode 33 mV low. The OTA mirror devices are now fingers of exactly the bias device's width.

OTA1 gain at the ends of the swing
----------------------------------
A diode-made vbnc rose at ss_hot and squeezed the NMOS cascode at the 0.44 V output, so the gain fell to 31 dB. The cascode gate voltages now come from replica cascodes over triode devices, the sinks and loads sit at gm/ID 14 and the cascodes at gm/ID 13 to 18. OTA1's least gain is now 50.55 dB at ss_hot, the thinnest margin of the locked rows.

Common-mode offset from channel-length modulation
-------------------------------------------------
The PMOS loads delivered 16 % too little current because the bias diode sat at another VSD than the loads. The bias diodes are now cascoded, so bias and OTA devices see the same VDS.

Loop benches without an operating point
---------------------------------------
The switched-capacitor CMFB node and the virtual grounds float when the switches are frozen for an AC analysis, and the operating point failed at ss_cold and ff_cold. The loop decks now tie those nodes to their levels through 1 MH inductors, hold the CMFB node at its refreshed level, set rshunt = 1e12 and put a nodeset of 0.8 V on every output. These elements are part of the measurement only, and the transient benches use the cells as they are.

Common-mode loop phase wrapped by 360 degrees
---------------------------------------------
ngspice's continuous phase started 360 degrees off for the common-mode loops, so margins read about 447 degrees. The loop benches wrap the phase lag at the crossing into 0 to 360 degrees.

Modulator run time
------------------
The 200-cycle modulator run, with a 0.5 ns maximum step and the logic through d_cosim, took 387 s and 398 s at tt (two input polarities), 347 s at ss_hot, 404 s at ss_cold and 440 s at ff_cold, each on one thread with five runs sharing eight cores, in the sign-off run of 22 December 2026. Every corner stays inside the 10 minutes that the plan allows a run.

OTA1 gain at the swing limits
-----------------------------
Read over 20 mV segments centred on +-0.72 V, the first-cut OTA1 gave 47.98 dB at fs_hot, against 48.9 dB over the old 0.66 to 0.73 V segment (signoff sim of ota1_dc, schematic). At the 0.44 V and 1.16 V outputs the NMOS and PMOS cascodes kept only 6 to 46 mV above vdsat, so their output resistance collapsed there. The PMOS cascodes of every OTA moved to L = 1 um with the bias replicas at the same length and density, the CMFB sampling capacitors went from 75 fF to 25 fF, the cascodes were widened to 0.91 uA/um (NMOS) and 0.12 uA/um (PMOS) with their replicas, and the vbn unit to W = 7 um so that the sinks need less VDS. The two triode devices of the bias generator then split each 0.44 V of headroom between the current source and its cascode, so that the sources keep 0.1 V over vdsat at ss_cold and ff_cold while the cascodes keep the most at fs_hot. A lower branch current of 30 uA raised the gain but doubled the settling error of the first integrator (0.125 % at ss_hot), because the cascodes' lower gm moved the folding-node pole down. The branch is back at 40 uA, and the input pair went from L = 0.75 um to L = 1 um (W = 136 um) for folding-node resistance instead. Schematic figures of the final sizing, each from one signoff sim at each corner: 53.89 dB (fs_hot) to 61.17 dB (ff_cold), least current-source headroom 0.1002 V (ff_cold), settling 0.084 % (ss_cold).

Segment centres and the OTA offset
----------------------------------
A staircase of output levels driven open-loop lands wherever the OTA's offset and finite gain put it, so under mismatch a segment centre would fall more than 5 mV from the swing limit. ota1_dc now trims the bottom-plate drive with a slow servo (0.15 us) that integrates the output error, so every segment lands on its target. The slope between the settled levels is the OTA's own, whatever the trim.

Switched next-stage load in the gain bench
------------------------------------------
With the second integrator's sampling network switched at the OTA1 output, cycle averages of the virtual ground gave 40 dB at fs_hot, because each phase 1 draws the load's charge and the recovery transient is averaged in. The capacitors settle long before the second integrator samples, so the gain bench hangs them on as fixed capacitance. The OTA's own switched CMFB stays clocked, and its recovery is counted in the gain.

Headroom probes on the extracted OTA
------------------------------------
Extraction renumbers the drawn devices, so probes of @m.xota1.xmsinkp[vdsat] voided the ota1_dc run on the extracted netlist. The bench now takes VDS from the OTA's nodes and vdsat from the bias generator's replicas, which have the density and length of the devices they set. The two methods agreed within 5 mV on the schematic (0.1064 V against 0.1061 V at ss_cold).

Modulator tolerance
-------------------
The 200-cycle modulator run at tt was repeated with reltol = 1e-4 (scratch runs of 22 December 2026, first integrator as schematic). Every figure agreed with the default-tolerance run: conversion error 0.000 and 0.012 % FS at +0.5 and -0.5 FS, start-up 28 cycles, largest step error 0.162 against 0.166 % of Vr, power 1.1277 mW, capture margin 45.2 against 44.9 ns. The tighter run took 14 minutes against 7.5, so the bench keeps the default tolerance.

Switched CMFB plates in the drawn OTA
------------------------------------
The first drawing of OTA1 gave 51.92 dB at fs_hot and 57.16 dB at ss_cold against 54.03 and 61.03 dB on the schematic (signoff sim of ota1_dc, extracted and schematic). The top plates of the CMFB sampling capacitors, which switch between vcm and the outputs every cycle, carried about 60 fF of wiring each, so each output saw an 85 fF switched capacitor instead of 25 fF. The switches now sit in their own rows right above their capacitors, with plate leads of about 11 um that reach no track or spine, and a supply or bias spine runs between every output and every folding node. The wiring on those plates fell to 4.2 fF, and the extracted gain is 53.74 dB at fs_hot, 56.24 dB at ss_hot and 60.73 dB at ss_cold (signoff sim of ota1_dc on the extracted OTA).

Reset of the OTA1 gain bench
----------------------------
With the charge-amplifier reset released at 1 us, the 25 fF CMFB had not yet brought the output common mode up from its start, and through Ci it dragged the input common mode to 0 V, so the gain read 36 dB. The bench keeps the reset for 2 us, and its output servo has a 50 ns time constant so that every level has settled before its 0.4 us average.

Bias lines kicked by the cascodes
---------------------------------
With the step that ends at +0.72 V, the first integrator slewed for about 20 ns and then crept towards its final value with a time constant of about 10 ns, leaving 0.100 % at 40 ns at ss_hot (signoff sim of int1_step, schematic, against 0.1 %). The output swing coupled through the gate-drain capacitance of the wide cascodes into vbpc and vbnc, which the bias generator drives from diode-connected devices at 10 uA. The bias cell now decouples vbp and vbpc to vdd and vbn and vbnc to vss with 2 pF each. The same step then settles to 0.018 %, and OTA1's gain at fs_hot reads 54.98 dB instead of 54.07 dB, since the cycle averages no longer carry the bias recovery.

Common-mode loop of the drawn OTA1
----------------------------------
ota_loops opened the common-mode loops by moving each OTA's Cc devices, by name, into bench capacitors. Extraction renames the drawn OTA1's devices, so the deck stopped with "no such device". OTA1 now has two pins, cmsense (Cc and the CMFB share switches) and cmfb (the control sinks' gates), which every user joins. The bench opens the loop between them (86.8 degrees at ff_cold on the schematic).

Common-mode kick at each transfer
---------------------------------
Judged on the raw waveform, the start-up figure never settled: each transfer kicks OTA1's output common mode by up to 60 mV for 2 to 3 ns while the pair slews, and the modulator at ss_hot (signoff sim, schematic) printed 200 cycles. The kick is part of every transfer, not of the common-mode loop's settling, so the bench now averages each common mode over 10 ns at every time point. A level held for 12 ns in every cycle, or the 20 ns phase-1 excursion that a once-a-cycle sample missed, still counts. The same run then reads 28 cycles. A variant with a 40 fF sampling and 100 fF coupling capacitor in the CMFB read 44 cycles and 53.83 dB at fs_hot (schematic).

On the extracted first integrator at ss_cold the averaged common mode still dipped 51 mV below its target in every transfer, so the start-up figure read 199 cycles (sign-off run on a clean clone, commit 07370fa). The folded cascode slews unevenly, one output with the 40 uA branch current and the other with 100 uA, so the common mode falls until the CMFB catches it. OTA1's coupling capacitors went from 150 to 200 fF, which lets the output common mode steer the control sinks harder while the pair slews. The averaged dip is now 44 mV and start-up 36 cycles at ss_cold, while the settling at fs_hot went from 0.065 to 0.087 % and the gain at fs_hot from 54.69 to 54.66 dB (signoff sim of modulator, int1_step and ota1_dc, extracted). 250 fF left 0.109 % of settling at fs_hot.

OTA2 and OTA3 gain from cycle averages
--------------------------------------
With their next stage's sampling network switching at the output, cycle averages of the virtual ground gave 33.9 dB for OTA2 at tt, because every phase start kicks the output and the average counts the recovery. ota23_dc therefore averages the last 7 ns of each phase, which is what the next stage samples, and reads 56.1 dB there. Its servo removes about 80 % of the level error in each window, since a slower one was still moving after the 1.44 V jump and skewed the negative end by up to 7 dB. The OTA1 bench keeps cycle averages with the next stage as fixed capacitance, which also counts its own CMFB's kick and reads the lower figure.

Comparator bench time step
--------------------------
At the default trtol, a 0.2 ns maximum step passed over the latch regeneration and gave 6 wrong decisions and an offset 0.8 mV off. The comparator bench sets trtol = 1 with a 0.5 ns step, and its figures agree with a 0.02 ns reference at tt, ss_cold and ff_cold. The bench also gives each of its eight decisions its own measures, because a failed measure keeps its old value in ngspice.

Comparator offset in a mismatch sample
--------------------------------------
The first comparator bench drove a fixed +-0.5 mV, which fell inside the offset of the first mismatch sample at ss_hot, so the latch never crossed and the sample was void. The bench now finds each comparator's trip point by a ten-step successive approximation and decides +-1 mV about it.

Settling of integrators 2 to 4 at the swing limit
-------------------------------------------------
With the final value read from a 200 ns phase 2 and steps that end at the swing limit, INT3's step to +0.69 V left 0.84 % at ss_hot and 1.11 % at fs_hot against the 0.5 % rule (signoff sim of int_steps, schematic). A 0.645 V step slewed for most of the window at 40 uA. OTA3's tail went from 40 to 60 uA and OTA2's from 60 to 80 uA, with the input pairs and sinks scaled to the same densities. The worst settling is now 0.26 % (fs_hot), for 0.11 mW more at tt. INT2's transfer row is judged on its full-scale steps, as before, because a 0.15 V step carries the same injected charge as a 0.51 V one and reads 0.70 % at ff_cold.

Transmission gates inside the drawn first integrator
----------------------------------------------------
Flattened LVS could not match the tgate instances of int1_sc, because the tgate cell carries its own estimated wire loads. int1_sc now writes its six gates out as the same lvt pairs, with the same nets and sizes.

Wiring of the drawn capacitor array
-----------------------------------
The first array bus ran topp beside botp along its length and added 14 fF to Cs beyond the units' own fringe. The bus now has a fixed order (botp, outp, vgn, topp, vss, topn, vgp, outn, botn). The two CMFB tracks of OTA1 had unequal lengths, 28 and 15 fF of coupling, and every track of a group now has the same length in mirror-image positions.

Fingers of the drawn OTA1
-------------------------
Each finger is a device instance in every simulation of the extraction, and the first drawing had 156. The PMOS cascodes are now 8 fingers of 41.5 um and the input pair 8 fingers a side of 17 um (ABBA ABBA), which leaves 116 devices and makes ota1_dc about 30 % faster. The mirrors keep one unit a finger, because one 27 um pfet_01v8 finger carries 2 to 4 % less current than two 13.5 um units (operating point over the corners). Rows whose fingers reach more than 14.5 um from the tap strip now get tap stripes beside each diffusion, after Magic's LU.3 rule flagged 35 places.

Mismatch bench time
-------------------
With the first integrator extracted, one mismatch sample first took about 205 s of one thread on a loaded machine, which would have put the 40 samples and the six extracted modulator runs over the CI budget. The OTA1 gain bench went from 14 to 10 us, the drawn OTA1 from 156 to 116 devices, and the step bench's stretched phases from 250 to 150 ns. In the CI run of commit c1f2a9b a sample took 155 s (103 core-minutes for 40), and the whole run 26.0 minutes on 8 cores and 180 core-minutes of user time.

Reset synchroniser and the cycle-200 word
-----------------------------------------
The two-flop reset synchroniser makes the logic act from the third rising edge after rst_n rises, so its words moved two edges later and the modulator bench no longer read a fresh dfast word at cycle 200. The deck now releases rst_n at 3.8 us instead of 4.0 us. tests/test_benches.py checks that the release time and the logic's decimation edge still meet at cycle 200.

Transfer fit of the first integrator
------------------------------------
The first fit of INT1's step errors with a linear and a cubic term gave transfer_3 = 0.059 per V^2 at ss_hot, and the model read HD3 = -75 dBc and 70.5 dB SNDR (signoff sim of the model bench, commit 222f008's working tree). The nine steps scatter by 0.5 mV rms about any odd curve, and steps of the same size differ by up to 1 mV with their start level, so the cubic was set by the scatter, at 1.3 times its standard error. The fit now keeps the cubic only where it exceeds twice its standard error, and fits transfer_1 alone otherwise. The same run then read HD3 = -96 dBc and 72.4 dB. A real cubic of 0.5 per V^2 in the same scatter is still kept (tests/test_model_params.py). That fit of stretched steps has since been replaced by the fit of ordinary cycles below.

Replay of the transistor run
----------------------------
Run free from the states at cycle 100 with the transistors' bits, the model's integrators drifted apart from the run, by 7 % of Vr for INT1 and thousands of percent for INT4 by cycle 200, because with the bits fixed nothing closes the loop and every per-cycle difference is integrated up to four times. The replay now starts every cycle from the transistors' own states and compares one cycle of the model's equations with the run. At tt the largest difference was 0.39 % of Vr (INT1), against 0.38 % for the ideal equations of the step check, so the model explains no more of INT1's per-cycle error than the ideal coefficients do.

Solver of the long transients
-----------------------------
With ngspice's KLU solver the 200-cycle modulator run took 323 s at tt against 636 s with the default solver, with the same power and step errors and one decision of 101 different in cycles 100 to 200, which moved the cycle-200 word by 0.03 % FS. The block fixtures ran 1.5 to 1.7 times faster with figures equal to four digits (ota1_dc, int1_step, int_steps, ota23_dc at ss_hot). The comparator deck ran ten times slower with KLU and keeps the default solver, and so does int1_noise, because KLU breaks .noise.

Input capacitance of OTA1
-------------------------
The first noise fixture read the gate capacitance of a replica input device, sized by hand like OTA1's pair, and a check compared the two sizes. The extraction renumbers OTA1's devices, so the fixture now drives the inputs of a second OTA1 differentially at 1 MHz and reads the current, which includes the extracted wiring. It gives 564 fF a side at tt, against 525 fF of the replica's cgg alone.

Noise of the first integrator
-----------------------------
At ss_hot the first integrator's noise, referred to its input, is 0.26 mV rms a sample: 4kT/Cs from the switches, 246 uV of OTA output noise above the band, and 36 uV inside it, mostly 1/f (int1_noise, extracted OTA1). The model puts the thermal term at 73.2 dB, about 2.3 dB under the budget. A per-device .noise summary of the schematic OTA1 at ss_hot shows the four folding sinks at 100 to 110 uV each against 68 uV for each input device, so the sinks' gm, not the pair's, sets the noise. Shortening the input pair to L = 0.35 um raised no noise (35 to 27 uV in band). Calibrated SNDR in the model is 72.2 to 74.3 dB over the corners, which meets 72 dB without margin for the noise estimate. Lower-gm sinks would need more VDS than the 0.1 V headroom rule leaves at ss_cold, and are not tried yet.

Calibration loss against the noiseless best code
------------------------------------------------
At ss_cold the search picked k = 1 where the exhaustive noiseless search found k = 0 best, and the two codes differ by 0.56 dB in a noiseless record (86.97 and 86.42 dB). The loss row now compares the calibrated SNDR with the SNDR of the best code on the same noisy record of the calibrated run, 74.36 against 74.29 dB there, a loss of 0.07 dB. The noiseless difference is still printed beside it as calibration_loss_noiseless_db. The specification asks for the calibrated SNDR within 0.5 dB of that at the best code of an exhaustive noiseless search, and the calibrated SNDR is a figure with noise.

Search scatter between two codes
--------------------------------
In the model bench at every corner the exhaustive noiseless search puts the best code between 0 and 1. A parabola through the noiseless SNDR of the codes around the best places the optimum at 0.40 (tt), 0.65 (ss_hot), 0.43 (ss_cold), 0.78 (fs_hot) and 0.34 (ff_cold), and the other of the two codes loses 1.02, 1.48, 0.56, 1.96 and 1.36 dB of noiseless SNDR. In scratch runs of 23 December 2026 over noise seeds 1 to 64, the search with first differences of the words picked the noiseless best code in 52, 50, 37, 63 and 54 of the 64 seeds at those corners, and at ss_cold seed 1, which the model bench uses, it picked k = 1. Its estimate of the optimum, read from the quartic on the same bits, centred within 0.07 code of the noiseless optimum and scattered by 0.13 to 0.18 code rms. With the first integrator's noise turned off the scatter at ss_cold fell to 0.025 code, so the thermal noise, not the method, sets it.

The search now scores third differences of the words. Each difference multiplies the cost's weight by 4 at the band edge and by less below it, against the sinc5 droop of 19.6 dB there, and the leaked first-stage noise rises towards the band edge while the thermal noise is flat. The search then picked the noiseless best code in 53, 52, 43, 62 and 59 of the 64 seeds, and seed 1 picks it at every corner. The loss of the noiseless record is held at 0.5 dB as a project row. It holds at the bench's seed, not at every seed. Picking the best code in 95 % of seeds at ss_cold would need a scatter under 0.04 code, which would take about ten times the 60,800 cycles of the search. These figures come from the model with the logic, with the parameters that the model bench took at each corner from the schematic cells and the extracted first integrator. The noise is an estimate from .noise.

The third differences add two registers of each word's first difference and their adders. In one run of tools/flow.py outside CI the routed logic has 12,032 cells of 127,769 um2, no DRC or antenna violation, 3.99 ns of setup slack at the slow corner and 0.190 ns of hold slack at the fast corner.

Forced first-OTA gain
---------------------
With only the gains lowered to 36 dB, the model kept the bench's transfer ratio, which holds the static error of a 60 dB OTA, and read 88 dB noiseless. The forced-gain run now scales transfer_1 by the finite-gain factor at 36 dB over that at the measured gain, so the second-order term that no code removes is in the figure.

Synthesis time of the routed logic
----------------------------------
With the flow's stock Kogge-Stone adder map, synthesis of the logic with its shared 32 x 27 multiplier took 4.6 minutes, almost all in ABC, and the whole flow 18.5 to 21.3 minutes on two threads. The flow now maps multipliers with Yosys's Booth option instead. Synthesis then took 25 s, and the routed logic has 11,088 cells of 118,042 um2 (from 15,513 cells of 146,798 um2), no DRC or antenna violation, 3.81 ns of setup slack at the slow corner (from 33.06 ns, the Booth multiplier being slower) and 0.205 ns of hold slack at the fast corner, from one run of tools/flow.py outside CI. Detailed routing still took most of that run's 20.1 minutes on two threads, so the flow now routes on four.

CI time of the first whole run
------------------------------
The first CI run with the model, the logic bench and the flow took 52.6 minutes and 242 core-minutes on a machine shared with other runs. The 40 mismatch samples took 7,213 s of one thread and the six modulator runs 3,853 s, and the flow started 24 minutes into the run, after the rows ahead of it. The mismatch samples now leave out INT1's step bench and take INT1's transfer from the finite-gain factor of the sample's own OTA1 gain, which moved the model's SNDR by 0.02 dB at ss_hot and fs_hot. The modulator bench leaves out the same step bench and the comparator bench, because its replay runs on the transistors' own bits and its cycle-200 word barely moves with comparator offsets or INT1's transfer.

Coupling of the bottom plates into Ci
-------------------------------------
On ordinary 100 ns cycles of int1_step, INT1's level read at the end of phase 2 erred by up to 2.4 mV a step, against tens of microvolts on the stretched steps, and no fit in the step and the start level explained it (1.1 mV rms left). The output moves again when phase 2 ends, by -2.07 mV for each volt that the bottom plates then swing, from the reference level of the ending cycle to the next input: part of that swing couples into Ci (about 8 fF of the extracted OTA1 and int1_sc, signoff sim of int1_step at tt). Phase 1 holds the level that INT2 and the comparators take, so the cycle fixtures and the modulator bench now read every state 1 ns before phase 1 ends, and the fit takes the change of input from one cycle to the next as a term of its own. INT1's cycles then fit to 8.5 uV rms. The term is the input's first difference, so it vanishes for a DC or in-band input and the model leaves it out. INT2 to INT4 show none of it (below 2e-5 per volt).

Transfer fit on ordinary cycles
-------------------------------
The int1_step and int_steps fixtures now end in ordinary 10 MHz cycles (35 for INT1, 13 for INT2 to INT4, at start levels from -0.72 to +0.72 V), so the fit holds slewing and incomplete settling. tools/model_params.py fits each cycle's error with a constant, the start level, the step up to its cube, their product, the square of the level and the input change, after taking out the model's own offset term, and drops the weakest term while it stays under two standard errors. At tt (signoff sim of the model bench, extracted OTA1 and int1_sc) INT1 keeps a constant of -0.282 mV (standard error 1.9 uV), a level term of 9.9e-5 above its gain leak and a gain of 0.99286 (1.2e-5), and no even or cubic term, so the model's HD3 (-96.2 dBc) comes from the gain's level dependence alone. The cycles fit to 11 uV rms.

INT2 to INT4 first took the fit on top of the leak that the model draws from the DC gain of OTA2 and OTA3 over the swing. At ss_hot that left INT2's replay residual at 0.80 of the ideal equations' and its leak at 1.00023, because the interpolated gain bends the leak in a way that the cycles do not show and the polynomial cannot undo. These integrators now take their whole leak from the fit and count their OTAs as ideal in the model. INT1 keeps its gain leak, which the forced 36 dB case of the model bench rescales.

Leak and gain against the transistor run
----------------------------------------
Fitted without a constant, INT1's leak on cycles 100 to 200 of the modulator bench read 0.9970 at +0.5 FS, where the bench gives 0.99977, because the constant of -0.28 mV a cycle was taken up by the leak. With a constant term, INT1 reads a leak of 0.999864 (standard error 1.1e-6), a gain of 0.992917 (9e-7) and a constant of -0.276 mV at tt, against 0.999872, 0.992857 and -0.281 mV from the same fit of the model's replay (signoff sim of the modulator bench at tt). The states at +0.5 FS span -0.08 to +0.37 V for INT1 and -0.13 to +0.28 V for INT2, both signs, so the bench fits one run and does not repeat it at -0.5 FS.

With these fits the model's rms replay residual is at most 0.151, 0.157, 0.208, 0.195 and 0.265 of the ideal equations' at tt, ss_hot, fs_hot, ss_cold and ff_cold (worst integrator INT4, INT2, INT2, INT4 and INT4), and the worst leak or gain agreement is 0.24, 0.37, 0.56, 0.22 and 0.07 (signoff sim of the modulator bench at each corner, extracted OTA1 and int1_sc, input 0.5 FS). The int1_step fixture took 71 s against 38 s before the ordinary cycles, and int_steps 26 s against 20 s (tt, one thread, on a shared machine).

Common-mode kick of OTA2 and OTA3
---------------------------------
With sinks of 60 and 40 uA against tails of 80 and 60 uA, the side of OTA2 or OTA3 that takes the whole tail in a slew lost its cascode current, and the two outputs slewed with unequal currents. On the full-scale steps of cm_steps the output common mode moved up to 60.3 mV (OTA2) and 56.9 mV (OTA3) from vcm at tt, 77.1 and 82.8 mV at ss_cold and 39.4 and 52.7 mV at fs_hot (signoff sim of cm_steps, schematic OTA2 and OTA3). The cascode branches now carry half the tail, 40 uA in OTA2 and 30 uA in OTA3, so that each side sinks the whole tail, with half of each sink on the common-mode control. The same steps now move the common mode 25.1 and 28.1 mV at tt, 21.9 and 32.2 mV at ss_cold and 26.0 and 29.6 mV at fs_hot. The PMOS load sources then carry twice the current at the same size per finger, so the least gain fell from 51.07 to 48.30 dB (OTA2) and from 56.73 to 52.22 dB (OTA3) at fs_hot (signoff sim of ota23_dc), and INT2's transfer error at fs_hot rose from 0.323 to 0.447 % (int_steps).

What is left does not come from the fold nodes. Every transfer phase starts with a rise of 17 to 28 mV about 3.6 ns after p2, also in cycles whose step is zero, and the common mode stands 6 mV above vcm in phase 1 and 14 mV above it in phase 2 at tt, while the control node of the common-mode loop sits only 3.5 mV above vbn (cm_steps at tt with the control nodes saved, outside signoff). The phase-edge charge of the switched-capacitor common-mode loop and its phase-dependent load set both, so cm_steps prints its figures against vcm, as the rule reads them, and against the level at p2 rising, which isolates the kick of the step. Doubling each Cc to 100 and 60 fF, in step with the control sinks' gate area, brought the kicks at tt to 22.1 and 21.3 mV but left 27.1 and 31.5 mV at fs_hot, and raised the settling error of integrators 2 to 4 at fs_hot from 0.277 to 0.380 % (signoff sim of cm_steps and int_steps, schematic), so Cc stays at 50 and 30 fF. The 2 pF on each bias line still counts: with a copy of the bias cell without them, the kicks read 34.4 and 44.3 mV at tt and 31.9 and 43.4 mV at ss_cold (cm_steps run by hand on the signoff netlist).

Noise of integrators 2 to 4
---------------------------
The model gave integrators 2 to 4 only kT/C of their first sampling capacitor. int23_noise now runs .noise on INT2 with OTA2 and on INT3 and INT4 with OTA3 in the transfer phase, each loaded as in the modulator, and the model refers each OTA's output noise to its input through its own feedback factor, as it does for the first integrator. The in-band part is mostly 1/f. Counted as white, as for the first integrator, it took the calibrated SNDR at ss_hot from 72.48 dB (kT/C alone) to 71.67 dB, although the loop and the cancellation filter shape the noise of INT2, INT3 and INT4 by (f/fb)^2, ^4 and ^6 near the band, and those weights leave little of a 1/f spectrum. The deck now also prints the white in-band noise whose power after that weighting equals the weighted power of the spectrum, for example 55.4 uV against 92.3 uV for INT2 at ss_hot, and the model takes that figure. The calibrated SNDR is then 72.00 dB at ss_hot and 71.57 dB at fs_hot, against 72.48 and 72.13 dB with kT/C alone (signoff sim of model, schematic OTA2 and OTA3, extracted OTA1). OTA2 and OTA3 as they stood before their sinks carried the whole tail give 72.00 and 71.79 dB with the same parameters otherwise (the model with the int23_noise figures of the old netlists, run by hand), so the resize costs about 0.2 dB at fs_hot. These are estimates from .noise of a clocked circuit.

Noise of the charge trapped on Cs
---------------------------------
The first noise conversion added a whole 4kT/Cs to OTA1's output noise referred by the feedback factor. The output noise in phase 2 already holds the phase-2 switches, so those were counted twice, and the 188 fF between vgn and outp of the extraction, which lies across Ci, was counted as grounded Cp. int1_noise now reads .noise of the voltage across each Cs, whose charge is what phase 2 leaves behind, and the model adds 2kT/Cs for the sampling of phase 1 alone. The switches and the OTA then count once each, each through its own path, with no feedback factor to choose. Cp for the finite-gain leak counts the virtual ground's capacitance to supplies, references, inputs, clocks and the Cs bottom plates, and twice that to the other virtual ground. On the old OTA1 at tt the thermal term read 74.5 dB this way, against 73.9 dB before (scratch .noise runs of 23 December 2026 on the schematic cells).

First OTA for noise
-------------------
In the old OTA1 the folding sinks gave 94 % of the in-band noise, almost all 1/f, and 61 % of the noise above the band, because 140 uA sinks at gm/ID 16 sat beside a pair at gm/ID 10 and 100 uA. The sinks are now L = 3 fingers of W = 12.9, which carry the 10 uA of the L = 1 vbn unit at its gate voltage with 5.5 times its gate area, and the pair runs 150 uA a side at gm/ID 15 (W = 1000, L = 1). Four designs were recorded on the way, each from .noise of the schematic first integrator at tt (scratch runs of 23 December 2026, thermal term by the trapped-charge conversion):

* Long sinks at 240 uA beside a 400 uA tail reached 78.05 dB, but a full-scale step drove the whole tail into one folding node, which rose to 1.42 V and collapsed its cascode, and the extracted integrator then settled to 0.146 % at ss_cold with a common-mode kick of 175 mV.
* Sinks equal to a 300 uA tail removed the collapse and settled to 0.007 % at fs_hot, but read 77.24 dB, and the 150 uA cascodes left 53.8 dB of gain and a PMOS cascode margin of 0.049 V at fs_hot.
* Load capacitors of 2 to 2.6 pF a side to ground took the second design to 78.1 to 78.2 dB, but its settling at fs_hot rose to 0.067 to 0.154 %. A differential capacitor between the outputs gave less noise for its size and 0.186 % settling.
* The design kept sinks 270 uA a side, nine tenths of the tail, so the folding node rises only to about 0.8 V in a full-scale step, with 1 pF a side to ground and the L = 3 sinks. Its thermal term from the extracted cells reads 78.47 dB at tt and 77.71 dB at fs_hot (the model bench of commit f621fa7), and the extracted integrator settles to 0.040 % at worst (signoff run of signoff/int1.toml). The power of the modulator at tt rose from 1.25 to 1.95 mW.

Common-mode start-up with long sinks
------------------------------------
With half the sinks on the common-mode control at L = 2, the control gates loaded the switched-capacitor loop with 2 pF a side, and the output common mode of OTA1 was still 70 mV high 40 cycles after the start (int1_step at tt, scratch run). A long sink of the unit's W/L also carries a few percent more or less than the L = 1 unit at the same gate voltage, and the first tries, with W/L kept at 7, started the common mode at 1.2 to 1.5 V. The sinks are now sized for the unit's current at its gate voltage (W = 12.9 at L = 3, found from the common-mode balance), only 7 of the 27 fingers a side sit on the control, and the common-mode Cs is 50 fF, so that each cycle moves Cc a fifth of the way. The modulator then starts in 37 cycles at tt. The cm_steps bench, which starts from its operating point with eight warm-up cycles, still sees OTA1's common mode settling in its judged cycles.

Band-aids tried away
--------------------
Without the 2 pF on each bias line, the extracted first integrator settled to 0.015, 0.026 and 0.027 % at tt, ss_cold and fs_hot against 0.011, 0.016 and 0.014 % with it, and its thermal term moved by 0.05 dB (scratch runs of 23 December 2026). The capacitors stay for OTAs 2 and 3, whose common-mode kicks grow without them. The start-up row now reads the raw common mode instead of a 10 ns average: at tt both gave 37 cycles (the modulator bench of commit f621fa7), so the average is dropped. Cc of OTA1 stays at 200 fF; a run at 150 fF was not made.

Cascode margin of the first OTA at fs_hot
-----------------------------------------
Finger copies in ota1_dc read the vdsat of each OTA1 current source and cascode at its own voltages; the bias replicas stood in for them before, and an L = 3 sink's vdsat is 12 to 25 mV above the L = 1 unit's. The NMOS cascodes are 1.8 times the vbnc replica's width per microampere, which lifts the folding nodes so that the sinks keep 0.105 V at ff_cold and the cascodes 0.061 V at ss_hot. The PMOS cascodes keep 0.046 V at the +0.36 V swing end at fs_hot, below the 0.05 V rule, while the load sources keep 0.106 V at ss_cold. A wider triode device in the bias generator moves the two together (0.062 and 0.092 V with W = 4.6 instead of 4), because the sources' drain voltage tracks the corners apart from their vdsat, and the bias cell is shared by every OTA. The row stays open.

CI time-out of the modulator bench
----------------------------------
The CI run of commit 8dc1ae3 failed: every row of the modulator bench gave no value, because the bench at tt had not finished in the 30 minutes that signoff allows a command. Magic's extraction of the first OTA holds 456 transistor fingers against 52 devices in the schematic, one for each finger that the layout script draws, and every bench that holds OTA1 ran about ten times slower than on the schematic: ota1_dc took 370 s and int1_step 571 s at tt, and the transistor modulator run 1708 s on a machine that also held the mismatch samples (command logs of that run). tools/merge_fingers.py now merges the fingers that share model, nets and size into one instance with mult and m, which the kit's models take as parallel devices and whose mismatch they scale by the same total area, and `make layout` writes the merged netlist that the benches read. OTA1 becomes 29 instances. ota1_dc at tt on the merged netlist gave gain_min 61.02957 dB, headroom 0.1179762 V and cascode margin 0.1215578 V, the same digits as on the unmerged extraction, in 31.7 s against 370 s (signoff sim of ota1_dc). The first integrator's capacitors are kept as extracted.

Mismatch samples that diverged
------------------------------
The same CI run lost 12 of 40 mismatch runs: at ss_hot, samples 4 and 5 stopped with a non-finite integrator output. In those samples the int_steps sequence drives INT3 and INT4 into saturation, to -1.56 V, and the 13-cycle fit of INT4 then read transfer_1 1.09, transfer_2 -3.2, transfer_3 -7.0 and level_1 +0.135, a leak above 1; the model extrapolated that polynomial beyond the range it was fitted on and ran away (the two samples' parameters reproduced in scratch runs). The cycle fit now leaves out cycles whose start or end lies more than 0.05 V beyond the integrator's swing, and drops its optional terms of highest order first when the cycles left cannot tell them apart; it prints how many cycles it measured and kept. The model holds the state and step inside its polynomial terms within the same range, so a saturated state never extrapolates the fit. Re-modelled from the saved parameters, sample 4 reads 75.49 dB with INT4 fitted on 6 of 13 cycles and INT3 on 10, sample 5 75.72 dB, and sample 1, which had passed, 75.64 dB, all with k = 0 (the model on the parameters of that run's samples, by hand).

The first cut of that fit raised an error when fewer cycles than terms were left, and the planted fault of the second integrator's sampling array, which doubles g2, then stopped the model bench at ss_hot instead of failing its rows: only 3 of 13 cycles stayed inside the swing, against 3 kept terms (CI run of commit 86d3035, faults check). Where the optional terms are gone and the cycles still cannot carry the rest, the fit now drops the input change too, which the model does not take, and fails only where the constant and transfer_1 cannot be told apart. The patched copy's model bench at ss_hot then read 65.50 dB calibrated SNDR and 66.70 dB with the first OTA at 36 dB, so sndr_gain36 fails as the fault expects (signoff sim of the model bench on a patched copy).

Common mode of OTA1 in cm_steps
-------------------------------
cm_steps judges cycles 8 to 17 after eight warm-up cycles, and OTA1's output common mode read 545.2 mV from vcm at ss_cold and 176.6 mV at tt (CI run of commit 86d3035), while the modulator starts within 50 mV in 37 to 40 cycles at every corner. A copy of the deck that holds Ci shorted for 50 more cycles and delays every source by 5 us still read 492.7 mV and 463.3 mV 40 ns into the window at ss_cold, and the common mode at p2 rising lay 65 to 453 mV below vcm over the ten judged cycles (scratch signoff sim of cm_steps at ss_cold, 4.0 minutes). So the start from the bench's operating point is not what holds it away: OTA1's common-mode loop does not hold on steps that end at the 0.72 V swing limit at ss_cold, which the modulator's -6 dBFS record never reaches (its INT1 peaks at 0.40 V). The longer warm-up was not kept, and the four rows stay open.

Noiseless calibration loss at tt
--------------------------------
In the CI run of commit 86d3035 the search picked k = 1 at tt where the noiseless record is best at k = 0, a noiseless loss of 1.37 dB against the 0.5 dB project row; it picked the best code at the other four corners. At commit f621fa7 the same seed picked k = 0 there; since then the calibrated SNDR at tt moved from 75.78 to 75.70 dB with the merged OTA1 netlist and the fitted-range hold of the model, and which of the two moved the search was not run apart. A noise-driven search turns a small change of the parameters into another code when the optimum lies near the middle between two codes, 0.40 code from code 0 at tt. As the earlier note on the search's scatter gives, the first integrator's noise sets a scatter of 0.13 to 0.18 code rms, and a pick of the best code at nearly every seed would need about ten times the cycles that the search may take. The noisy loss, which the specification limits, is 0.016 dB at tt in the same run. The row stays open with its figure.

Leak of INT2 in the loop at fs_hot
----------------------------------
The leak and gain fit of the modulator bench, run over cycles 100 to 200 with a constant term, gave INT2 a leak of 0.999214 (standard error 4.0e-6) at fs_hot, against 0.999436 (7.8e-6) from the same fit of the model's replay on the transistors' own states, whose leak from the int_steps cycle fit is 0.999492; the difference is 1.108 times the 2e-4 floor of the row (CI run of commit 86d3035). At the other four corners the row reads 0.09 to 0.71. INT2 in the loop takes its input from OTA1, whose common mode moves by up to 87 mV at fs_hot in cm_steps, while int_steps, which the model's INT2 is fitted from, drives it from a source through 1 kohm and 0.5 pF; whether that sets the extra loss is not found yet, and the row stays open. A leak error of 2.2e-4 is a fifth of one code of the pole, so it moves the calibrated SNDR by much less than the row's margin on the model, but the model does not show it.

CI time
-------
The CI run of commit 86d3035 took 33.5 minutes on 8 cores and 194 core-minutes. signoff starts the benches in the order of the rows that name them, so the logic's place and route, whose rows come after the model's, the mismatch samples' and the transistor benches', started 11 minutes into the modulator's sign-off and ended 5.6 minutes after every other bench, on four threads. Its global placement took 3.2 minutes among the other benches, almost all of it in routability-driven passes that the 40 % utilisation does not need: without them it took 30 s, and the routed logic kept no violation, 3.69 ns of setup and 0.208 ns of hold slack (tools/flow.py run outside CI). The flow now places without those passes and takes every core, which the router uses once the benches are done, and .ci/run runs the first integrator's sign-off beside the modulator's. The CI run of commit 100ca7b, on an otherwise idle machine, then took 31.5 minutes and 201 core-minutes: the first integrator's sign-off beside the modulator's slowed the first benches, so the flow started 78 s later, at 12.6 minutes, and its global placement among eight other runs still took 2.6 minutes; it ended 3.0 minutes after every other bench, and the spec check took 1,577 s against 1,588 s before. The modulator's sign-off holds about 185 core-minutes of work, 23 minutes on 8 cores at best, and the serial test and fault phases add about 5.5 minutes, so the limit needs less work, not only another order: the model and modulator benches of one corner run the same block fixtures, and the mismatch samples' comparator fixture takes 26 of their 91 s. Two later CI runs with the same benches took 31.2 minutes and 201.4 core-minutes (commit d879faf) and 29.5 minutes and 187.7 core-minutes (commit b9881ca), a spread of about 2 minutes from run to run, so the limit is met only without margin, and the row stays open.

Sine check at tt
----------------
The long noiseless sine record (``make sine`` on commit 86d3035) met its rules at ss_hot but not at tt, where the model read 85.59 dB at the transistors' best code against their 90.36 dB. Rerun by hand with one term changed at a time, the model moved most with INT2's leak: lowered by the 8.1e-5 by which INT2 in the 200-cycle transistor run leaks more than the model's replay, it read 89.69 dB. The cause, INT2's extra loss in the loop over int_steps, is the one that leaves leak_gain_agreement open at fs_hot, and it is not yet found; the sine check records the miss with its figures.
