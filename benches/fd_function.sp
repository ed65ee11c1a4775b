pinion-gain fully differential whole IP from a supply ramp, 18 dB code, 100 kHz tone to 1.6 Vpp

.param amplitude=0.064

* drive and load, all ramped with the supply; the antiphase tone starts at 20 us
Vsupply vdd 0 pwl(0 0 10u {vdd})
Vref vref 0 pwl(0 0 10u {vdd/2})
Rref vref vcm 100
Vsourcep srcp vref dc 0 sin(0 {amplitude} 100k 20u)
Vsourcen srcn vref dc 0 sin(0 {-amplitude} 100k 20u)
Rsourcep srcp inp 200
Rsourcen srcn inn 200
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
save v(outp) v(outn) v(inp) v(inn)
tran 20n 60u 0 20n
wrdata function.data v(outp) v(outn) v(inp) v(inn)
.endc
.end
