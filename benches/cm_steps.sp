* Output common mode of every OTA on full-scale steps
* KLU solver, about 1.5 times faster here with the same figures
.option klu
.include spice/int2.spice
.include spice/int3.spice
.include spice/int4.spice
vdd vdd 0 {vdd}
vss vss 0 0

* bias from a 10 uA bench current
ibias vdd ibias 10u
xbias ibias vbn vbnc vbp vbpc vicm vdd vss bias

* 10 MHz clock through 100 ohm, phase 2 while high
vclk clksrc 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clksrc clk 100
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss clkgen

* references and common mode
vcmsrc cmsrc 0 0.8
rcm cmsrc vcm 10
vrefpsrc refpsrc 0 1.1
rrefp refpsrc vrefp 10
vrefnsrc refnsrc 0 0.5
rrefn refnsrc vrefn 10

* Every integrator has its own bits, so that each can take its largest step
* while the others stay inside their swing. Inputs change 25 ns into phase 2,
* while the sampling switches are open, and bits 5 ns into phase 1. A bit of
* 0 adds its DAC step. Cycles 0 to 7 are warm-up, cycles 8 to 17 are judged.

* INT1 input and bit
* Cycles 0 to 7 alternate steps of +0.3 and -0.3 V with Ci shorted. From
* cycle 8 the ideal states are 0.3, 0.42, 0.72, 0.42, 0.12, -0.18, -0.42,
* -0.72, -0.42 and -0.12 V, so that 0.3 V steps end at both swing limits.
vinp inpsrc 0 pwl(0n 1.1 75n 1.1 76n 0.5 175n 0.5 176n 1.1 275n 1.1 276n 0.5 375n 0.5 376n 1.1 475n
+ 1.1 476n 0.5 575n 0.5 576n 1.1 675n 1.1 676n 0.5 775n 0.5 776n 1.1 875n 1.1 876n 0.74 975n 0.74
+ 976n 1.1 1075n 1.1 1076n 0.5 1175n 0.5 1176n 0.5 1275n 0.5 1276n 0.5 1375n 0.5 1376n 0.62 1475n
+ 0.62 1476n 0.5 1575n 0.5 1576n 1.1 1675n 1.1 1676n 1.1)
vinn innsrc 0 pwl(0n 0.5 75n 0.5 76n 1.1 175n 1.1 176n 0.5 275n 0.5 276n 1.1 375n 1.1 376n 0.5 475n
+ 0.5 476n 1.1 575n 1.1 576n 0.5 675n 0.5 676n 1.1 775n 1.1 776n 0.5 875n 0.5 876n 0.86 975n 0.86
+ 976n 0.5 1075n 0.5 1076n 1.1 1175n 1.1 1176n 1.1 1275n 1.1 1276n 1.1 1375n 1.1 1376n 0.98 1475n
+ 0.98 1476n 1.1 1575n 1.1 1576n 0.5 1675n 0.5 1676n 0.5)
rinp inpsrc inp 100
rinn innsrc inn 100
vy1a y1asrc 0 pwl(0n 0 105n 0 106n {vdd} 205n {vdd} 206n 0 305n 0 306n {vdd} 405n {vdd} 406n 0 505n
+ 0 506n {vdd} 605n {vdd} 606n 0 705n 0 706n {vdd} 805n {vdd} 806n 0 1105n 0 1106n {vdd} 1605n {vdd}
+ 1606n 0)
vy1ab y1absrc 0 pwl(0n {vdd} 105n {vdd} 106n 0 205n 0 206n {vdd} 305n {vdd} 306n 0 405n 0 406n {vdd}
+ 505n {vdd} 506n 0 605n 0 606n {vdd} 705n {vdd} 706n 0 805n 0 806n {vdd} 1105n {vdd} 1106n 0 1605n
+ 0 1606n {vdd})
ry1a y1asrc y1a 100
ry1ab y1absrc y1ab 100

