* OTA1 gain over the output swing
* KLU solver, about 1.5 times faster here with the same figures
.option klu

vdd vdd 0 {vdd}
vss vss 0 0
vddota vddota 0 {vdd}
ibias vdd ibias 10u
vcm vcm 0 0.8

xbias ibias vbn vbnc vbp vbpc vicm vdd vss bias

* two-phase clock, 100 ohm sources with 1 ns edges; phase 2 is clk high
vp2 p2s 0 pulse(0 {vdd} 2n 1n 1n 46n 100n)
vp2b p2bs 0 pulse({vdd} 0 2n 1n 1n 46n 100n)
vp1 p1s 0 pulse(0 {vdd} 52n 1n 1n 46n 100n)
vp1b p1bs 0 pulse({vdd} 0 52n 1n 1n 46n 100n)
rp2 p2s p2 100
rp2b p2bs p2b 100
rp1 p1s p1 100
rp1b p1bs p1b 100

* output targets, 0.8 us each from 2 us: pairs 20 mV apart centred on 0, +0.36, +0.72, -0.36 and -0.72 V
vstep stair 0 pwl(0 -0.01 2.8u -0.01 2.81u 0.01 3.6u 0.01 3.61u 0.35 4.4u 0.35 4.41u 0.37 5.2u 0.37
+ 5.21u 0.71 6u 0.71 6.01u 0.73 6.8u 0.73 6.81u -0.35 7.6u -0.35 7.61u -0.37 8.4u -0.37
+ 8.41u -0.71 9.2u -0.71 9.21u -0.73 10u -0.73)

* Servo the output onto each target: the offset and finite gain would otherwise move
* the segment centres off the swing limit. corr integrates the output error with a
* 50 ns time constant and trims the drive; the input-output slope is unaffected.
bcorr 0 corr i=2e7*(v(outp)-v(outn)-v(stair))*(time>2u)
ccorr corr 0 1
rcorr corr 0 1e12

* gain -1: drive the bottom plates with the negated target
bsp srcp 0 v=v(vcm)-(v(stair)-v(corr))/2
bsn srcn 0 v=v(vcm)+(v(stair)-v(corr))/2
rsp srcp botp 100
rsn srcn botn 100

* charge amplifier of gain -1: Cs = Ci = 1 pF of 0.5 pF units
xcsp1 botp inn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsp2 botp inn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsn1 botn inp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsn2 botn inp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip1 inn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip2 inn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin1 inp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin2 inp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* reset Ci for the first 2 us, inputs to vicm and outputs to vcm
vrst rst 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vrstb rstb 0 pwl(0 0 2u 0 2.001u {vdd})
xrstp inp rst vicm vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstn inn rst vicm vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsop outp vcm rst rstb vdd vss tgate wn=1 wp=2
* hold the CMFB node at vbn, its settled level, during the reset
xrstcm cm rst vbn vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrson outn vcm rst rstb vdd vss tgate wn=1 wp=2

xota1 inp inn outp outn vcm vbn vbnc vbp vbpc p1 p1b p2 p2b cm cm vddota vss ota1

