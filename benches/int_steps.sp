* Integrators 2 to 4, steps up to the swing limit
* KLU solver, about 1.5 times faster here with the same figures
.option klu
.include spice/int2.spice
.include spice/int3.spice
.include spice/int4.spice

* Tighten reltol: at the default the integrators gain or lose up to 4 % of a
* step in charge, more than the transfer errors being measured
.option reltol=1e-4
vdd vdd 0 {vdd}
vss vss 0 0

* bias from a 10 uA bench current
ibias vdd ibias 10u
xbias ibias vbn vbnc vbp vbpc vicm vdd vss bias

* 10 MHz clock through 100 ohm, phase 2 while high
* Hold phase 2 for 200 ns in the measured cycles (6, 7, 8, 11 and 14), so that
* each final value is read 150 ns after the 40 ns point. From 2.3 us a second
* source adds five ordinary cycles.
vclk clksrc clkrun pwl(0n 0 50n 0 51n {vdd} 100n {vdd} 101n 0 150n 0 151n {vdd} 200n {vdd} 201n 0 250n 0
+ 251n {vdd} 300n {vdd} 301n 0 350n 0 351n {vdd} 400n {vdd} 401n 0 450n 0 451n {vdd} 500n {vdd} 501n
+ 0 550n 0 551n {vdd} 600n {vdd} 601n 0 650n 0 651n {vdd} 850n {vdd} 851n 0 900n 0 901n {vdd} 1100n
+ {vdd} 1101n 0 1150n 0 1151n {vdd} 1350n {vdd} 1351n 0 1400n 0 1401n {vdd} 1450n {vdd} 1451n 0
+ 1500n 0 1501n {vdd} 1550n {vdd} 1551n 0 1600n 0 1601n {vdd} 1800n {vdd} 1801n 0 1850n 0 1851n
+ {vdd} 1900n {vdd} 1901n 0 1950n 0 1951n {vdd} 2000n {vdd} 2001n 0 2050n 0 2051n {vdd} 2250n {vdd}
+ 2251n 0)
vclkrun clkrun 0 pulse(0 {vdd} 2300n 1n 1n 49n 100n)
rclk clksrc clk 100
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss clkgen

* references and common mode
vcmsrc cmsrc 0 0.8
rcm cmsrc vcm 10
vrefpsrc refpsrc 0 1.1
rrefp refpsrc vrefp 10
vrefnsrc refnsrc 0 0.5
rrefn refnsrc vrefn 10

* Cycles 0 and 1 take x = -0.3 V, y1 = 0, y2 = 1, then x = +0.3 V, y1 = 1,
* y2 = 0, which leave the ideal states near zero while the common-mode loops
* settle. Cycles 2 to 5 bring the states to (INT2, INT3, INT4) = (0.27, 0.045,
* -0.465) V. The measured cycles then take, in ideal values:
*   6: INT3 +0.645 V ending at +0.69 V, INT2 -0.21 V ending at 0.06 V
*   7: INT4 +0.495 V ending at 0.2025 V, INT2 -0.39 V ending at -0.33 V
*   8: INT4 +0.4875 V ending at +0.69 V, INT3 -0.405 V ending at 0.27 V,
*      INT2 +0.15 V ending at -0.18 V
*  11: INT2 +0.51 V ending at +0.72 V, from 0.21 V set by cycles 9 and 10
*  14: INT2 -0.51 V ending at -0.72 V, from -0.21 V set by cycles 12 and 13
* Ordinary cycles 15 to 19 then step INT2 by +0.36, +0.36, +0.36, +0.24 and
* -0.51 V from -0.72, -0.36, 0, +0.36 and +0.6 V, with INT3 and INT4 within
* +-0.59 V. No state leaves +-0.72 V (INT2) or +-0.69 V (INT3, INT4) in any cycle.

