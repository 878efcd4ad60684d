* First integrator steps, stretched and on the 10 MHz clock
* KLU solver, about 1.5 times faster here with the same figures
.option klu

.option reltol=1e-4
vdd vdd 0 {vdd}
vss vss 0 0

* bias from a 10 uA bench current
ibias vdd ibias 10u
xbias ibias vbn vbnc vbp vbpc vicm vdd vss bias

* 10 MHz clock through a 100 ohm source, phase 2 while high
* Sixteen ordinary cycles settle the common-mode loops. Phase 2 of every later
* cycle is stretched to 150 ns, so that each step's final value is read long
* after the 40 ns point. From 4.3 us a second source adds 35 ordinary cycles.
vclk clksrc clkrun pwl(0n 0 1n {vdd} 49n {vdd} 50n 0 100n 0 101n {vdd} 149n {vdd} 150n 0 200n 0 201n {vdd}
+ 249n {vdd} 250n 0 300n 0 301n {vdd} 349n {vdd} 350n 0 400n 0 401n {vdd} 449n {vdd} 450n 0
+ 500n 0 501n {vdd} 549n {vdd} 550n 0 600n 0 601n {vdd} 649n {vdd} 650n 0 700n 0 701n {vdd}
+ 749n {vdd} 750n 0 800n 0 801n {vdd} 849n {vdd} 850n 0 900n 0 901n {vdd} 949n {vdd} 950n 0
+ 1000n 0 1001n {vdd} 1049n {vdd} 1050n 0 1100n 0 1101n {vdd} 1149n {vdd} 1150n 0 1200n 0
+ 1201n {vdd} 1249n {vdd} 1250n 0 1300n 0 1301n {vdd} 1349n {vdd} 1350n 0 1400n 0 1401n {vdd}
+ 1449n {vdd} 1450n 0 1500n 0 1501n {vdd} 1549n {vdd} 1550n 0 1600n 0 1601n {vdd} 1749n {vdd}
+ 1750n 0 1800n 0 1801n {vdd} 1949n {vdd} 1950n 0 2000n 0 2001n {vdd} 2149n {vdd} 2150n 0
+ 2200n 0 2201n {vdd} 2349n {vdd} 2350n 0 2400n 0 2401n {vdd} 2549n {vdd} 2550n 0 2600n 0
+ 2601n {vdd} 2749n {vdd} 2750n 0 2800n 0 2801n {vdd} 2949n {vdd} 2950n 0 3000n 0 3001n {vdd}
+ 3149n {vdd} 3150n 0 3200n 0 3201n {vdd} 3349n {vdd} 3350n 0 3400n 0 3401n {vdd} 3549n {vdd}
+ 3550n 0 3600n 0 3601n {vdd} 3749n {vdd} 3750n 0 3800n 0 3801n {vdd} 3949n {vdd} 3950n 0
+ 4000n 0 4001n {vdd} 4149n {vdd} 4150n 0)
vclkrun clkrun 0 pulse(0 {vdd} 4300n 1n 1n 48n 100n)
rclk clksrc clk 100
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss clkgen

* references and common mode
vcmsrc cmsrc 0 0.8
rcm cmsrc vcm 10
vrefpsrc refpsrc 0 1.1
rrefp refpsrc vrefp 10
vrefnsrc refnsrc 0 0.5
rrefn refnsrc vrefn 10

