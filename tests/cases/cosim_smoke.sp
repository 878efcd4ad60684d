Logic co-simulation smoke test

.param vdd=1.8
.option num_threads=1

* Clock, reset and comparator bits
* Edges land at 50 ns + n * 100 ns, and every other transition at a falling
* clock edge, so no input moves near a rising edge.
vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vrst rst_n 0 pwl(0 0 2u 0 2.001u {vdd})
vy1 y1 0 pulse(0 {vdd} 100n 1n 1n 199n 500n)
vy2 y2 0 pulse(0 {vdd} 200n 1n 1n 299n 700n)

* Forced pole code 5
akfen kfen pullup
akf5 kf5 pulldown
akf4 kf4 pulldown
akf3 kf3 pulldown
akf2 kf2 pullup
akf1 kf1 pulldown
akf0 kf0 pullup
.model pullup d_pullup
.model pulldown d_pulldown

* Bridges into the logic
* Both thresholds are equal because a band between them turns each clock
* edge into 0-x-1, which Verilog counts as two rising edges.
abridge [clk rst_n y1 y2] [dclk drst_n dy1 dy2] logic_bridge
.model logic_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}

* Logic
* The run folder must hold logic_cosim.vvp, and the logic writes
* logic_trace.txt there.
alogic [dclk drst_n dy1 dy2 kfen kf5 kf4 kf3 kf2 kf1 kf0]
+ [dvalid dcalibrating dcal_done dk5 dk4 dk3 dk2 dk1 dk0] logic_cosim
.model logic_cosim d_cosim simulation="ivlng" sim_args=["logic_cosim.vvp"]

.control
tran 10n 25u
.endc

.end