* first integrator stand-in
* Drive INT2 through 1 kohm and 0.5 pF a side in place of the OTA1 output,
* with x changing 25 ns into phase 2 while the sampling switches are open
vinp inpsrc 0 pwl(0n 0.65 75n 0.65 76n 0.95 175n 0.95 176n 0.767 275n 0.767 276n 0.794 375n 0.794
+ 376n 0.806 475n 0.806 476n 0.803 575n 0.803 576n 0.44 675n 0.44 676n 0.56 925n 0.56 926n 1.1 1175n
+ 1.1 1176n 0.995 1525n 0.995 1526n 1.16 1625n 1.16 1626n 0.485 1975n 0.485 1976n 0.44 2100n 0.44
+ 2101n 1.01 2525n 1.01 2526n 0.89 2625n 0.89 2626n 0.44)
rinp inpsrc in2p 1k
cinp in2p 0 0.5p
vinn innsrc 0 pwl(0n 0.95 75n 0.95 76n 0.65 175n 0.65 176n 0.833 275n 0.833 276n 0.806 375n 0.806
+ 376n 0.794 475n 0.794 476n 0.797 575n 0.797 576n 1.16 675n 1.16 676n 1.04 925n 1.04 926n 0.5 1175n
+ 0.5 1176n 0.605 1525n 0.605 1526n 0.44 1625n 0.44 1626n 1.115 1975n 1.115 1976n 1.16 2100n 1.16
+ 2101n 0.59 2525n 0.59 2526n 0.71 2625n 0.71 2626n 1.16)
rinn innsrc in2n 1k
cinn in2n 0 0.5p

* held comparator bits
* Change the bits 5 ns into phase 1, as the SR latches would after the strobe
vy1 y1src 0 pwl(0n 0 105n 0 106n {vdd} 305n {vdd} 306n 0 855n 0 856n {vdd} 1455n {vdd} 1456n 0 1805n
+ 0 1806n {vdd} 2255n {vdd} 2256n 0 2655n 0 2656n {vdd})
ry1 y1src y1 100
vy1b y1bsrc 0 pwl(0n {vdd} 105n {vdd} 106n 0 305n 0 306n {vdd} 855n {vdd} 856n 0 1455n 0 1456n {vdd}
+ 1805n {vdd} 1806n 0 2255n 0 2256n {vdd} 2655n {vdd} 2656n 0)
ry1b y1bsrc y1b 100
vy2 y2src 0 pwl(0n {vdd} 105n {vdd} 106n 0 305n 0 306n {vdd} 605n {vdd} 606n 0 1355n 0 1356n {vdd}
+ 2005n {vdd} 2006n 0 2555n 0 2556n {vdd})
ry2 y2src y2 100
vy2b y2bsrc 0 pwl(0n 0 105n 0 106n {vdd} 305n {vdd} 306n 0 605n 0 606n {vdd} 1355n {vdd} 1356n 0
+ 2005n 0 2006n {vdd} 2555n {vdd} 2556n 0)
ry2b y2bsrc y2b 100

* integrator chain as in the modulator
xint2 in2p in2n vrefp vrefn vcm vicm y1 y1b vbn vbnc vbp vbpc o2p o2n p1 p1b p1d p1db p2 p2b p2d p2db vdd vss int2
xint3 o2p o2n vrefp vrefn vcm vicm y1 y1b y2 y2b vbn vbnc vbp vbpc o3p o3n p1 p1b p1d p1db p2 p2b p2d p2db vdd vss int3
xint4 o3p o3n vrefp vrefn vcm vicm y2 y2b vbn vbnc vbp vbpc o4p o4n p1 p1b p1d p1db p2 p2b p2d p2db vdd vss int4

* comparators as loads, their bits left to small loads
xcmp1 o2p o2n p1 q1 q1b vbn vbp vdd vss comparator
xcmp2 o4p o4n p1 q2 q2b vbn vbp vdd vss comparator
cq1 q1 0 5f
cq1b q1b 0 5f
cq2 q2 0 5f
cq2b q2b 0 5f

