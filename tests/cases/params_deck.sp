* Fixture stand-in
.include params_leaf.spice
.include spice/int2.spice
.param vdd=1.8 step=0.3
.param vdd=1.8

vdd vdd 0 {vdd}
vin in 0 pulse(0 {step} 1n 1n 1n 10n 20n)
+ dc 0
xdut in 0 out outb ota2

.control
tran 1n 100n
.endc
.end