* INT2 input and bit
* Drive INT2 through 1 kohm and 0.5 pF a side in place of the OTA1 output.
* From cycle 8 the ideal states are 0.195, 0.705, 0.195, -0.225, -0.72,
* -0.21, 0, -0.21, -0.06 and -0.06 V, with steps of +0.51, -0.51, -0.495
* and +0.51 V at the swing limits.
vin2p in2psrc 0 pwl(0n 0.65 75n 0.65 76n 0.95 175n 0.95 176n 0.65 275n 0.65 276n 0.95 375n 0.95 376n
+ 0.65 475n 0.65 476n 0.95 575n 0.95 576n 0.65 675n 0.65 676n 0.95 775n 0.95 776n 0.845 875n 0.845
+ 876n 1.16 975n 1.16 976n 0.44 1075n 0.44 1076n 0.53 1175n 0.53 1176n 0.455 1275n 0.455 1276n 1.16
+ 1375n 1.16 1376n 0.86 1475n 0.86 1476n 0.74 1575n 0.74 1576n 0.8 1675n 0.8 1676n 0.95)
vin2n in2nsrc 0 pwl(0n 0.95 75n 0.95 76n 0.65 175n 0.65 176n 0.95 275n 0.95 276n 0.65 375n 0.65 376n
+ 0.95 475n 0.95 476n 0.65 575n 0.65 576n 0.95 675n 0.95 676n 0.65 775n 0.65 776n 0.755 875n 0.755
+ 876n 0.44 975n 0.44 976n 1.16 1075n 1.16 1076n 1.07 1175n 1.07 1176n 1.145 1275n 1.145 1276n 0.44
+ 1375n 0.44 1376n 0.74 1475n 0.74 1476n 0.86 1575n 0.86 1576n 0.8 1675n 0.8 1676n 0.65)
rin2p in2psrc in2p 1k
cin2p in2p 0 0.5p
rin2n in2nsrc in2n 1k
cin2n in2n 0 0.5p
vy1 y1src 0 pwl(0n 0 105n 0 106n {vdd} 205n {vdd} 206n 0 305n 0 306n {vdd} 405n {vdd} 406n 0 505n 0
+ 506n {vdd} 605n {vdd} 606n 0 705n 0 706n {vdd} 805n {vdd} 806n 0 1005n 0 1006n {vdd} 1305n {vdd}
+ 1306n 0 1505n 0 1506n {vdd} 1605n {vdd} 1606n 0 1705n 0 1706n {vdd})
vy1b y1bsrc 0 pwl(0n {vdd} 105n {vdd} 106n 0 205n 0 206n {vdd} 305n {vdd} 306n 0 405n 0 406n {vdd}
+ 505n {vdd} 506n 0 605n 0 606n {vdd} 705n {vdd} 706n 0 805n 0 806n {vdd} 1005n {vdd} 1006n 0 1305n
+ 0 1306n {vdd} 1505n {vdd} 1506n 0 1605n 0 1606n {vdd} 1705n {vdd} 1706n 0)
ry1 y1src y1 100
ry1b y1bsrc y1b 100

* INT3 and INT4 bits
* INT3 takes +0.63 V in cycle 10 (-0.105 to 0.525 V) and -0.645 V in cycle
* 13 (0.495 to -0.15 V), INT4 at most 0.23 V.
vy3p y3psrc 0 pwl(0n 0 105n 0 106n {vdd} 205n {vdd} 206n 0 305n 0 306n {vdd} 405n {vdd} 406n 0 505n
+ 0 506n {vdd} 605n {vdd} 606n 0 805n 0 806n {vdd} 1205n {vdd} 1206n 0)
vy3pb y3pbsrc 0 pwl(0n {vdd} 105n {vdd} 106n 0 205n 0 206n {vdd} 305n {vdd} 306n 0 405n 0 406n {vdd}
+ 505n {vdd} 506n 0 605n 0 606n {vdd} 805n {vdd} 806n 0 1205n 0 1206n {vdd})
vy3q y3qsrc 0 pwl(0n {vdd} 105n {vdd} 106n 0 205n 0 206n {vdd} 305n {vdd} 306n 0 405n 0 406n {vdd}
+ 505n {vdd} 506n 0 705n 0 706n {vdd} 1005n {vdd} 1006n 0 1205n 0 1206n {vdd} 1405n {vdd} 1406n 0
+ 1705n 0 1706n {vdd})
vy3qb y3qbsrc 0 pwl(0n 0 105n 0 106n {vdd} 205n {vdd} 206n 0 305n 0 306n {vdd} 405n {vdd} 406n 0
+ 505n 0 506n {vdd} 705n {vdd} 706n 0 1005n 0 1006n {vdd} 1205n {vdd} 1206n 0 1405n 0 1406n {vdd}
+ 1705n {vdd} 1706n 0)
vy4 y4src 0 pwl(0n 0 405n 0 406n {vdd} 1605n {vdd} 1606n 0 1705n 0 1706n {vdd})
vy4b y4bsrc 0 pwl(0n {vdd} 405n {vdd} 406n 0 1605n 0 1606n {vdd} 1705n {vdd} 1706n 0)
ry3p y3psrc y3p 100
ry3pb y3pbsrc y3pb 100
ry3q y3qsrc y3q 100
ry3qb y3qbsrc y3qb 100
ry4 y4src y4 100
ry4b y4bsrc y4b 100

