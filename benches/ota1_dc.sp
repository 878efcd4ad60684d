* OTA1 gain over the output swing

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

* differential output staircase: 0, 0.25, 0.5, 0.66, 0.73, -0.25, -0.5, -0.66, -0.73 V
* The last level overshoots 0.72 V so that the end segment spans the swing limit.
vstep stair 0 pwl(0 0 3.0u 0 3.01u 0.25 4.5u 0.25 4.51u 0.5 6.0u 0.5 6.01u 0.66
+ 7.5u 0.66 7.51u 0.73 9.0u 0.73 9.01u -0.25 10.5u -0.25 10.51u -0.5 12.0u -0.5 12.01u -0.66
+ 13.5u -0.66 13.51u -0.73 15.5u -0.73)
* gain -1: drive the bottom plates with the negated target
bsp srcp 0 v=v(vcm)-v(stair)/2
bsn srcn 0 v=v(vcm)+v(stair)/2
rsp srcp botp 100
rsn srcn botn 100

* charge amplifier of gain -1: Cs = Ci = 1 pF of 0.5 pF units
xcsp1 botp inn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsp2 botp inn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsn1 botn inp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsn2 botn inp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcip1 inn outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcip2 inn outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin1 inp outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin2 inp outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* reset the inputs to vicm for the first 2 us, then let them float
vrst rst 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
xrstp inp rst vicm vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstn inn rst vicm vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xota1 inp inn outp outn vcm vbn vbnc vbp vbpc p1 p1b p2 p2b vddota vss ota1

* next-stage sampling load
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
save v(vdd) v(inp) v(inn) v(outp) v(outn) i(vddota)
+ @m.xota1.xmtail.msky130_fd_pr__pfet_01v8[vds] @m.xota1.xmtail.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xota1.xmsinkp.msky130_fd_pr__nfet_01v8[vds] @m.xota1.xmsinkp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xota1.xmsinkn.msky130_fd_pr__nfet_01v8[vds] @m.xota1.xmsinkn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xota1.xmcmp.msky130_fd_pr__nfet_01v8[vds] @m.xota1.xmcmp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xota1.xmcmn.msky130_fd_pr__nfet_01v8[vds] @m.xota1.xmcmn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xota1.xmsrcp.msky130_fd_pr__pfet_01v8[vds] @m.xota1.xmsrcp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xota1.xmsrcn.msky130_fd_pr__pfet_01v8[vds] @m.xota1.xmsrcn.msky130_fd_pr__pfet_01v8[vdsat]
tran 0.1n 15.5u

let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let vocm = (v(outp) + v(outn))/2

* settled averages over the last five clock cycles of each level
meas tran out0 avg vout from=2.5u to=3.0u
meas tran in0 avg vin from=2.5u to=3.0u
meas tran outp1 avg vout from=4.0u to=4.5u
meas tran inp1 avg vin from=4.0u to=4.5u
meas tran outp2 avg vout from=5.5u to=6.0u
meas tran inp2 avg vin from=5.5u to=6.0u
meas tran outp3 avg vout from=7.0u to=7.5u
meas tran inp3 avg vin from=7.0u to=7.5u
meas tran outp4 avg vout from=8.5u to=9.0u
meas tran inp4 avg vin from=8.5u to=9.0u
meas tran outm1 avg vout from=10.0u to=10.5u
meas tran inm1 avg vin from=10.0u to=10.5u
meas tran outm2 avg vout from=11.5u to=12.0u
meas tran inm2 avg vin from=11.5u to=12.0u
meas tran outm3 avg vout from=13.0u to=13.5u
meas tran inm3 avg vin from=13.0u to=13.5u
meas tran outm4 avg vout from=15.0u to=15.5u
meas tran inm4 avg vin from=15.0u to=15.5u

* incremental gain of each segment, worst of the eight
let gain_segments = vector(8)
let gain_segments[0] = (outp1 - out0)/(inp1 - in0)
let gain_segments[1] = (outp2 - outp1)/(inp2 - inp1)
let gain_segments[2] = (outp3 - outp2)/(inp3 - inp2)
let gain_segments[3] = (outp4 - outp3)/(inp4 - inp3)
let gain_segments[4] = (outm1 - out0)/(inm1 - in0)
let gain_segments[5] = (outm2 - outm1)/(inm2 - inm1)
let gain_segments[6] = (outm3 - outm2)/(inm3 - inm2)
let gain_segments[7] = (outm4 - outm3)/(inm4 - inm3)
let gain_db = db(gain_segments)
* an unmeasured level leaves the least unprinted, never a default element
let guard_high = 0*out0*in0*outp1*inp1*outp2*inp2*outp3*inp3*outp4*inp4
let guard_all = guard_high + 0*outm1*inm1*outm2*inm2*outm3*inm3*outm4*inm4
let gain_min_db = vecmin(gain_db) + guard_all
let swing_low_v = outm4
let swing_high_v = outp4
print gain_min_db swing_low_v swing_high_v

* output common mode at the quiescent level and at both ends
meas tran out_cm_v avg vocm from=2.5u to=3.0u
meas tran out_cm_high_v avg vocm from=8.5u to=9.0u
meas tran out_cm_low_v avg vocm from=15.0u to=15.5u

* headroom of the tail and every current source at the quiescent level
let mtail_t = abs(@m.xota1.xmtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota1.xmtail.msky130_fd_pr__pfet_01v8[vdsat])
let msinkp_t = abs(@m.xota1.xmsinkp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota1.xmsinkp.msky130_fd_pr__nfet_01v8[vdsat])
let msinkn_t = abs(@m.xota1.xmsinkn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota1.xmsinkn.msky130_fd_pr__nfet_01v8[vdsat])
let mcmp_t = abs(@m.xota1.xmcmp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota1.xmcmp.msky130_fd_pr__nfet_01v8[vdsat])
let mcmn_t = abs(@m.xota1.xmcmn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota1.xmcmn.msky130_fd_pr__nfet_01v8[vdsat])
let msrcp_t = abs(@m.xota1.xmsrcp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota1.xmsrcp.msky130_fd_pr__pfet_01v8[vdsat])
let msrcn_t = abs(@m.xota1.xmsrcn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota1.xmsrcn.msky130_fd_pr__pfet_01v8[vdsat])
meas tran mtail avg mtail_t from=2.5u to=3.0u
meas tran msinkp avg msinkp_t from=2.5u to=3.0u
meas tran msinkn avg msinkn_t from=2.5u to=3.0u
meas tran mcmp avg mcmp_t from=2.5u to=3.0u
meas tran mcmn avg mcmn_t from=2.5u to=3.0u
meas tran msrcp avg msrcp_t from=2.5u to=3.0u
meas tran msrcn avg msrcn_t from=2.5u to=3.0u
let margins = vector(7)
let margins[0] = mtail
let margins[1] = msinkp
let margins[2] = msinkn
let margins[3] = mcmp
let margins[4] = mcmn
let margins[5] = msrcp
let margins[6] = msrcn
let tail_headroom_v = mtail
let headroom_min_v = vecmin(margins) + 0*mtail*msinkp*msinkn*mcmp*mcmn*msrcp*msrcn
print tail_headroom_v headroom_min_v

* idle supply power of the OTA alone
meas tran iota avg i(vddota) from=2.5u to=3.0u
let power_mw = -iota*v(vdd)[0]*1e3
print power_mw
.endc
.end
