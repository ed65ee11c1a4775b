* pg_fd_core schematic, a stand-in for the netlist kind check
.subckt pg_fd_core a b
.ends
