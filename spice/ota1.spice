* First integrator OTA
.subckt ota1 inp inn outp outn vcm vbn vbnc vbp vbpc p1 p1b p2 p2b cmfb cmsense vdd vss

* input pair and tail
* 200 uA: 20 fingers of the 10 uA vbp unit (W=13.5 L=0.5, gm/ID 14)
xmtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=270 L=0.5 nf=20 ad=39.15 as=43.06 pd=275.8 ps=303.4
* gm/ID 10 at L 1: 100 uA each, gm 1 mS; L 1 raises the folding-node resistance
* that sets the gain at the swing ends; bulk on the tail for headroom at ss_cold
xmin1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt W=136 L=1 nf=1 ad=39.44 as=39.44 pd=272.58 ps=272.58
xmin2 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt W=136 L=1 nf=1 ad=39.44 as=39.44 pd=272.58 ps=272.58

* folding sinks, part on vbn and part on the common-mode control
* 140 uA a side in fingers of the 10 uA vbn unit (W=7 L=1, gm/ID 16, vdsat 0.1 V)
* The low vdsat leaves room for the cascode at the 0.44 V output.
xmsinkp foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=49 L=1 nf=7 ad=8.12 as=8.12 pd=58.32 ps=58.32
xmsinkn foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=49 L=1 nf=7 ad=8.12 as=8.12 pd=58.32 ps=58.32
xmcmp foldp cmfb vss vss sky130_fd_pr__nfet_01v8 W=49 L=1 nf=7 ad=8.12 as=8.12 pd=58.32 ps=58.32
xmcmn foldn cmfb vss vss sky130_fd_pr__nfet_01v8 W=49 L=1 nf=7 ad=8.12 as=8.12 pd=58.32 ps=58.32

* cascodes
* gm/ID 20 at L 0.5: 40 uA, low vdsat so the cascode stays saturated at the 0.44 V output
xmcasnp outp vbnc foldp vss sky130_fd_pr__nfet_01v8 W=44 L=0.5 nf=1 ad=12.76 as=12.76 pd=88.58 ps=88.58
xmcasnn outn vbnc foldn vss sky130_fd_pr__nfet_01v8 W=44 L=0.5 nf=1 ad=12.76 as=12.76 pd=88.58 ps=88.58
* lvt keeps vbpc well above ground at ss_cold; L 1 for output resistance, 40 uA at
* 0.12 uA/um for a low vdsat at the 1.16 V output
xmcaspp outp vbpc srcp vdd sky130_fd_pr__pfet_01v8_lvt W=332 L=1 nf=1 ad=96.28 as=96.28 pd=664.58 ps=664.58
xmcaspn outn vbpc srcn vdd sky130_fd_pr__pfet_01v8_lvt W=332 L=1 nf=1 ad=96.28 as=96.28 pd=664.58 ps=664.58
* 40 uA: 4 fingers of the vbp unit, vdsat 0.11 V for the 1.16 V output at 1.62 V
xmsrcp srcp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=54.0 L=0.5 nf=4 ad=7.83 as=11.745 pd=55.16 ps=82.74
xmsrcn srcn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=54.0 L=0.5 nf=4 ad=7.83 as=11.745 pd=55.16 ps=82.74

* common-mode feedback capacitors
* Cc and Cs sense on cmsense and the control sinks take cmfb. The two are joined
* outside the cell, where a bench can open the common-mode loop.
* Cc 200 fF a side, so that the output common mode steers the control sinks while
* each transfer slews; 150 fF let the slewing pull it 51 mV low at ss_cold
xccp outp cmsense sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccn outn cmsense sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Cs 25 fF: switched at 10 MHz it loads each output with 4 MOhm, well above the
* OTA's own output resistance, and still removes a ninth of the common-mode error a cycle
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
xms1n refp p1 cmsense vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms1p refp p1b cmsense vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2n sharen p1 outn vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2p sharen p1b outn vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms3n refn p1 cmsense vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms3p refn p1b cmsense vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ota1
