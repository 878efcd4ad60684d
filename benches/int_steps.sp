* Integrators 2 to 4, full-scale steps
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

* Cycle n holds phase 1 from 100n*n and phase 2 from 100n*n + 50n.
* Cycles 0 and 1 take x = -0.3 V, y1 = 0, y2 = 1, then x = +0.3 V, y1 = 1,
* y2 = 0, which leave the ideal states near zero while the common-mode loops
* settle. Cycles 2 to 7 then bring the states to the starting points of the
* three steps: INT2 in cycle 3 (x = +0.69 Vr, y1 = 0, 0.357 V), INT3 in
* cycle 4 (I2 = +0.53 Vr, y1 = y2 = 0, 0.693 V) and INT4 in cycle 7
* (I3 = +1.1 Vr, y2 = 0, 0.48 V).

* first integrator stand-in
* Drive INT2 through 1 kohm and 0.5 pF a side in place of the OTA1 output,
* with x changing in phase 2 while the sampling switches are open
vinp inpsrc 0 pwl(0n 0.650 75n 0.650 76n 0.950 175n 0.950 176n 0.911 275n 0.911 276n 1.007 375n 1.007 376n 0.593
+ 475n 0.593 476n 0.734 575n 0.734 576n 0.650 675n 0.650 676n 0.950)
rinp inpsrc in2p 1k
cinp in2p 0 0.5p
vinn innsrc 0 pwl(0n 0.950 75n 0.950 76n 0.650 175n 0.650 176n 0.689 275n 0.689 276n 0.593 375n 0.593 376n 1.007
+ 475n 1.007 476n 0.866 575n 0.866 576n 0.950 675n 0.950 676n 0.650)
rinn innsrc in2n 1k
cinn in2n 0 0.5p

* held comparator bits
* Change the bits 5 ns into phase 1, as the SR latches would after the strobe
vy1 y1src 0 pwl(0n 0 105n 0 106n {vdd} 305n {vdd} 306n 0 505n 0 506n {vdd} 605n {vdd} 606n 0 705n 0 706n {vdd})
ry1 y1src y1 100
vy1b y1bsrc 0 pwl(0n {vdd} 105n {vdd} 106n 0 305n 0 306n {vdd} 505n {vdd} 506n 0 605n 0 606n {vdd} 705n {vdd} 706n 0)
ry1b y1bsrc y1b 100
vy2 y2src 0 pwl(0n {vdd} 105n {vdd} 106n 0 205n 0 206n {vdd} 405n {vdd} 406n 0 605n 0 606n {vdd} 705n {vdd} 706n 0)
ry2 y2src y2 100
vy2b y2bsrc 0 pwl(0n 0 105n 0 106n {vdd} 205n {vdd} 206n 0 405n 0 406n {vdd} 605n {vdd} 606n 0 705n 0 706n {vdd})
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
tran 1n 810n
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
* and the final value as p2 starts to fall (90 %), before the top-plate
* switches inject charge.

* INT2, cycle 3
meas tran t2_sample when v(p1d)=$&half fall=1 from=340n
meas tran t2_start when v(p2)=$&low rise=1 from=340n
meas tran t2_open when v(p2d)=$&half rise=1 from=340n
meas tran t2_hold when v(p2)=$&high fall=1 from=380n
let t2_40 = t2_open + 40n
meas tran in2 find x2 at=$&t2_sample
meas tran start2 find i2 at=$&t2_start
meas tran at40_2 find i2 at=$&t2_40
meas tran final2 find i2 at=$&t2_hold

* INT3, cycle 4
meas tran t3_sample when v(p1d)=$&half fall=1 from=440n
meas tran t3_start when v(p2)=$&low rise=1 from=440n
meas tran t3_open when v(p2d)=$&half rise=1 from=440n
meas tran t3_hold when v(p2)=$&high fall=1 from=480n
let t3_40 = t3_open + 40n
meas tran in3 find i2 at=$&t3_sample
meas tran start3 find i3 at=$&t3_start
meas tran at40_3 find i3 at=$&t3_40
meas tran final3 find i3 at=$&t3_hold

* INT4, cycle 7
meas tran t4_sample when v(p1d)=$&half fall=1 from=740n
meas tran t4_start when v(p2)=$&low rise=1 from=740n
meas tran t4_open when v(p2d)=$&half rise=1 from=740n
meas tran t4_hold when v(p2)=$&high fall=1 from=780n
let t4_40 = t4_open + 40n
meas tran in4 find i3 at=$&t4_sample
meas tran start4 find i4 at=$&t4_start
meas tran at40_4 find i4 at=$&t4_40
meas tran final4 find i4 at=$&t4_hold

* ideal steps, every bit 0 (-1) and Vr = 0.6 V
let ideal2 = 0.5*in2 + 0.25*0.6
let ideal3 = 1.0*in3 + 0.375*0.6 + 0.25*0.6
let ideal4 = 0.5*in4 + 0.25*0.6

let step2 = final2 - start2
let step3 = final3 - start3
let step4 = final4 - start4
let settle2 = abs(at40_2 - final2)/abs(step2)*100
let settle3 = abs(at40_3 - final3)/abs(step3)*100
let settle4 = abs(at40_4 - final4)/abs(step4)*100
let transfer2 = abs(step2 - ideal2)/abs(ideal2)*100
let transfer3 = abs(step3 - ideal3)/abs(ideal3)*100
let transfer4 = abs(step4 - ideal4)/abs(ideal4)*100
let ratio2 = step2/ideal2
let ratio3 = step3/ideal3
let ratio4 = step4/ideal4
let settle_max = max(settle2, max(settle3, settle4))
let transfer_max = max(transfer2, max(transfer3, transfer4))
let final_time = min(t2_hold - t2_open, min(t3_hold - t3_open, t4_hold - t4_open))*1e9

echo "settle2_err_pct = $&settle2"
echo "settle3_err_pct = $&settle3"
echo "settle4_err_pct = $&settle4"
echo "settle_err_max_pct = $&settle_max"
echo "transfer2_err_pct = $&transfer2"
echo "transfer3_err_pct = $&transfer3"
echo "transfer4_err_pct = $&transfer4"
echo "transfer_err_max_pct = $&transfer_max"
echo "transfer2_ratio = $&ratio2"
echo "transfer3_ratio = $&ratio3"
echo "transfer4_ratio = $&ratio4"
echo "step2_v = $&step2"
echo "step3_v = $&step3"
echo "step4_v = $&step4"
echo "ideal2_v = $&ideal2"
echo "ideal3_v = $&ideal3"
echo "ideal4_v = $&ideal4"
echo "final_time_ns = $&final_time"
.endc
.end
