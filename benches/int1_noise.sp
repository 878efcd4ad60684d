* First integrator noise in the transfer phase
vdd vdd 0 {vdd}
vss vss 0 0

* bias from a 10 uA bench current
ibias vdd ibias 10u
xbias ibias vbn vbnc vbp vbpc vicm vdd vss bias

* phases held in the transfer state, y1 = 1
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1d p1d 0 0
vp1db p1db 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vp2d p2d 0 {vdd}
vp2db p2db 0 0
vy1 y1 0 {vdd}
vy1b y1b 0 0

* references through their source resistance, the noise input on vrefp
vcmsrc cmsrc 0 0.8
rcm cmsrc vcm 10
vrefpsrc refpsrc 0 1.1 ac 1
rrefp refpsrc vrefp 10
vrefnsrc refnsrc 0 0.5
rrefn refnsrc vrefn 10
vinp inp 0 0.8
vinn inn 0 0.8

* voltage across each Cs, whose charge is trapped when phase 2 ends
etrapp trapp 0 xint1.topp xint1.botp 1
etrapn trapn 0 xint1.topn xint1.botn 1

* first integrator
xota1 vgp vgn outp outn vcm vbn vbnc vbp vbpc p1 p1b p2 p2b cm cm vdd vss ota1
xint1 inp inn vrefp vrefn y1 y1b vicm vgn vgp outp outn p1 p1b p1d p1db p2 p2b p2d p2db vdd vss int1_sc

* DC paths for the floating nodes, noiseless and far below the band
* The virtual grounds sit at vicm through 1 G, with 100 G across each Ci, so an
* OTA offset of a mismatch sample reaches the output only 101 times. The CMFB
* node, which the switched capacitors set in operation, is servoed to put the
* output common mode at vcm.
rbp vgp vicm 1e9 noisy=0
rbn vgn vicm 1e9 noisy=0
rfp vgn outp 1e11 noisy=0
rfn vgp outn 1e11 noisy=0
bservo cmset 0 v = v(vbn) + 10*((v(outp) + v(outn))/2 - 0.8)
rservo cmset cm 1e9 noisy=0

* second integrator sampling network, open in this phase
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

* second OTA1 for the input capacitance: gates driven differentially at the
* first one's DC level, outputs loaded alike, its own CMFB node servoed
xprobe probe_gp probe_gn probe_outp probe_outn vcm vbn vbnc vbp vbpc p1 p1b p2 p2b probe_cm probe_cm vdd vss ota1
vprobep probe_gp vicm dc 0 ac 0.5
vproben probe_gn vicm dc 0 ac -0.5
cprobep probe_outp 0 1p
cproben probe_outn 0 1p
bprobe probe_set 0 v = v(vbn) + 10*((v(probe_outp) + v(probe_outn))/2 - 0.8)
rprobe probe_set probe_cm 1e9 noisy=0

.control
* input capacitance of one side at 1 MHz, the pair's source at AC ground
op
let out_diff_v = v(outp) - v(outn)
let out_cm_v = (v(outp) + v(outn))/2
print out_diff_v out_cm_v
ac lin 1 1meg 1meg
let pair_cin_ff = -imag(i(vprobep))/(2*pi*1e6*0.5)*1e15
print pair_cin_ff

* noise of the charge trapped on Cs, as volts across it, in the band and above it
* The OTA and the phase-2 switches both reach it. Their noise at the output would
* have to be referred back by a different factor for each, so it is read here.
noise v(trapp, trapn) vrefpsrc dec 40 150 156.25k
let noise_band_uv = onoise_total*1e6
print noise_band_uv
noise v(trapp, trapn) vrefpsrc dec 40 156.25k 10g
let noise_wide_uv = onoise_total*1e6
print noise_wide_uv
.endc
.end
