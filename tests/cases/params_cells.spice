* The cells of bench mismatch
* ota2
.subckt ota2 inp inn outp outn
r1 inp outp 1k
r2 inn outn 1k
.ends ota2
* int1_sc
.subckt int1_sc vgn vgp
Cw0 vgn 0 4f
.ends int1_sc
