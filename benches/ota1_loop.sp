* OTA1 loop gain with its switched-capacitor network

* Shunt every node with 1 Tohm so that the many copies reach an operating point.
.option rshunt=1e12

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0.8
vrefp vrefp 0 1.1
vrefn vrefn 0 0.5
vhigh high 0 {vdd}
vlow low 0 0

* Each copy has its own bias cell, so the copies do not couple through vicm.
* Break the loop at the OTA inputs. vz is in series between the virtual ground
* (y) and the OTA input (x); the v copy injects voltage, the i copy current (Tian).

* integration phase, voltage injection
ib_intv vdd ib_intv 10u
xb_intv ib_intv vbn_intv vbnc_intv vbp_intv vbpc_intv vicm_intv vdd vss bias
xo_intv xp_intv xn_intv outp_intv outn_intv vcm vbn_intv vbnc_intv vbp_intv vbpc_intv low high high low cm_intv cm_intv vdd vss ota1
xn_intv vcm vcm vrefp vrefn high low vicm_intv yn_intv yp_intv outp_intv outn_intv low high low high high low high low vdd vss int1_sc
vzp_intv xp_intv yp_intv dc 0 ac 0.5
vzn_intv xn_intv yn_intv dc 0 ac -0.5
* next-stage sampling load, 0.5 pF a side through the int2 input gates
xlp_intv outp_intv lbp_intv low high vdd vss tgate wn=2 wp=4
xln_intv outn_intv lbn_intv low high vdd vss tgate wn=2 wp=4
xclp0_intv ltp_intv lbp_intv sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
xcln0_intv ltn_intv lbn_intv sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
xclp1_intv ltp_intv lbp_intv sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
xcln1_intv ltn_intv lbn_intv sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
xclp2_intv ltp_intv lbp_intv sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
xcln2_intv ltn_intv lbn_intv sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
xclp3_intv ltp_intv lbp_intv sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
xcln3_intv ltn_intv lbn_intv sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
xltp_intv ltp_intv low vicm_intv vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xltn_intv ltn_intv low vicm_intv vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* hold the load plates in phase 2, when int2 has let go of this output
xpbp_intv lbp_intv vcm high low vdd vss tgate wn=1 wp=2
xpbn_intv lbn_intv vcm high low vdd vss tgate wn=1 wp=2
xptp_intv ltp_intv high vicm_intv vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xptn_intv ltn_intv high vicm_intv vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* The virtual grounds and the CMFB node float; 1 MH inductors give them an
* operating point (the CMFB node at its refreshed steady state) and are open above 1 kHz.
lcmp_intv yp_intv vicm_intv 1e6
lcmn_intv yn_intv vicm_intv 1e6
bcmfb_intv cmset_intv 0 v=v(vbn_intv)+(v(outp_intv)+v(outn_intv))/2-v(vcm)
lcmfb_intv cmset_intv cm_intv 1e6

* integration phase, current injection
ib_inti vdd ib_inti 10u
xb_inti ib_inti vbn_inti vbnc_inti vbp_inti vbpc_inti vicm_inti vdd vss bias
xo_inti xp_inti xn_inti outp_inti outn_inti vcm vbn_inti vbnc_inti vbp_inti vbpc_inti low high high low cm_inti cm_inti vdd vss ota1
xn_inti vcm vcm vrefp vrefn high low vicm_inti yn_inti yp_inti outp_inti outn_inti low high low high high low high low vdd vss int1_sc
vzp_inti xp_inti yp_inti dc 0 
vzn_inti xn_inti yn_inti dc 0 
izp_inti 0 xp_inti dc 0 ac 0.5
izn_inti 0 xn_inti dc 0 ac -0.5
* next-stage sampling load, 0.5 pF a side through the int2 input gates
xlp_inti outp_inti lbp_inti low high vdd vss tgate wn=2 wp=4
xln_inti outn_inti lbn_inti low high vdd vss tgate wn=2 wp=4
xclp0_inti ltp_inti lbp_inti sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
xcln0_inti ltn_inti lbn_inti sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
xclp1_inti ltp_inti lbp_inti sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
xcln1_inti ltn_inti lbn_inti sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
xclp2_inti ltp_inti lbp_inti sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
xcln2_inti ltn_inti lbn_inti sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
xclp3_inti ltp_inti lbp_inti sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
xcln3_inti ltn_inti lbn_inti sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
xltp_inti ltp_inti low vicm_inti vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xltn_inti ltn_inti low vicm_inti vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* hold the load plates in phase 2, when int2 has let go of this output
xpbp_inti lbp_inti vcm high low vdd vss tgate wn=1 wp=2
xpbn_inti lbn_inti vcm high low vdd vss tgate wn=1 wp=2
xptp_inti ltp_inti high vicm_inti vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xptn_inti ltn_inti high vicm_inti vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* The virtual grounds and the CMFB node float; 1 MH inductors give them an
* operating point (the CMFB node at its refreshed steady state) and are open above 1 kHz.
lcmp_inti yp_inti vicm_inti 1e6
lcmn_inti yn_inti vicm_inti 1e6
bcmfb_inti cmset_inti 0 v=v(vbn_inti)+(v(outp_inti)+v(outn_inti))/2-v(vcm)
lcmfb_inti cmset_inti cm_inti 1e6