* input and held bit
* The warm-up alternates x = +0.6 V, y1 = 0 and x = -0.6 V, y1 = 1 (steps of
* +-0.3 V). Then steps of 0.3, 0.15 and 0.075 V run in both directions, with one
* full-scale step ending at +0.72 V and one at -0.72 V. x changes in phase 2 while
* the input switches are open, y1 10 ns into phase 1.
* The 35 ordinary cycles after step 9 take steps from -0.3 to +0.3 V at start
* levels near 0, +-0.36 and +-0.6 V, up to +-0.72 V, for the model's transfer fit:
*   from -0.2025 V: +0.2025
*   at 0: -0.3 +0.3 -0.15 +0.15 -0.075 +0.075, then +0.3 +0.06 to 0.36 V
*   at 0.36 V: +0.24 -0.24 +0.3 -0.3, then +0.24 to 0.6 V
*   at 0.6 V: +0.12 -0.12 -0.3 +0.3 -0.15 +0.15, then -0.3 -0.3 -0.3 -0.06 to -0.36 V
*   at -0.36 V: -0.24 +0.24 -0.3 +0.3, then -0.24 to -0.6 V
*   at -0.6 V: -0.12 +0.12 +0.3 -0.3 +0.15 -0.15
vinp inpsrc 0 pwl(0n 1.100 20n 1.100 21n 0.500 120n 0.500 121n 1.100 220n 1.100 221n 0.500 320n 0.500
+ 321n 1.100 420n 1.100 421n 0.500 520n 0.500 521n 1.100 620n 1.100 621n 0.500 720n 0.500
+ 721n 1.100 820n 1.100 821n 0.500 920n 0.500 921n 1.100 1020n 1.100 1021n 0.500 1120n 0.500
+ 1121n 1.100 1220n 1.100 1221n 0.500 1320n 0.500 1321n 1.100 1420n 1.100 1421n 0.500
+ 1520n 0.500 1521n 1.100 1620n 1.100 1621n 0.740 1820n 0.740 1821n 1.100 2020n 1.100
+ 2021n 0.500 2220n 0.500 2221n 0.800 2420n 0.800 2421n 0.950 2620n 0.950 2621n 0.500
+ 2820n 0.500 2821n 0.500 3020n 0.500 3021n 1.070 3220n 1.070 3221n 0.500 3420n 0.500
+ 3421n 1.100 3620n 1.100 3621n 0.800 3820n 0.800 3821n 0.650
+ 4255n 0.650 4256n 0.905 4320n 0.905 4321n 0.500 4420n 0.500 4421n 1.100 4520n 1.100 4521n 0.800
+ 4620n 0.800 4621n 0.800 4720n 0.800 4721n 0.950 4820n 0.950 4821n 0.650 4920n 0.650 4921n 1.100
+ 5020n 1.100 5021n 0.620 5120n 0.620 5121n 0.980 5220n 0.980 5221n 0.620 5320n 0.620 5321n 1.100
+ 5420n 1.100 5421n 0.500 5520n 0.500 5521n 0.980 5620n 0.980 5621n 0.740 5720n 0.740 5721n 0.860
+ 5820n 0.860 5821n 0.500 5920n 0.500 5921n 1.100 6020n 1.100 6021n 0.800 6120n 0.800 6121n 0.800
+ 6220n 0.800 6221n 0.500 6320n 0.500 6321n 0.500 6420n 0.500 6421n 0.500 6520n 0.500 6521n 0.980
+ 6620n 0.980 6621n 0.620 6720n 0.620 6721n 0.980 6820n 0.980 6821n 0.500 6920n 0.500 6921n 1.100
+ 7020n 1.100 7021n 0.620 7120n 0.620 7121n 0.860 7220n 0.860 7221n 0.740 7320n 0.740 7321n 1.100
+ 7420n 1.100 7421n 0.500 7520n 0.500 7521n 0.800 7620n 0.800 7621n 0.800)
vinn innsrc 0 pwl(0n 0.500 20n 0.500 21n 1.100 120n 1.100 121n 0.500 220n 0.500 221n 1.100 320n 1.100
+ 321n 0.500 420n 0.500 421n 1.100 520n 1.100 521n 0.500 620n 0.500 621n 1.100 720n 1.100
+ 721n 0.500 820n 0.500 821n 1.100 920n 1.100 921n 0.500 1020n 0.500 1021n 1.100 1120n 1.100
+ 1121n 0.500 1220n 0.500 1221n 1.100 1320n 1.100 1321n 0.500 1420n 0.500 1421n 1.100
+ 1520n 1.100 1521n 0.500 1620n 0.500 1621n 0.860 1820n 0.860 1821n 0.500 2020n 0.500
+ 2021n 1.100 2220n 1.100 2221n 0.800 2420n 0.800 2421n 0.650 2620n 0.650 2621n 1.100
+ 2820n 1.100 2821n 1.100 3020n 1.100 3021n 0.530 3220n 0.530 3221n 1.100 3420n 1.100
+ 3421n 0.500 3620n 0.500 3621n 0.800 3820n 0.800 3821n 0.950
+ 4255n 0.950 4256n 0.695 4320n 0.695 4321n 1.100 4420n 1.100 4421n 0.500 4520n 0.500 4521n 0.800
+ 4620n 0.800 4621n 0.800 4720n 0.800 4721n 0.650 4820n 0.650 4821n 0.950 4920n 0.950 4921n 0.500
+ 5020n 0.500 5021n 0.980 5120n 0.980 5121n 0.620 5220n 0.620 5221n 0.980 5320n 0.980 5321n 0.500
+ 5420n 0.500 5421n 1.100 5520n 1.100 5521n 0.620 5620n 0.620 5621n 0.860 5720n 0.860 5721n 0.740
+ 5820n 0.740 5821n 1.100 5920n 1.100 5921n 0.500 6020n 0.500 6021n 0.800 6120n 0.800 6121n 0.800
+ 6220n 0.800 6221n 1.100 6320n 1.100 6321n 1.100 6420n 1.100 6421n 1.100 6520n 1.100 6521n 0.620
+ 6620n 0.620 6621n 0.980 6720n 0.980 6721n 0.620 6820n 0.620 6821n 1.100 6920n 1.100 6921n 0.500
+ 7020n 0.500 7021n 0.980 7120n 0.980 7121n 0.740 7220n 0.740 7221n 0.860 7320n 0.860 7321n 0.500
+ 7420n 0.500 7421n 1.100 7520n 1.100 7521n 0.800 7620n 0.800 7621n 0.800)
vy1 y1src 0 pwl(0n 0 60n 0 61n {vdd} 160n {vdd} 161n 0 260n 0 261n {vdd} 360n {vdd} 361n 0 460n 0
+ 461n {vdd} 560n {vdd} 561n 0 660n 0 661n {vdd} 760n {vdd} 761n 0 860n 0 861n {vdd}
+ 960n {vdd} 961n 0 1060n 0 1061n {vdd} 1160n {vdd} 1161n 0 1260n 0 1261n {vdd} 1360n {vdd}
+ 1361n 0 1460n 0 1461n {vdd} 1560n {vdd} 1561n 0 1760n 0 1761n 0 1960n 0 1961n 0 2160n 0
+ 2161n {vdd} 2360n {vdd} 2361n {vdd} 2560n {vdd} 2561n {vdd} 2760n {vdd} 2761n {vdd}
+ 2960n {vdd} 2961n {vdd} 3160n {vdd} 3161n {vdd} 3360n {vdd} 3361n {vdd} 3560n {vdd} 3561n 0
+ 3760n 0 3761n 0 3960n 0 3961n 0
+ 4260n 0 4261n 0 4360n 0 4361n {vdd} 4460n {vdd} 4461n 0 4560n 0 4561n {vdd} 4660n {vdd} 4661n 0
+ 4760n 0 4761n {vdd} 4860n {vdd} 4861n 0 4960n 0 4961n 0 5060n 0 5061n 0 5160n 0 5161n 0 5260n 0
+ 5261n {vdd} 5360n {vdd} 5361n 0 5460n 0 5461n {vdd} 5560n {vdd} 5561n 0 5660n 0 5661n 0 5760n 0
+ 5761n {vdd} 5860n {vdd} 5861n {vdd} 5960n {vdd} 5961n 0 6060n 0 6061n {vdd} 6160n {vdd} 6161n 0
+ 6260n 0 6261n {vdd} 6360n {vdd} 6361n {vdd} 6460n {vdd} 6461n {vdd} 6560n {vdd} 6561n {vdd}
+ 6660n {vdd} 6661n {vdd} 6760n {vdd} 6761n 0 6860n 0 6861n {vdd} 6960n {vdd} 6961n 0 7060n 0
+ 7061n {vdd} 7160n {vdd} 7161n {vdd} 7260n {vdd} 7261n 0 7360n 0 7361n 0 7460n 0 7461n {vdd}
+ 7560n {vdd} 7561n 0 7660n 0 7661n {vdd})
vy1b y1bsrc 0 pwl(0n {vdd} 60n {vdd} 61n 0 160n 0 161n {vdd} 260n {vdd} 261n 0 360n 0 361n {vdd} 460n {vdd}
+ 461n 0 560n 0 561n {vdd} 660n {vdd} 661n 0 760n 0 761n {vdd} 860n {vdd} 861n 0 960n 0
+ 961n {vdd} 1060n {vdd} 1061n 0 1160n 0 1161n {vdd} 1260n {vdd} 1261n 0 1360n 0 1361n {vdd}
+ 1460n {vdd} 1461n 0 1560n 0 1561n {vdd} 1760n {vdd} 1761n {vdd} 1960n {vdd} 1961n {vdd}
+ 2160n {vdd} 2161n 0 2360n 0 2361n 0 2560n 0 2561n 0 2760n 0 2761n 0 2960n 0 2961n 0 3160n 0
+ 3161n 0 3360n 0 3361n 0 3560n 0 3561n {vdd} 3760n {vdd} 3761n {vdd} 3960n {vdd} 3961n {vdd}
+ 4260n {vdd} 4261n {vdd} 4360n {vdd} 4361n 0 4460n 0 4461n {vdd} 4560n {vdd} 4561n 0 4660n 0
+ 4661n {vdd} 4760n {vdd} 4761n 0 4860n 0 4861n {vdd} 4960n {vdd} 4961n {vdd} 5060n {vdd}
+ 5061n {vdd} 5160n {vdd} 5161n {vdd} 5260n {vdd} 5261n 0 5360n 0 5361n {vdd} 5460n {vdd} 5461n 0
+ 5560n 0 5561n {vdd} 5660n {vdd} 5661n {vdd} 5760n {vdd} 5761n 0 5860n 0 5861n 0 5960n 0
+ 5961n {vdd} 6060n {vdd} 6061n 0 6160n 0 6161n {vdd} 6260n {vdd} 6261n 0 6360n 0 6361n 0 6460n 0
+ 6461n 0 6560n 0 6561n 0 6660n 0 6661n 0 6760n 0 6761n {vdd} 6860n {vdd} 6861n 0 6960n 0
+ 6961n {vdd} 7060n {vdd} 7061n 0 7160n 0 7161n 0 7260n 0 7261n {vdd} 7360n {vdd} 7361n {vdd}
+ 7460n {vdd} 7461n 0 7560n 0 7561n {vdd} 7660n {vdd} 7661n 0)
rinp inpsrc inp 100
rinn innsrc inn 100
ry1 y1src y1 100
ry1b y1bsrc y1b 100

