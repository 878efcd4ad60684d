* Comparators on 1 mV about their own trip points

* Set trtol = 1 so that the step control resolves the latch regeneration. At
* the default trtol a 0.2 ns step decided 1 mV wrongly.
.option trtol=1
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0.8

* bias from a 10 uA bench current
ibias vdd ibias 10u
xbias ibias vbn vbnc vbp vbpc vicm vdd vss bias

* 10 MHz clock through 100 ohm, strobe on p1 at about 100k + 53 ns in cycle k
vclk clksrc 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clksrc clk 100
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss clkgen

* input levels
* Each comparator gets v(lvl) + v(pat) differential about 0.8 V. Cycles 0 and 1
* take +20 and -20 mV. Cycles 2 to 11 search the trip point by successive
* approximation: after each decision the bench moves lvl by 32 mV, 16 mV and
* so on down to 0.0625 mV, down when q is high and up when it is low, in phase
* 2 of the next cycle. Cycles 12 to 19 then add +1, -1, -1, +1, -20, +1, +20
* and -1 mV to the level found.
vpat pat 0 pwl(0 0.02 110n 0.02 111n -0.02 210n -0.02 211n 0 1210n 0 1211n 0.001 1310n 0.001 1311n -0.001
+ 1510n -0.001 1511n 0.001 1610n 0.001 1611n -0.02 1710n -0.02 1711n 0.001 1810n 0.001 1811n 0.02
+ 1910n 0.02 1911n -0.001)
vstep stp 0 pwl(0 0 302n 0 303n 32m 402n 32m 403n 16m 502n 16m 503n 8m 602n 8m 603n 4m 702n 4m 703n 2m
+ 802n 2m 803n 1m 902n 1m 903n 0.5m 1002n 0.5m 1003n 0.25m 1102n 0.25m 1103n 0.125m 1202n 0.125m
+ 1203n 0.0625m 1290n 0.0625m 1291n 0)
* 35.5 ns of window a cycle, so that lvl moves by exactly v(stp)
vwin win 0 pulse(0 1 5n 0.5n 0.5n 35n 100n)
bsar1 0 lvl1 i=v(stp)*v(win)*(-tanh(20*(v(q1)-v(qb1))))/35.5n
csar1 lvl1 0 1
rsar1 lvl1 0 1e12
bsar2 0 lvl2 i=v(stp)*v(win)*(-tanh(20*(v(q2)-v(qb2))))/35.5n
csar2 lvl2 0 1
rsar2 lvl2 0 1e12

* CMP1 source, OTA2 in its hold phase
* 1/(beta gm) of OTA2 is 3.5 kohm at 0.3 mS and beta 0.95, raised to 5 kohm for
* the lower gm at ss_hot; 0.1 pF is its output node with Ci over the virtual
* ground and the CMFB capacitors
bsrc1p src1p 0 v=v(vcm)+(v(lvl1)+v(pat))/2
bsrc1n src1n 0 v=v(vcm)-(v(lvl1)+v(pat))/2
rsrc1p src1p o2p 5k
rsrc1n src1n o2n 5k
co2p o2p 0 0.1p
co2n o2n 0 0.1p

* INT3 samples o2 on p1d, as CMP1 decides
xs3p o2p s3botp p1d p1db vdd vss tgate wn=2 wp=4
xs3n o2n s3botn p1d p1db vdd vss tgate wn=2 wp=4
xs3sh s3botp s3botn p2d p2db vdd vss tgate wn=2 wp=4
xs3cp1 s3topp s3botp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xs3cp2 s3topp s3botp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xs3cn1 s3topn s3botn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xs3cn2 s3topn s3botn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xs3tp s3topp p1 vicm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3tn s3topn p1 vicm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3gp s3topp p2 vicm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3gn s3topn p2 vicm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CMP2 source, OTA3 in INT4's hold phase
* 1/(beta gm) of OTA3 is 5.6 kohm at 0.2 mS and beta 0.9, raised to 7.5 kohm
bsrc2p src2p 0 v=v(vcm)+(v(lvl2)+v(pat))/2
bsrc2n src2n 0 v=v(vcm)-(v(lvl2)+v(pat))/2
rsrc2p src2p o4p 7.5k
rsrc2n src2n o4n 7.5k
co4p o4p 0 0.1p
co4n o4n 0 0.1p