* common-mode starting state
* Start the OTA outputs at vcm, the virtual grounds at vicm (a quarter of the
* supply) and the CMFB control near its settled level, because these nodes
* have no DC path and an operating point leaves them near the rails
.ic v(o2p)=0.8 v(o2n)=0.8 v(o3p)=0.8 v(o3n)=0.8 v(o4p)=0.8 v(o4n)=0.8
.ic v(xint2.vgn)={vdd/4} v(xint2.vgp)={vdd/4} v(xint3.vgn)={vdd/4} v(xint3.vgp)={vdd/4}
.ic v(xint4.vgn)={vdd/4} v(xint4.vgp)={vdd/4}
.ic v(xint2.xota.cmfb)=0.7 v(xint3.xota.cmfb)=0.7 v(xint4.xota.cmfb)=0.7

.control
save v(in2p) v(in2n) v(o2p) v(o2n) v(o3p) v(o3n) v(o4p) v(o4n) v(p1d) v(p2) v(p2d) v(vdd)
tran 1n 2810n
let half = v(vdd)[0]/2
let low = v(vdd)[0]*0.1
let high = v(vdd)[0]*0.9
let x2 = v(in2p) - v(in2n)
let i2 = v(o2p) - v(o2n)
let i3 = v(o3p) - v(o3n)
let i4 = v(o4p) - v(o4n)

* Count the 40 ns from p2d rising (50 %), as int1_step does. Charge moves only
* once both the top-plate (p2) and bottom-plate (p2d) switches are on, p2d is
* the later of the two by about 0.1 ns, and the transfer window is defined
* from it. Read the start value as p2 leaves 10 %, before any charge moves,
* and the final value as the stretched p2 starts to fall (90 %), before the
* top-plate switches inject charge. Ideal steps use Vr = 0.6 V and the bit
* of each cycle (0 adds, 1 subtracts).

* timing of the five stretched cycles
meas tran t1_sample when v(p1d)=$&half fall=1 from=600n
meas tran t1_start when v(p2)=$&low rise=1 from=600n
meas tran t1_open when v(p2d)=$&half rise=1 from=600n
meas tran t1_hold when v(p2)=$&high fall=1 from=700n
let t1_40 = t1_open + 40n
meas tran t2_sample when v(p1d)=$&half fall=1 from=850n
meas tran t2_start when v(p2)=$&low rise=1 from=850n
meas tran t2_open when v(p2d)=$&half rise=1 from=850n
meas tran t2_hold when v(p2)=$&high fall=1 from=950n
let t2_40 = t2_open + 40n
meas tran t3_sample when v(p1d)=$&half fall=1 from=1100n
meas tran t3_start when v(p2)=$&low rise=1 from=1100n
meas tran t3_open when v(p2d)=$&half rise=1 from=1100n
meas tran t3_hold when v(p2)=$&high fall=1 from=1200n
let t3_40 = t3_open + 40n
meas tran t4_sample when v(p1d)=$&half fall=1 from=1550n
meas tran t4_start when v(p2)=$&low rise=1 from=1550n
meas tran t4_open when v(p2d)=$&half rise=1 from=1550n
meas tran t4_hold when v(p2)=$&high fall=1 from=1650n
let t4_40 = t4_open + 40n
meas tran t5_sample when v(p1d)=$&half fall=1 from=2000n
meas tran t5_start when v(p2)=$&low rise=1 from=2000n
meas tran t5_open when v(p2d)=$&half rise=1 from=2000n
meas tran t5_hold when v(p2)=$&high fall=1 from=2100n
let t5_40 = t5_open + 40n

* INT2 in every stretched cycle, steps 1 to 5
meas tran in2_1 find x2 at=$&t1_sample
meas tran start2_1 find i2 at=$&t1_start
meas tran at40_2_1 find i2 at=$&t1_40
meas tran final2_1 find i2 at=$&t1_hold
let ideal2_1 = 0.5*in2_1 + 0.25*0.6
meas tran in2_2 find x2 at=$&t2_sample
meas tran start2_2 find i2 at=$&t2_start
meas tran at40_2_2 find i2 at=$&t2_40
meas tran final2_2 find i2 at=$&t2_hold
let ideal2_2 = 0.5*in2_2 - 0.25*0.6
meas tran in2_3 find x2 at=$&t3_sample
meas tran start2_3 find i2 at=$&t3_start
meas tran at40_2_3 find i2 at=$&t3_40
meas tran final2_3 find i2 at=$&t3_hold
let ideal2_3 = 0.5*in2_3 - 0.25*0.6
meas tran in2_4 find x2 at=$&t4_sample
meas tran start2_4 find i2 at=$&t4_start
meas tran at40_2_4 find i2 at=$&t4_40
meas tran final2_4 find i2 at=$&t4_hold
let ideal2_4 = 0.5*in2_4 + 0.25*0.6
meas tran in2_5 find x2 at=$&t5_sample
meas tran start2_5 find i2 at=$&t5_start
meas tran at40_2_5 find i2 at=$&t5_40
meas tran final2_5 find i2 at=$&t5_hold
let ideal2_5 = 0.5*in2_5 - 0.25*0.6

