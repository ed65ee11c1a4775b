pinion-gain fully differential idle power after a 10 us supply ramp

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

Renable vdd en 1k
xdut vdd 0 vcm inp inn outp outn code0 code1 en pinion_gain_fd
.include cells/pinion_gain_fd.spice

* KLU, ngspice's other sparse solver, runs the extracted core a quarter to a third faster
* with the same figures; the noise decks keep the default solver, since KLU breaks .noise
.options klu

.control
save i(vsupply)
tran 20n 40u 0 50n
wrdata power.data i(vsupply)
.endc
.end