* first integrator
xota1 vgp vgn outp outn vcm vbn vbnc vbp vbpc p1 p1b p2 p2b cm cm vdd vss ota1
xint1 inp inn vrefp vrefn y1 y1b vicm vgn vgp outp outn p1 p1b p1d p1db p2 p2b p2d p2db vdd vss int1_sc

* Short each Ci for the first 0.8 us, so that the steps start from a known level, and
* hold the CMFB node at vbn, its settled level, meanwhile. The 25 fF CMFB takes about
* seven cycles per time constant, and the start-up row of the modulator judges that.
vrst rst 0 pwl(0 {vdd} 0.8u {vdd} 0.801u 0)
xrstcm cm rst vbn vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrstp vgn rst outp vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrstn vgp rst outn vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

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
tran 0.1n 7810n 0 0.25n
let half = v(vdd)[0]/2
let edge = v(vdd)[0]*0.9
let vout = v(outp) - v(outn)

* Time each step from p2d rising, the last phase edge that opens the transfer.
* Take the final value as p2 starts to fall (90 %), before the top-plate switches
* inject their charge, and the transfer from the held levels before and after.
* step 1: ideal +0.300 V
meas tran t_window_1 when v(p2d)=$&half rise=1 from=1600n
meas tran t_final_1 when v(p2)=$&edge fall=1 from=1610n
let t_40_1 = t_window_1 + 40n
meas tran v40_1 find vout at=$&t_40_1
meas tran vfinal_1 find vout at=$&t_final_1
meas tran vstart_1 find vout at=$&t_window_1
meas tran before_1 avg vout from=1580n to=1598n
meas tran after_1 avg vout from=1780n to=1798n
let ideal_1_v = 0.3000
let transfer_1_pct = ((after_1 - before_1)/ideal_1_v - 1)*100
let level_1_v = after_1
let settle_1_pct = abs(v40_1 - vfinal_1)/abs(vfinal_1 - vstart_1)*100
let window_1_ns = (t_final_1 - t_window_1)*1e9
print ideal_1_v transfer_1_pct level_1_v settle_1_pct
* step 2: ideal +0.300 V
meas tran t_window_2 when v(p2d)=$&half rise=1 from=2000n
meas tran t_final_2 when v(p2)=$&edge fall=1 from=2010n
let t_40_2 = t_window_2 + 40n
meas tran v40_2 find vout at=$&t_40_2
meas tran vfinal_2 find vout at=$&t_final_2
meas tran vstart_2 find vout at=$&t_window_2
meas tran before_2 avg vout from=1980n to=1998n
meas tran after_2 avg vout from=2180n to=2198n
let ideal_2_v = 0.3000
let transfer_2_pct = ((after_2 - before_2)/ideal_2_v - 1)*100
let level_2_v = after_2
let settle_2_pct = abs(v40_2 - vfinal_2)/abs(vfinal_2 - vstart_2)*100
let window_2_ns = (t_final_2 - t_window_2)*1e9
print ideal_2_v transfer_2_pct level_2_v settle_2_pct
* step 3: ideal -0.300 V
meas tran t_window_3 when v(p2d)=$&half rise=1 from=2200n
meas tran t_final_3 when v(p2)=$&edge fall=1 from=2210n
let t_40_3 = t_window_3 + 40n
meas tran v40_3 find vout at=$&t_40_3
meas tran vfinal_3 find vout at=$&t_final_3
meas tran vstart_3 find vout at=$&t_window_3
meas tran before_3 avg vout from=2180n to=2198n
meas tran after_3 avg vout from=2380n to=2398n
let ideal_3_v = -0.3000
let transfer_3_pct = ((after_3 - before_3)/ideal_3_v - 1)*100
let level_3_v = after_3
let settle_3_pct = abs(v40_3 - vfinal_3)/abs(vfinal_3 - vstart_3)*100
let window_3_ns = (t_final_3 - t_window_3)*1e9
print ideal_3_v transfer_3_pct level_3_v settle_3_pct
* step 4: ideal -0.150 V
meas tran t_window_4 when v(p2d)=$&half rise=1 from=2400n
meas tran t_final_4 when v(p2)=$&edge fall=1 from=2410n
let t_40_4 = t_window_4 + 40n
meas tran v40_4 find vout at=$&t_40_4
meas tran vfinal_4 find vout at=$&t_final_4
meas tran vstart_4 find vout at=$&t_window_4
meas tran before_4 avg vout from=2380n to=2398n
meas tran after_4 avg vout from=2580n to=2598n
let ideal_4_v = -0.1500
let transfer_4_pct = ((after_4 - before_4)/ideal_4_v - 1)*100
let level_4_v = after_4
let settle_4_pct = abs(v40_4 - vfinal_4)/abs(vfinal_4 - vstart_4)*100
let window_4_ns = (t_final_4 - t_window_4)*1e9
print ideal_4_v transfer_4_pct level_4_v settle_4_pct
* step 5: ideal -0.075 V
meas tran t_window_5 when v(p2d)=$&half rise=1 from=2600n
meas tran t_final_5 when v(p2)=$&edge fall=1 from=2610n
let t_40_5 = t_window_5 + 40n
meas tran v40_5 find vout at=$&t_40_5
meas tran vfinal_5 find vout at=$&t_final_5
meas tran vstart_5 find vout at=$&t_window_5
meas tran before_5 avg vout from=2580n to=2598n
meas tran after_5 avg vout from=2780n to=2798n
let ideal_5_v = -0.0750
let transfer_5_pct = ((after_5 - before_5)/ideal_5_v - 1)*100
let level_5_v = after_5
let settle_5_pct = abs(v40_5 - vfinal_5)/abs(vfinal_5 - vstart_5)*100
let window_5_ns = (t_final_5 - t_window_5)*1e9
print ideal_5_v transfer_5_pct level_5_v settle_5_pct
* step 6: ideal -0.300 V
meas tran t_window_6 when v(p2d)=$&half rise=1 from=3400n
meas tran t_final_6 when v(p2)=$&edge fall=1 from=3410n
let t_40_6 = t_window_6 + 40n
meas tran v40_6 find vout at=$&t_40_6
meas tran vfinal_6 find vout at=$&t_final_6
meas tran vstart_6 find vout at=$&t_window_6
meas tran before_6 avg vout from=3380n to=3398n
meas tran after_6 avg vout from=3580n to=3598n
let ideal_6_v = -0.3000
let transfer_6_pct = ((after_6 - before_6)/ideal_6_v - 1)*100
let level_6_v = after_6
let settle_6_pct = abs(v40_6 - vfinal_6)/abs(vfinal_6 - vstart_6)*100
let window_6_ns = (t_final_6 - t_window_6)*1e9
print ideal_6_v transfer_6_pct level_6_v settle_6_pct
* step 7: ideal +0.300 V
meas tran t_window_7 when v(p2d)=$&half rise=1 from=3600n
meas tran t_final_7 when v(p2)=$&edge fall=1 from=3610n
let t_40_7 = t_window_7 + 40n
meas tran v40_7 find vout at=$&t_40_7
meas tran vfinal_7 find vout at=$&t_final_7
meas tran vstart_7 find vout at=$&t_window_7
meas tran before_7 avg vout from=3580n to=3598n
meas tran after_7 avg vout from=3780n to=3798n
let ideal_7_v = 0.3000
let transfer_7_pct = ((after_7 - before_7)/ideal_7_v - 1)*100
let level_7_v = after_7
let settle_7_pct = abs(v40_7 - vfinal_7)/abs(vfinal_7 - vstart_7)*100
let window_7_ns = (t_final_7 - t_window_7)*1e9
print ideal_7_v transfer_7_pct level_7_v settle_7_pct
* step 8: ideal +0.150 V
meas tran t_window_8 when v(p2d)=$&half rise=1 from=3800n
meas tran t_final_8 when v(p2)=$&edge fall=1 from=3810n
let t_40_8 = t_window_8 + 40n
meas tran v40_8 find vout at=$&t_40_8
meas tran vfinal_8 find vout at=$&t_final_8
meas tran vstart_8 find vout at=$&t_window_8
meas tran before_8 avg vout from=3780n to=3798n
meas tran after_8 avg vout from=3980n to=3998n
let ideal_8_v = 0.1500
let transfer_8_pct = ((after_8 - before_8)/ideal_8_v - 1)*100
let level_8_v = after_8
let settle_8_pct = abs(v40_8 - vfinal_8)/abs(vfinal_8 - vstart_8)*100
let window_8_ns = (t_final_8 - t_window_8)*1e9
print ideal_8_v transfer_8_pct level_8_v settle_8_pct
* step 9: ideal +0.075 V
meas tran t_window_9 when v(p2d)=$&half rise=1 from=4000n
meas tran t_final_9 when v(p2)=$&edge fall=1 from=4010n
let t_40_9 = t_window_9 + 40n
meas tran v40_9 find vout at=$&t_40_9
meas tran vfinal_9 find vout at=$&t_final_9
meas tran vstart_9 find vout at=$&t_window_9
meas tran before_9 avg vout from=3980n to=3998n
meas tran after_9 avg vout from=4230n to=4248n
let ideal_9_v = 0.0750
let transfer_9_pct = ((after_9 - before_9)/ideal_9_v - 1)*100
let level_9_v = after_9
let settle_9_pct = abs(v40_9 - vfinal_9)/abs(vfinal_9 - vstart_9)*100
let window_9_ns = (t_final_9 - t_window_9)*1e9
print ideal_9_v transfer_9_pct level_9_v settle_9_pct
* full-scale steps 1, 2, 3, 6 and 7
let settle_err_pct = max(max(max(settle_1_pct, settle_2_pct), max(settle_3_pct, settle_6_pct)), settle_7_pct)
let window_ns = min(min(min(window_1_ns, window_2_ns), min(window_3_ns, window_6_ns)), window_7_ns)
let swing_high_v = level_2_v
let swing_low_v = level_6_v
print settle_err_pct window_ns swing_high_v swing_low_v