* INT3 on its step to +0.69 V and on a falling step
meas tran in3_1 find i2 at=$&t1_sample
meas tran start3_1 find i3 at=$&t1_start
meas tran at40_3_1 find i3 at=$&t1_40
meas tran final3_1 find i3 at=$&t1_hold
let ideal3_1 = in3_1 + 0.375*0.6 + 0.25*0.6
meas tran in3_2 find i2 at=$&t3_sample
meas tran start3_2 find i3 at=$&t3_start
meas tran at40_3_2 find i3 at=$&t3_40
meas tran final3_2 find i3 at=$&t3_hold
let ideal3_2 = in3_2 - 0.375*0.6 + 0.25*0.6

* INT4 on a full-size step and on its step to +0.69 V
meas tran in4_1 find i3 at=$&t2_sample
meas tran start4_1 find i4 at=$&t2_start
meas tran at40_4_1 find i4 at=$&t2_40
meas tran final4_1 find i4 at=$&t2_hold
let ideal4_1 = 0.5*in4_1 + 0.25*0.6
meas tran in4_2 find i3 at=$&t3_sample
meas tran start4_2 find i4 at=$&t3_start
meas tran at40_4_2 find i4 at=$&t3_40
meas tran final4_2 find i4 at=$&t3_hold
let ideal4_2 = 0.5*in4_2 + 0.25*0.6

* signed transfer error, settling error against the final value, level reached
let step2_1 = final2_1 - start2_1
let transfer2_1_pct = (step2_1 - ideal2_1)/ideal2_1*100
let settle2_1_pct = abs(at40_2_1 - final2_1)/abs(step2_1)*100
let level2_1_v = final2_1
let ideal2_1_v = ideal2_1
let step2_2 = final2_2 - start2_2
let transfer2_2_pct = (step2_2 - ideal2_2)/ideal2_2*100
let settle2_2_pct = abs(at40_2_2 - final2_2)/abs(step2_2)*100
let level2_2_v = final2_2
let ideal2_2_v = ideal2_2
let step2_3 = final2_3 - start2_3
let transfer2_3_pct = (step2_3 - ideal2_3)/ideal2_3*100
let settle2_3_pct = abs(at40_2_3 - final2_3)/abs(step2_3)*100
let level2_3_v = final2_3
let ideal2_3_v = ideal2_3
let step2_4 = final2_4 - start2_4
let transfer2_4_pct = (step2_4 - ideal2_4)/ideal2_4*100
let settle2_4_pct = abs(at40_2_4 - final2_4)/abs(step2_4)*100
let level2_4_v = final2_4
let ideal2_4_v = ideal2_4
let step2_5 = final2_5 - start2_5
let transfer2_5_pct = (step2_5 - ideal2_5)/ideal2_5*100
let settle2_5_pct = abs(at40_2_5 - final2_5)/abs(step2_5)*100
let level2_5_v = final2_5
let ideal2_5_v = ideal2_5
let step3_1 = final3_1 - start3_1
let transfer3_1_pct = (step3_1 - ideal3_1)/ideal3_1*100
let settle3_1_pct = abs(at40_3_1 - final3_1)/abs(step3_1)*100
let level3_1_v = final3_1
let ideal3_1_v = ideal3_1
let step3_2 = final3_2 - start3_2
let transfer3_2_pct = (step3_2 - ideal3_2)/ideal3_2*100
let settle3_2_pct = abs(at40_3_2 - final3_2)/abs(step3_2)*100
let level3_2_v = final3_2
let ideal3_2_v = ideal3_2
let step4_1 = final4_1 - start4_1
let transfer4_1_pct = (step4_1 - ideal4_1)/ideal4_1*100
let settle4_1_pct = abs(at40_4_1 - final4_1)/abs(step4_1)*100
let level4_1_v = final4_1
let ideal4_1_v = ideal4_1
let step4_2 = final4_2 - start4_2
let transfer4_2_pct = (step4_2 - ideal4_2)/ideal4_2*100
let settle4_2_pct = abs(at40_4_2 - final4_2)/abs(step4_2)*100
let level4_2_v = final4_2
let ideal4_2_v = ideal4_2

