* Two-phase non-overlapping clock generator
.subckt clkgen clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss

* clock input inverter
* minimum-length logic, 2:1 P/N for equal edges
xinp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xinn clkb clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* non-overlap delays, f1 and f2 follow p1d and p2d
* Set the gap after each bottom-plate phase with long-channel inverters, at
* least 2 ns of non-overlap at ff_cold and 9 ns of gap plus delays at ss_hot
xf1ap f1a p1d vdd vdd sky130_fd_pr__pfet_01v8 l=1.6 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xf1an f1a p1d vss vss sky130_fd_pr__nfet_01v8 l=1.6 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xf1bp f1 f1a vdd vdd sky130_fd_pr__pfet_01v8 l=1.6 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xf1bn f1 f1a vss vss sky130_fd_pr__nfet_01v8 l=1.6 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xf2ap f2a p2d vdd vdd sky130_fd_pr__pfet_01v8 l=1.6 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xf2an f2a p2d vss vss sky130_fd_pr__nfet_01v8 l=1.6 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xf2bp f2 f2a vdd vdd sky130_fd_pr__pfet_01v8 l=1.6 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xf2bn f2 f2a vss vss sky130_fd_pr__nfet_01v8 l=1.6 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* phase 1 set gate, n1 = nor(clk, f2)
* series PMOS 3x the NMOS to match a single NMOS pull-down
xap1 na1 clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nf=1
xap2 n1 f2 na1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nf=1
xan1 n1 clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xan2 n1 f2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* phase 2 set gate, n2 = nor(clkb, f1)
* same sizes as the phase 1 gate for symmetric phases
xbp1 nb1 clkb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nf=1
xbp2 n2 f1 nb1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nf=1
xbn1 n2 clkb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xbn2 n2 f1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* phase 1 buffer, fanout about 5 a stage
* 1/2 um pre-driver keeps the NOR load small
xs1p s1 n1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xs1n s1 n1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* 4/8 um driver for about 150 fF of top-plate and strobe gates
xp1p p1 s1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xp1n p1 s1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* 2/4 um driver for the CMFB switch gates on p1b
xq1p p1b p1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xq1n p1b p1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* phase 1 falling-edge delay
* long, narrow devices set the bottom-plate delay, about 0.5 ns at tt
xd1ap d1a n1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xd1an d1a n1 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xd1bp d1 d1a vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xd1bn d1 d1a vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* phase 1 bottom-plate gate, e1 = nor(n1, d1)
* same NOR sizes as the set gates
xe1p1 ne1 n1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nf=1
xe1p2 e1 d1 ne1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nf=1
xe1n1 e1 n1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xe1n2 e1 d1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* 2/4 um driver for about 80 fF of NMOS tgate halves and the p1db driver
xr1p p1d e1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xr1n p1d e1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* 5/10 um driver for about 250 fF of PMOS tgate halves
xt1p p1db p1d vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xt1n p1db p1d vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1

* phase 2 buffer
* 1/2 um pre-driver keeps the NOR load small
xs2p s2 n2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xs2n s2 n2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* 4/8 um driver for about 120 fF of top-plate gates
xp2p p2 s2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xp2n p2 s2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* 2/4 um driver for the CMFB switch gates on p2b
xq2p p2b p2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xq2n p2b p2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* phase 2 falling-edge delay
* long, narrow devices set the bottom-plate delay, about 0.5 ns at tt
xd2ap d2a n2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xd2an d2a n2 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xd2bp d2 d2a vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xd2bn d2 d2a vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* phase 2 bottom-plate gate, e2 = nor(n2, d2)
* same NOR sizes as the set gates
xe2p1 ne2 n2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nf=1
xe2p2 e2 d2 ne2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nf=1
xe2n1 e2 n2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xe2n2 e2 d2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* 2/4 um driver for about 60 fF of DAC steering gates
xr2p p2d e2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xr2n p2d e2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* 2/4 um driver, p2db has few loads
xt2p p2db p2d vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xt2n p2db p2d vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* wire loads (generated by tools/wireload.py)
cw_clk clk vss 3f
cw_clkb clkb vss 3f
cw_d1 d1 vss 3f
cw_d1a d1a vss 3f
cw_d2 d2 vss 3f
cw_d2a d2a vss 3f
cw_e1 e1 vss 3.5f
cw_e2 e2 vss 3.5f
cw_f1 f1 vss 3f
cw_f1a f1a vss 3f
cw_f2 f2 vss 3f
cw_f2a f2a vss 3f
cw_n1 n1 vss 5.5f
cw_n2 n2 vss 5.5f
cw_na1 na1 vss 2f
cw_nb1 nb1 vss 2f
cw_ne1 ne1 vss 2f
cw_ne2 ne2 vss 2f
cw_p1 p1 vss 3f
cw_p1b p1b vss 2f
cw_p1d p1d vss 4f
cw_p1db p1db vss 2f
cw_p2 p2 vss 3f
cw_p2b p2b vss 2f
cw_p2d p2d vss 4f
cw_p2db p2db vss 2f
cw_s1 s1 vss 3f
cw_s2 s2 vss 3f
* end of wire loads
.ends clkgen
