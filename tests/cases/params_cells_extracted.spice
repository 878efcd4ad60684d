* The cells of bench mismatch
* ota1, extracted by Magic
.subckt ota1 inp inn outp outn
r1 inp outp 1k
.ends ota1
* ota2
.subckt ota2 inp inn outp outn
r1 inp outp 1k
.ends ota2
