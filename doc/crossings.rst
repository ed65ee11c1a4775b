Crossings
=========

The five signed-off corners take process, supply, temperature and the passives together in
the pairs where each row is worst. The specification's ranges also allow the crossings below,
which ``make crossings`` runs once with one run of each bench. CI does not run them. The
configurations are ``crossings/pinion_gain.toml``, ``crossings/pg_margins.toml`` and
``crossings/pinion_gain_fd.toml``, which include the signed-off ones and add these corners.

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

From ``make crossings`` (log in ``build/crossings/crossings.log``), with pg_core and pg_bias
as their extracted layouts. The op rows run both cells as schematics. The noise row runs each
crossing's process and supply at 85 C, as it does at the corners. Gain and phase margin give
the worst of the four codes.

===================  ========  ========  ========  ========  ========  ========  ==========
Figure               ff_hot    ss_cold   ss_cold   ss_hot    ff_hot    ff_cold   Limit
                     _lowv     _highv    _plow     _plow     _phigh    _phigh
===================  ========  ========  ========  ========  ========  ========  ==========
Gain error (dB)      0.053     0.058     0.057     0.056     0.054     0.057     within 0.3
Bandwidth (MHz)      15.9      8.59      15.8      16.0      8.63      8.79      5 (8)
Phase margin (deg)   65.2      72.1      65.6      64.9      71.3      71.7      55
THD (dBc)            -84.5     -80.9     -80.1     -81.1     -83.2     -81.9     -50 (-60)
Noise (nV/rtHz)      6.38      7.14      6.51      6.51      7.08      7.08      10
Start-up (us)        0.067     0.090     0.141     0.101     0.065     0.071     20
Function (dB)        18.05     18.06     18.06     18.06     18.05     18.06     17.7-18.3
Power-down (uA)      1.45      0.0027    0.0026    0.029     1.71      0.0049    10
Wake-up (us)         0.571     0.595     0.942     0.823     0.438     0.465     5
Headroom (mV)        205       324       **39.4**  160       246       369       50
Mux (ohm)            42.9      25.1      123       93.0      21.6      14.8      250
Shunt switch (%)     2.89      1.34      8.75      6.31      1.10      0.79      10
===================  ========  ========  ========  ========  ========  ========  ==========

Every row of the specification, the 8 MHz bandwidth stretch row among them, is met at every
crossing, and so are the project's power-down rows: the supply current with en low against
the 10 uA that holds at every corner (``signoff sim`` also prints the 1 uA row, which holds at
tt alone, as missed at the two fast hot crossings), and the wake-up time, so the bias restarts
from power-down at every crossing. Start-up reads the later of the supply-ramp start and the
start from the zero-current state. One figure misses:

* Headroom at ss_cold_plow, 39.4 mV against the project's own 50 mV. The tightest device is
  the sink under the PMOS translinear stack of the output stage. With slow transistors at
  -20 C and the resistor low, the bias runs 37% above its ss_cold current (21.8 uA against
  15.9 uA), so both stack diodes need more Vsg and the sink more Vdsat, all within 1.62 V. The
  sink is still in saturation and the output stage idles at 222 uA there. A cure would widen
  the stack diodes and the output devices together, which moves the output stage's quiescent
  current and the pole at gp, so the case is listed in ``signoff/pending`` rather than mended.
  The PTAT bias took it from 36.5 to 39.4 mV, because the bias no longer rises as much at
  cold.

The phase margin at ss_hot_plow, code 3, is 64.9 degrees, just under the plan's 65-degree
budget and well above the 55-degree limit. The tail there is PTAT over a low resistor, so the
crossover is as high as at ff_hot.

Fully differential version
--------------------------

``make crossings`` runs the same crossings on ``crossings/pinion_gain_fd.toml``, which
includes ``signoff/pinion_gain_fd.toml``, with pg_fd_core and pg_bias as their extracted
layouts and en high through 1 kohm except in the power-down and wake-up benches. The run
recorded here was the fully differential part of the target alone, by the same commands with
8 jobs; ``make crossings`` appends it to ``build/crossings/crossings.log``. Gain and both phase margins give the worst of the four codes. The rejection rows are
judged over the mismatch run at tt only, so the crossings read the output common mode
alone.

=========================  ========  ========  ========  ========  ========  ========  ==========
Figure                     ff_hot    ss_cold   ss_cold   ss_hot    ff_hot    ff_cold   Limit
                           lowv      highv     plow      plow      phigh     phigh
=========================  ========  ========  ========  ========  ========  ========  ==========
Gain error (dB)            0.054     0.058     0.057     0.056     0.055     0.058     within 0.3
Bandwidth (MHz)            16.9      8.96      16.6      17.0      9.11      9.18      5 (8)
Phase margin (deg)         65.3      72.1      65.6      64.9      71.3      71.8      55
CM phase margin (deg)      75.0      68.1      73.1      77.7      68.2      64.6      55
THD (dBc)                  -76.0     -65.9     -74.1     -76.0     -68.1     -66.0     -50 (-60)
Noise (nV/rtHz)            7.23      8.13      7.43      7.43      8.06      8.06      10
Start-up (us)              1.04      2.79      2.42      1.40      1.16      2.42      20
Output common mode (mV)    4.47      0.60      3.01      5.74      1.16      1.83      20
Function (dB)              18.05     18.06     18.06     18.06     18.06     18.06     17.7-18.3
Power-down (uA)            2.81      0.0027    0.0026    0.052     3.34      0.0073    10
Wake-up (us)               1.53      1.74      2.77      1.98      1.84      1.42      5
=========================  ========  ========  ========  ========  ========  ========  ==========

Every row is met at every crossing (``signoff sim`` prints the 1 uA power-down row, which
holds at tt alone, as missed at the two fast hot crossings, as in the single-ended run). The
common-mode phase margin is lowest at ff_cold_phigh, code 0: 64.6 degrees, against 68.6 at
the worst signed-off corner and 9.6 degrees over the limit; its cause at that crossing was not
broken down. The wake-up is longest at ss_cold_plow (2.77
us), past the 2 us aimed at, as at ss_cold. Nothing was mended after this run.

Earlier runs of ``make crossings``
----------------------------------

The first run, on the schematic with estimated wire loads, found the larger shunt switch at
11.7% of its shunt at ss_cold_plow, because the unit resistor is smallest there (352 ohm).
Both shunt switches were widened by a third (xsan to 120 um, xsbn to 240 um), which gives
8.75% there. A second run on the extracted core read 64.3 degrees of phase margin at
ss_cold_plow (code 3), below the plan's 65-degree budget. Cm2 was then cut from 0.55 to
0.46 pF (see the design notes), and the third run read 65.2 degrees there. The third run, with
the old bias whose tail barely rose with temperature, missed the bandwidth stretch row at
ff_hot_phigh (7.60 MHz) and read 36.5 mV of headroom at ss_cold_plow. The run above is the
fourth, after the tail was made PTAT and pg_bias was drawn. The fifth run, above, added the
power-down and wake-up benches after the clamps and XMcasp_pull went in; the start-up figures
fell from up to 2.06 us to 0.14 us with XMcasp_pull, and every other figure moved by no more
than its last digit.