* one finger of each OTA1 current source and cascode, at the device's own terminal voltages
* Their vdsat stands for the OTA's own, whose devices extraction renumbers. The
* copies sense through ideal sources and draw nothing from the OTA.
efoldp cfoldp 0 xota1.foldp 0 1
efoldn cfoldn 0 xota1.foldn 0 1
esrcp csrcp 0 xota1.srcp 0 1
esrcn csrcn 0 xota1.srcn 0 1
etail ctail 0 xota1.tail 0 1
eoutp coutp 0 outp 0 1
eoutn coutn 0 outn 0 1
xcsinkp cfoldp vbn vss vss sky130_fd_pr__nfet_01v8 W=12.9 L=3 nf=1 ad=3.741 as=3.741 pd=26.38 ps=26.38
xcsinkn cfoldn vbn vss vss sky130_fd_pr__nfet_01v8 W=12.9 L=3 nf=1 ad=3.741 as=3.741 pd=26.38 ps=26.38
xccmp cfoldp cm vss vss sky130_fd_pr__nfet_01v8 W=12.9 L=3 nf=1 ad=3.741 as=3.741 pd=26.38 ps=26.38
xccmn cfoldn cm vss vss sky130_fd_pr__nfet_01v8 W=12.9 L=3 nf=1 ad=3.741 as=3.741 pd=26.38 ps=26.38
xccasnp coutp vbnc cfoldp vss sky130_fd_pr__nfet_01v8 W=18.28 L=0.5 nf=1 ad=5.301 as=5.301 pd=37.14 ps=37.14
xccasnn coutn vbnc cfoldn vss sky130_fd_pr__nfet_01v8 W=18.28 L=0.5 nf=1 ad=5.301 as=5.301 pd=37.14 ps=37.14
xccaspp coutp vbpc csrcp vdd sky130_fd_pr__pfet_01v8_lvt W=13.46 L=1 nf=1 ad=3.903 as=3.903 pd=27.5 ps=27.5
xccaspn coutn vbpc csrcn vdd sky130_fd_pr__pfet_01v8_lvt W=13.46 L=1 nf=1 ad=3.903 as=3.903 pd=27.5 ps=27.5
xcsrcp csrcp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=13.5 L=0.5 nf=1 ad=3.915 as=3.915 pd=27.58 ps=27.58
xcsrcn csrcn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=13.5 L=0.5 nf=1 ad=3.915 as=3.915 pd=27.58 ps=27.58
xctail ctail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=13.5 L=0.5 nf=1 ad=3.915 as=3.915 pd=27.58 ps=27.58

* next-stage sampling capacitance, 0.5 pF a side
* Hang the next stage's sampling capacitors on as fixed capacitance. Switched, they
* draw their charge at the start of phase 1 and have settled long before the second
* integrator samples, and a cycle average would count that recovery as lost gain.
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
save v(vdd) v(inp) v(inn) v(outp) v(outn) i(vddota)
+ v(xota1.tail) v(xota1.foldp) v(xota1.foldn) v(xota1.srcp) v(xota1.srcn)
+ @m.xcsinkp.msky130_fd_pr__nfet_01v8[vdsat] @m.xcsinkn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xccmp.msky130_fd_pr__nfet_01v8[vdsat] @m.xccmn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xccasnp.msky130_fd_pr__nfet_01v8[vdsat] @m.xccasnn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xccaspp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xccaspn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcsrcp.msky130_fd_pr__pfet_01v8[vdsat] @m.xcsrcn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xctail.msky130_fd_pr__pfet_01v8[vdsat]
tran 0.1n 10u 0 0.25n

let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)

* settle 0.4 us into each level, then average four whole cycles
meas tran out_a0 avg vout from=2.4u to=2.8u
meas tran in_a0 avg vin from=2.4u to=2.8u
meas tran out_b0 avg vout from=3.2u to=3.6u
meas tran in_b0 avg vin from=3.2u to=3.6u
meas tran out_a1 avg vout from=4u to=4.4u
meas tran in_a1 avg vin from=4u to=4.4u
meas tran out_b1 avg vout from=4.8u to=5.2u
meas tran in_b1 avg vin from=4.8u to=5.2u
meas tran out_a2 avg vout from=5.6u to=6u
meas tran in_a2 avg vin from=5.6u to=6u
meas tran out_b2 avg vout from=6.4u to=6.8u
meas tran in_b2 avg vin from=6.4u to=6.8u
meas tran out_a3 avg vout from=7.2u to=7.6u
meas tran in_a3 avg vin from=7.2u to=7.6u
meas tran out_b3 avg vout from=8u to=8.4u
meas tran in_b3 avg vin from=8u to=8.4u
meas tran out_a4 avg vout from=8.8u to=9.2u
meas tran in_a4 avg vin from=8.8u to=9.2u
meas tran out_b4 avg vout from=9.6u to=10u
meas tran in_b4 avg vin from=9.6u to=10u

