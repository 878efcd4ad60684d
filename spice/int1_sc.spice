* First integrator capacitor network and switches
.subckt int1_sc inp inn vrefp vrefn y1 y1b vicm vgn vgp outp outn p1 p1b p1d p1db p2 p2b p2d p2db vdd vss

* DAC steering, on in phase 2 by the held bit
* 2 um NAND drives the PMOS halves of two 8 um DAC gates, about 60 fF
xsonep1 dacb_one p2d vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xsonep2 dacb_one y1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xsonen1 dacb_one p2d dacm_one vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xsonen2 dacm_one y1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xszerop1 dacb_zero p2d vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xszerop2 dacb_zero y1b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xszeron1 dacb_zero p2d dacm_zero vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xszeron2 dacm_zero y1b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* 2/4 um inverter drives the NMOS halves, about 15 fF
xsonep3 dac_one dacb_one vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsonen3 dac_one dacb_one vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xszerop3 dac_zero dacb_zero vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xszeron3 dac_zero dacb_zero vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* sampling capacitors Cs, 1 pF a side
* Cs and Ci are 0.5 pF cap_mim_m3_1 units (15.66 um plus the 0.15 um edge).
* c0 faces the virtual ground, and the 20 units form one common-centroid array.
xcsp1 topp botp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsp2 topp botp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsn1 topn botn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsn2 topn botn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* integrating capacitors Ci, 4 pF a side
xcip1 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip2 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip3 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip4 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip5 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip6 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip7 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip8 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin1 vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin2 vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin3 vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin4 vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin5 vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin6 vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin7 vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin8 vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* input switches on p1d
* lvt gates 4/8 um: R times Cs 3.3 ns at ss_cold, below 45/7 ns
* transmission gates written out as lvt pairs so that the drawn cell compares flat
xinpn inp p1d botp vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xinpp inp p1db botp vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xinnn inn p1d botn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xinnp inn p1db botn vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* DAC switches on p2d, y1 = 1 puts vrefp on the inp side
* same gates as the input switches, they charge the same Cs
xrppn vrefp dac_one botp vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xrppp vrefp dacb_one botp vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xrpnn vrefn dac_one botn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xrpnp vrefn dacb_one botn vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xrnpn vrefn dac_zero botp vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xrnpp vrefn dacb_zero botp vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xrnnn vrefp dac_zero botn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xrnnp vrefp dacb_zero botn vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* top-plate switches, p1 to vicm and p2 to the virtual grounds
* lvt NMOS 4 um: 0.5 ns with Cs at ss_cold, about 3 fC of injected charge
xtpa topp p1 vicm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xtna topn p1 vicm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xtpb topp p2 vgn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xtnb topn p2 vgp vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
.ends int1_sc
