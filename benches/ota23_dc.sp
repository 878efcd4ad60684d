* OTA2 and OTA3 gain over the output swing
* KLU solver, about 1.5 times faster here with the same figures
.option klu

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0.8

* one bias cell for each OTA, so that the two fixtures share no vicm
ibias2 vdd ibias2 10u
xbias2 ibias2 vbn2 vbnc2 vbp2 vbpc2 vicm2 vdd vss bias
ibias3 vdd ibias3 10u
xbias3 ibias3 vbn3 vbnc3 vbp3 vbpc3 vicm3 vdd vss bias

* two-phase clock, 100 ohm sources with 1 ns edges, phase 2 while p2 is high
vp2 p2s 0 pulse(0 {vdd} 2n 1n 1n 46n 100n)
vp2b p2bs 0 pulse({vdd} 0 2n 1n 1n 46n 100n)
vp1 p1s 0 pulse(0 {vdd} 52n 1n 1n 46n 100n)
vp1b p1bs 0 pulse({vdd} 0 52n 1n 1n 46n 100n)
rp2 p2s p2 100
rp2b p2bs p2b 100
rp1 p1s p1 100
rp1b p1bs p1b 100

* Average only the last 7 ns of each phase. The CMFB and next-stage sampling
* capacitors kick the outputs at every phase start, and a whole-cycle average
* reads those kicks as a resistive load of 1/(f C), 250 kohm for INT3's 0.4 pF,
* which the settled level that the next stage samples does not carry.
vwin win 0 pulse(0 1 40n 0.1n 0.1n 7n 50n)

* reset Ci for the first 1.5 us, inputs to vicm and outputs to vcm
vrst rst 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0)
vrstb rstb 0 pwl(0 0 1.5u 0 1.501u {vdd})

* output targets, 1 us each from 1.5 us: pairs 18 mV apart centred on 0, +limit and -limit
* Space each pair 2 mV inside the 20 mV segment, room for the servo's residue
vstair2 stair2 0 pwl(0 -0.009 2.5u -0.009 2.501u 0.009 3.5u 0.009 3.501u 0.711 4.5u 0.711 4.501u 0.729
+ 5.5u 0.729 5.501u -0.711 6.5u -0.711 6.501u -0.729 7.5u -0.729)
vstair3 stair3 0 pwl(0 -0.009 2.5u -0.009 2.501u 0.009 3.5u 0.009 3.501u 0.681 4.5u 0.681 4.501u 0.699
+ 5.5u 0.699 5.501u -0.681 6.5u -0.681 6.501u -0.699 7.5u -0.699)

* Servo each output onto its target, because the offset and the finite gain would
* otherwise move the segment centres off the swing limit. corr integrates the
* output error in the windows and trims the drive, which leaves the slope from
* the OTA input to its output untouched. Each window removes about 80 % of the
* error, so that the drive has stopped moving when a level is averaged: a drive
* still moving at 1 mV/us pulls about 3 uV of current through Cs onto the input.
bcorr2 0 corr2 i=1.6e7*(v(out2p)-v(out2n)-v(stair2))*v(win)*(time>1.5u)/0.14
ccorr2 corr2 0 1
rcorr2 corr2 0 1e12
bcorr3 0 corr3 i=1.6e7*(v(out3p)-v(out3n)-v(stair3))*v(win)*(time>1.5u)/0.14
ccorr3 corr3 0 1
rcorr3 corr3 0 1e12

* OTA2 in a charge amplifier of gain -1, Cs = Ci = 1 pF of 0.5 pF units
bsrc2p src2p 0 v=v(vcm)-(v(stair2)-v(corr2))/2
bsrc2n src2n 0 v=v(vcm)+(v(stair2)-v(corr2))/2
rsrc2p src2p bot2p 100
rsrc2n src2n bot2n 100
xcs2p1 bot2p in2n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs2p2 bot2p in2n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs2n1 bot2n in2p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs2n2 bot2n in2p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci2p1 in2n out2p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci2p2 in2n out2p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci2n1 in2p out2n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci2n2 in2p out2n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xrst2p in2p rst vicm2 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst2n in2n rst vicm2 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrso2p out2p vcm rst rstb vdd vss tgate wn=1 wp=2
xrso2n out2n vcm rst rstb vdd vss tgate wn=1 wp=2
xota2 in2p in2n out2p out2n vcm vbn2 vbnc2 vbp2 vbpc2 p1 p1b p2 p2b vdd vss ota2

