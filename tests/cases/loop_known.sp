loop gain method on a loop whose return ratio is known

* inverting amplifier: one pole at 1 kHz, a follower, 300 ohm output resistance
E1 a 0 inn 0 -2e5
Rpole a b 1k
Cpole b 0 159.155n
E2 c 0 b 0 1
Rout c out 300
Cload out 0 20p

* injection between out and fb, as in the loop bench
Vinj fb out dc 0 ac 1
Iinj 0 fb dc 0 ac 0

* feedback divider with input capacitance
Rf fb inn 9k
Rg inn 0 1k
Cin inn 0 2p

* a copy with the amplifier's control broken out: T = -v(inn_rr)/v(test)
E1rr a_rr 0 test 0 -2e5
Vtest test 0 dc 0 ac 1
Rpole_rr a_rr b_rr 1k
Cpole_rr b_rr 0 159.155n
E2rr c_rr 0 b_rr 0 1
Rout_rr c_rr out_rr 300
Cload_rr out_rr 0 20p
Rf_rr out_rr inn_rr 9k
Rg_rr inn_rr 0 1k
Cin_rr inn_rr 0 2p

.control
ac dec 40 1k 2g
wrdata loop_voltage.data v(out) v(fb)
let ratio = -v(inn_rr)/v(test)
wrdata return_ratio.data ratio
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 2g
wrdata loop_current.data i(vinj)
.endc
.end
