Modulator, 200 cycles from power-up with the logic in the loop
.param vin_diff = {input_fs*0.6}
.csparam vdd_volts = {vdd}
* Hold the time step under 0.5 ns: longer steps jump over the comparator's latch regeneration and decide wrongly.
.option trtol=1
* KLU solver, twice as fast here with the same figures
.option klu
.include spice/int2.spice
.include spice/int3.spice
.include spice/int4.spice
.include spice/modulator.spice

* supply and bench references
vsupply supply_src 0 pwl(0 0 2u {vdd})
rsupply supply_src vdd 0.5
vbench bench 0 pwl(0 0 2u {vdd})
vvcm vcm_src 0 pwl(0 0 2u 0.8)
rvcm vcm_src vcm 20
vvrefp vrefp_src 0 pwl(0 0 2u 1.1)
rvrefp vrefp_src vrefp 20
vvrefn vrefn_src 0 pwl(0 0 2u 0.5)
rvrefn vrefn_src vrefn 20
iibias bench ibias pwl(0 0 2u 10u)

* differential DC input
vinp inp_src 0 pwl(0 0 2u {0.8 + vin_diff/2})
rinp inp_src inp 100
vinn inn_src 0 pwl(0 0 2u {0.8 - vin_diff/2})
rinn inn_src inn 100

* clock, 10 MHz through 100 ohm, phase 2 while high
vclock clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclock clk_src clk 100

xdut inp inn vrefp vrefn vcm ibias clk y1 y2 vdd 0 modulator

* logic input pins
cy1 y1 0 5f
cy2 y2 0 5f

* logic through d_cosim, released at 3.8 us so that after its two-edge reset synchroniser a dfast word lands on cycle 200
vreset rst_n 0 pwl(0 0 3.8u 0 3.801u {vdd})
.model logic_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model logic_low d_pulldown
.model logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/logic_cosim.vvp"]
abridge [clk rst_n y1 y2] [dclk drst_n dy1 dy2] logic_bridge
akfen kfen logic_low
akf5 kf5 logic_low
akf4 kf4 logic_low
akf3 kf3 logic_low
akf2 kf2 logic_low
akf1 kf1 logic_low
akf0 kf0 logic_low
alogic [dclk drst_n dy1 dy2 kfen kf5 kf4 kf3 kf2 kf1 kf0]
+ [dvalid dcalibrating dcal_done dk5 dk4 dk3 dk2 dk1 dk0] logic_cosim

.control
save i(vsupply) v(clk) v(y1) v(y2) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n) v(xdut.o4p) v(xdut.o4n)
tran 0.5n 20.2u 0 0.5n
meas tran supply_current avg i(vsupply) from=10u to=20u
let power_mw = -supply_current * vdd_volts * 1000
print power_mw
linearize
let i1 = v(xdut.o1p) - v(xdut.o1n)
let i2 = v(xdut.o2p) - v(xdut.o2n)
let i3 = v(xdut.o3p) - v(xdut.o3n)
let i4 = v(xdut.o4p) - v(xdut.o4n)
let cm1 = (v(xdut.o1p) + v(xdut.o1n)) / 2
let cm2 = (v(xdut.o2p) + v(xdut.o2n)) / 2
let cm3 = (v(xdut.o3p) + v(xdut.o3n)) / 2
let cm4 = (v(xdut.o4p) + v(xdut.o4n)) / 2
let y1v = v(y1)
let y2v = v(y2)
let clkv = v(clk)
wrdata analog.txt i1 i2 i3 i4 cm1 cm2 cm3 cm4 y1v y2v clkv
.endc
.end
