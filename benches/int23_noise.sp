* Integrators 2 to 4 noise in the transfer phase
.include spice/int2.spice
.include spice/int3.spice
.include spice/int4.spice
vdd vdd 0 {vdd}
vss vss 0 0

* phases held in the transfer state, y1 = y2 = 1
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1d p1d 0 0
vp1db p1db 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vp2d p2d 0 {vdd}
vp2db p2db 0 0
vy y 0 {vdd}
vyb yb 0 0

* references through their source resistance, the noise input on vrefp
vcmsrc cmsrc 0 0.8
rcm cmsrc vcm 10
vrefpsrc refpsrc 0 1.1 ac 1
rrefp refpsrc vrefp 10
vrefnsrc refnsrc 0 0.5
rrefn refnsrc vrefn 10

* Each integrator has its own bias cell, so that no two share a bias node,
* and its inputs held at vcm. The floating nodes get their DC paths as in
* the first integrator's noise deck: the virtual grounds sit at vicm through
* 1 G, with 100 G across each Ci, and the CMFB node is servoed so that the
* output common mode is at vcm.

* INT2 with OTA2, loaded by INT3's sampling network and CMP1
ib2 vdd ib2 10u
xb2 ib2 vbn2 vbnc2 vbp2 vbpc2 vicm2 vdd vss bias
xint2 vcm vcm vrefp vrefn vcm vicm2 y yb vbn2 vbnc2 vbp2 vbpc2 o2p o2n p1 p1b p1d p1db p2 p2b p2d p2db vdd vss int2
rbp2 xint2.vgp vicm2 1e9 noisy=0
rbn2 xint2.vgn vicm2 1e9 noisy=0
rfp2 xint2.vgn o2p 1e11 noisy=0
rfn2 xint2.vgp o2n 1e11 noisy=0
bset2 cmset2 0 v = v(vbn2) + 10*((v(o2p) + v(o2n))/2 - 0.8)
rset2 cmset2 xint2.xota.cmfb 1e9 noisy=0
xl2p o2p l2bp p1d p1db vdd vss tgate wn=2 wp=4
xl2n o2n l2bn p1d p1db vdd vss tgate wn=2 wp=4
xl2sh l2bp l2bn p2d p2db vdd vss tgate wn=2 wp=4
xl2cp1 l2tp l2bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xl2cp2 l2tp l2bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xl2cp3 l2tp l2bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xl2cp4 l2tp l2bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xl2cp5 l2tp l2bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xl2cp6 l2tp l2bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xl2cp7 l2tp l2bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xl2cp8 l2tp l2bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xl2cn1 l2tn l2bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xl2cn2 l2tn l2bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xl2cn3 l2tn l2bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xl2cn4 l2tn l2bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xl2cn5 l2tn l2bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xl2cn6 l2tn l2bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xl2cn7 l2tn l2bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xl2cn8 l2tn l2bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xl2tp l2tp p1 vicm2 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xl2tn l2tn p1 vicm2 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xl2gp l2tp p2 vicm2 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xl2gn l2tn p2 vicm2 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xcmp1 o2p o2n p1 q1 q1b vbn2 vbp2 vdd vss comparator

* INT3 with OTA3, loaded by INT4's sampling network
ib3 vdd ib3 10u
xb3 ib3 vbn3 vbnc3 vbp3 vbpc3 vicm3 vdd vss bias
xint3 vcm vcm vrefp vrefn vcm vicm3 y yb y yb vbn3 vbnc3 vbp3 vbpc3 o3p o3n p1 p1b p1d p1db p2 p2b p2d p2db vdd vss int3
rbp3 xint3.vgp vicm3 1e9 noisy=0
rbn3 xint3.vgn vicm3 1e9 noisy=0
rfp3 xint3.vgn o3p 1e11 noisy=0
rfn3 xint3.vgp o3n 1e11 noisy=0
bset3 cmset3 0 v = v(vbn3) + 10*((v(o3p) + v(o3n))/2 - 0.8)
rset3 cmset3 xint3.xota.cmfb 1e9 noisy=0
xl3p o3p l3bp p1d p1db vdd vss tgate wn=1 wp=2
xl3n o3n l3bn p1d p1db vdd vss tgate wn=1 wp=2
xl3sh l3bp l3bn p2d p2db vdd vss tgate wn=1 wp=2
xl3cp1 l3tp l3bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xl3cp2 l3tp l3bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xl3cp3 l3tp l3bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xl3cp4 l3tp l3bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xl3cn1 l3tn l3bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xl3cn2 l3tn l3bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xl3cn3 l3tn l3bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xl3cn4 l3tn l3bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xl3tp l3tp p1 vicm3 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xl3tn l3tn p1 vicm3 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xl3gp l3tp p2 vicm3 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xl3gn l3tn p2 vicm3 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* INT4 with OTA3, loaded by CMP2
ib4 vdd ib4 10u
xb4 ib4 vbn4 vbnc4 vbp4 vbpc4 vicm4 vdd vss bias
xint4 vcm vcm vrefp vrefn vcm vicm4 y yb vbn4 vbnc4 vbp4 vbpc4 o4p o4n p1 p1b p1d p1db p2 p2b p2d p2db vdd vss int4
rbp4 xint4.vgp vicm4 1e9 noisy=0
rbn4 xint4.vgn vicm4 1e9 noisy=0
rfp4 xint4.vgn o4p 1e11 noisy=0
rfn4 xint4.vgp o4n 1e11 noisy=0
bset4 cmset4 0 v = v(vbn4) + 10*((v(o4p) + v(o4n))/2 - 0.8)
rset4 cmset4 xint4.xota.cmfb 1e9 noisy=0
xcmp2 o4p o4n p1 q2 q2b vbn4 vbp4 vdd vss comparator