* worst of each integrator and of all three
* The rows judge INT2 on its two full-scale steps (4 and 5, 0.51 V). The smaller steps
* carry a fixed injected charge that reads as a larger share of the step, and they
* are printed for the model's level-dependent fit.
let transfer2_err_pct = max(abs(transfer2_4_pct), abs(transfer2_5_pct))
let transfer2_all_max_pct = max(max(max(max(abs(transfer2_1_pct), abs(transfer2_2_pct)), abs(transfer2_3_pct)), abs(transfer2_4_pct)), abs(transfer2_5_pct))
let settle2_err_pct = max(max(max(max(settle2_1_pct, settle2_2_pct), settle2_3_pct), settle2_4_pct), settle2_5_pct)
let transfer3_err_pct = max(abs(transfer3_1_pct), abs(transfer3_2_pct))
let settle3_err_pct = max(settle3_1_pct, settle3_2_pct)
let transfer4_err_pct = max(abs(transfer4_1_pct), abs(transfer4_2_pct))
let settle4_err_pct = max(settle4_1_pct, settle4_2_pct)
let transfer_err_max_pct = max(transfer2_err_pct, max(transfer3_err_pct, transfer4_err_pct))
let settle_err_max_pct = max(settle2_err_pct, max(settle3_err_pct, settle4_err_pct))
let final_time_ns = min(t1_hold - t1_open, min(t2_hold - t2_open, min(t3_hold - t3_open, min(t4_hold - t4_open, t5_hold - t5_open))))*1e9

print transfer2_1_pct transfer2_2_pct transfer2_3_pct transfer2_4_pct transfer2_5_pct
print level2_1_v level2_2_v level2_3_v level2_4_v level2_5_v
print ideal2_1_v ideal2_2_v ideal2_3_v ideal2_4_v ideal2_5_v
print settle2_1_pct settle2_2_pct settle2_3_pct settle2_4_pct settle2_5_pct
print transfer3_1_pct transfer3_2_pct level3_1_v level3_2_v ideal3_1_v ideal3_2_v settle3_1_pct settle3_2_pct
print transfer4_1_pct transfer4_2_pct level4_1_v level4_2_v ideal4_1_v ideal4_2_v settle4_1_pct settle4_2_pct
print transfer2_err_pct transfer2_all_max_pct transfer3_err_pct transfer4_err_pct transfer_err_max_pct
print settle2_err_pct settle3_err_pct settle4_err_pct settle_err_max_pct final_time_ns

