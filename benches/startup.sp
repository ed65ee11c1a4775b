pinion-gain bias start-up, from a supply ramp and from the zero-current state

.param zstart=0

* Gear integration: the trapezoidal rule rings step to step on the sense current once the
* clamps have opened.
.option method=gear

* Supply: a 10 us ramp, or already up when zstart = 1. pg_bias draws through Vsense alone.
Vsupply vdd 0 pwl(0 {vdd*zstart} 10u {vdd})
Vsense vdd bias_vdd dc 0
Vref vref 0 pwl(0 {vdd*zstart/2} 10u {vdd/2})
Rref vref vcm 100
Rsource vref in 200
Vcode drive 0 pwl(0 {vdd*zstart} 10u {vdd})
Rcode0 drive code0 1k
Rcode1 drive code1 1k
Cload out 0 2p

xbias bias_vdd 0 vbn vbp pg_bias
xcore vdd 0 vbn vbp vcm in out out code0 code1 pg_core

* Zero-current state for the second run: vbn held at ground and vbp at the supply until 15 us.
Vclamp clamp 0 pwl(0 {zstart} 15u {zstart} 15.01u 0)
Sclampn vbn 0 clamp 0 clampswitch
Sclampp vdd vbp clamp 0 clampswitch
.model clampswitch sw vt=0.5 vh=0.1 ron=10 roff=1e13

.control
save i(vsense) @m.xbias.xmstart.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmndiode.msky130_fd_pr__nfet_01v8_lvt[id]
tran 20n 40u 0 20n
wrdata startup_ramp.data i(vsense) @m.xbias.xmstart.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmndiode.msky130_fd_pr__nfet_01v8_lvt[id]
alterparam zstart=1
reset
save i(vsense) @m.xbias.xmstart.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmndiode.msky130_fd_pr__nfet_01v8_lvt[id]
tran 20n 45u 0 20n
wrdata startup_zero.data i(vsense) @m.xbias.xmstart.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmndiode.msky130_fd_pr__nfet_01v8_lvt[id]
.endc
.end