.control
op
let out2_cm_v = (v(o2p) + v(o2n))/2
let out3_cm_v = (v(o3p) + v(o3n))/2
let out4_cm_v = (v(o4p) + v(o4n))/2
print out2_cm_v out3_cm_v out4_cm_v

* output noise of each integrator in the band and above it, 1/f included
* Weight the in-band spectrum by the shaping that the loop and the cancellation
* filter give each integrator's noise, (f/fb)^2k with k = 1 for INT2, 2 for INT3
* and 3 for INT4, and print the white in-band noise of the same weighted power.
* The model draws white noise, so its shaping then passes the right power,
* where the plain band figure would count the 1/f part as white. The weighting
* is checked by integrating the plain spectrum the same way.
noise v(o2p, o2n) vrefpsrc dec 40 150 156.25k
let noise2_band_uv = onoise_total*1e6
let spectrum = noise1.onoise_spectrum^2
let frequency = real(noise1.frequency)
let last = length(frequency) - 1
let f_low = frequency[0,last-1]
let f_high = frequency[1,last]
let p_low = spectrum[0,last-1]
let p_high = spectrum[1,last]
let edge = frequency[last]
let plain_uv = sqrt(mean((p_low + p_high)/2*(f_high - f_low))*last)*1e6
let weighted = mean((p_low*(f_low/edge)^2 + p_high*(f_high/edge)^2)/2*(f_high - f_low))*last
if abs(plain_uv/noise2_band_uv - 1) < 0.01
  let noise2_shaped_uv = sqrt(3*weighted)*1e6
  print noise2_band_uv noise2_shaped_uv
else
  echo "int23_noise: the weighted integral of INT2 does not reproduce its band noise"
end
noise v(o2p, o2n) vrefpsrc dec 40 156.25k 10g
let noise2_wide_uv = onoise_total*1e6
print noise2_wide_uv
noise v(o3p, o3n) vrefpsrc dec 40 150 156.25k
let noise3_band_uv = onoise_total*1e6
let spectrum = noise5.onoise_spectrum^2
let frequency = real(noise5.frequency)
let last = length(frequency) - 1
let f_low = frequency[0,last-1]
let f_high = frequency[1,last]
let p_low = spectrum[0,last-1]
let p_high = spectrum[1,last]
let edge = frequency[last]
let plain_uv = sqrt(mean((p_low + p_high)/2*(f_high - f_low))*last)*1e6
let weighted = mean((p_low*(f_low/edge)^4 + p_high*(f_high/edge)^4)/2*(f_high - f_low))*last
if abs(plain_uv/noise3_band_uv - 1) < 0.01
  let noise3_shaped_uv = sqrt(5*weighted)*1e6
  print noise3_band_uv noise3_shaped_uv
else
  echo "int23_noise: the weighted integral of INT3 does not reproduce its band noise"
end
noise v(o3p, o3n) vrefpsrc dec 40 156.25k 10g
let noise3_wide_uv = onoise_total*1e6
print noise3_wide_uv
noise v(o4p, o4n) vrefpsrc dec 40 150 156.25k
let noise4_band_uv = onoise_total*1e6
let spectrum = noise9.onoise_spectrum^2
let frequency = real(noise9.frequency)
let last = length(frequency) - 1
let f_low = frequency[0,last-1]
let f_high = frequency[1,last]
let p_low = spectrum[0,last-1]
let p_high = spectrum[1,last]
let edge = frequency[last]
let plain_uv = sqrt(mean((p_low + p_high)/2*(f_high - f_low))*last)*1e6
let weighted = mean((p_low*(f_low/edge)^6 + p_high*(f_high/edge)^6)/2*(f_high - f_low))*last
if abs(plain_uv/noise4_band_uv - 1) < 0.01
  let noise4_shaped_uv = sqrt(7*weighted)*1e6
  print noise4_band_uv noise4_shaped_uv
else
  echo "int23_noise: the weighted integral of INT4 does not reproduce its band noise"
end
noise v(o4p, o4n) vrefpsrc dec 40 156.25k 10g
let noise4_wide_uv = onoise_total*1e6
print noise4_wide_uv
.endc
.end
