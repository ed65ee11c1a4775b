* pg_bias: constant-gm bias, 20 uA per branch at tt

.subckt pg_bias vdd vss vbn vbp

* pmos mirror
* vbp reference diode, 0.5 uA/um at tt
XMpdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* 1:1 copy into the vbn branch
XMpcopy mirror_out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* Cascode in its own n-well tied to mirror_out. It holds mirror_out at vbp, so
* XMpcopy copies XMpdiode at equal Vds at every corner and supply.
XMpcas vbn vcasp mirror_out mirror_out sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* nmos core, K = 4
* vbn reference diode, 1 uA/um at tt
XMndiode vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* 4 x XMndiode, same finger width
XMnwide core_drain vbn core_source vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
* cascode keeps XMnwide near the Vds of XMndiode
XMncas vbp vcasn core_drain vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* 3.0 kohm, 20 uA at tt
XRsource core_source vss vss sky130_fd_pr__res_high_po w=2 l=17

* pmos cascode bias, vcasp = vdd - 2 Vsg
* 2.3 uA at tt, near the current density of XMpdiode
XMcasp_top vcasp_mid vcasp_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* own n-well tied to vcasp_mid, no body effect
XMcasp_bottom vcasp vcasp vcasp_mid vcasp_mid sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMcasp_sink vcasp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* nmos cascode bias, vcasn = 2 Vgs
* 2.5 uA at tt, near the current density of XMndiode
XMcasn_source vcasn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMcasn_bottom vcasn_mid vcasn_mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMcasn_top vcasn vcasn vcasn_mid vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* start-up
* always-on pull-up, 0.15 to 0.42 uA over the corners
XMpullup1 pullup_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpullup2 kick vss pullup_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Can sink about 1 uA at tt, three to five times the pull-up. Kept small so kick
* stays high until the core carries a few uA and both cascode gates are up.
XMsense kick vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* injects from vbp into vbn while kick is high, source at vbn cuts it off by 0.5 V
XMstart vbp kick vbn vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimate, removed once drawn
Cvbn vbn vss 20f
Cvbp vbp vss 20f

.ends pg_bias