* comparators, each on its own supply source
vddc1 vddc1 0 {vdd}
xcmp1 o2p o2n p1 q1 qb1 vbn vbp vddc1 vss comparator
vddc2 vddc2 0 {vdd}
xcmp2 o4p o4n p1 q2 qb2 vbn vbp vddc2 vss comparator

* DAC steering gate of one bit polarity, as in the integrators
.subckt steer y p2d ref vdd vss w=1 tw=1
xn1p dacb p2d vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={w} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58} nf=1
xn2p dacb y vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={w} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58} nf=1
xn1n dacb p2d dacm vss sky130_fd_pr__nfet_01v8 l=0.15 w={w} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58} nf=1
xn2n dacm y vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={w} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58} nf=1
xip dac dacb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={2*w} ad={0.58*w} as={0.58*w} pd={4*w+0.58} ps={4*w+0.58} nf=1
xin dac dacb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={w} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58} nf=1
xt1 ref ref dac dacb vdd vss tgate wn={tw} wp={2*tw}
xt2 ref ref dac dacb vdd vss tgate wn={tw} wp={2*tw}
.ends steer

* y1 loads: int1_sc, int2 and int3, a minimum inverter for the retiming flop, wires
xl1a q1 p2d vcm vdd vss steer w=2 tw=4
xl1b q1 p2d vcm vdd vss steer w=1 tw=1
xl1c q1 p2d vcm vdd vss steer w=1 tw=1
xl1ap qb1 p2d vcm vdd vss steer w=2 tw=4
xl1bp qb1 p2d vcm vdd vss steer w=1 tw=1
xl1cp qb1 p2d vcm vdd vss steer w=1 tw=1
xf1p f1 q1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xf1n f1 q1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xf1bp f1b qb1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xf1bn f1b qb1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
cwq1 q1 0 9f
cwqb1 qb1 0 9f

* y2 loads: int3 and int4, the retiming flop, wires
xl2a q2 p2d vcm vdd vss steer w=1 tw=1
xl2b q2 p2d vcm vdd vss steer w=1 tw=1
xl2ap qb2 p2d vcm vdd vss steer w=1 tw=1
xl2bp qb2 p2d vcm vdd vss steer w=1 tw=1
xf2p f2 q2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xf2n f2 q2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xf2bp f2b qb2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xf2bn f2b qb2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
cwq2 q2 0 6.5f
cwqb2 qb2 0 6.5f

.control
save v(p1) v(q1) v(qb1) v(q2) v(qb2) v(lvl1) v(lvl2) v(pat) v(vdd) i(vddc1) v(xcmp1.tail)
tran 0.5n 2000n
let half = v(vdd)[0]/2
let high = v(vdd)[0]*0.9
let low = v(vdd)[0]*0.1

* trip points, the level after the last step of the search
meas tran trip1 find v(lvl1) at=1250n
meas tran trip2 find v(lvl2) at=1250n
let offset1_mv = trip1*1e3
let offset2_mv = trip2*1e3
print offset1_mv offset2_mv

* expected sign of each test decision
let expect = vector(8)
let expect[0] = 1
let expect[1] = -1
let expect[2] = -1
let expect[3] = 1
let expect[4] = -1
let expect[5] = 1
let expect[6] = 1
let expect[7] = -1

* Read each test decision 37 ns after its strobe. Time a decision only where q
* changed, because the SR latch holds q when the decision repeats. Each decision
* has measures of its own, so that a failed one cannot leave an earlier value.
let errors = 0
let delays = 0
let least = 1
let timed = 0

* decision 0
meas tran t_strobe_0 when v(p1)=$&half rise=1 from=1245n
meas tran q1_before_0 find v(q1) at=1245n
meas tran q1_after_0 find v(q1) at=1290n
meas tran qb1_after_0 find v(qb1) at=1290n
meas tran q2_before_0 find v(q2) at=1245n
meas tran q2_after_0 find v(q2) at=1290n
meas tran qb2_after_0 find v(qb2) at=1290n
let s = expect[0]
let right1 = ((s gt 0)*(q1_after_0 gt high)*(qb1_after_0 lt low)) + ((s lt 0)*(q1_after_0 lt low)*(qb1_after_0 gt high))
let right2 = ((s gt 0)*(q2_after_0 gt high)*(qb2_after_0 lt low)) + ((s lt 0)*(q2_after_0 lt low)*(qb2_after_0 gt high))
let errors = errors + (1 - right1) + (1 - right2)
if right1*(abs(q1_after_0 - q1_before_0) gt half)
  meas tran t_q1_0 when v(q1)=$&half cross=1 from=1245n to=1290n
  let delays = max(delays, t_q1_0 - t_strobe_0)
  let least = min(least, t_q1_0 - t_strobe_0)
  let timed = timed + 1
