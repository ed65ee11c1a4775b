* pg_amp: three-stage nested-Miller opamp of pinion-gain

.subckt pg_amp vdd vss vbn vbp inp inn out

Xinput vdd vss vbn inp inn o1 pg_input
Xsecond vdd vss o1 gn pg_second
Xoutput vdd vss vbn vbp gp gn out pg_output

* outer Miller capacitor, 8.2 pF for a GBW of 70 MHz at tt
Xcm1_1 out o1 sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
Xcm1_2 out o1 sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
Xcm1_3 out o1 sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
Xcm1_4 out o1 sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
Xcm1_5 out o1 sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5

* inner Miller capacitor, 0.55 pF for gm2/Cm2 above 2 pi x 80 MHz
Xcm2_1 out gn sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4

* wire load estimates, removed once drawn
Cwo1 o1 vss 30f
Cwgn gn vss 30f
Cwgp gp vss 30f
Cwout out vss 30f
.ends pg_amp