* slope and centre of each segment
let gain_mid = (out_b0 - out_a0)/(in_b0 - in_a0)
let gain_pos_half = (out_b1 - out_a1)/(in_b1 - in_a1)
let gain_pos = (out_b2 - out_a2)/(in_b2 - in_a2)
let gain_neg_half = (out_b3 - out_a3)/(in_b3 - in_a3)
let gain_neg = (out_b4 - out_a4)/(in_b4 - in_a4)
let centre_mid_v = (out_a0 + out_b0)/2
let centre_pos_v = (out_a2 + out_b2)/2
let centre_neg_v = (out_a4 + out_b4)/2
let span_pos_v = abs(out_b2 - out_a2)
let span_neg_v = abs(out_b4 - out_a4)
print centre_mid_v centre_pos_v centre_neg_v span_pos_v span_neg_v

* Print no gain when a segment misses its place: centre more than 5 mV off or span over 20 mV
let placed = (abs(centre_mid_v) le 0.005) * (abs(centre_pos_v - 0.72) le 0.005) * (abs(centre_neg_v + 0.72) le 0.005)
let placed = placed * (span_pos_v le 0.0201) * (span_neg_v le 0.0201)
if placed
  let gain_mid_db = db(gain_mid)
  let gain_pos_db = db(gain_pos)
  let gain_neg_db = db(gain_neg)
  let gain_pos_half_db = db(gain_pos_half)
  let gain_neg_half_db = db(gain_neg_half)
  let gains = vector(5)
  let gains[0] = gain_mid_db
  let gains[1] = gain_pos_db
  let gains[2] = gain_neg_db
  let gains[3] = gain_pos_half_db
  let gains[4] = gain_neg_half_db
  let gain_min_db = vecmin(gains)
  print gain_min_db gain_mid_db gain_pos_db gain_neg_db gain_pos_half_db gain_neg_half_db
else
  echo "ota1_dc: a gain segment is off the swing limit, no gain printed"
end

* input-referred offset, the input at zero output on the mid segment
let offset_mv = (in_a0 - out_a0/gain_mid)*1e3
print offset_mv

