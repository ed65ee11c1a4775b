pinion-gain fully differential start-up, from a supply ramp, from the zero-current state and from the on state

.param zstart=0 clamp=0 onstate=0

* Gear integration: the trapezoidal rule rings step to step on the sense current once the
* clamps have opened.
.option method=gear

* Supply: a 10 us ramp, or already up when zstart = 1. pg_bias draws through Vsense alone.
Vsupply vdd 0 pwl(0 {vdd*zstart} 10u {vdd})
Vsense vdd bias_vdd dc 0
Vref vref 0 pwl(0 {vdd*zstart/2} 10u {vdd/2})
Rref vref vcm 100
Rsourcep vref inp 200
Rsourcen vref inn 200
Vcode drive 0 pwl(0 {vdd*zstart} 10u {vdd})
Rcode0 drive code0 1k
Rcode1 drive code1 1k
Cloadp outp 0 2p
Cloadn outn 0 2p

Renable bias_vdd en 1k
xbias bias_vdd 0 vbn vbp vbt en on off pg_bias
xcore vdd 0 vbn vbp vbt vcm inp inn outp outn outp outn code0 code1 on off pg_fd_core

* Zero-current state for the second run: the core diode held at ground and vbp at the
* supply until 15 us.
Vclamp clamp 0 pwl(0 {clamp} 15u {clamp} 15.01u 0)
Sclampn xbias.vbc 0 clamp 0 clampswitch
Sclampp vdd vbp clamp 0 clampswitch
.model clampswitch sw vt=0.5 vh=0.1 ron=10 roff=1e13

* On state for the third run, the reference current: the core diode and vbp held near
* their on-state voltages until 2 us, then left to settle.
Vforce force 0 pwl(0 {onstate} 2u {onstate} 2.01u 0)
Vbcon bcon 0 dc 0.45
Vbpon bpon 0 dc {vdd - 0.75}
Sforcen xbias.vbc bcon force 0 clampswitch
Sforcep vbp bpon force 0 clampswitch

* Columns: bias supply current, the start-up node kick, the supply, both outputs and vcm
* KLU, ngspice's other sparse solver, runs the extracted core a quarter to a third faster
* with the same figures; the noise decks keep the default solver, since KLU breaks .noise
.options klu

.control
save i(vsense) v(xbias.kick) v(vdd) v(outp) v(outn) v(vcm)
tran 20n 40u 0 20n
wrdata startup_ramp.data i(vsense) v(xbias.kick) v(vdd) v(outp) v(outn) v(vcm)
alterparam zstart=1
alterparam clamp=1
reset
save i(vsense) v(xbias.kick) v(vdd) v(outp) v(outn) v(vcm)
tran 20n 45u 0 20n
wrdata startup_zero.data i(vsense) v(xbias.kick) v(vdd) v(outp) v(outn) v(vcm)
alterparam clamp=0
alterparam onstate=1
reset
save i(vsense) v(xbias.kick) v(vdd)
tran 20n 15u 0 20n
wrdata startup_on.data i(vsense) v(xbias.kick) v(vdd)
.endc
.end