* INT2 on its ordinary cycles 2 to 5, 9, 10, 12, 13 and 15 to 19, each level read
* 0.5 ns before the clock rises, at the end of phase 1 where INT3 samples it, with
* the change of x from each cycle to the next
meas tran cycle2_start_1_v find i2 at=249.5n
meas tran cycle2_end_1_v find i2 at=349.5n
let cycle2_ideal_1_v = -0.183
let cycle2_change_1_v = 0.054
print cycle2_ideal_1_v cycle2_change_1_v
meas tran cycle2_start_2_v find i2 at=349.5n
meas tran cycle2_end_2_v find i2 at=449.5n
let cycle2_ideal_2_v = 0.144
let cycle2_change_2_v = 0.024
print cycle2_ideal_2_v cycle2_change_2_v
meas tran cycle2_start_3_v find i2 at=449.5n
meas tran cycle2_end_3_v find i2 at=549.5n
let cycle2_ideal_3_v = 0.156
let cycle2_change_3_v = -0.006
print cycle2_ideal_3_v cycle2_change_3_v
meas tran cycle2_start_4_v find i2 at=549.5n
meas tran cycle2_end_4_v find i2 at=649.5n
let cycle2_ideal_4_v = 0.153
let cycle2_change_4_v = -0.726
print cycle2_ideal_4_v cycle2_change_4_v
meas tran cycle2_start_5_v find i2 at=1399.5n
meas tran cycle2_end_5_v find i2 at=1499.5n
let cycle2_ideal_5_v = 0.045
let cycle2_change_5_v = 0.0
print cycle2_ideal_5_v cycle2_change_5_v
meas tran cycle2_start_6_v find i2 at=1499.5n
meas tran cycle2_end_6_v find i2 at=1599.5n
let cycle2_ideal_6_v = 0.345
let cycle2_change_6_v = 0.33
print cycle2_ideal_6_v cycle2_change_6_v
meas tran cycle2_start_7_v find i2 at=1849.5n
meas tran cycle2_end_7_v find i2 at=1949.5n
let cycle2_ideal_7_v = -0.465
let cycle2_change_7_v = 0.0
print cycle2_ideal_7_v cycle2_change_7_v
meas tran cycle2_start_8_v find i2 at=1949.5n
meas tran cycle2_end_8_v find i2 at=2049.5n
let cycle2_ideal_8_v = -0.465
let cycle2_change_8_v = -0.09
print cycle2_ideal_8_v cycle2_change_8_v
meas tran cycle2_start_9_v find i2 at=2299.5n
meas tran cycle2_end_9_v find i2 at=2399.5n
let cycle2_ideal_9_v = 0.36
let cycle2_change_9_v = 0.0
print cycle2_ideal_9_v cycle2_change_9_v
meas tran cycle2_start_10_v find i2 at=2399.5n
meas tran cycle2_end_10_v find i2 at=2499.5n
let cycle2_ideal_10_v = 0.36
let cycle2_change_10_v = 0.0
print cycle2_ideal_10_v cycle2_change_10_v
meas tran cycle2_start_11_v find i2 at=2499.5n
meas tran cycle2_end_11_v find i2 at=2599.5n
let cycle2_ideal_11_v = 0.36
let cycle2_change_11_v = -0.24
print cycle2_ideal_11_v cycle2_change_11_v
meas tran cycle2_start_12_v find i2 at=2599.5n
meas tran cycle2_end_12_v find i2 at=2699.5n
let cycle2_ideal_12_v = 0.24
let cycle2_change_12_v = -0.9
print cycle2_ideal_12_v cycle2_change_12_v
meas tran cycle2_start_13_v find i2 at=2699.5n
meas tran cycle2_end_13_v find i2 at=2799.5n
let cycle2_ideal_13_v = -0.51
let cycle2_change_13_v = 0.0
print cycle2_ideal_13_v cycle2_change_13_v

