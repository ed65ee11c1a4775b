# limits of a made-up amplifier, for the tests
kind = "models"

[[corner]]
name = "tt"
vdd = 1.8

[[spec]]
name = "bandwidth"
figure = "bandwidth.f3db_mhz"
min = 5
unit = "MHz"
about = "Closed-loop bandwidth"

[[spec]]
name = "bandwidth_8mhz"
figure = "bandwidth.f3db_mhz"
min = 8
unit = "MHz"
about = "Stretch: closed-loop bandwidth"
stretch = true

[[spec]]
name = "thd"
figure = "thd.thd_dbc"
max = -75
unit = "dBc"
about = "THD at 1 MHz"

[[spec]]
name = "gain"
figure = "gain.error_db"
min = -0.3
max = 0.3
unit = "dB"
about = "Gain error of each code"
at = {code = [0, 1, 2, 3]}