end
if right2*(abs(q2_after_0 - q2_before_0) gt half)
  meas tran t_q2_0 when v(q2)=$&half cross=1 from=1245n to=1290n
  let delays = max(delays, t_q2_0 - t_strobe_0)
  let least = min(least, t_q2_0 - t_strobe_0)
  let timed = timed + 1
end

* decision 1
meas tran t_strobe_1 when v(p1)=$&half rise=1 from=1345n
meas tran q1_before_1 find v(q1) at=1345n
meas tran q1_after_1 find v(q1) at=1390n
meas tran qb1_after_1 find v(qb1) at=1390n
meas tran q2_before_1 find v(q2) at=1345n
meas tran q2_after_1 find v(q2) at=1390n
meas tran qb2_after_1 find v(qb2) at=1390n
let s = expect[1]
let right1 = ((s gt 0)*(q1_after_1 gt high)*(qb1_after_1 lt low)) + ((s lt 0)*(q1_after_1 lt low)*(qb1_after_1 gt high))
let right2 = ((s gt 0)*(q2_after_1 gt high)*(qb2_after_1 lt low)) + ((s lt 0)*(q2_after_1 lt low)*(qb2_after_1 gt high))
let errors = errors + (1 - right1) + (1 - right2)
if right1*(abs(q1_after_1 - q1_before_1) gt half)
  meas tran t_q1_1 when v(q1)=$&half cross=1 from=1345n to=1390n
  let delays = max(delays, t_q1_1 - t_strobe_1)
  let least = min(least, t_q1_1 - t_strobe_1)
  let timed = timed + 1
end
if right2*(abs(q2_after_1 - q2_before_1) gt half)
  meas tran t_q2_1 when v(q2)=$&half cross=1 from=1345n to=1390n
  let delays = max(delays, t_q2_1 - t_strobe_1)
  let least = min(least, t_q2_1 - t_strobe_1)
  let timed = timed + 1
end

* decision 2
meas tran t_strobe_2 when v(p1)=$&half rise=1 from=1445n
meas tran q1_before_2 find v(q1) at=1445n
meas tran q1_after_2 find v(q1) at=1490n
meas tran qb1_after_2 find v(qb1) at=1490n
meas tran q2_before_2 find v(q2) at=1445n
meas tran q2_after_2 find v(q2) at=1490n
meas tran qb2_after_2 find v(qb2) at=1490n
let s = expect[2]
let right1 = ((s gt 0)*(q1_after_2 gt high)*(qb1_after_2 lt low)) + ((s lt 0)*(q1_after_2 lt low)*(qb1_after_2 gt high))
let right2 = ((s gt 0)*(q2_after_2 gt high)*(qb2_after_2 lt low)) + ((s lt 0)*(q2_after_2 lt low)*(qb2_after_2 gt high))
let errors = errors + (1 - right1) + (1 - right2)
if right1*(abs(q1_after_2 - q1_before_2) gt half)
  meas tran t_q1_2 when v(q1)=$&half cross=1 from=1445n to=1490n
  let delays = max(delays, t_q1_2 - t_strobe_2)
  let least = min(least, t_q1_2 - t_strobe_2)
  let timed = timed + 1
end
if right2*(abs(q2_after_2 - q2_before_2) gt half)
  meas tran t_q2_2 when v(q2)=$&half cross=1 from=1445n to=1490n
  let delays = max(delays, t_q2_2 - t_strobe_2)
  let least = min(least, t_q2_2 - t_strobe_2)
  let timed = timed + 1
end

