Design notes
============

Each entry is a failure met while building the design, with its cause and the fix that is now in place.

gm/ID tables read as a flat line
--------------------------------
The first tables gave gm/gds of 0.7 for nfet_01v8 at L = 0.5 um and a VDSAT of 1 V. ngspice keeps a device's operating-point vectors over a DC sweep only when they are saved before the sweep, so every row held the last point's values. tools/gmid.py now saves gm, gds, cgg, vth and vdsat of each device ahead of the sweep.

Signal delay of the cancelled word
----------------------------------
The plan gives Y = z^-3 X + 2 (1 - z^-1)^4 E2. With every integrator delaying and the bits retimed by two flip-flops, the logic's word is Y0 = z^-4 X + 2 (1 - z^-1)^4 E2, where E2 = y2 - 8 I4. The identity holds to 1e-9 in tests/test_logic.py. The extra cycle is a pure delay and does not move a DC comparison, but the model must use the same count when it is lined up with the transistors at cycle 200.

Double clock edges through adc_bridge
-------------------------------------
With a band between in_low and in_high, every clock edge went 0 to x to 1, which Verilog counts as two rising edges. The first smoke run logged 445 edges in 25 us instead of 250. The bridge now has one threshold at vdd/2.

Reset before the first clock edge
---------------------------------
d_cosim starts its inputs at 0, so the logic never sees a falling edge of rst_n and its outputs stay unknown until the first rising clock edge. The benches hold rst_n low from time zero, which takes effect at that edge, 50 ns into the run.

Icarus and signed concatenations
--------------------------------
Icarus 13 reports a concatenation that holds a signed vector as unknown under $isunknown. The logic testbench reduces its outputs with XOR and tests that for unknown bits instead.
