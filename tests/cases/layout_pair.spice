* Matched pair and an odd device for the layout script's tests
.subckt pair d1 d2 g1 g2 s vdd
xm1 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt W=24 L=0.75 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm2 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt W=24 L=0.75 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm3 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt
+ W=20 L=0.75 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc1 d1 vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=5
.ends pair
