* pinion_gain_fd: fully differential programmable-gain ADC driver, top cell

.subckt pinion_gain_fd vdd vss vcm inp inn outp outn code0 code1 en
xbias vdd vss vbn vbp vbt en on off pg_bias
xcore vdd vss vbn vbp vbt vcm inp inn outp outn outp outn code0 code1 on off pg_fd_core
.ends pinion_gain_fd
