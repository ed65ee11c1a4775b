pinion-gain fully differential gain of one code at 100 kHz, from the input pins to the outputs

* drive and load; half a volt on each source, in antiphase
Vsupply vdd 0 {vdd}
Vref vref 0 {vdd/2}
Rref vref vcm 100
Vsourcep srcp vref dc 0 ac 0.5
Vsourcen srcn vref dc 0 ac -0.5
Rsourcep srcp inp 200
Rsourcen srcn inn 200
Vcode0 drive0 0 {vdd*(code - 2*floor(code/2))}
Rcode0 drive0 code0 1k
Vcode1 drive1 0 {vdd*floor(code/2)}
Rcode1 drive1 code1 1k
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
ac lin 1 100k 100k
wrdata gain.data v(outp) v(outn) v(inp) v(inn)
.endc
.end
