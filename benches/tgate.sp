* Switch on-resistance over the passed level

.param vtest=0.01

vdd vdd 0 {vdd}
vss vss 0 0
vlevel level 0 0.8

* tgates at their sizes in the integrators
* INT1 input and DAC switches, 4/8 um into Cs = 1 pF
vin1 a_in1 level {vtest}
xin1 a_in1 level vdd vss vdd vss tgate wn=4 wp=8
vdac1 a_dac1 level {vtest}
xdac1 a_dac1 level vdd vss vdd vss tgate wn=4 wp=8
* INT2 input switch, 2/4 um into 0.5 pF
vin2 a_in2 level {vtest}
xin2 a_in2 level vdd vss vdd vss tgate wn=2 wp=4
* INT3 input switch, 2/4 um into 0.4 pF
vin3 a_in3 level {vtest}
xin3 a_in3 level vdd vss vdd vss tgate wn=2 wp=4
* 1/2 um switches, at most 0.25 pF (INT2 DAC, the INT3 and INT4 DACs, INT4 input)
vdac2 a_dac2 level {vtest}
xdac2 a_dac2 level vdd vss vdd vss tgate wn=1 wp=2

* top-plate NMOS switches near vicm
* INT1, 4 um into 1 pF
vtop1 a_top1 level {vtest}
xtop1 a_top1 vdd level vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* INT2 and INT3, 2 um into at most 0.75 pF
vtop2 a_top2 level {vtest}
xtop2 a_top2 vdd level vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* INT4, 1 um into 0.3 pF
vtop4 a_top4 level {vtest}
xtop4 a_top4 vdd level vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
dc vlevel 0.4 1.2 0.01

* Take the phase as the sampling window at 10 MHz
let phase_ns = 45
let vtest = 0.01

* resistance times charged capacitance in ns
let rc_in1 = vtest/abs(i(vin1))*1e-12*1e9
let rc_dac1 = vtest/abs(i(vdac1))*1e-12*1e9
let rc_in2 = vtest/abs(i(vin2))*0.5e-12*1e9
let rc_in3 = vtest/abs(i(vin3))*0.4e-12*1e9
let rc_dac2 = vtest/abs(i(vdac2))*0.25e-12*1e9
let rc_top1 = vtest/abs(i(vtop1))*1e-12*1e9
let rc_top2 = vtest/abs(i(vtop2))*0.75e-12*1e9
let rc_top4 = vtest/abs(i(vtop4))*0.3e-12*1e9

* worst over the levels each switch passes
meas dc rc_in1_ns max rc_in1 from=0.4 to=1.2
meas dc rc_dac1_ns max rc_dac1 from=0.4 to=1.2
meas dc rc_in2_ns max rc_in2 from=0.4 to=1.2
meas dc rc_in3_ns max rc_in3 from=0.4 to=1.2
meas dc rc_dac2_ns max rc_dac2 from=0.4 to=1.2
meas dc rc_top1_ns max rc_top1 from=0.4 to=0.6
meas dc rc_top2_ns max rc_top2 from=0.4 to=0.6
meas dc rc_top4_ns max rc_top4 from=0.4 to=0.6

let worst = max(max(max(rc_in1_ns, rc_dac1_ns), max(rc_in2_ns, rc_in3_ns)), max(max(rc_dac2_ns, rc_top1_ns), max(rc_top2_ns, rc_top4_ns)))
let ratio = worst/phase_ns
echo "rc_worst_ns = $&worst"
echo "rc_phase_ratio = $&ratio"
.endc
.end
