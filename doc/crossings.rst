Crossings
=========

The five signed-off corners take process, supply, temperature and the passives together in
the pairs where each row is worst. The specification's ranges also allow the crossings below,
which ``make crossings`` runs once with one run of each bench. CI does not run them. The
configurations are ``crossings/pinion_gain.toml`` and ``crossings/pg_margins.toml``, which
include the signed-off ones and add these corners.

=================  =======  ======  =======  ==================
Crossing           Process  Supply  Temp.    Resistors and MIM
=================  =======  ======  =======  ==================
ff_hot_lowv        ff       1.62 V  85 C     low
ss_cold_highv      ss       1.98 V  -20 C    high
ss_cold_plow       ss       1.62 V  -20 C    low
ss_hot_plow        ss       1.62 V  85 C     low
ff_hot_phigh       ff       1.98 V  85 C     high
ff_cold_phigh      ff       1.98 V  -20 C    high
=================  =======  ======  =======  ==================

Results
-------

From ``make crossings`` (log in ``build/crossings/crossings.log``), with pg_core as its
extracted layout and pg_bias as a schematic. The op rows run both cells as schematics. The
noise row runs each crossing's process and supply at 85 C, as it does at the corners. Gain and
phase margin give the worst of the four codes.

===================  ========  ========  ========  ========  ========  ========  ==========
Figure               ff_hot    ss_cold   ss_cold   ss_hot    ff_hot    ff_cold   Limit
                     _lowv     _highv    _plow     _plow     _phigh    _phigh
===================  ========  ========  ========  ========  ========  ========  ==========
Gain error (dB)      0.053     0.058     0.057     0.055     0.054     0.057     within 0.3
Bandwidth (MHz)      12.4      9.93      16.1      13.1      7.60      9.44      5 (8)
Phase margin (deg)   68.5      70.3      65.2      67.5      72.7      70.8      55
THD (dBc)            -88.8     -83.4     -81.5     -83.0     -83.8     -83.7     -50 (-60)
Noise (nV/rtHz)      6.93      7.51      6.95      6.95      7.59      7.59      10
Start-up (us)        0.068     0.100     0.252     0.104     0.060     0.056     20
Function (dB)        18.05     18.06     18.06     18.06     18.05     18.06     17.7-18.3
Headroom (mV)        219       318       **36.5**  171       245       366       50
Mux (ohm)            42.7      25.1      123       92.4      21.6      14.8      250
Shunt switch (%)     2.89      1.34      8.75      6.30      1.10      0.79      10
===================  ========  ========  ========  ========  ========  ========  ==========

Every row of the specification is met at every crossing. Two figures miss:

* Headroom at ss_cold_plow, 36.5 mV against the project's own 50 mV. The tightest device is
  the sink under the PMOS translinear stack of the output stage. With slow transistors at
  -20 C and the resistor low, the bias runs 41% above its ss_cold current (22.2 uA against
  15.7 uA), so both stack diodes need more Vsg and the sink more Vdsat, all within 1.62 V. The
  sink is still in saturation and the output stage idles at 224 uA there. A cure would widen
  the stack diodes and the output devices together, which moves the output stage's quiescent
  current and the pole at gp, so the case is listed in ``signoff/pending`` rather than mended.
* The bandwidth stretch row at ff_hot_phigh, 7.60 MHz against 8 MHz. High resistors lower
  the bias current and high MIM raises Cm1, as at ss_hot (see the design notes).

The first run of ``make crossings``, on the schematic with estimated wire loads, also found the
larger shunt switch at 11.7% of its shunt at ss_cold_plow, because the unit resistor is
smallest there (352 ohm). Both shunt switches were widened by a third (xsan to 120 um, xsbn to
240 um), which gives 8.75% there. A second run on the extracted core read 64.3 degrees of
phase margin at ss_cold_plow (code 3), below the plan's 65-degree budget. Cm2 was then cut
from 0.55 to 0.46 pF (see the design notes), and the run above, the third, reads 65.2
degrees there.
