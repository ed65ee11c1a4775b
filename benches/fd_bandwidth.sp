pinion-gain fully differential closed-loop bandwidth at the 18 dB code

* drive and load; half a volt on each source, in antiphase
Vsupply vdd 0 {vdd}
Vref vref 0 {vdd/2}
Rref vref vcm 100
Vsourcep srcp vref dc 0 ac 0.5
Vsourcen srcn vref dc 0 ac -0.5
Rsourcep srcp inp 200
Rsourcen srcn inn 200
Vcode drive 0 {vdd}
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
save i(vsupply) v(outp) v(outn) v(inp) v(inn)
op
let supply_ma = -i(vsupply)*1e3
wrdata op.data supply_ma
ac dec 50 100k 200meg
wrdata bandwidth.data v(outp) v(outn) v(inp) v(inn)
.endc
.end