* first integrator
xota1 vgp vgn o1p o1n vcm vbn vbnc vbp vbpc p1 p1b p2 p2b cm cm vdd vss ota1
xint1 inp inn vrefp vrefn y1a y1ab vicm vgn vgp o1p o1n p1 p1b p1d p1db p2 p2b p2d p2db vdd vss int1_sc

* Short each Ci of INT1 for the first 0.8 us and hold its CMFB node at vbn, as
* int1_step does, so that the steps start from a known level
vrst rst 0 pwl(0 {vdd} 0.8u {vdd} 0.801u 0)
xrstcm cm rst vbn vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrstp vgn rst o1p vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrstn vgp rst o1n vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* second integrator sampling network as INT1's load, 0.5 pF a side
xlp o1p lbotp p1d p1db vdd vss tgate wn=2 wp=4
xln o1n lbotn p1d p1db vdd vss tgate wn=2 wp=4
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

* integrators 2 to 4 as in the modulator, each on its own bits
xint2 in2p in2n vrefp vrefn vcm vicm y1 y1b vbn vbnc vbp vbpc o2p o2n p1 p1b p1d p1db p2 p2b p2d p2db vdd vss int2
xint3 o2p o2n vrefp vrefn vcm vicm y3p y3pb y3q y3qb vbn vbnc vbp vbpc o3p o3n p1 p1b p1d p1db p2 p2b p2d p2db vdd vss int3
xint4 o3p o3n vrefp vrefn vcm vicm y4 y4b vbn vbnc vbp vbpc o4p o4n p1 p1b p1d p1db p2 p2b p2d p2db vdd vss int4

* comparators as loads, their bits left to small loads
xcmp1 o2p o2n p1 q1 q1b vbn vbp vdd vss comparator
xcmp2 o4p o4n p1 q2 q2b vbn vbp vdd vss comparator
cq1 q1 0 5f
cq1b q1b 0 5f
cq2 q2 0 5f
cq2b q2b 0 5f

* common-mode starting state of integrators 2 to 4, as in int_steps
.ic v(o2p)=0.8 v(o2n)=0.8 v(o3p)=0.8 v(o3n)=0.8 v(o4p)=0.8 v(o4n)=0.8
.ic v(xint2.vgn)={vdd/4} v(xint2.vgp)={vdd/4} v(xint3.vgn)={vdd/4} v(xint3.vgp)={vdd/4}
.ic v(xint4.vgn)={vdd/4} v(xint4.vgp)={vdd/4}
.ic v(xint2.xota.cmfb)=0.7 v(xint3.xota.cmfb)=0.7 v(xint4.xota.cmfb)=0.7

.control
save v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(o4p) v(o4n) v(vcm) v(p2) v(p2d) v(vdd)
tran 0.1n 1800n 0 0.1n
let half = v(vdd)[0]/2
let low = v(vdd)[0]*0.1
let cm1 = (v(o1p) + v(o1n))/2 - v(vcm)
let cm2 = (v(o2p) + v(o2n))/2 - v(vcm)
let cm3 = (v(o3p) + v(o3n))/2 - v(vcm)
let cm4 = (v(o4p) + v(o4n))/2 - v(vcm)

