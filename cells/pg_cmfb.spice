* pg_cmfb: output common-mode sense and error amplifier of the fully differential opamp
.subckt pg_cmfb vdd vss vbt vcm fbp fbn cmc off

* sense
* 64 kohm each, ten times the network's load on an output. The 50 fF across each resistor
* flattens the sense pole, which sits ten times above the common-mode crossover.
XRsensep fbp cms vss sky130_fd_pr__res_high_po w=1 l=196
XRsensen fbn cms vss sky130_fd_pr__res_high_po w=1 l=196
Xcsensep fbp cms sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xcsensen fbn cms sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* fast path
* Four tail fingers, so the fast path alone can pull the loads to the half tail while
* trim is still low after power-up. The small pair keeps the sense node light and runs
* at gm/Id near 15. The cmc diode is mirrored 1.5 times into each load, a common-mode
* gm near gm1/30 and a crossover at a fifth of the differential one.
Xfasttail fasttail vbt vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
Xfastsense cmc cms fasttail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
Xfastref fastref vcm fasttail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
Xfastdiode cmc cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
Xfastload fastref fastref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* slow path
* An OTA integrates the common-mode error on trim, and Xtrim pulls 6 uA more from the
* cmc diode at tt, so the load-to-tail gap and the fast pair's offset leave no error.
* Its pair runs in strong inversion (1/16 um) and carries 0.9 uA at tt.
* 100 kohm keeps the integrating pair's gate off the sense node
XRisolate cms cmslow vss sky130_fd_pr__res_high_po w=0.35 l=107
Xslowtail slowtail vbt vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
Xslowsense slowd cmslow slowtail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xslowref trim vcm slowtail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xslowdiode slowd slowd slowtop vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xslowmirror trim slowd slowtop vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.2 pF, so that a wake-up from trim at vss settles in about 2 us. The zero (245 to 564 kHz)
* sits 3.9 to 5.5 times under the common-mode crossover.
Xcslow trim vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* long, for a low gm
Xtrim cmc trim vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down clamp: trim held at vss, so Xtrim passes nothing and every wake-up starts
* from one state. 1/0.5 um: trim holds only Cslow's 0.2 pF and Xslowref's uA, which a
* sub-mA device empties within nanoseconds; L = 0.5 um as every clamp, for the gate bar
XMclamptrim trim off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* Cuts the slow path's PMOS from vdd in power-down. With trim at vss the pair's gates, still
* near vcm, would pass 0.7 uA at tt from Xslowdiode through Xslowref into the clamp, and
* Xslowmirror as much again. A PMOS because only off reaches this cell; it drops 4 to 6 mV.
XMcutslow slowtop off vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends pg_cmfb
