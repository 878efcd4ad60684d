Modulator on a sine input, noiseless, for the comparison with the model
.param vin_amplitude = {$AMPLITUDE*0.6}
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

* differential sine input from 3 us, after the supply ramp
vinp inp_src 0 sin(0.8 {vin_amplitude/2} $TONE_HZ 3u)
rinp inp_src inp 100
vinn inn_src 0 sin(0.8 {-vin_amplitude/2} $TONE_HZ 3u)
rinn inn_src inn 100

* clock, 10 MHz through 100 ohm, phase 2 while high
vclock clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclock clk_src clk 100

xdut inp inn vrefp vrefn vcm ibias clk y1 y2 vdd 0 modulator

* logic input pins
cy1 y1 0 5f
cy2 y2 0 5f

.control
save v(clk) v(y1) v(y2)
tran 0.5n $STOP 0 0.5n
linearize
let y1v = v(y1)
let y2v = v(y2)
let clkv = v(clk)
wrdata bits.txt y1v y2v clkv
.endc
.end
