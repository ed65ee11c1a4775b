pinion-gain fully differential THD at 1 MHz, 0.8 Vpp on each output, 18 dB code

.param amplitude=0.032

* drive and load; the sources are in antiphase, half a volt each in the ac run
Vsupply vdd 0 {vdd}
Vref vref 0 {vdd/2}
Rref vref vcm 100
Vsourcep srcp vref dc 0 ac 0.5 sin(0 {amplitude} 1meg)
Vsourcen srcn vref dc 0 ac -0.5 sin(0 {-amplitude} 1meg)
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
save i(vsupply) v(outp) v(outn)
op
let supply_ma = -i(vsupply)*1e3
wrdata op.data supply_ma

* Source level for 0.8 V peak between the outputs. The ac run drives 1 V differential,
* the sine twice the amplitude.
ac lin 1 1meg 1meg
let level = 0.4/mag(v(outp) - v(outn))
echo "source amplitude: $&level V"
alterparam amplitude = $&level
reset

save v(outp) v(outn)
tran 1n 8u 0 1n
wrdata thd.data v(outp) v(outn)
.endc
.end
