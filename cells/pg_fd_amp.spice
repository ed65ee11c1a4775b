* pg_fd_amp: fully differential three-stage nested-Miller opamp

.subckt pg_fd_amp vdd vss vbn vbp vbt vcm xp xn outp outn cmc on off

Xinput vdd vss vbt vcm xp xn o1p o1n cmc pg_fd_input
Xsecondp vdd vss o1p gnp pg_second
Xsecondn vdd vss o1n gnn pg_second
Xoutputp vdd vss vbn vbp gpp gnp outp on off pg_output
Xoutputn vdd vss vbn vbp gpn gnn outn on off pg_output

* power-down clamps: o1p and o1n at vdd turn both second stages off, as in pg_amp. Each is
* pg_amp's o1 clamp, 4/0.5, since each o1 carries the same 8.2 pF Cm1; L = 0.5 um keeps the
* generator's gate contacts on one side for the gate bar
XMclampo1p o1p on vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMclampo1n o1n on vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller capacitors of each side, as in pg_amp: 8.2 pF outer, 0.46 pF inner
Xcm1p_1 o1p outp sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
Xcm1p_2 o1p outp sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
Xcm1p_3 o1p outp sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
Xcm1p_4 o1p outp sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
Xcm1p_5 o1p outp sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
Xcm2p_1 gnp outp sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Xcm1n_1 o1n outn sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
Xcm1n_2 o1n outn sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
Xcm1n_3 o1n outn sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
Xcm1n_4 o1n outn sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
Xcm1n_5 o1n outn sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
Xcm2n_1 gnn outn sky130_fd_pr__cap_mim_m3_1 w=15 l=15


.ends pg_fd_amp