* decision 3
meas tran t_strobe_3 when v(p1)=$&half rise=1 from=1545n
meas tran q1_before_3 find v(q1) at=1545n
meas tran q1_after_3 find v(q1) at=1590n
meas tran qb1_after_3 find v(qb1) at=1590n
meas tran q2_before_3 find v(q2) at=1545n
meas tran q2_after_3 find v(q2) at=1590n
meas tran qb2_after_3 find v(qb2) at=1590n
let s = expect[3]
let right1 = ((s gt 0)*(q1_after_3 gt high)*(qb1_after_3 lt low)) + ((s lt 0)*(q1_after_3 lt low)*(qb1_after_3 gt high))
let right2 = ((s gt 0)*(q2_after_3 gt high)*(qb2_after_3 lt low)) + ((s lt 0)*(q2_after_3 lt low)*(qb2_after_3 gt high))
let errors = errors + (1 - right1) + (1 - right2)
if right1*(abs(q1_after_3 - q1_before_3) gt half)
  meas tran t_q1_3 when v(q1)=$&half cross=1 from=1545n to=1590n
  let delays = max(delays, t_q1_3 - t_strobe_3)
  let least = min(least, t_q1_3 - t_strobe_3)
  let timed = timed + 1
end
if right2*(abs(q2_after_3 - q2_before_3) gt half)
  meas tran t_q2_3 when v(q2)=$&half cross=1 from=1545n to=1590n
  let delays = max(delays, t_q2_3 - t_strobe_3)
  let least = min(least, t_q2_3 - t_strobe_3)
  let timed = timed + 1
end

* decision 4
meas tran t_strobe_4 when v(p1)=$&half rise=1 from=1645n
meas tran q1_before_4 find v(q1) at=1645n
meas tran q1_after_4 find v(q1) at=1690n
meas tran qb1_after_4 find v(qb1) at=1690n
meas tran q2_before_4 find v(q2) at=1645n
meas tran q2_after_4 find v(q2) at=1690n
meas tran qb2_after_4 find v(qb2) at=1690n
let s = expect[4]
let right1 = ((s gt 0)*(q1_after_4 gt high)*(qb1_after_4 lt low)) + ((s lt 0)*(q1_after_4 lt low)*(qb1_after_4 gt high))
let right2 = ((s gt 0)*(q2_after_4 gt high)*(qb2_after_4 lt low)) + ((s lt 0)*(q2_after_4 lt low)*(qb2_after_4 gt high))
let errors = errors + (1 - right1) + (1 - right2)
if right1*(abs(q1_after_4 - q1_before_4) gt half)
  meas tran t_q1_4 when v(q1)=$&half cross=1 from=1645n to=1690n
  let delays = max(delays, t_q1_4 - t_strobe_4)
  let least = min(least, t_q1_4 - t_strobe_4)
  let timed = timed + 1
end
if right2*(abs(q2_after_4 - q2_before_4) gt half)
  meas tran t_q2_4 when v(q2)=$&half cross=1 from=1645n to=1690n
  let delays = max(delays, t_q2_4 - t_strobe_4)
  let least = min(least, t_q2_4 - t_strobe_4)
  let timed = timed + 1
end

* decision 5
meas tran t_strobe_5 when v(p1)=$&half rise=1 from=1745n
meas tran q1_before_5 find v(q1) at=1745n
meas tran q1_after_5 find v(q1) at=1790n
meas tran qb1_after_5 find v(qb1) at=1790n
meas tran q2_before_5 find v(q2) at=1745n
meas tran q2_after_5 find v(q2) at=1790n
meas tran qb2_after_5 find v(qb2) at=1790n
let s = expect[5]
let right1 = ((s gt 0)*(q1_after_5 gt high)*(qb1_after_5 lt low)) + ((s lt 0)*(q1_after_5 lt low)*(qb1_after_5 gt high))
let right2 = ((s gt 0)*(q2_after_5 gt high)*(qb2_after_5 lt low)) + ((s lt 0)*(q2_after_5 lt low)*(qb2_after_5 gt high))
let errors = errors + (1 - right1) + (1 - right2)
if right1*(abs(q1_after_5 - q1_before_5) gt half)
  meas tran t_q1_5 when v(q1)=$&half cross=1 from=1745n to=1790n
  let delays = max(delays, t_q1_5 - t_strobe_5)
  let least = min(least, t_q1_5 - t_strobe_5)
  let timed = timed + 1
