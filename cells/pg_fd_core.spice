* pg_fd_core: fully differential opamp, common-mode feedback and two gain networks

* Network A, fed from inp, taps to xp and ends on fbn; network B, fed from inn, taps to
* xn and ends on fbp. So outp - outn = G (inp - inn). The top cell ties fbp to outp and
* fbn to outn, and pg_cmfb senses fbp and fbn, so one break opens both loops.
.subckt pg_fd_core vdd vss vbn vbp vbt vcm inp inn outp outn fbp fbn code0 code1 on off
xamp vdd vss vbn vbp vbt vcm xp xn outp outn cmc on off pg_fd_amp
xcmfb vdd vss vbt vcm fbp fbn cmc off pg_cmfb
xnetworka vdd vss vcm inp fbn xp code0 code1 pg_network
xnetworkb vdd vss vcm inn fbp xn code0 code1 pg_network

.ends pg_fd_core
