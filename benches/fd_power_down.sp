pinion-gain fully differential supply current with en low, 18 dB code, inputs at vcm

* Gear integration: with the trapezoidal rule the supply current rings step to step by
* +/-14 uA around a mean of 13 nA at tt once the clamps hold every node.
.option method=gear

* drive and load, all ramped with the supply
Vsupply vdd 0 pwl(0 0 10u {vdd})
Vref vref 0 pwl(0 0 10u {vdd/2})
Rref vref vcm 100
Rsourcep vref inp 200
Rsourcen vref inn 200
Vcode drive 0 pwl(0 0 10u {vdd})
Rcode0 drive code0 1k
Rcode1 drive code1 1k
Cloadp outp 0 2p
Cloadn outn 0 2p

* en follows the supply up, and falls in 10 ns at 20 us, after 10 us of running
Venable enable 0 pwl(0 0 10u {vdd} 20u {vdd} 20.01u 0)
Renable enable en 1k
xdut vdd 0 vcm inp inn outp outn code0 code1 en pinion_gain_fd
.include cells/pinion_gain_fd.spice

* Columns: supply current into the IP, en
* KLU, ngspice's other sparse solver, runs the extracted core a quarter to a third faster
* with the same figures; the noise decks keep the default solver, since KLU breaks .noise
.options klu

.control
save i(vsupply) v(en)
tran 20n 52u 0 50n
let supply = -i(vsupply)
wrdata power_down.data supply v(en)
.endc
.end