* OTA2 load, INT3's 0.4 pF sampling network switched as in that integrator
xl2p out2p l2botp p1 p1b vdd vss tgate wn=2 wp=4
xl2n out2n l2botn p1 p1b vdd vss tgate wn=2 wp=4
xl2sh l2botp l2botn p2 p2b vdd vss tgate wn=2 wp=4
xl2cp1 l2topp l2botp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl2cp2 l2topp l2botp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl2cn1 l2topn l2botn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl2cn2 l2topn l2botn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl2tp l2topp p1 vicm2 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2tn l2topn p1 vicm2 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2gp l2topp p2 vicm2 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2gn l2topn p2 vicm2 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OTA3 in a charge amplifier of gain -1, Cs = Ci = 0.4 pF of 0.2 pF units
bsrc3p src3p 0 v=v(vcm)-(v(stair3)-v(corr3))/2
bsrc3n src3n 0 v=v(vcm)+(v(stair3)-v(corr3))/2
rsrc3p src3p bot3p 100
rsrc3n src3n bot3n 100
xcs3p1 bot3p in3n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcs3p2 bot3p in3n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcs3n1 bot3n in3p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcs3n2 bot3n in3p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xci3p1 in3n out3p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xci3p2 in3n out3p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xci3n1 in3p out3n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xci3n2 in3p out3n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xrst3p in3p rst vicm3 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst3n in3n rst vicm3 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrso3p out3p vcm rst rstb vdd vss tgate wn=1 wp=2
xrso3n out3n vcm rst rstb vdd vss tgate wn=1 wp=2
xota3 in3p in3n out3p out3n vcm vbn3 vbnc3 vbp3 vbpc3 p1 p1b p2 p2b vdd vss ota3

* OTA3 load, INT4's 0.2 pF sampling network switched as in that integrator
xl3p out3p l3botp p1 p1b vdd vss tgate wn=1 wp=2
xl3n out3n l3botn p1 p1b vdd vss tgate wn=1 wp=2
xl3sh l3botp l3botn p2 p2b vdd vss tgate wn=1 wp=2
xl3cp l3topp l3botp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl3cn l3topn l3botn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl3tp l3topp p1 vicm3 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl3tn l3topn p1 vicm3 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl3gp l3topp p2 vicm3 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl3gn l3topn p2 vicm3 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save v(win) v(in2p) v(in2n) v(out2p) v(out2n) v(in3p) v(in3n) v(out3p) v(out3n)
tran 0.5n 7.5u

let vout2 = v(out2p) - v(out2n)
let vin2 = v(in2p) - v(in2n)
let vout3 = v(out3p) - v(out3n)
let vin3 = v(in3p) - v(in3n)
let vout2w = vout2*v(win)
let vin2w = vin2*v(win)
let vout3w = vout3*v(win)
let vin3w = vin3*v(win)

* settle 0.6 us into each level, then average the windows of four cycles
meas tran out2_a0_s avg vout2w from=2.1u to=2.5u
meas tran in2_a0_s avg vin2w from=2.1u to=2.5u
meas tran out2_b0_s avg vout2w from=3.1u to=3.5u
meas tran in2_b0_s avg vin2w from=3.1u to=3.5u
meas tran out2_a1_s avg vout2w from=4.1u to=4.5u
meas tran in2_a1_s avg vin2w from=4.1u to=4.5u
meas tran out2_b1_s avg vout2w from=5.1u to=5.5u
meas tran in2_b1_s avg vin2w from=5.1u to=5.5u
meas tran out2_a2_s avg vout2w from=6.1u to=6.5u
meas tran in2_a2_s avg vin2w from=6.1u to=6.5u
meas tran out2_b2_s avg vout2w from=7.1u to=7.5u
meas tran in2_b2_s avg vin2w from=7.1u to=7.5u
meas tran out3_a0_s avg vout3w from=2.1u to=2.5u
meas tran in3_a0_s avg vin3w from=2.1u to=2.5u
meas tran out3_b0_s avg vout3w from=3.1u to=3.5u
meas tran in3_b0_s avg vin3w from=3.1u to=3.5u
meas tran out3_a1_s avg vout3w from=4.1u to=4.5u
meas tran in3_a1_s avg vin3w from=4.1u to=4.5u
meas tran out3_b1_s avg vout3w from=5.1u to=5.5u
meas tran in3_b1_s avg vin3w from=5.1u to=5.5u
meas tran out3_a2_s avg vout3w from=6.1u to=6.5u
meas tran in3_a2_s avg vin3w from=6.1u to=6.5u
meas tran out3_b2_s avg vout3w from=7.1u to=7.5u
meas tran in3_b2_s avg vin3w from=7.1u to=7.5u

