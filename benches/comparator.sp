* Comparator decision with 1 mV of overdrive

vdd vdd 0 {vdd}
vss vss 0 0

* bias from a 10 uA bench current
ibias vdd ibias 10u
xbias ibias vbn vbnc vbp vbpc vicm vdd vss bias

* strobe on p1 from the clock generator
vclk clksrc 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clksrc clk 100
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss clkgen

* +-0.5 mV around 0.8 V, sign alternating each cycle, changed in phase 2
vin inp inn pwl(0 0.5m 110n 0.5m 111n -0.5m 210n -0.5m 211n 0.5m 310n 0.5m 311n -0.5m 410n -0.5m 411n 0.5m)
vcm inn 0 0.8
* comparator on its own supply source for its power
vddc vddc 0 {vdd}
xcmp inp inn p1 q qb vbn vbp vddc vss comparator

* DAC steering gates and a logic input on each output
cq q 0 40f
cqb qb 0 40f

.control
save v(p1) v(q) v(qb) v(vdd) i(vddc) v(xcmp.tail)
tran 0.01n 400n
let half = v(vdd)[0]/2

* Decide +1 at about 252 ns and -1 at about 352 ns
meas tran t_strobe_pos when v(p1)=$&half rise=1 from=240n
meas tran t_q_rise when v(q)=$&half rise=1 from=240n
meas tran t_strobe_neg when v(p1)=$&half rise=1 from=340n
meas tran t_q_fall when v(q)=$&half fall=1 from=340n
meas tran q_pos find v(q) at=290n
meas tran q_neg find v(q) at=390n
meas tran qb_pos find v(qb) at=290n
meas tran qb_neg find v(qb) at=390n

meas tran i_comparator avg i(vddc) from=200n to=400n
meas tran tail_vds find v(xcmp.tail) at=290n

let delay = max(t_q_rise - t_strobe_pos, t_q_fall - t_strobe_neg)*1e9
let high = v(vdd)[0]*0.9
let low = v(vdd)[0]*0.1
let wrong = (q_pos lt high) + (q_neg gt low) + (qb_pos gt low) + (qb_neg lt high)
echo "delay_ns = $&delay"
echo "resolve_errors = $&wrong"
let power = -i_comparator*v(vdd)[0]*1e3
echo "comparator_power_mw = $&power"
echo "tail_vds_v = $&tail_vds"
.endc
.end
