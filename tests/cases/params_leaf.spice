* Leaf cell stand-in
.subckt ota2 inp inn outp outn
r1 inp outp 2k
.ends ota2
