pinion-gain fully differential input noise at 1 MHz by device group, 18 dB code

* drive and load as in the fd_noise bench; the source resistors are noiseless
Vsupply vdd 0 {vdd}
Vref vref 0 {vdd/2}
Rref vref vcm 100
Vcode drive 0 {vdd}
Rcode0 drive code0 1k
Rcode1 drive code1 1k
Cloadp outp 0 2p
Cloadn outn 0 2p

* One source drives both legs through plus and minus half, so the input noise is per volt of
* srcp - srcn.
Vsource src 0 dc 0 ac 1
Esourcep srcp vref src 0 0.5
Esourcen srcn vref src 0 -0.5
Rsourcep srcp inp 200 noisy=0
Rsourcen srcn inn 200 noisy=0

Renable vdd en 1k
xdut vdd 0 vcm inp inn outp outn code0 code1 en pinion_gain_fd
.include cells/pinion_gain_fd.spice

.control
op
let supply_ma = -i(vsupply)*1e3
wrdata op.data supply_ma
noise v(outp,outn) vsource lin 1 1meg 1meg 1
setplot noise1
print all > contributions.txt
.endc
.end