* hold phase, voltage injection
ib_holdv vdd ib_holdv 10u
xb_holdv ib_holdv vbn_holdv vbnc_holdv vbp_holdv vbpc_holdv vicm_holdv vdd vss bias
xo_holdv xp_holdv xn_holdv outp_holdv outn_holdv vcm vbn_holdv vbnc_holdv vbp_holdv vbpc_holdv high low low high cm_holdv cm_holdv vdd vss ota1
xn_holdv vcm vcm vrefp vrefn high low vicm_holdv yn_holdv yp_holdv outp_holdv outn_holdv high low high low low high low high vdd vss int1_sc
vzp_holdv xp_holdv yp_holdv dc 0 ac 0.5
vzn_holdv xn_holdv yn_holdv dc 0 ac -0.5
* next-stage sampling load, 0.5 pF a side through the int2 input gates
xlp_holdv outp_holdv lbp_holdv high low vdd vss tgate wn=2 wp=4
xln_holdv outn_holdv lbn_holdv high low vdd vss tgate wn=2 wp=4
xclp0_holdv ltp_holdv lbp_holdv sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
xcln0_holdv ltn_holdv lbn_holdv sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
xclp1_holdv ltp_holdv lbp_holdv sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
xcln1_holdv ltn_holdv lbn_holdv sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
xclp2_holdv ltp_holdv lbp_holdv sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
xcln2_holdv ltn_holdv lbn_holdv sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
xclp3_holdv ltp_holdv lbp_holdv sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
xcln3_holdv ltn_holdv lbn_holdv sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
xltp_holdv ltp_holdv high vicm_holdv vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xltn_holdv ltn_holdv high vicm_holdv vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* hold the load plates in phase 2, when int2 has let go of this output
xpbp_holdv lbp_holdv vcm low high vdd vss tgate wn=1 wp=2
xpbn_holdv lbn_holdv vcm low high vdd vss tgate wn=1 wp=2
xptp_holdv ltp_holdv low vicm_holdv vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xptn_holdv ltn_holdv low vicm_holdv vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* The virtual grounds and the CMFB node float; 1 MH inductors give them an
* operating point (the CMFB node at its refreshed steady state) and are open above 1 kHz.
lcmp_holdv yp_holdv vicm_holdv 1e6
lcmn_holdv yn_holdv vicm_holdv 1e6
bcmfb_holdv cmset_holdv 0 v=v(vbn_holdv)+(v(outp_holdv)+v(outn_holdv))/2-v(vcm)
lcmfb_holdv cmset_holdv cm_holdv 1e6

