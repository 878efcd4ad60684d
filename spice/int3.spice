* Third integrator
.subckt int3 inp inn vrefp vrefn vcm vicm y1 y1b y2 y2b vbn vbnc vbp vbpc outp outn p1 p1b p1d p1db p2 p2b p2d p2db vdd vss

* ota3, virtual grounds vgn and vgp
xota vgp vgn outp outn vcm vbn vbnc vbp vbpc p1 p1b p2 p2b vdd vss ota3

* sampling capacitors, 0.4 pF a side in 0.05 pF units
* c0 of every unit is on the top-plate or virtual-ground side
xcsp1 topp botp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp2 topp botp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp3 topp botp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp4 topp botp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp5 topp botp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp6 topp botp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp7 topp botp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp8 topp botp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn1 topn botn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn2 topn botn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn3 topn botn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn4 topn botn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn5 topn botn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn6 topn botn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn7 topn botn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn8 topn botn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* integrating capacitors, 0.4 pF a side
xcip1 vgn outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip2 vgn outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip3 vgn outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip4 vgn outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip5 vgn outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip6 vgn outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip7 vgn outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip8 vgn outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin1 vgp outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin2 vgp outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin3 vgp outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin4 vgp outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin5 vgp outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin6 vgp outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin7 vgp outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin8 vgp outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* input switches on p1d
* lvt gates 2/4 um: 3 ns with 0.4 pF at ss_cold
xinp inp botp p1d p1db vdd vss tgate wn=2 wp=4
xinn inn botn p1d p1db vdd vss tgate wn=2 wp=4

* bottom-plate short on p2d
* Short the two sampling bottom plates in phase 2 so that only the
* differential charge moves and no common-mode charge reaches the OTA
xsh botp botn p2d p2db vdd vss tgate wn=2 wp=4

* y1 DAC, 0.15 pF a side
* vcm in phase 1, vrefp or vrefn in phase 2, 1/2 um gates for 0.25 pF or less
xcd1p1 topp botd1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcd1p2 topp botd1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcd1p3 topp botd1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcd1n1 topn botd1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcd1n2 topn botd1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcd1n3 topn botd1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xd1cp vcm botd1p p1d p1db vdd vss tgate wn=1 wp=2
xd1cn vcm botd1n p1d p1db vdd vss tgate wn=1 wp=2
xd1pp vrefp botd1p dac_d1one dacb_d1one vdd vss tgate wn=1 wp=2
xd1pn vrefn botd1n dac_d1one dacb_d1one vdd vss tgate wn=1 wp=2
xd1np vrefn botd1p dac_d1zero dacb_d1zero vdd vss tgate wn=1 wp=2
xd1nn vrefp botd1n dac_d1zero dacb_d1zero vdd vss tgate wn=1 wp=2
* y1 steering, 1 um NAND and 1/2 um inverter for four small gates
xsd1onep1 dacb_d1one p2d vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xsd1onep2 dacb_d1one y1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xsd1onen1 dacb_d1one p2d dacm_d1one vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xsd1onen2 dacm_d1one y1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xsd1onep3 dac_d1one dacb_d1one vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xsd1onen3 dac_d1one dacb_d1one vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xsd1zerop1 dacb_d1zero p2d vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xsd1zerop2 dacb_d1zero y1b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xsd1zeron1 dacb_d1zero p2d dacm_d1zero vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xsd1zeron2 dacm_d1zero y1b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xsd1zerop3 dac_d1zero dacb_d1zero vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xsd1zeron3 dac_d1zero dacb_d1zero vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* y2 DAC, 0.1 pF a side
* vcm in phase 1, vrefp or vrefn in phase 2, 1/2 um gates for 0.25 pF or less
xcd2p1 topp botd2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcd2p2 topp botd2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcd2n1 topn botd2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcd2n2 topn botd2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xd2cp vcm botd2p p1d p1db vdd vss tgate wn=1 wp=2
xd2cn vcm botd2n p1d p1db vdd vss tgate wn=1 wp=2
xd2pp vrefp botd2p dac_d2one dacb_d2one vdd vss tgate wn=1 wp=2
xd2pn vrefn botd2n dac_d2one dacb_d2one vdd vss tgate wn=1 wp=2
xd2np vrefn botd2p dac_d2zero dacb_d2zero vdd vss tgate wn=1 wp=2
xd2nn vrefp botd2n dac_d2zero dacb_d2zero vdd vss tgate wn=1 wp=2
* y2 steering, 1 um NAND and 1/2 um inverter for four small gates
xsd2onep1 dacb_d2one p2d vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xsd2onep2 dacb_d2one y2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xsd2onen1 dacb_d2one p2d dacm_d2one vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xsd2onen2 dacm_d2one y2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xsd2onep3 dac_d2one dacb_d2one vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xsd2onen3 dac_d2one dacb_d2one vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xsd2zerop1 dacb_d2zero p2d vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xsd2zerop2 dacb_d2zero y2b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xsd2zeron1 dacb_d2zero p2d dacm_d2zero vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xsd2zeron2 dacm_d2zero y2b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xsd2zerop3 dac_d2zero dacb_d2zero vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xsd2zeron3 dac_d2zero dacb_d2zero vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* top-plate switches, p1 to vicm and p2 to the virtual grounds
* lvt NMOS 2 um: 0.7 ns with the 0.65 pF top plate at ss_cold
xtpa topp p1 vicm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xtna topn p1 vicm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xtpb topp p2 vgn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xtnb topn p2 vgp vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* wire loads (generated by tools/wireload.py)
cw_botd1n botd1n vss 4f
cw_botd1p botd1p vss 4f
cw_botd2n botd2n vss 3.5f
cw_botd2p botd2p vss 3.5f
cw_botn botn vss 6f
cw_botp botp vss 6f
cw_dac_d1one dac_d1one vss 3f
cw_dac_d1zero dac_d1zero vss 3f
cw_dac_d2one dac_d2one vss 3f
cw_dac_d2zero dac_d2zero vss 3f
cw_dacb_d1one dacb_d1one vss 4.5f
cw_dacb_d1zero dacb_d1zero vss 4.5f
cw_dacb_d2one dacb_d2one vss 4.5f
cw_dacb_d2zero dacb_d2zero vss 4.5f
cw_dacm_d1one dacm_d1one vss 2f
cw_dacm_d1zero dacm_d1zero vss 2f
cw_dacm_d2one dacm_d2one vss 2f
cw_dacm_d2zero dacm_d2zero vss 2f
cw_inn inn vss 1.5f
cw_inp inp vss 1.5f
cw_outn outn vss 5.5f
cw_outp outp vss 5.5f
cw_p1 p1 vss 2.5f
cw_p1b p1b vss 1.5f
cw_p1d p1d vss 4f
cw_p1db p1db vss 4f
cw_p2 p2 vss 2.5f
cw_p2b p2b vss 1.5f
cw_p2d p2d vss 5.5f
cw_p2db p2db vss 1.5f
cw_topn topn vss 8.5f
cw_topp topp vss 8.5f
cw_vbn vbn vss 1.5f
cw_vbnc vbnc vss 1.5f
cw_vbp vbp vss 1.5f
cw_vbpc vbpc vss 1.5f
cw_vcm vcm vss 3.5f
cw_vgn vgn vss 6f
cw_vgp vgp vss 6f
cw_vicm vicm vss 2f
cw_vrefn vrefn vss 3f
cw_vrefp vrefp vss 3f
cw_y1 y1 vss 2f
cw_y1b y1b vss 2f
cw_y2 y2 vss 2f
cw_y2b y2b vss 2f
* end of wire loads
.ends int3
