* a netlist without wiring capacitance
.subckt pg_fd_core vdd vss xp xn
X0 xp xn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends pg_fd_core
