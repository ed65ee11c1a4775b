* pg_input: first stage of the pinion-gain opamp
.subckt pg_input vdd vss vbt inp inn o1

* tail
* Diode fed with 17.5 uA from pg_bias. Three fingers of the tail's own 10 um, placed in
* its array.
Xtaild vbt vbt vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=2 nf=3
+ ad=5.8 as=5.8 pd=41.16 ps=41.16
* 59 fingers, 340 uA at tt
Xtail tail vbt vss vss sky130_fd_pr__nfet_01v8_lvt w=590 l=2 nf=59
+ ad=87 as=87 pd=617.4 ps=617.4

* input pair
* gm/Id 23 at 170 uA (weak inversion), gm1 3.9 mS at tt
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
