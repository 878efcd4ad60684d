* First integrator OTA
.subckt ota1 inp inn outp outn vcm vbn vbnc vbp vbpc p1 p1b p2 p2b cmfb cmsense vdd vss

* input pair and tail
* 300 uA: 30 fingers of the 10 uA vbp unit (W=13.5 L=0.5, gm/ID 14)
xmtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=405 L=0.5 nf=30 ad=58.72 as=62.64 pd=413.7 ps=441.3
* gm/ID 15 at L 1: 150 uA each, gm 2.2 mS, so that the sinks' noise is referred
* through a large gm; L 1 raises the folding-node resistance that sets the gain at
* the swing ends; bulk on the tail for headroom at ss_cold
xmin1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt W=1000 L=1 nf=1 ad=145 as=148.8 pd=1022 ps=1049
xmin2 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt W=1000 L=1 nf=1 ad=145 as=148.8 pd=1022 ps=1049

* folding sinks, part on vbn and part on the common-mode control
* 270 uA a side, nine tenths of the tail, in L 3 fingers of W 12.9, which carry the
* 10 uA of the vbn unit (W=7 L=1) at its gate voltage: gm/ID 14, vdsat 0.10 to
* 0.16 V over the corners. With the sinks close to the tail, the folding node of the
* side that takes the whole tail in a full-scale step rises only to about 0.8 V.
* L 3 gives each finger 5.5 times the unit's gate area, for the 1/f noise that the
* sinks set in band. Only a quarter sits on the common-mode control, so that its
* gate capacitance leaves the switched-capacitor loop fast at power-up.
xmsinkp foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=258 L=3 nf=20 ad=37.41 as=41.15 pd=263.8 ps=290.2
xmsinkn foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=258 L=3 nf=20 ad=37.41 as=41.15 pd=263.8 ps=290.2
xmcmp foldp cmfb vss vss sky130_fd_pr__nfet_01v8 W=90.3 L=3 nf=7 ad=14.96 as=14.96 pd=105.5 ps=105.5
xmcmn foldn cmfb vss vss sky130_fd_pr__nfet_01v8 W=90.3 L=3 nf=7 ad=14.96 as=14.96 pd=105.5 ps=105.5

* cascodes
* gm/ID 20 at L 0.5: 120 uA, low vdsat so the cascode stays saturated at the 0.44 V output;
* W 1.8 times the vbnc replica's width per uA lifts the folding nodes 20 mV for the long sinks
xmcasnp outp vbnc foldp vss sky130_fd_pr__nfet_01v8 W=237.6 L=0.5 nf=1 ad=37.1 as=37.1 pd=259.9 ps=259.9
xmcasnn outn vbnc foldn vss sky130_fd_pr__nfet_01v8 W=237.6 L=0.5 nf=1 ad=37.1 as=37.1 pd=259.9 ps=259.9
* lvt keeps vbpc well above ground at ss_cold; L 1 for output resistance, 120 uA at
* the vbpc replica's 0.12 uA/um for a low vdsat at the 1.16 V output
xmcaspp outp vbpc srcp vdd sky130_fd_pr__pfet_01v8_lvt W=996 L=1 nf=1 ad=144.4 as=148.3 pd=1017 ps=1045
xmcaspn outn vbpc srcn vdd sky130_fd_pr__pfet_01v8_lvt W=996 L=1 nf=1 ad=144.4 as=148.3 pd=1017 ps=1045
* 120 uA: 12 fingers of the vbp unit, vdsat 0.11 V for the 1.16 V output at 1.62 V
xmsrcp srcp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=162 L=0.5 nf=12 ad=23.49 as=27.4 pd=165.5 ps=193.1
xmsrcn srcn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=162 L=0.5 nf=12 ad=23.49 as=27.4 pd=165.5 ps=193.1

* common-mode feedback capacitors
* Cc and Cs sense on cmsense and the control sinks take cmfb. The two are joined
* outside the cell, where a bench can open the common-mode loop.
* Cc 200 fF a side, so that the output common mode steers the control sinks while
* each transfer slews; 150 fF let the slewing pull it 51 mV low at ss_cold
xccp outp cmsense sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccn outn cmsense sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Cs 50 fF, tall to keep the two plates apart: switched at 10 MHz it loads each
* output with 2 MOhm, above the OTA's own output resistance, and recharges Cc
* against the sinks' gate capacitance fast enough for the power-up
xcsp sharep refp sky130_fd_pr__cap_mim_m3_1 w=3.54 l=7.06
xcsn sharen refn sky130_fd_pr__cap_mim_m3_1 w=3.54 l=7.06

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
xms1n refp p1 cmsense vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms1p refp p1b cmsense vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2n sharen p1 outn vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2p sharen p1b outn vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms3n refn p1 cmsense vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms3p refn p1b cmsense vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* load capacitors, 1 pF a side
* The load narrows the band of the noise that Cs traps at the end of phase 2, by
* 0.6 dB at tt, and costs little settling because the sinks nearly match the tail.
xclp outp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcln outn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends ota1
