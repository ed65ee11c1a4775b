* pg_second: second stage of the pinion-gain opamp
.subckt pg_second vdd vss o1 gn

* common source
* 3 uA/um like the stage-1 diode, 60 uA with no systematic offset
Xcs nd o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74

* mirror into gn
* short L keeps the mirror pole high
Xnd nd nd vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
* sinks the 60 uA of the top source
Xns gn nd vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16

.ends pg_second
