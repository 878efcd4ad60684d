* First integrator settling after a full-scale step

.option reltol=1e-4
vdd vdd 0 {vdd}
vss vss 0 0

* bias from a 10 uA bench current
ibias vdd ibias 10u
xbias ibias vbn vbnc vbp vbpc vicm vdd vss bias

* 10 MHz clock through a 100 ohm source
vclk clksrc 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clksrc clk 100
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss clkgen

* references and common mode
vcmsrc cmsrc 0 0.8
rcm cmsrc vcm 10
vrefpsrc refpsrc 0 1.1
rrefp refpsrc vrefp 10
vrefnsrc refnsrc 0 0.5
rrefn refnsrc vrefn 10

* Alternate x = +0.6 V with y1 = 0 and x = -0.6 V with y1 = 1, so every
* integration phase moves the output by 0.25 * 1.2 V = 0.3 V and the output
* stays inside its swing; x changes in phase 2 and y1 in phase 1
vinp inpsrc 0 pulse(0.5 1.1 20n 1n 1n 99n 200n)
rinp inpsrc inp 100
vinn innsrc 0 pulse(1.1 0.5 20n 1n 1n 99n 200n)
rinn innsrc inn 100
vy1 y1src 0 pulse({vdd} 0 60n 1n 1n 99n 200n)
ry1 y1src y1 100
vy1b y1bsrc 0 pulse(0 {vdd} 60n 1n 1n 99n 200n)
ry1b y1bsrc y1b 100

* first integrator
xota1 vgp vgn outp outn vcm vbn vbnc vbp vbpc p1 p1b p2 p2b vdd vss ota1
xint1 inp inn vrefp vrefn y1 y1b vicm vgn vgp outp outn p1 p1b p1d p1db p2 p2b p2d p2db vdd vss int1_sc

* second integrator sampling network as the hold-phase load, 0.5 pF a side
xlp outp lbotp p1d p1db vdd vss tgate wn=2 wp=4
xln outn lbotn p1d p1db vdd vss tgate wn=2 wp=4
xlsh lbotp lbotn p2d p2db vdd vss tgate wn=2 wp=4
xlcp1 ltopp lbotp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xlcp2 ltopp lbotp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xlcp3 ltopp lbotp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xlcp4 ltopp lbotp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xlcn1 ltopn lbotn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xlcn2 ltopn lbotn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xlcn3 ltopn lbotn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xlcn4 ltopn lbotn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xltp ltopp p1 vicm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xltn ltopn p1 vicm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlgp ltopp p2 vicm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlgn ltopn p2 vicm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save v(outp) v(outn) v(p2) v(p2d) v(vdd)
tran 0.1n 2800n
let half = v(vdd)[0]/2
let edge = v(vdd)[0]*0.9
let vout = v(outp) - v(outn)

* Time each step from p2d rising, the last phase edge that opens the transfer
* rising step in cycle 25, falling step in cycle 26
* Take the final value as p2 starts to fall (90 %), before the top-plate
* switches inject their charge
meas tran t_up when v(p2d)=$&half rise=1 from=2500n
meas tran t_up_end when v(p2)=$&half fall=1 from=2520n
meas tran t_up_hold when v(p2)=$&edge fall=1 from=2520n
meas tran t_down when v(p2d)=$&half rise=1 from=2600n
meas tran t_down_end when v(p2)=$&half fall=1 from=2620n
meas tran t_down_hold when v(p2)=$&edge fall=1 from=2620n
let t_up_40 = t_up + 40n
let t_down_40 = t_down + 40n
meas tran up_start find vout at=$&t_up
meas tran up_40 find vout at=$&t_up_40
meas tran up_final find vout at=$&t_up_hold
meas tran down_start find vout at=$&t_down
meas tran down_40 find vout at=$&t_down_40
meas tran down_final find vout at=$&t_down_hold

let up_step = up_final - up_start
let down_step = down_final - down_start
let up_err = abs(up_40 - up_final)/abs(up_step)*100
let down_err = abs(down_40 - down_final)/abs(down_step)*100
let settle = max(up_err, down_err)
let window = min(t_up_end - t_up, t_down_end - t_down)*1e9
echo "settle_err_pct = $&settle"
echo "settle_up_err_pct = $&up_err"
echo "settle_down_err_pct = $&down_err"
echo "step_up_v = $&up_step"
echo "step_down_v = $&down_step"
echo "window_ns = $&window"
.endc
.end