* In each judged cycle, take the largest excursion of each output common
* mode from vcm between p2 rising (10 %) and 40 ns after p2d rising (50 %),
* and its distance from vcm at that 40 ns point. Every time point counts.
* The same two figures against the common mode at p2 rising separate the
* kick of the step from a standing offset of the common-mode loop.
* Delete every figure of a cycle before measuring it, because a failed measure
* keeps its old value and would judge the cycle on an earlier one. A cycle
* counts only when all of its figures exist, and the figures are printed only
* when all ten cycles count.
let kick1 = 0
let kick2 = 0
let kick3 = 0
let kick4 = 0
let return1 = 0
let return2 = 0
let return3 = 0
let return4 = 0
let own_kick1 = 0
let own_kick2 = 0
let own_kick3 = 0
let own_kick4 = 0
let own_return1 = 0
let own_return2 = 0
let own_return3 = 0
let own_return4 = 0
let cycles = 0
let cycle = 8
let t_start = 0
let t_open = 0
let t_40 = 0
let high1 = 0
let high2 = 0
let high3 = 0
let high4 = 0
let low1 = 0
let low2 = 0
let low3 = 0
let low4 = 0
let end1 = 0
let end2 = 0
let end3 = 0
let end4 = 0
let start1 = 0
let start2 = 0
let start3 = 0
let start4 = 0
while cycle < 18
  unlet t_start t_open t_40 high1 high2 high3 high4 low1 low2 low3 low4 end1 end2 end3 end4 start1 start2 start3 start4
  let t_from = cycle*100n + 40n
  let t_to = cycle*100n + 100n
  meas tran t_start when v(p2)=$&low rise=1 from=$&t_from to=$&t_to
  meas tran t_open when v(p2d)=$&half rise=1 from=$&t_from to=$&t_to
  let t_40 = t_open + 40n
  meas tran high1 max cm1 from=$&t_start to=$&t_40
  meas tran low1 min cm1 from=$&t_start to=$&t_40
  meas tran high2 max cm2 from=$&t_start to=$&t_40
  meas tran low2 min cm2 from=$&t_start to=$&t_40
  meas tran high3 max cm3 from=$&t_start to=$&t_40
  meas tran low3 min cm3 from=$&t_start to=$&t_40
  meas tran high4 max cm4 from=$&t_start to=$&t_40
  meas tran low4 min cm4 from=$&t_start to=$&t_40
  meas tran end1 find cm1 at=$&t_40
  meas tran end2 find cm2 at=$&t_40
  meas tran end3 find cm3 at=$&t_40
  meas tran end4 find cm4 at=$&t_40
  meas tran start1 find cm1 at=$&t_start
  meas tran start2 find cm2 at=$&t_start
  meas tran start3 find cm3 at=$&t_start
  meas tran start4 find cm4 at=$&t_start
  let kick1 = max(kick1, max(abs(high1), abs(low1)))
  let kick2 = max(kick2, max(abs(high2), abs(low2)))
  let kick3 = max(kick3, max(abs(high3), abs(low3)))
  let kick4 = max(kick4, max(abs(high4), abs(low4)))
  let return1 = max(return1, abs(end1))
  let return2 = max(return2, abs(end2))
  let return3 = max(return3, abs(end3))
  let return4 = max(return4, abs(end4))
  let own_kick1 = max(own_kick1, max(abs(high1 - start1), abs(low1 - start1)))
  let own_kick2 = max(own_kick2, max(abs(high2 - start2), abs(low2 - start2)))
  let own_kick3 = max(own_kick3, max(abs(high3 - start3), abs(low3 - start3)))
  let own_kick4 = max(own_kick4, max(abs(high4 - start4), abs(low4 - start4)))
  let own_return1 = max(own_return1, abs(end1 - start1))
  let own_return2 = max(own_return2, abs(end2 - start2))
  let own_return3 = max(own_return3, abs(end3 - start3))
  let own_return4 = max(own_return4, abs(end4 - start4))
  let cycles = cycles + 1 + 0*(t_start + t_open + t_40 + high1 + high2 + high3 + high4 + low1 + low2 + low3 + low4 + end1 + end2 + end3 + end4 + start1 + start2 + start3 + start4)
  let cycle = cycle + 1
end

* OTA1 in INT1, OTA2 in INT2, OTA3 in INT3 and INT4
let cm_kick1_mv = kick1*1e3
let cm_kick2_mv = kick2*1e3
let cm_kick3_mv = max(kick3, kick4)*1e3
let cm_return1_mv = return1*1e3
let cm_return2_mv = return2*1e3
let cm_return3_mv = max(return3, return4)*1e3
let cm_kick23_mv = max(cm_kick2_mv, cm_kick3_mv)
let cm_return23_mv = max(cm_return2_mv, cm_return3_mv)
let step_kick1_mv = own_kick1*1e3
let step_kick2_mv = own_kick2*1e3
let step_kick3_mv = max(own_kick3, own_kick4)*1e3
let step_return1_mv = own_return1*1e3
let step_return2_mv = own_return2*1e3
let step_return3_mv = max(own_return3, own_return4)*1e3
let judged_cycles = cycles
if judged_cycles = 10
  print cm_kick1_mv cm_kick2_mv cm_kick3_mv cm_return1_mv cm_return2_mv cm_return3_mv
  print cm_kick23_mv cm_return23_mv judged_cycles
  print step_kick1_mv step_kick2_mv step_kick3_mv step_return1_mv step_return2_mv step_return3_mv
else
  echo "cm_steps: only $&judged_cycles of 10 cycles measured"
end
.endc
.end