* hold phase, current injection
ib_holdi vdd ib_holdi 10u
xb_holdi ib_holdi vbn_holdi vbnc_holdi vbp_holdi vbpc_holdi vicm_holdi vdd vss bias
xo_holdi xp_holdi xn_holdi outp_holdi outn_holdi vcm vbn_holdi vbnc_holdi vbp_holdi vbpc_holdi high low low high cm_holdi cm_holdi vdd vss ota1
xn_holdi vcm vcm vrefp vrefn high low vicm_holdi yn_holdi yp_holdi outp_holdi outn_holdi high low high low low high low high vdd vss int1_sc
vzp_holdi xp_holdi yp_holdi dc 0 
vzn_holdi xn_holdi yn_holdi dc 0 
izp_holdi 0 xp_holdi dc 0 ac 0.5
izn_holdi 0 xn_holdi dc 0 ac -0.5
* next-stage sampling load, 0.5 pF a side through the int2 input gates
xlp_holdi outp_holdi lbp_holdi high low vdd vss tgate wn=2 wp=4
xln_holdi outn_holdi lbn_holdi high low vdd vss tgate wn=2 wp=4
xclp0_holdi ltp_holdi lbp_holdi sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
xcln0_holdi ltn_holdi lbn_holdi sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
xclp1_holdi ltp_holdi lbp_holdi sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
xcln1_holdi ltn_holdi lbn_holdi sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
xclp2_holdi ltp_holdi lbp_holdi sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
xcln2_holdi ltn_holdi lbn_holdi sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
xclp3_holdi ltp_holdi lbp_holdi sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
xcln3_holdi ltn_holdi lbn_holdi sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
xltp_holdi ltp_holdi high vicm_holdi vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xltn_holdi ltn_holdi high vicm_holdi vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* hold the load plates in phase 2, when int2 has let go of this output
xpbp_holdi lbp_holdi vcm low high vdd vss tgate wn=1 wp=2
xpbn_holdi lbn_holdi vcm low high vdd vss tgate wn=1 wp=2
xptp_holdi ltp_holdi low vicm_holdi vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xptn_holdi ltn_holdi low vicm_holdi vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* The virtual grounds and the CMFB node float; 1 MH inductors give them an
* operating point (the CMFB node at its refreshed steady state) and are open above 1 kHz.
lcmp_holdi yp_holdi vicm_holdi 1e6
lcmn_holdi yn_holdi vicm_holdi 1e6
bcmfb_holdi cmset_holdi 0 v=v(vbn_holdi)+(v(outp_holdi)+v(outn_holdi))/2-v(vcm)
lcmfb_holdi cmset_holdi cm_holdi 1e6

* start every output at vcm
.nodeset v(outp_intv)=0.8 v(outp_inti)=0.8 v(outp_holdv)=0.8 v(outp_holdi)=0.8 v(outn_intv)=0.8 v(outn_inti)=0.8 v(outn_holdv)=0.8 v(outn_holdi)=0.8

.control
save v(xp_intv) v(yp_intv) i(vzp_inti) v(xp_holdv) v(yp_holdv) i(vzp_holdi)
ac dec 40 1e3 3e9

* integration phase margin
let tv_int = -v(yp_intv)/v(xp_intv)
let ti_int = i(vzp_inti)/(0.5 - i(vzp_inti))
let t_int = (tv_int*ti_int - 1)/(tv_int + ti_int + 2)
let tdb_int = db(t_int)
let tph_int = 180/pi*cph(t_int)
meas ac ugf_int when tdb_int=0 fall=1
meas ac phase_int find tph_int when tdb_int=0 fall=1
* take the phase lag at the crossing between 0 and 360 degrees
let pm_deg = 180 + phase_int - 360*ceil(phase_int/360)
let ugf_mhz = ugf_int/1e6
meas ac dc_gain_int find tdb_int at=1e4
print pm_deg ugf_mhz

* hold phase margin
let tv_hold = -v(yp_holdv)/v(xp_holdv)
let ti_hold = i(vzp_holdi)/(0.5 - i(vzp_holdi))
let t_hold = (tv_hold*ti_hold - 1)/(tv_hold + ti_hold + 2)
let tdb_hold = db(t_hold)
let tph_hold = 180/pi*cph(t_hold)
meas ac ugf_hold when tdb_hold=0 fall=1
meas ac phase_hold find tph_hold when tdb_hold=0 fall=1
* take the phase lag at the crossing between 0 and 360 degrees
let pm_hold_deg = 180 + phase_hold - 360*ceil(phase_hold/360)
let ugf_hold_mhz = ugf_hold/1e6
meas ac dc_gain_hold find tdb_hold at=1e4
print pm_hold_deg ugf_hold_mhz

.endc
.end
