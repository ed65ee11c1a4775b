* wiring capacitance of a pg_fd_core extraction, written for the symmetry tests
.subckt pg_fd_core vdd vss xp xn outp outn fbp fbn
Cw0 xp vss 30f
Cw1 vdd xp 1.000000e-14
Cw2 xn vss 30f
Cw3 vdd xn 1.000000e-14
Cw4 xamp_o1p vss 90f
Cw5 vdd xamp_o1p 3.000000e-14
Cw6 xamp_o1n vss 90f
Cw7 vdd xamp_o1n 3.000000e-14
Cw8 xamp_gnp vss 45f
Cw9 vdd xamp_gnp 1.500000e-14
Cw10 xamp_gnn vss 45f
Cw11 vdd xamp_gnn 1.500000e-14
Cw12 xamp_gpp vss 22.5f
Cw13 vdd xamp_gpp 7.500000e-15
Cw14 xamp_gpn vss 22.5f
Cw15 vdd xamp_gpn 7.500000e-15
Cw16 xamp_xoutputp_pb vss 18.75f
Cw17 vdd xamp_xoutputp_pb 6.250000e-15
Cw18 xamp_xoutputn_pb vss 18.75f
Cw19 vdd xamp_xoutputn_pb 6.250000e-15
Cw20 xamp_xoutputp_nb vss 11.25f
Cw21 vdd xamp_xoutputp_nb 3.750000e-15
Cw22 xamp_xoutputn_nb vss 11.25f
Cw23 vdd xamp_xoutputn_nb 3.750000e-15
Cw24 outp vss 231f
Cw25 vdd outp 7.700000e-14
Cw26 outn vss 225f
Cw27 vdd outn 7.500000e-14
Cw28 fbp vss 67.5f
Cw29 vdd fbp 2.250000e-14
Cw30 fbn vss 67.5f
Cw31 vdd fbn 2.250000e-14
.ends pg_fd_core