* divide each window sum by the window share of its own interval
meas tran share_a0 avg v(win) from=2.1u to=2.5u
meas tran share_b0 avg v(win) from=3.1u to=3.5u
meas tran share_a1 avg v(win) from=4.1u to=4.5u
meas tran share_b1 avg v(win) from=5.1u to=5.5u
meas tran share_a2 avg v(win) from=6.1u to=6.5u
meas tran share_b2 avg v(win) from=7.1u to=7.5u
let out2_a0 = out2_a0_s/share_a0
let in2_a0 = in2_a0_s/share_a0
let out2_b0 = out2_b0_s/share_b0
let in2_b0 = in2_b0_s/share_b0
let out2_a1 = out2_a1_s/share_a1
let in2_a1 = in2_a1_s/share_a1
let out2_b1 = out2_b1_s/share_b1
let in2_b1 = in2_b1_s/share_b1
let out2_a2 = out2_a2_s/share_a2
let in2_a2 = in2_a2_s/share_a2
let out2_b2 = out2_b2_s/share_b2
let in2_b2 = in2_b2_s/share_b2
let out3_a0 = out3_a0_s/share_a0
let in3_a0 = in3_a0_s/share_a0
let out3_b0 = out3_b0_s/share_b0
let in3_b0 = in3_b0_s/share_b0
let out3_a1 = out3_a1_s/share_a1
let in3_a1 = in3_a1_s/share_a1
let out3_b1 = out3_b1_s/share_b1
let in3_b1 = in3_b1_s/share_b1
let out3_a2 = out3_a2_s/share_a2
let in3_a2 = in3_a2_s/share_a2
let out3_b2 = out3_b2_s/share_b2
let in3_b2 = in3_b2_s/share_b2

* slope and centre of each segment
let gain2_mid = (out2_b0 - out2_a0)/(in2_b0 - in2_a0)
let gain2_pos = (out2_b1 - out2_a1)/(in2_b1 - in2_a1)
let gain2_neg = (out2_b2 - out2_a2)/(in2_b2 - in2_a2)
let centre2_mid_v = (out2_a0 + out2_b0)/2
let centre2_pos_v = (out2_a1 + out2_b1)/2
let centre2_neg_v = (out2_a2 + out2_b2)/2
let span2_mid_v = abs(out2_b0 - out2_a0)
let span2_pos_v = abs(out2_b1 - out2_a1)
let span2_neg_v = abs(out2_b2 - out2_a2)
print centre2_mid_v centre2_pos_v centre2_neg_v span2_mid_v span2_pos_v span2_neg_v
let gain3_mid = (out3_b0 - out3_a0)/(in3_b0 - in3_a0)
let gain3_pos = (out3_b1 - out3_a1)/(in3_b1 - in3_a1)
let gain3_neg = (out3_b2 - out3_a2)/(in3_b2 - in3_a2)
let centre3_mid_v = (out3_a0 + out3_b0)/2
let centre3_pos_v = (out3_a1 + out3_b1)/2
let centre3_neg_v = (out3_a2 + out3_b2)/2
let span3_mid_v = abs(out3_b0 - out3_a0)
let span3_pos_v = abs(out3_b1 - out3_a1)
let span3_neg_v = abs(out3_b2 - out3_a2)
print centre3_mid_v centre3_pos_v centre3_neg_v span3_mid_v span3_pos_v span3_neg_v

* Print no gain when a segment misses its place: centre more than 5 mV off or span over 20 mV
let placed2 = (abs(centre2_mid_v) le 0.005) * (abs(centre2_pos_v - 0.72) le 0.005) * (abs(centre2_neg_v + 0.72) le 0.005)
let placed2 = placed2 * (span2_mid_v le 0.020) * (span2_pos_v le 0.020) * (span2_neg_v le 0.020)
if placed2
  let gain2_mid_db = db(gain2_mid)
  let gain2_pos_db = db(gain2_pos)
  let gain2_neg_db = db(gain2_neg)
  let gain2_min_db = min(gain2_mid_db, min(gain2_pos_db, gain2_neg_db))
  print gain2_min_db gain2_mid_db gain2_pos_db gain2_neg_db
else
  echo "ota23_dc: an OTA2 gain segment is off its place, no OTA2 gain printed"
end
let placed3 = (abs(centre3_mid_v) le 0.005) * (abs(centre3_pos_v - 0.69) le 0.005) * (abs(centre3_neg_v + 0.69) le 0.005)
let placed3 = placed3 * (span3_mid_v le 0.020) * (span3_pos_v le 0.020) * (span3_neg_v le 0.020)
if placed3
  let gain3_mid_db = db(gain3_mid)
  let gain3_pos_db = db(gain3_pos)
  let gain3_neg_db = db(gain3_neg)
  let gain3_min_db = min(gain3_mid_db, min(gain3_pos_db, gain3_neg_db))
  print gain3_min_db gain3_mid_db gain3_pos_db gain3_neg_db
else
  echo "ota23_dc: an OTA3 gain segment is off its place, no OTA3 gain printed"
end

* input-referred offsets, the input at zero output on the mid segment
let offset2_mv = (in2_a0 - out2_a0/gain2_mid)*1e3
let offset3_mv = (in3_a0 - out3_a0/gain3_mid)*1e3
print offset2_mv offset3_mv
.endc
.end
