* Second integrator OTA
.subckt ota2 inp inn outp outn vcm vbn vbnc vbp vbpc p1 p1b p2 p2b vdd vss

* input pair and tail
* 60 uA: 6 fingers of the 10 uA vbp unit (W=7 L=0.5)
xmtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=81 L=0.5 nf=6 ad=11.74 as=15.66 pd=82.74 ps=110.3
* gm/ID 10 at L 0.75: 30 uA each, gm 0.3 mS, gm/gds 37; bulk on the tail for headroom at ss_cold
xmin1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt W=30.6 L=0.75 nf=1 ad=8.874 as=8.874 pd=61.78 ps=61.78
xmin2 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt W=30.6 L=0.75 nf=1 ad=8.874 as=8.874 pd=61.78 ps=61.78

* folding sinks, part on vbn and part on the common-mode control
* 50 uA a side in fingers of the 10 uA vbn unit (W=3.5 L=1, gm/ID 12, vdsat 0.14 V)
xmsinkp foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=15.75 L=1 nf=3 ad=3.045 as=3.045 pd=22.16 ps=22.16
xmsinkn foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=15.75 L=1 nf=3 ad=3.045 as=3.045 pd=22.16 ps=22.16
xmcmp foldp cmfb vss vss sky130_fd_pr__nfet_01v8 W=10.5 L=1 nf=2 ad=1.522 as=3.045 pd=11.08 ps=22.16
xmcmn foldn cmfb vss vss sky130_fd_pr__nfet_01v8 W=10.5 L=1 nf=2 ad=1.522 as=3.045 pd=11.08 ps=22.16

* cascodes
* gm/ID 16 at L 0.5: 20 uA, vdsat 0.1 V for the 0.44 V output
xmcasnp outp vbnc foldp vss sky130_fd_pr__nfet_01v8 W=14.6 L=0.5 nf=1 ad=4.234 as=4.234 pd=29.78 ps=29.78
xmcasnn outn vbnc foldn vss sky130_fd_pr__nfet_01v8 W=14.6 L=0.5 nf=1 ad=4.234 as=4.234 pd=29.78 ps=29.78
* lvt keeps vbpc well above ground at ss_cold; gm/ID 12 at L 0.5, 20 uA
xmcaspp outp vbpc srcp vdd sky130_fd_pr__pfet_01v8_lvt W=38 L=0.5 nf=1 ad=11.02 as=11.02 pd=76.58 ps=76.58
xmcaspn outn vbpc srcn vdd sky130_fd_pr__pfet_01v8_lvt W=38 L=0.5 nf=1 ad=11.02 as=11.02 pd=76.58 ps=76.58
* 20 uA: 2 fingers of the vbp unit, gm/ID 12, vdsat 0.14 V
xmsrcp srcp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=27 L=0.5 nf=2 ad=3.915 as=7.83 pd=27.58 ps=55.16
xmsrcn srcn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=27 L=0.5 nf=2 ad=3.915 as=7.83 pd=27.58 ps=55.16

* common-mode feedback capacitors
* Cc 50 fF a side against the gate capacitance of the control sinks
xccp outp cmfb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xccn outn cmfb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* Cs 25 fF: a third of the common-mode error removed each cycle
xcsp sharep refp sky130_fd_pr__cap_mim_m3_1 w=3.54 l=3.54
xcsn sharen refn sky130_fd_pr__cap_mim_m3_1 w=3.54 l=3.54

* refresh Cs from vcm and vbn in phase 2
* minimum lvt gates, ample for Cs in a 45 ns phase
xmr0n sharep p2 vcm vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr0p sharep p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr1n refp p2 vbn vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr1p refp p2b vbn vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr2n sharen p2 vcm vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr2p sharen p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr3n refn p2 vbn vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr3p refn p2b vbn vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* share Cs with Cc in phase 1
xms0n sharep p1 outp vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms0p sharep p1b outp vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms1n refp p1 cmfb vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms1p refp p1b cmfb vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2n sharen p1 outn vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2p sharen p1b outn vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms3n refn p1 cmfb vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms3p refn p1b cmfb vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ota2
