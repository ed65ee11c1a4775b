* pg_input: first stage of the pinion-gain opamp
.subckt pg_input vdd vss vbn inp inn o1

* tail bias, copied from vbn
* 5.5 uA at tt. L = 4 um keeps 86% of it at ss_cold, against 71% at
* L = 1 um, which holds GBW there
Xref pd vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=11 l=4 nf=1
+ ad=3.19 as=3.19 pd=22.58 ps=22.58
* L = 2 um for an accurate copy at unequal Vds
Xrefd pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
* copy of the diode above
Xrefm td pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
* tail diode, Vdsat 0.07 V at ss_cold
Xtaild td td vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail
* 59 times the diode, 330 uA at tt
Xtail tail td vss vss sky130_fd_pr__nfet_01v8_lvt w=590 l=2 nf=59
+ ad=87 as=87 pd=617.4 ps=617.4

* input pair
* gm/Id 23 at 165 uA (weak inversion), gm1 3.8 mS at tt
Xinn d1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=560 l=0.5 nf=112
+ ad=81.2 as=82.65 pd=592.48 ps=603.06
* matches the device above
Xinp o1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=560 l=0.5 nf=112
+ ad=81.2 as=82.65 pd=592.48 ps=603.06

* mirror load
* 3 uA/um, gm 0.26 gm1 for low 1/f noise
Xld d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=55 l=1 nf=11
+ ad=8.7 as=8.7 pd=63.48 ps=63.48
* matches the diode
Xlo o1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=55 l=1 nf=11
+ ad=8.7 as=8.7 pd=63.48 ps=63.48

.ends pg_input
