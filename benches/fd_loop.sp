pinion-gain fully differential loop gain, Middlebrook injection in both legs, opposite

* drive and load
Vsupply vdd 0 {vdd}
Vref vref 0 {vdd/2}
Rref vref vcm 100
Rsourcep vref inp 200
Rsourcen vref inn 200
Vcode0 drive0 0 {vdd*(code - 2*floor(code/2))}
Rcode0 drive0 code0 1k
Vcode1 drive1 0 {vdd*floor(code/2)}
Rcode1 drive1 code1 1k
Cloadp outp 0 2p
Cloadn outn 0 2p

* Half a volt, then half an ampere, into each leg in antiphase, so the difference of the legs
* is the unit injection. Each Vinj also serves as the ammeter of the current run.
Vinjp fbp outp dc 0 ac 0.5
Vinjn fbn outn dc 0 ac -0.5
Iinjp 0 fbp dc 0 ac 0
Iinjn 0 fbn dc 0 ac 0

Renable vdd en 1k
xbias vdd 0 vbn vbp vbt en on off pg_bias
xcore vdd 0 vbn vbp vbt vcm inp inn outp outn fbp fbn code0 code1 on off pg_fd_core

* KLU, ngspice's other sparse solver, runs the extracted core a quarter to a third faster
* with the same figures; the noise decks keep the default solver, since KLU breaks .noise
.options klu

.control
save i(vsupply) v(outp) v(outn) v(fbp) v(fbn) i(vinjp) i(vinjn)
op
let supply_ma = -i(vsupply)*1e3
wrdata op.data supply_ma
ac dec 40 1k 2g
wrdata loop_voltage.data v(outp) v(outn) v(fbp) v(fbn)
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = -0.5
ac dec 40 1k 2g
wrdata loop_current.data i(vinjp) i(vinjn)
.endc
.end