end
if right2*(abs(q2_after_5 - q2_before_5) gt half)
  meas tran t_q2_5 when v(q2)=$&half cross=1 from=1745n to=1790n
  let delays = max(delays, t_q2_5 - t_strobe_5)
  let least = min(least, t_q2_5 - t_strobe_5)
  let timed = timed + 1
end

* decision 6
meas tran t_strobe_6 when v(p1)=$&half rise=1 from=1845n
meas tran q1_before_6 find v(q1) at=1845n
meas tran q1_after_6 find v(q1) at=1890n
meas tran qb1_after_6 find v(qb1) at=1890n
meas tran q2_before_6 find v(q2) at=1845n
meas tran q2_after_6 find v(q2) at=1890n
meas tran qb2_after_6 find v(qb2) at=1890n
let s = expect[6]
let right1 = ((s gt 0)*(q1_after_6 gt high)*(qb1_after_6 lt low)) + ((s lt 0)*(q1_after_6 lt low)*(qb1_after_6 gt high))
let right2 = ((s gt 0)*(q2_after_6 gt high)*(qb2_after_6 lt low)) + ((s lt 0)*(q2_after_6 lt low)*(qb2_after_6 gt high))
let errors = errors + (1 - right1) + (1 - right2)
if right1*(abs(q1_after_6 - q1_before_6) gt half)
  meas tran t_q1_6 when v(q1)=$&half cross=1 from=1845n to=1890n
  let delays = max(delays, t_q1_6 - t_strobe_6)
  let least = min(least, t_q1_6 - t_strobe_6)
  let timed = timed + 1
end
if right2*(abs(q2_after_6 - q2_before_6) gt half)
  meas tran t_q2_6 when v(q2)=$&half cross=1 from=1845n to=1890n
  let delays = max(delays, t_q2_6 - t_strobe_6)
  let least = min(least, t_q2_6 - t_strobe_6)
  let timed = timed + 1
end

* decision 7
meas tran t_strobe_7 when v(p1)=$&half rise=1 from=1945n
meas tran q1_before_7 find v(q1) at=1945n
meas tran q1_after_7 find v(q1) at=1990n
meas tran qb1_after_7 find v(qb1) at=1990n
meas tran q2_before_7 find v(q2) at=1945n
meas tran q2_after_7 find v(q2) at=1990n
meas tran qb2_after_7 find v(qb2) at=1990n
let s = expect[7]
let right1 = ((s gt 0)*(q1_after_7 gt high)*(qb1_after_7 lt low)) + ((s lt 0)*(q1_after_7 lt low)*(qb1_after_7 gt high))
let right2 = ((s gt 0)*(q2_after_7 gt high)*(qb2_after_7 lt low)) + ((s lt 0)*(q2_after_7 lt low)*(qb2_after_7 gt high))
let errors = errors + (1 - right1) + (1 - right2)
if right1*(abs(q1_after_7 - q1_before_7) gt half)
  meas tran t_q1_7 when v(q1)=$&half cross=1 from=1945n to=1990n
  let delays = max(delays, t_q1_7 - t_strobe_7)
  let least = min(least, t_q1_7 - t_strobe_7)
  let timed = timed + 1
end
if right2*(abs(q2_after_7 - q2_before_7) gt half)
  meas tran t_q2_7 when v(q2)=$&half cross=1 from=1945n to=1990n
  let delays = max(delays, t_q2_7 - t_strobe_7)
  let least = min(least, t_q2_7 - t_strobe_7)
  let timed = timed + 1
end
let resolve_errors = errors
print resolve_errors timed

* Print no delay unless both comparators were timed in both directions
if timed ge 10
  let delay_ns = delays*1e9
  print delay_ns
  let delay_min_ns = least*1e9
  print delay_min_ns
else
  echo "comparator: fewer than ten decisions timed, no delay printed"
end

* power and preamplifier tail of CMP1 over the test cycles
meas tran i_comparator avg i(vddc1) from=1200n to=2000n
meas tran tail_vds_v find v(xcmp1.tail) at=1290n
let comparator_power_mw = -i_comparator*v(vdd)[0]*1e3
print comparator_power_mw tail_vds_v
.endc
.end
