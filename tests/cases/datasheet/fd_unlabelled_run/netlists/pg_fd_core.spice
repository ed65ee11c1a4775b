* pg_fd_core, a netlist whose first line does not name its kind
.subckt pg_fd_core a b
.ends