* ordinary cycles after step 9, each level read 1 ns before the clock rises
* Levels are read at the end of phase 1, where INT2 samples them. The change of
* x between a cycle and the next is printed too: a cycle's bottom plates swing
* from the reference to the next x in phase 1 and couple a little of it into Ci.
meas tran cycle_end_0_v find vout at=4299n
meas tran cycle_end_1_v find vout at=4399n
meas tran cycle_end_2_v find vout at=4499n
meas tran cycle_end_3_v find vout at=4599n
meas tran cycle_end_4_v find vout at=4699n
meas tran cycle_end_5_v find vout at=4799n
meas tran cycle_end_6_v find vout at=4899n
meas tran cycle_end_7_v find vout at=4999n
meas tran cycle_end_8_v find vout at=5099n
meas tran cycle_end_9_v find vout at=5199n
meas tran cycle_end_10_v find vout at=5299n
meas tran cycle_end_11_v find vout at=5399n
meas tran cycle_end_12_v find vout at=5499n
meas tran cycle_end_13_v find vout at=5599n
meas tran cycle_end_14_v find vout at=5699n
meas tran cycle_end_15_v find vout at=5799n
meas tran cycle_end_16_v find vout at=5899n
meas tran cycle_end_17_v find vout at=5999n
meas tran cycle_end_18_v find vout at=6099n
meas tran cycle_end_19_v find vout at=6199n
meas tran cycle_end_20_v find vout at=6299n
meas tran cycle_end_21_v find vout at=6399n
meas tran cycle_end_22_v find vout at=6499n
meas tran cycle_end_23_v find vout at=6599n
meas tran cycle_end_24_v find vout at=6699n
meas tran cycle_end_25_v find vout at=6799n
meas tran cycle_end_26_v find vout at=6899n
meas tran cycle_end_27_v find vout at=6999n
meas tran cycle_end_28_v find vout at=7099n
meas tran cycle_end_29_v find vout at=7199n
meas tran cycle_end_30_v find vout at=7299n
meas tran cycle_end_31_v find vout at=7399n
meas tran cycle_end_32_v find vout at=7499n
meas tran cycle_end_33_v find vout at=7599n
meas tran cycle_end_34_v find vout at=7699n
meas tran cycle_end_35_v find vout at=7799n
let cycle_start_1_v = cycle_end_0_v
let cycle_ideal_1_v = 0.2025
let cycle_change_1_v = -0.81
print cycle_start_1_v cycle_ideal_1_v cycle_change_1_v
let cycle_start_2_v = cycle_end_1_v
let cycle_ideal_2_v = -0.3
let cycle_change_2_v = 1.2
print cycle_start_2_v cycle_ideal_2_v cycle_change_2_v
let cycle_start_3_v = cycle_end_2_v
let cycle_ideal_3_v = 0.3
let cycle_change_3_v = -0.6
print cycle_start_3_v cycle_ideal_3_v cycle_change_3_v
let cycle_start_4_v = cycle_end_3_v
let cycle_ideal_4_v = -0.15
let cycle_change_4_v = 0.0
print cycle_start_4_v cycle_ideal_4_v cycle_change_4_v
let cycle_start_5_v = cycle_end_4_v
let cycle_ideal_5_v = 0.15
let cycle_change_5_v = 0.3
print cycle_start_5_v cycle_ideal_5_v cycle_change_5_v
let cycle_start_6_v = cycle_end_5_v
let cycle_ideal_6_v = -0.075
let cycle_change_6_v = -0.6
print cycle_start_6_v cycle_ideal_6_v cycle_change_6_v
let cycle_start_7_v = cycle_end_6_v
let cycle_ideal_7_v = 0.075
let cycle_change_7_v = 0.9
print cycle_start_7_v cycle_ideal_7_v cycle_change_7_v
let cycle_start_8_v = cycle_end_7_v
let cycle_ideal_8_v = 0.3
let cycle_change_8_v = -0.96
print cycle_start_8_v cycle_ideal_8_v cycle_change_8_v
let cycle_start_9_v = cycle_end_8_v
let cycle_ideal_9_v = 0.06
let cycle_change_9_v = 0.72
print cycle_start_9_v cycle_ideal_9_v cycle_change_9_v
let cycle_start_10_v = cycle_end_9_v
let cycle_ideal_10_v = 0.24
let cycle_change_10_v = -0.72
print cycle_start_10_v cycle_ideal_10_v cycle_change_10_v
let cycle_start_11_v = cycle_end_10_v
let cycle_ideal_11_v = -0.24
let cycle_change_11_v = 0.96
print cycle_start_11_v cycle_ideal_11_v cycle_change_11_v
let cycle_start_12_v = cycle_end_11_v
let cycle_ideal_12_v = 0.3
let cycle_change_12_v = -1.2
print cycle_start_12_v cycle_ideal_12_v cycle_change_12_v
let cycle_start_13_v = cycle_end_12_v
let cycle_ideal_13_v = -0.3
let cycle_change_13_v = 0.96
print cycle_start_13_v cycle_ideal_13_v cycle_change_13_v
let cycle_start_14_v = cycle_end_13_v
let cycle_ideal_14_v = 0.24
let cycle_change_14_v = -0.48
print cycle_start_14_v cycle_ideal_14_v cycle_change_14_v
let cycle_start_15_v = cycle_end_14_v
let cycle_ideal_15_v = 0.12
let cycle_change_15_v = 0.24
print cycle_start_15_v cycle_ideal_15_v cycle_change_15_v
let cycle_start_16_v = cycle_end_15_v
let cycle_ideal_16_v = -0.12
let cycle_change_16_v = -0.72
print cycle_start_16_v cycle_ideal_16_v cycle_change_16_v
let cycle_start_17_v = cycle_end_16_v
let cycle_ideal_17_v = -0.3
let cycle_change_17_v = 1.2
print cycle_start_17_v cycle_ideal_17_v cycle_change_17_v
let cycle_start_18_v = cycle_end_17_v
let cycle_ideal_18_v = 0.3
let cycle_change_18_v = -0.6
print cycle_start_18_v cycle_ideal_18_v cycle_change_18_v
let cycle_start_19_v = cycle_end_18_v
let cycle_ideal_19_v = -0.15
let cycle_change_19_v = 0.0
print cycle_start_19_v cycle_ideal_19_v cycle_change_19_v
let cycle_start_20_v = cycle_end_19_v
let cycle_ideal_20_v = 0.15
let cycle_change_20_v = -0.6
print cycle_start_20_v cycle_ideal_20_v cycle_change_20_v
let cycle_start_21_v = cycle_end_20_v
let cycle_ideal_21_v = -0.3
let cycle_change_21_v = 0.0
print cycle_start_21_v cycle_ideal_21_v cycle_change_21_v
let cycle_start_22_v = cycle_end_21_v
let cycle_ideal_22_v = -0.3
let cycle_change_22_v = 0.0
print cycle_start_22_v cycle_ideal_22_v cycle_change_22_v
let cycle_start_23_v = cycle_end_22_v
let cycle_ideal_23_v = -0.3
let cycle_change_23_v = 0.96
print cycle_start_23_v cycle_ideal_23_v cycle_change_23_v
let cycle_start_24_v = cycle_end_23_v
let cycle_ideal_24_v = -0.06
let cycle_change_24_v = -0.72
print cycle_start_24_v cycle_ideal_24_v cycle_change_24_v
let cycle_start_25_v = cycle_end_24_v
let cycle_ideal_25_v = -0.24
let cycle_change_25_v = 0.72
print cycle_start_25_v cycle_ideal_25_v cycle_change_25_v
let cycle_start_26_v = cycle_end_25_v
let cycle_ideal_26_v = 0.24
let cycle_change_26_v = -0.96
print cycle_start_26_v cycle_ideal_26_v cycle_change_26_v
let cycle_start_27_v = cycle_end_26_v
let cycle_ideal_27_v = -0.3
let cycle_change_27_v = 1.2
print cycle_start_27_v cycle_ideal_27_v cycle_change_27_v
let cycle_start_28_v = cycle_end_27_v
let cycle_ideal_28_v = 0.3
let cycle_change_28_v = -0.96
print cycle_start_28_v cycle_ideal_28_v cycle_change_28_v
let cycle_start_29_v = cycle_end_28_v
let cycle_ideal_29_v = -0.24
let cycle_change_29_v = 0.48
print cycle_start_29_v cycle_ideal_29_v cycle_change_29_v
let cycle_start_30_v = cycle_end_29_v
let cycle_ideal_30_v = -0.12
let cycle_change_30_v = -0.24
print cycle_start_30_v cycle_ideal_30_v cycle_change_30_v
let cycle_start_31_v = cycle_end_30_v
let cycle_ideal_31_v = 0.12
let cycle_change_31_v = 0.72
print cycle_start_31_v cycle_ideal_31_v cycle_change_31_v
let cycle_start_32_v = cycle_end_31_v
let cycle_ideal_32_v = 0.3
let cycle_change_32_v = -1.2
print cycle_start_32_v cycle_ideal_32_v cycle_change_32_v
let cycle_start_33_v = cycle_end_32_v
let cycle_ideal_33_v = -0.3
let cycle_change_33_v = 0.6
print cycle_start_33_v cycle_ideal_33_v cycle_change_33_v
let cycle_start_34_v = cycle_end_33_v
let cycle_ideal_34_v = 0.15
let cycle_change_34_v = 0.0
print cycle_start_34_v cycle_ideal_34_v cycle_change_34_v
let cycle_start_35_v = cycle_end_34_v
let cycle_ideal_35_v = -0.15
let cycle_change_35_v = 0.0
print cycle_start_35_v cycle_ideal_35_v cycle_change_35_v
.endc
.end
