pinion-gain fully differential wake-up from power-down against an always-on copy, 18 dB code, 1 MHz at 1.6 Vpp

.param amplitude=0.032

* shared supply, reference and source; the source's two legs in antiphase, half a volt
* each in the ac run
Vsupply vdd 0 {vdd}
Vref vref 0 {vdd/2}
Vsourcep srcp vref dc 0 ac 0.5 sin(0 {amplitude} 1meg)
Vsourcen srcn vref dc 0 ac -0.5 sin(0 {-amplitude} 1meg)
Vcode drive 0 {vdd}

* always-on copy
Vsense_on vdd vdd_on dc 0
Rref_on vref vcm_on 100
Rsourcep_on srcp inp_on 200
Rsourcen_on srcn inn_on 200
Rcode0_on drive code0_on 1k
Rcode1_on drive code1_on 1k
Renable_on vdd en_on 1k
Cloadp_on outp_on 0 2p
Cloadn_on outn_on 0 2p
xon vdd_on 0 vcm_on inp_on inn_on outp_on outn_on code0_on code1_on en_on pinion_gain_fd

* woken copy, in power-down from the operating point on, en up in 10 ns at 25 us
Vsense_woken vdd vdd_woken dc 0
Rref_woken vref vcm_woken 100
Rsourcep_woken srcp inp_woken 200
Rsourcen_woken srcn inn_woken 200
Rcode0_woken drive code0_woken 1k
Rcode1_woken drive code1_woken 1k
Venable enable 0 pwl(0 0 25u 0 25.01u {vdd})
Renable_woken enable en_woken 1k
Cloadp_woken outp_woken 0 2p
Cloadn_woken outn_woken 0 2p
xwoken vdd_woken 0 vcm_woken inp_woken inn_woken outp_woken outn_woken code0_woken code1_woken
+ en_woken pinion_gain_fd

.include cells/pinion_gain_fd.spice

* Columns: both copies' outputs, the woken copy's en, both supply currents, the woken copy's vcm
* KLU, ngspice's other sparse solver, runs the extracted core a quarter to a third faster
* with the same figures; the noise decks keep the default solver, since KLU breaks .noise
.options klu

.control
op
let on_ma = i(vsense_on)*1e3
wrdata op.data on_ma

* Source level for 0.8 V peak between the always-on outputs, from its gain at 1 MHz. The ac
* run drives 1 V differential, the sine twice the amplitude.
ac lin 1 1meg 1meg
let level = 0.4/mag(v(outp_on) - v(outn_on))
echo "source amplitude: $&level V"
alterparam amplitude = $&level
reset

save v(outp_on) v(outn_on) v(outp_woken) v(outn_woken) v(en_woken) i(vsense_woken) i(vsense_on) v(vcm_woken)
tran 5n 45u 0 5n
wrdata wake_up.data v(outp_on) v(outn_on) v(outp_woken) v(outn_woken) v(en_woken) i(vsense_woken) i(vsense_on) v(vcm_woken)
.endc
.end