* headroom of every current source and cascode at zero and at both swing ends
* The sinks on vbn and on the common-mode control share their drain node, and the
* larger of their two vdsat is taken.
let m_tail = v(vdd) - v(xota1.tail) - abs(@m.xctail.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat_sinkp = abs(@m.xcsinkp.msky130_fd_pr__nfet_01v8[vdsat])
let vdsat_cmp = abs(@m.xccmp.msky130_fd_pr__nfet_01v8[vdsat])
let vdsat_sinkn = abs(@m.xcsinkn.msky130_fd_pr__nfet_01v8[vdsat])
let vdsat_cmn = abs(@m.xccmn.msky130_fd_pr__nfet_01v8[vdsat])
let m_sinkp = v(xota1.foldp) - (vdsat_sinkp + vdsat_cmp + abs(vdsat_sinkp - vdsat_cmp))/2
let m_sinkn = v(xota1.foldn) - (vdsat_sinkn + vdsat_cmn + abs(vdsat_sinkn - vdsat_cmn))/2
let m_srcp = v(vdd) - v(xota1.srcp) - abs(@m.xcsrcp.msky130_fd_pr__pfet_01v8[vdsat])
let m_srcn = v(vdd) - v(xota1.srcn) - abs(@m.xcsrcn.msky130_fd_pr__pfet_01v8[vdsat])
let m_casnp = v(outp) - v(xota1.foldp) - abs(@m.xccasnp.msky130_fd_pr__nfet_01v8[vdsat])
let m_casnn = v(outn) - v(xota1.foldn) - abs(@m.xccasnn.msky130_fd_pr__nfet_01v8[vdsat])
let m_caspp = v(xota1.srcp) - v(outp) - abs(@m.xccaspp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_caspn = v(xota1.srcn) - v(outn) - abs(@m.xccaspn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran h_tail_mid avg m_tail from=3.2u to=3.6u
meas tran h_tail_pos avg m_tail from=6.4u to=6.8u
meas tran h_tail_neg avg m_tail from=9.6u to=10u
meas tran h_sinkp_mid avg m_sinkp from=3.2u to=3.6u
meas tran h_sinkp_pos avg m_sinkp from=6.4u to=6.8u
meas tran h_sinkp_neg avg m_sinkp from=9.6u to=10u
meas tran h_sinkn_mid avg m_sinkn from=3.2u to=3.6u
meas tran h_sinkn_pos avg m_sinkn from=6.4u to=6.8u
meas tran h_sinkn_neg avg m_sinkn from=9.6u to=10u
meas tran h_srcp_mid avg m_srcp from=3.2u to=3.6u
meas tran h_srcp_pos avg m_srcp from=6.4u to=6.8u
meas tran h_srcp_neg avg m_srcp from=9.6u to=10u
meas tran h_srcn_mid avg m_srcn from=3.2u to=3.6u
meas tran h_srcn_pos avg m_srcn from=6.4u to=6.8u
meas tran h_srcn_neg avg m_srcn from=9.6u to=10u
meas tran h_casnp_mid avg m_casnp from=3.2u to=3.6u
meas tran h_casnp_pos avg m_casnp from=6.4u to=6.8u
meas tran h_casnp_neg avg m_casnp from=9.6u to=10u
meas tran h_casnn_mid avg m_casnn from=3.2u to=3.6u
meas tran h_casnn_pos avg m_casnn from=6.4u to=6.8u
meas tran h_casnn_neg avg m_casnn from=9.6u to=10u
meas tran h_caspp_mid avg m_caspp from=3.2u to=3.6u
meas tran h_caspp_pos avg m_caspp from=6.4u to=6.8u
meas tran h_caspp_neg avg m_caspp from=9.6u to=10u
meas tran h_caspn_mid avg m_caspn from=3.2u to=3.6u
meas tran h_caspn_pos avg m_caspn from=6.4u to=6.8u
meas tran h_caspn_neg avg m_caspn from=9.6u to=10u
let margins = vector(15)
let margins[0] = h_tail_mid
let margins[1] = h_tail_pos
let margins[2] = h_tail_neg
let margins[3] = h_sinkp_mid
let margins[4] = h_sinkp_pos
let margins[5] = h_sinkp_neg
let margins[6] = h_sinkn_mid
let margins[7] = h_sinkn_pos
let margins[8] = h_sinkn_neg
let margins[9] = h_srcp_mid
let margins[10] = h_srcp_pos
let margins[11] = h_srcp_neg
let margins[12] = h_srcn_mid
let margins[13] = h_srcn_pos
let margins[14] = h_srcn_neg
let cascode_margins = vector(12)
let cascode_margins[0] = h_casnp_mid
let cascode_margins[1] = h_casnp_pos
let cascode_margins[2] = h_casnp_neg
let cascode_margins[3] = h_casnn_mid
let cascode_margins[4] = h_casnn_pos
let cascode_margins[5] = h_casnn_neg
let cascode_margins[6] = h_caspp_mid
let cascode_margins[7] = h_caspp_pos
let cascode_margins[8] = h_caspp_neg
let cascode_margins[9] = h_caspn_mid
let cascode_margins[10] = h_caspn_pos
let cascode_margins[11] = h_caspn_neg
let headroom_min_v = vecmin(margins)
let cascode_headroom_min_v = vecmin(cascode_margins)
let tail_headroom_v = h_tail_mid
print tail_headroom_v headroom_min_v cascode_headroom_min_v

* idle supply power of the OTA alone
meas tran iota avg i(vddota) from=3.2u to=3.6u
let power_mw = -iota*v(vdd)[0]*1e3
print power_mw
.endc
.end
