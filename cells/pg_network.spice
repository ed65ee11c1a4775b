* pg_network: inverting res_high_po string, tap mux, noise-gain shunts

.subckt pg_network vdd vss vcm in fb x code0 code1

* Every resistor is the same unit (w=5.73 l=6.13, 420 ohm at tt), so the
* heads scale with the bodies and the tap ratios are exact.

* segment in to t3, 5/3 units
xr1 in s1a vss sky130_fd_pr__res_high_po_5p73 l=6.13
xr2 s1a s1b vss sky130_fd_pr__res_high_po_5p73 l=6.13
xr3 s1b t3 vss sky130_fd_pr__res_high_po_5p73 l=6.13
xr4 s1a t3 vss sky130_fd_pr__res_high_po_5p73 l=6.13

* segment t3 to t2, 4/3 units
xr5 t3 s2a vss sky130_fd_pr__res_high_po_5p73 l=6.13
xr6 s2a t2 vss sky130_fd_pr__res_high_po_5p73 l=6.13
xr7 s2a t2 vss sky130_fd_pr__res_high_po_5p73 l=6.13
xr8 s2a t2 vss sky130_fd_pr__res_high_po_5p73 l=6.13

* segment t2 to t1, 2 units
xr9 t2 s3a vss sky130_fd_pr__res_high_po_5p73 l=6.13
xr10 s3a t1 vss sky130_fd_pr__res_high_po_5p73 l=6.13

* segment t1 to t0, 5/2 units
xr11 t1 s4a vss sky130_fd_pr__res_high_po_5p73 l=6.13
xr12 s4a s4b vss sky130_fd_pr__res_high_po_5p73 l=6.13
xr13 s4b t0 vss sky130_fd_pr__res_high_po_5p73 l=6.13
xr14 s4b t0 vss sky130_fd_pr__res_high_po_5p73 l=6.13

* segment t0 to fb, 15/2 units
xr15 t0 s5a vss sky130_fd_pr__res_high_po_5p73 l=6.13
xr16 s5a s5b vss sky130_fd_pr__res_high_po_5p73 l=6.13
xr17 s5b s5c vss sky130_fd_pr__res_high_po_5p73 l=6.13
xr18 s5c s5d vss sky130_fd_pr__res_high_po_5p73 l=6.13
xr19 s5d s5e vss sky130_fd_pr__res_high_po_5p73 l=6.13
xr20 s5e s5f vss sky130_fd_pr__res_high_po_5p73 l=6.13
xr21 s5f s5g vss sky130_fd_pr__res_high_po_5p73 l=6.13
xr22 s5g fb vss sky130_fd_pr__res_high_po_5p73 l=6.13
xr23 s5g fb vss sky130_fd_pr__res_high_po_5p73 l=6.13

* shunt A, 3 units
xr24 x a1 vss sky130_fd_pr__res_high_po_5p73 l=6.13
xr25 a1 a2 vss sky130_fd_pr__res_high_po_5p73 l=6.13
xr26 a2 a3 vss sky130_fd_pr__res_high_po_5p73 l=6.13

* shunt B, 5/3 units
xr27 x b1 vss sky130_fd_pr__res_high_po_5p73 l=6.13
xr28 b1 b2 vss sky130_fd_pr__res_high_po_5p73 l=6.13
xr29 b2 b3 vss sky130_fd_pr__res_high_po_5p73 l=6.13
xr30 b1 b3 vss sky130_fd_pr__res_high_po_5p73 l=6.13

* gate drive inverters, small because the codes are static
xinv0n code0_b code0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv0p code0_b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv1n code1_b code1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1p code1_b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The tap mux carries only the opamp gate current. Its resistance Rm sits in
* series with the shunts, though, and lowers beta at codes 00 to 10. The shunt
* switches are scaled copies of the mux TG (A at 1.0 Rm, B at 0.5 Rm), so they
* raise the shunts by about the same share at every corner and the noise gain
* stays within 1% of 9.

* first level, code0
* 180 um lvt NMOS for 62 ohm a level at ss_cold, where the PMOS is off at mid-rail
* 4.8 um lvt PMOS only holds the path when x leaves mid-rail in overload
xm0n lower code0_b t0 vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.15 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
xm0p lower code0 t0 vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm1n lower code0 t1 vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.15 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
xm1p lower code0_b t1 vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm2n upper code0_b t2 vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.15 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
xm2p upper code0 t2 vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm3n upper code0 t3 vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.15 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
xm3p upper code0_b t3 vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18

* second level, code1
xm4n x code1_b lower vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.15 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
xm4p x code1 lower vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm5n x code1 upper vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.15 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
xm5p x code1_b upper vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18

* shunt A switch, on when code0 = 0. Sized for 10% of its shunt at ss, -20 C
* and res low, where the NMOS alone conducts and the unit is smallest
xsan a3 code0_b vcm vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
xsap a3 code0 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98

* shunt B switch, on when code1 = 0, sized as shunt A for its 5/3 R shunt
xsbn b3 code1_b vcm vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
xsbp b3 code1 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.35 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38

.ends pg_network