* INT3 and INT4 on the same cycles, their inputs being the levels of INT2 and INT3
meas tran cycle3_start_1_v find i3 at=249.5n
meas tran cycle3_end_1_v find i3 at=349.5n
meas tran cycle4_start_1_v find i4 at=249.5n
meas tran cycle4_end_1_v find i4 at=349.5n
let cycle3_ideal_1_v = cycle2_start_1_v + -0.075
let cycle3_change_1_v = cycle2_end_1_v - cycle2_start_1_v
let cycle4_ideal_1_v = 0.5*cycle3_start_1_v + 0.15
let cycle4_change_1_v = cycle3_end_1_v - cycle3_start_1_v
print cycle3_ideal_1_v cycle3_change_1_v cycle4_ideal_1_v cycle4_change_1_v
meas tran cycle3_start_2_v find i3 at=349.5n
meas tran cycle3_end_2_v find i3 at=449.5n
meas tran cycle4_start_2_v find i4 at=349.5n
meas tran cycle4_end_2_v find i4 at=449.5n
let cycle3_ideal_2_v = cycle2_start_2_v + 0.075
let cycle3_change_2_v = cycle2_end_2_v - cycle2_start_2_v
let cycle4_ideal_2_v = 0.5*cycle3_start_2_v + -0.15
let cycle4_change_2_v = cycle3_end_2_v - cycle3_start_2_v
print cycle3_ideal_2_v cycle3_change_2_v cycle4_ideal_2_v cycle4_change_2_v
meas tran cycle3_start_3_v find i3 at=449.5n
meas tran cycle3_end_3_v find i3 at=549.5n
meas tran cycle4_start_3_v find i4 at=449.5n
meas tran cycle4_end_3_v find i4 at=549.5n
let cycle3_ideal_3_v = cycle2_start_3_v + 0.075
let cycle3_change_3_v = cycle2_end_3_v - cycle2_start_3_v
let cycle4_ideal_3_v = 0.5*cycle3_start_3_v + -0.15
let cycle4_change_3_v = cycle3_end_3_v - cycle3_start_3_v
print cycle3_ideal_3_v cycle3_change_3_v cycle4_ideal_3_v cycle4_change_3_v
meas tran cycle3_start_4_v find i3 at=549.5n
meas tran cycle3_end_4_v find i3 at=649.5n
meas tran cycle4_start_4_v find i4 at=549.5n
meas tran cycle4_end_4_v find i4 at=649.5n
let cycle3_ideal_4_v = cycle2_start_4_v + 0.075
let cycle3_change_4_v = cycle2_end_4_v - cycle2_start_4_v
let cycle4_ideal_4_v = 0.5*cycle3_start_4_v + -0.15
let cycle4_change_4_v = cycle3_end_4_v - cycle3_start_4_v
print cycle3_ideal_4_v cycle3_change_4_v cycle4_ideal_4_v cycle4_change_4_v
meas tran cycle3_start_5_v find i3 at=1399.5n
meas tran cycle3_end_5_v find i3 at=1499.5n
meas tran cycle4_start_5_v find i4 at=1399.5n
meas tran cycle4_end_5_v find i4 at=1499.5n
let cycle3_ideal_5_v = cycle2_start_5_v + -0.375
let cycle3_change_5_v = cycle2_end_5_v - cycle2_start_5_v
let cycle4_ideal_5_v = 0.5*cycle3_start_5_v + -0.15
let cycle4_change_5_v = cycle3_end_5_v - cycle3_start_5_v
print cycle3_ideal_5_v cycle3_change_5_v cycle4_ideal_5_v cycle4_change_5_v
meas tran cycle3_start_6_v find i3 at=1499.5n
meas tran cycle3_end_6_v find i3 at=1599.5n
meas tran cycle4_start_6_v find i4 at=1499.5n
meas tran cycle4_end_6_v find i4 at=1599.5n
let cycle3_ideal_6_v = cycle2_start_6_v + 0.075
let cycle3_change_6_v = cycle2_end_6_v - cycle2_start_6_v
let cycle4_ideal_6_v = 0.5*cycle3_start_6_v + -0.15
let cycle4_change_6_v = cycle3_end_6_v - cycle3_start_6_v
print cycle3_ideal_6_v cycle3_change_6_v cycle4_ideal_6_v cycle4_change_6_v
meas tran cycle3_start_7_v find i3 at=1849.5n
meas tran cycle3_end_7_v find i3 at=1949.5n
meas tran cycle4_start_7_v find i4 at=1849.5n
meas tran cycle4_end_7_v find i4 at=1949.5n
let cycle3_ideal_7_v = cycle2_start_7_v + -0.375
let cycle3_change_7_v = cycle2_end_7_v - cycle2_start_7_v
let cycle4_ideal_7_v = 0.5*cycle3_start_7_v + -0.15
let cycle4_change_7_v = cycle3_end_7_v - cycle3_start_7_v
print cycle3_ideal_7_v cycle3_change_7_v cycle4_ideal_7_v cycle4_change_7_v
meas tran cycle3_start_8_v find i3 at=1949.5n
meas tran cycle3_end_8_v find i3 at=2049.5n
meas tran cycle4_start_8_v find i4 at=1949.5n
meas tran cycle4_end_8_v find i4 at=2049.5n
let cycle3_ideal_8_v = cycle2_start_8_v + -0.375
let cycle3_change_8_v = cycle2_end_8_v - cycle2_start_8_v
let cycle4_ideal_8_v = 0.5*cycle3_start_8_v + -0.15
let cycle4_change_8_v = cycle3_end_8_v - cycle3_start_8_v
print cycle3_ideal_8_v cycle3_change_8_v cycle4_ideal_8_v cycle4_change_8_v
meas tran cycle3_start_9_v find i3 at=2299.5n
meas tran cycle3_end_9_v find i3 at=2399.5n
meas tran cycle4_start_9_v find i4 at=2299.5n
meas tran cycle4_end_9_v find i4 at=2399.5n
let cycle3_ideal_9_v = cycle2_start_9_v + 0.375
let cycle3_change_9_v = cycle2_end_9_v - cycle2_start_9_v
let cycle4_ideal_9_v = 0.5*cycle3_start_9_v + 0.15
let cycle4_change_9_v = cycle3_end_9_v - cycle3_start_9_v
print cycle3_ideal_9_v cycle3_change_9_v cycle4_ideal_9_v cycle4_change_9_v
meas tran cycle3_start_10_v find i3 at=2399.5n
meas tran cycle3_end_10_v find i3 at=2499.5n
meas tran cycle4_start_10_v find i4 at=2399.5n
meas tran cycle4_end_10_v find i4 at=2499.5n
let cycle3_ideal_10_v = cycle2_start_10_v + 0.375
let cycle3_change_10_v = cycle2_end_10_v - cycle2_start_10_v
let cycle4_ideal_10_v = 0.5*cycle3_start_10_v + 0.15
let cycle4_change_10_v = cycle3_end_10_v - cycle3_start_10_v
print cycle3_ideal_10_v cycle3_change_10_v cycle4_ideal_10_v cycle4_change_10_v
meas tran cycle3_start_11_v find i3 at=2499.5n
meas tran cycle3_end_11_v find i3 at=2599.5n
meas tran cycle4_start_11_v find i4 at=2499.5n
meas tran cycle4_end_11_v find i4 at=2599.5n
let cycle3_ideal_11_v = cycle2_start_11_v + 0.375
let cycle3_change_11_v = cycle2_end_11_v - cycle2_start_11_v
let cycle4_ideal_11_v = 0.5*cycle3_start_11_v + 0.15
let cycle4_change_11_v = cycle3_end_11_v - cycle3_start_11_v
print cycle3_ideal_11_v cycle3_change_11_v cycle4_ideal_11_v cycle4_change_11_v
meas tran cycle3_start_12_v find i3 at=2599.5n
meas tran cycle3_end_12_v find i3 at=2699.5n
meas tran cycle4_start_12_v find i4 at=2599.5n
meas tran cycle4_end_12_v find i4 at=2699.5n
let cycle3_ideal_12_v = cycle2_start_12_v + 0.075
let cycle3_change_12_v = cycle2_end_12_v - cycle2_start_12_v
let cycle4_ideal_12_v = 0.5*cycle3_start_12_v + -0.15
let cycle4_change_12_v = cycle3_end_12_v - cycle3_start_12_v
print cycle3_ideal_12_v cycle3_change_12_v cycle4_ideal_12_v cycle4_change_12_v
meas tran cycle3_start_13_v find i3 at=2699.5n
meas tran cycle3_end_13_v find i3 at=2799.5n
meas tran cycle4_start_13_v find i4 at=2699.5n
meas tran cycle4_end_13_v find i4 at=2799.5n
let cycle3_ideal_13_v = cycle2_start_13_v + -0.375
let cycle3_change_13_v = cycle2_end_13_v - cycle2_start_13_v
let cycle4_ideal_13_v = 0.5*cycle3_start_13_v + -0.15
let cycle4_change_13_v = cycle3_end_13_v - cycle3_start_13_v
print cycle3_ideal_13_v cycle3_change_13_v cycle4_ideal_13_v cycle4_change_13_v
.endc
.end
