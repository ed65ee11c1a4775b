pinion-gain fully differential held off through a supply ramp: en toggled during the ramp and left low

* With en high through the ramp the IP starts as in the fd_startup and fd_function benches,
* so this deck runs the toggled case alone.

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

* en high at the supply's level from 0 to 1.5 us, 3 to 5 us and 6.5 to 9.5 us, low after
Venable enable 0 pwl(0 0 1.5u {0.15*vdd} 1.51u 0 3u 0 3.01u {0.301*vdd} 5u {0.5*vdd} 5.01u 0
+ 6.5u 0 6.51u {0.651*vdd} 9.5u {0.95*vdd} 9.51u 0)
Renable enable en 1k
xdut vdd 0 vcm inp inn outp outn code0 code1 en pinion_gain_fd
.include cells/pinion_gain_fd.spice

* Columns: supply current into the IP, en, the supply
* KLU, ngspice's other sparse solver, runs the extracted core a quarter to a third faster
* with the same figures; the noise decks keep the default solver, since KLU breaks .noise
.options klu

.control
save i(vsupply) v(en) v(vdd)
tran 20n 40u 0 20n
let supply = -i(vsupply)
wrdata enable_ramp.data supply v(en) v(vdd)
.endc
.end
