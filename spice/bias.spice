* OTA bias generator
.subckt bias ibias vbn vbnc vbp vbpc vicm vdd vss

* reference diode for the 10 uA bench current
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2.25 L=1 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08

* vbpc: PMOS cascode gates, lvt cascode at 0.75 uA/um plus a triode lvt device of about 0.25 V
* Feed vbpc from the reference alone, so that no branch waits on another at power-up.
xmpcn vbpc ibias vss vss sky130_fd_pr__nfet_01v8 W=2.25 L=1 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xmpcd vbpc vbpc vbpcx vdd sky130_fd_pr__pfet_01v8_lvt W=19 L=0.5 nf=1 ad=5.51 as=5.51 pd=38.58 ps=38.58
* triode: sets the VSD of the OTA load sources
xmpct vbpcx vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbp: 1.43 uA/um in pfet_01v8 L=0.5 (10 uA in W=7), tail and load sources
xmpn vbp ibias vss vss sky130_fd_pr__nfet_01v8 W=2.25 L=1 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
* cascode replica holds the diode at the VSD of the OTA load sources
xmpc vbp vbpc vbpx vdd sky130_fd_pr__pfet_01v8_lvt W=19 L=0.5 nf=1 ad=5.51 as=5.51 pd=38.58 ps=38.58
xmpd vbpx vbp vdd vdd sky130_fd_pr__pfet_01v8 W=13.5 L=0.5 nf=1 ad=3.915 as=3.915 pd=27.58 ps=27.58

* vbn: 2.86 uA/um in nfet_01v8 L=1 (10 uA in W=3.5), folding sinks
xmnps vbnp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=13.5 L=0.5 nf=1 ad=3.915 as=3.915 pd=27.58 ps=27.58
xmnpc vbn vbpc vbnp vdd sky130_fd_pr__pfet_01v8_lvt W=19 L=0.5 nf=1 ad=5.51 as=5.51 pd=38.58 ps=38.58
* cascode replica holds the diode at the VDS of the folding sinks
xmnc vbn vbnc vbnx vss sky130_fd_pr__nfet_01v8 W=7.3 L=0.5 nf=1 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmnd vbnx vbn vss vss sky130_fd_pr__nfet_01v8 W=5.25 L=1 nf=1 ad=1.522 as=1.522 pd=11.08 ps=11.08

* vbnc: NMOS cascode gates, cascode at 2.3 uA/um plus a triode device of about 0.25 V
xmncs vbncp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=13.5 L=0.5 nf=1 ad=3.915 as=3.915 pd=27.58 ps=27.58
xmncc vbnc vbpc vbncp vdd sky130_fd_pr__pfet_01v8_lvt W=19 L=0.5 nf=1 ad=5.51 as=5.51 pd=38.58 ps=38.58
xmncd vbnc vbnc vbncx vss sky130_fd_pr__nfet_01v8 W=7.3 L=0.5 nf=1 ad=2.117 as=2.117 pd=15.18 ps=15.18
* triode: sets the VDS of the OTA folding sinks
xmnct vbncx vbnc vss vss sky130_fd_pr__nfet_01v8 W=1.3 L=2 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

* vicm: a quarter of the supply from four equal poly units
xrtop1 vdd rmid1 vss sky130_fd_pr__res_high_po w=0.35 l=65
xrtop2 rmid1 rmid2 vss sky130_fd_pr__res_high_po w=0.35 l=65
xrtop3 rmid2 vicm vss sky130_fd_pr__res_high_po w=0.35 l=65
xrbot vicm vss vss sky130_fd_pr__res_high_po w=0.35 l=65

* decouple vicm with 4 pF of 0.5 pF units
xcd1 vicm vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcd2 vicm vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcd3 vicm vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcd4 vicm vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcd5 vicm vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcd6 vicm vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcd7 vicm vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcd8 vicm vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.ends bias
