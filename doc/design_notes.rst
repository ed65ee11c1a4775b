Design notes
============

These notes explain how pinion-gain works, how its core is drawn, where it departs from the
plan, and what went wrong on the way. Every figure names the run that made it and says whether
it is extracted or schematic. "Extracted" means pg_core and pg_bias as Magic's
capacitance-only extractions of ``build/layout/pg_core.gds`` and ``build/layout/pg_bias.gds``,
which is what ``signoff run signoff/pinion_gain.toml`` simulates. "Schematic" means both cells as SPICE
netlists without wire loads, as in ``signoff/pg_margins.toml``, ``make breakdown`` and
``signoff sim ... --schematic``.

Amplifier
---------

The opamp is a three-stage nested-Miller design. The first stage is an nfet_01v8_lvt pair
(560/0.5 um each) on a 340 uA tail, with a pfet_01v8_lvt mirror load. The pair runs at gm/Id
of about 23, in weak inversion, because the kit's noise model gives about twice the 2/3-rule
thermal noise in moderate inversion. The tail is mirrored from its own 30/2 um diode, three
fingers of the tail's own array, which pg_bias feeds with a current proportional to absolute
temperature on the port vbt (see Bias). gm1 = I/(n kT/q) then follows 1/R alone.

The second stage is a pfet_01v8_lvt common-source device at the same current density as the
stage-1 mirror diode (3 uA/um), so the systematic offset is near zero. Its current is mirrored
by an NMOS pair into gn, so stage 2 is non-inverting and the output stage inverting, which is
what both Miller loops need to be negative.

The output stage is a Monticelli-style class-AB push-pull. A 60 uA top source feeds gp, a
floating PMOS/NMOS pair sits between gp and gn, and two translinear diode stacks set the
floating pair's gates. The lower PMOS stack diode and the floating PMOS sit in their own
n-wells tied to their sources, which removes about 0.17 V of body effect at ss_cold.

Cm1 is 8.2 pF (five 28.5 um MIM squares) from o1 to out and Cm2 is 0.46 pF (one 15 um
square) from gn to out, each with its top plate on the high-impedance node.

Branch currents from the op bench (``signoff run signoff/pg_margins.toml``, schematic):

=================  ======  =======  ======  ======  =======
Branch (uA)        tt      ss_cold  ff_hot  ss_hot  ff_cold
=================  ======  =======  ======  ======  =======
Input tail         340     258      461     330     370
Stage 2            62      49       82      61      66
Top source         61      48       81      60      66
Output quiescent   268     179      383     238     318
Bias core branch   20.3    15.9     26.9    19.7    21.9
Supply (mA)        0.86    0.63     1.17    0.81    0.96
=================  ======  =======  ======  ======  =======

The loop bench (extracted) crosses over at 9.6 MHz at tt for code 3 and at 7.4 MHz for code 0.
Code 3 crosses higher because the 200 ohm source lowers its noise gain, while the shunts hold
code 0 at exactly 9. The crossover of code 3 runs from 7.1 MHz at ss_hot to 13.5 MHz at
ff_cold, and the worst phase margin is 65.1 degrees at ff_hot, code 3.

Bias
----

pg_bias is a beta multiplier with a K = 4 nfet_01v8_lvt core and a 2.6 kohm res_high_po
source resistor, 20 uA in each branch at tt. The core devices are wide (100/1 um for the
diode, 400/1 um for the wide device), so they run at 0.2 uA/um, deep enough in weak inversion
that the current follows n (kT/q) ln 4 / R. A cascode on each side of the core, each with its
own small bias leg, keeps the two branches equal over the corners and the supply.

Two legs copy the core current out through cascoded PMOS copies of the vbp diode:

* vbn is a 20/1 um diode of its own, at 1 uA/um, the density the output stage's stack sink
  and the PMOS cascode leg were sized for. The sinks in pg_core therefore run as before, and
  only the reference they copy has changed.
* vbt is 17.5 uA straight into the tail diode of pg_input, so the tail is a scaled copy of
  the core current with no NMOS copy of unequal L on the way.

The tail used to be copied from vbn through an 11/4 um device against the 20/1 um diode. With
unequal L that ratio falls as the temperature rises, and the tail rose only 9% from ss_cold to
ss_hot while kT/q rises 41%, so gm1 and the bandwidth fell by a fifth from cold to hot. The
op bench (``signoff run signoff/pg_margins.toml``, schematic) before and after:

===================  ==========  ==========  ==========  ==========
Branch (uA)          ss_cold     ss_hot      ss_cold     ss_hot
                     before      before      now         now
===================  ==========  ==========  ==========  ==========
Input tail           277         301         258         330
Stage 2              48          58          49          61
Output quiescent     178         232         179         238
Bias core branch     15.7        19.0        15.9        19.7
===================  ==========  ==========  ==========  ==========

The tail now rises 28% from ss_cold to ss_hot. A PTAT current over a res_high_po resistor
could give at most 34% (kT/q rises 41% and the resistor 5.4%). The core branch itself rises
24%, and the copies into the tail add 3%, which we did not trace further. Stage 2 and the
output stage follow the core current through vbn and vbp, and the output stage still idles at
179 uA at ss_cold (the project's own row asks 170).

The bandwidth then spreads as R C times the noise gain, which sets how far apart the corners
can be. We tried three tail currents at tt on the schematic (``signoff sim`` of the
bandwidth bench at the five corners; the 367 uA run had a four-finger diode of 8 um fingers
in place of the final three of 10 um):

=================  ============  ============  ======
Tail at tt (uA)    Lowest        Highest       Ratio
=================  ============  ============  ======
390                9.98 ss_cold  20.5 ff_hot   2.06
367                9.22 ss_cold  18.6 ff_hot   2.01
340                8.36 ss_cold  16.6 ff_cold  1.99
=================  ============  ============  ======

A larger tail lifts the fast corners more than the slow ones, because their phase margin is
lower and the closed loop peaks. We kept 340 uA. Extracted with both leaves, the bandwidth runs
from 8.23 MHz (ss_cold) to 16.5 MHz (ff_cold), 2.01 times, so the plan's aim of 2.0 times is
missed by 0.3% while the 8 MHz stretch row is met at every corner.

The start-up circuit is a pull-up of two pfet_01v8 0.42/20 devices in series (0.15 to 0.46 uA
over the corners, op bench) into the node kick, which a sense device on the core diode pulls
low once the core runs. Its gates sit on off, the complement of en, so it is on whenever the
IP is (see Power-down). While kick is high, XMstart pulls current out of vbp into the core
diode, and XMcasp_pull holds the PMOS cascodes' gate vcasp low. The sense device is one 10 um finger of the core diode, so with kick high
it carries a tenth of the diode's current, 1.6 to 2.7 uA, which is 4.7 (ff_cold) to 13 (ss_hot)
times the pull-up. The startup bench (extracted, ``signoff run signoff/pinion_gain.toml``)
shows the bias settled before the end of the 10 us ramp at every corner, and settled 0.06 to
0.15 us after release from the zero-current state. Before XMcasp_pull went in (see
Power-down) that release took 0.19 to 2.1 us. The bench takes its reference current from a third run in
the same deck, in which the core diode and vbp are held near their on-state voltages until
2 us and then let go, so the check holds at any corner, temperature and supply. It reads only
the bias's own supply current through a sense source and the labelled nets kick and vbc, since
device probes fail in an extracted block, and it prints 999 while kick is still above vdd/2
at the end of a run.

Gain network
------------

The string has 23 identical res_high_po units (5.73 um wide, l = 6.13 um, 420 ohm at tt),
grouped as 5/3, 4/3, 2, 5/2 and 15/2 units, so the gains are exactly 1, 2, 4 and 8 with the
heads included. The gain bench (extracted, ``signoff run signoff/pinion_gain.toml``) reads
-0.008, +0.014, +0.035 and +0.057 dB of error at tt for codes 0 to 3, against the nominal 0,
+0.02, +0.04 and +0.06 dB of the construction. Over the 30 mismatch samples of the same run the
code-3 error has a mean of 0.064 dB and a sigma of 0.030 dB.

The shunts hang on x behind the tap mux, so the mux resistance sits in series with them and
raises the noise gain. With the plan's 250 ohm mux this gave a noise gain of 9.46 at ss_cold.
We made each shunt switch a scaled copy of the mux switch, so it raises its shunt by the same
share as the mux and tracks it over corners. The rule that a shunt switch stays under 10% of
its shunt then caps the mux at about 140 ohm at ss_cold, so the mux NMOS devices are 180 um
wide. The shunt switches are 120 um (shunt A) and 240 um (shunt B), sized at the crossing
with slow transistors and low resistors, where the unit is smallest (see Corners and
crossings). The op bench reads 124 ohm for the mux and 6.6% for the larger shunt switch at
ss_cold.

The price is 1.1 to 1.5 pF on x, which lags the feedback factor by about 7 degrees at 10 MHz
at code 3. That is why code 3 has the lowest phase margin.

The unit resistor reads 353 ohm at ff_cold and 490 ohm at ss_hot (op bench). The plan's 400 to
480 ohm window can't be held by any length, because the kit's corner spread and temperature
coefficient are wider than that.

Noise
-----

``make breakdown`` (schematic) refers each device's output noise to the source, at 1 MHz, code 3 and 85 C
(nV/rtHz):

======================  =======  =====================
Group                   tt       ss at 1.62 V
======================  =======  =====================
Input pair              4.40     4.70
Gain network string     4.14     4.39
Stage-1 mirror          1.96     2.19
Stage-1 tail            0.68     0.70
Bias (pg_bias)          0.98     1.22
Bench vcm resistor      1.63     1.63
Mux and shunt switches  0.95     1.47
Stage 2                 0.65     0.74
Output stage            0.27     0.32
Total                   6.77     7.32
======================  =======  =====================

The total is what the noise row judges. It includes the bench's 100 ohm vcm resistor, which
the noise gain of 9 carries to the output, so the figure is about 0.2 nV/rtHz pessimistic for a
quiet reference. Stage 2 adds 0.7 nV/rtHz rather than the 0.1 nV/rtHz of the plan's nodal
model, which still leaves 2.7 nV/rtHz of margin at the worst corner. The PTAT tail lowered the
total by 0.46 nV/rtHz at ss and 85 C: the tail runs 10% higher there than before, and the
tail and bias no longer pass through the 11/4 um copy and its PMOS mirror, whose noise the
old tail carried.

Distortion
----------

The thd bench (extracted) at code 3, 1 MHz and 0.8 Vpp reads -83.0 dBc at tt (second harmonic
-83.6, third -92.5), -77.2 dBc at ss_cold and -89.0 dBc at ff_hot.

Two open-loop benches from ``make breakdown`` show where the distortion is made, each at
0.8 Vpp and 1 MHz into the real load (2 pF and the network), with a 0.2 Hz servo setting the dc
level:

* openloop23 drives o1 from a stiff source, so it measures stages 2 and 3 alone, with Cm2
  closing its local loop and Cm1 loading out. This is the plan's figure for review item 4.
* openloop drives the opamp's input, so stage 1 and the outer Miller loop through Cm1 are
  included.

==========================  =======================  =======================
THD (HD2, HD3) in dBc       tt                       ss_cold
==========================  =======================  =======================
Stages 2 and 3              -45.0 (-45.0, -68.8)     -42.6 (-42.6, -66.0)
Whole opamp, open loop      -45.7 (-49.0, -52.7)     -48.1 (-51.4, -58.2)
Closed loop, thd bench      -83.0 (-83.6, -92.5)     -77.2 (-78.6, -82.9)
==========================  =======================  =======================

Stages 2 and 3 meet the plan's -42 dBc at ss_cold with 0.6 dB to spare, and the distortion
there is almost all second harmonic. Closed loop (extracted), the row has 27 dB of margin at
ss_cold. The open-loop rows are schematic runs.

Power-down
----------

A patch that fires, listens and then waits switches its receive channel off between lines, so
pinion_gain has an en pin (high for on). pg_bias buffers en on vdd by two inverters into on
(high when on) and off, so the clamps see full rails even when en comes from logic on a lower
supply. With en low every current of the IP stops:

* In pg_bias, vbp is held at vdd, which turns off every PMOS copy (the mirror, the vbn and vbt
  copies, the cascode-bias source, and in pg_core the top source and Xnsrc). The core
  diode's gate vbc, vbn and vbt are held at vss, and so is kick, and the pull-up's gates sit
  on off, so neither the pull-up nor XMstart carries current.
* In pg_core, o1 is held at vdd, so stage 2 stops. gp and pb are held at vdd and gn and nb at
  vss, so the output pair and the floating class-AB pair turn off together. Clamping gp and gn
  alone would leave pb and nb at their running levels, and the floating pair would go on
  passing current between the two clamps.
* The output is not driven. The network keeps it near vcm and the input, so the ADC's input
  does not float.

Every clamp is a kit device (pfet_01v8 on the vdd side, nfet_01v8 on the vss side, L = 0.5 um),
and the reasons for the sizes come from a scratch deck at the five corners on the schematic:

=======  ===================  ===============================================================
Clamp    W/L (um)             Reason
=======  ===================  ===============================================================
gp       4/0.5                1.7 to 3.1 times the 48 to 81 uA that Xnf and Xpf pass from gp
                              to gn at the edge; a 2 um finger falls short at ss_cold and
                              ss_hot
pb       8/0.5, two fingers   pb carries more gate than gp; it reaches vdd - 0.3 V within
                              0.5 ns of gp, so Xpf's surge lasts about 2 ns
gn       2/0.5                3.4 to 7.5 times the edge current
nb       2/0.5                off rises before on falls, so nb is below 0.3 V within 1.6 ns
o1       4/0.5                charges the 8.2 pF on o1 to within 0.4 V of vdd in 4 to 20 ns
=======  ===================  ===============================================================

The supply averages 11.6 to 14.7 uA over the first microsecond after en falls, mostly Cm1
charging, and then falls to leakage. The ``power_down`` bench reads the supply current over
10 us from 20 us after en falls: 0.0084 uA at tt (1 uA row, 0.1 uA aimed at) and 1.71 uA at
ff_hot, the worst corner (10 uA row), extracted (``signoff run signoff/pinion_gain.toml``).
The ``power_down_breakdown`` bench (``make breakdown``, schematic) takes the leakage apart at
ff_hot, 1.67 uA in all:

==============================  ==========  ====================================================
Device                          Current     Note
==============================  ==========  ====================================================
Xpout                           1.23 uA     lvt, 135 um wide, with no gate drive
code inverters of pg_network    0.19 uA     four minimum devices of 95 nA each
XMclampgn, XMclampgp            71 nA each  each carries the leakage of the device it holds
Xpf                             71 nA
XMclampnb, Xnsrc                65 nA each  in series
pg_bias, all                    0.08 uA
==============================  ==========  ====================================================

When en rises the clamps let go and the bias starts as it does from the zero-current state:
kick rises through the pull-up, XMstart injects 9 to 26 uA, and kick falls back to a few
millivolts once the core runs (30 release runs after power-down of 20 ns to 20 us at the five
corners before XMcasp_pull went in, and 20 with it, schematic). The ``wake_up`` bench runs two copies of the IP from one source, one on
from the start and one held off for 25 us and then woken, and reads the last time after en's
edge at which their outputs differ by more than 8 mV (1% of 0.8 Vpp): 0.38 us (ff_hot) to
1.02 us (ss_cold), extracted, against the 5 us row and the 2 us aimed at. The run goes on
15 us past the edge, so a copy that never wakes still differs in the last 2 us and prints a
failure, and so does one that drew more than 10 uA before the edge. ``enable_ramp`` toggles
en three times during a 10 us supply ramp and leaves it low: the IP stays off at every corner
(``ramp_off`` row, 0.0026 to 1.71 uA, extracted).

With en high the clamps load nodes that are already heavy. Against the cells before en (the
schematic at the five corners), the largest changes are 0.008 degrees of phase margin (ff_hot,
18 dB), 0.007 MHz of bandwidth, 0.004 dBc of THD, 0.0001 nV/rtHz of noise, 0.0004 mW of power
and under 0.0001 dB of gain, far inside the 0.1 dB and 1 degree allowed. XMcasp_pull, added
after that comparison, is off whenever kick is low.

Layout
------

``make layout`` runs five scripts in Magic: ``layout/pg_core.tcl`` and ``layout/pg_bias.tcl``
draw the single-ended IP's two blocks, and ``layout/pinion_gain.tcl`` places them as one macro
and writes its LEF; ``layout/pg_fd_core.tcl`` and ``layout/pinion_gain_fd.tcl`` do the same
for the fully differential version (see Fully differential version). Each block is drawn in a folder of its own under ``build/layout``. pg_core.tcl draws
three regions, each a cell of its own from the kit's device generators, and then places them
and draws the wires between them on fixed tracks. Inside a region the wiring is local interconnect, metal 1 and metal 2.
Between regions it is metal 3, with the supply rails and two crossings on metal 4. Every net
that leaves a region ends on a labelled metal-3 pad.

.. image:: pinion_gain_layout.png

The macro as ``make layout_png`` draws it, pg_bias under pg_core. The regions of pg_core, from
the left:

* ``layout/network.tcl`` (cell pg_network, 120.5 x 75 um). The 30 res_high_po units sit in
  three rows of ten, all drawn alike and in the same direction, with a dummy unit at each end
  of every row. Rows 0 and 2 are point reflections of each other and row 1 is its own mirror,
  so the units of every segment pair up about the array's centre and a linear gradient moves
  every tap ratio alike. The two segments with an odd unit count (t0 to fb, shunt A) put their
  odd unit in the two centre places. Weighted by how much each unit moves its segment's
  resistance, three segments (in to t3, t3 to t2 and shunt B) still sit 5 to 7 um off the
  centre, which is about 0.006 dB of gain error for a gradient of 1e-4 per um. The tap mux and the shunt switches stand in three
  columns between the array and the right edge, so x is one metal-1 track from the shunt
  units through the mux to its pad, which faces the inverting input.
* ``layout/input.tcl`` (cell pg_input, 117.5 x 60 um). The pair is eight groups of 28 fingers
  of 5 um, ABBA over BAAB, with two-finger dummies at each row end and a p+ ring around it. The
  lower row is turned upside down so that both rows bring their gates to one channel, where
  the inn and inp tracks run out to the left. The tail (two rows of 31 fingers of 10 um
  sharing one gate plate, 59 for the tail and three for its diode on vbt) sits below the pair, and the PMOS mirror above it, its two
  devices interdigitated finger by finger in one well. The d1 and o1 buses are mirror
  images, but d1 also carries the mirror's gate bar, so it has 195 fF of wiring against
  176 fF on o1 (``signoff extract`` of the region).
* ``layout/drive.tcl`` (cells pg_second, pg_output and pg_miller). Each transistor cell has a
  PMOS row under vdd and an NMOS row over vss. The floating PMOS (well on gp) and the lower
  PMOS stack diode (well on pm) each have a well and tie of their own. The output devices sit
  next to the out pad. pg_miller holds the five Cm1 squares on three columns over two rows and
  Cm2 under the first column, all bottom plates in one metal-3 sheet on out, and sits above the
  output stage with its out pad under the output stage's top out pad.

Magic's full DRC and the kit's KLayout deck are clean, and LVS matches the schematic
(``signoff run signoff/pg_core.toml``). The core is 65,385 um2. The extraction holds 2,610 fF
of wiring capacitance (signoff's ``pg_core.wiring_fF``). Per net, from
``signoff extract signoff/pg_core.toml pg_core`` with the power-down clamps drawn:

========  ========  =================================================================
Net       Total     Where most of it is
========  ========  =================================================================
x         205 fF    the mux track and the wire to the pair, spread over many neighbours
o1        586 fF    374 fF to out, from the top-plate bus over the Cm1 sheet
gn        82 fF     29 fF to out, 28 fF to vss
gp        77 fF     mostly the floating PMOS's well on gp
out       545 fF    374 fF to o1 (above), 111 fF to vss from the bottom-plate sheet
========  ========  =================================================================

The 374 fF between o1 and out adds 4.5% to Cm1 and lowers the gain-bandwidth by as much. The
x node adds 0.2 pF to the 1.1 to 1.5 pF of the mux devices, against the 20 fF first estimated.

The three diode fingers of the tail are the first finger of the lower row and the pair
around one drain stripe of the upper row. A diode finger can't share a drain stripe with a
tail finger, so three fingers can't be placed as an exact mirror about the array's centre
line. This placement puts the diode's centroid on that line in x and about 2 um above the
rows' middle in y.

``layout/bias.tcl`` (cell pg_bias_devices, placed in pg_bias, 188.5 x 40 um) has
an NMOS row over the vss rail and a PMOS row under the vdd rail, with a channel of metal-1
tracks between them:

* The core is one row of five equal units of ten 10 um fingers in a p+ ring, A A B A A with
  the diode B in the middle and a dummy pair at each end. XMsense, the PMOS cascode leg's sink
  and XMstart sit beside it in the same ring, and XMncas, the vbn diode and the NMOS cascode
  leg to the right.
* XRsource lies on its side between two dummy strips whose ends are both on vss, so LVS drops
  them. The kit has no generator for a 2 um res_high_po, so it is the 2.85 um generator with
  its width limits set to 2 um. It extracts as w = 2, l = 13.8.
* The vbp diode and its three copies (core, vbn and vbt) are 31 interdigitated fingers in one
  well with a dummy pair at each end, and their three drain buses run straight into the
  cascodes above. Every cascode and the lower PMOS cascode-bias device has a well of its own
  tied to its source.
* The power-down devices sit past the cascode-bias legs: the vbp clamp and the two inverters'
  PMOS in the top row, and in the bottom row one NMOS of nine stripes on off (the on
  inverter's pull-down and the clamps of vbc, vbn, vbt and kick, each drain between two vss
  stripes), the off inverter's pull-down and XMcasp_pull. The bottom-row devices lie past the
  last PMOS, so no stub from below meets one from above in the channel.
* The ports vbt, vbn, vbp, off and on are metal-3 squares on the top edge, in the order of
  pg_core's ports above them, en is on the bottom edge, and the rails are metal 4. kick and
  vbc are labelled for the startup bench.

Magic's full DRC and the KLayout deck are clean, and LVS matches (``signoff run
signoff/pg_bias.toml``, which also runs the startup row on the extracted bias with pg_core as
its schematic).

``layout/pinion_gain.tcl`` reads both GDS files and places them with the macro's lower left
corner at 0, 0 (so the LEF reads ORIGIN 0 0), pg_bias under pg_core with its vbp port under
the core's. vbn and vbp run straight up on metal 3, and vbt, off and on cross the channel on
tracks that the script orders so that no line's run crosses another's rise. fb leaves the
core's left edge, rises on metal 4 up the left margin, crosses over the Miller arrays and
comes down the right margin to the out pin, so out never runs near the bias lines. vss and
vdd are metal-4 rails up the whole left and right edges, joined to both blocks' metal-4
rails. in, code0, code1 and en are metal-3 pins on the left edge (en on a metal-4 track under
pg_bias and over vcm's drop), out on the right edge, and vcm on the bottom edge, a straight
drop from the core's vcm port past pg_bias. The script gives every port its class and use
before ``lef write -hide`` (in, vcm, code0, code1 and en inputs, out an output, vdd power and
vss ground, both inout), so an integrator's flow reads each pin as it is meant. The macro is
390 x 242.24 um, 94,474 um2 as signoff measures it. The LEF obstructs every layer the macro
draws except at the pins, and the script adds a metal-5 obstruction over the core, so that no
wire of an integrator's runs over x or the Cm1 top plates. It stands 4 um back from each rail,
because OpenROAD's power-grid step stops a metal-5 strap about 3.6 um short of an
obstruction, and a strap that ends at the rail's edge gets no via.
``signoff run signoff/pinion_gain_macro.toml`` passes DRC, LVS of the whole flattened macro
against the whole schematic, the LEF check, and the bandwidth row on the extracted macro:
8.23 MHz at ss_cold to 16.5 MHz at ff_cold. ``make integrate`` reads the kit's technology LEF
and the macro's LEF in OpenROAD, places the macro in a small floorplan with sky130_fd_sc_hd
buffers on code0, code1 and en, connects vdd and vss to a power grid of its own, and routes
every signal pin: 0 violations, every pin read with its direction and use, and 9 vias from
the grid on each supply rail.

Schematic against extracted
---------------------------

Each row at its worst corner, on the schematic without wire loads
(``signoff sim signoff/pinion_gain.toml BENCH --schematic --corner C``) and with both leaves
extracted (``signoff run signoff/pinion_gain.toml``).

=========================  =========  ==========  ==========
Row                        Corner     Schematic   Extracted
=========================  =========  ==========  ==========
Gain error, code 3 (dB)    ff_cold    0.0572      0.0572
Bandwidth (MHz)            ss_cold    8.36        8.23
Phase margin (deg)         ff_hot     66.7        65.1
THD (dBc)                  ss_cold    -77.0       -77.2
Noise at 85 C (nV/rtHz)    ss_hot     7.32        7.34
Power (mW)                 tt         1.542       1.542
Start-up (us)              ss_cold    1.83        2.06
Function (dB)              ff_cold    18.057      18.057
=========================  =========  ==========  ==========

The layout costs 1.5% of bandwidth and 1.6 degrees of phase margin. The first is mostly the
o1-to-out coupling above. The second comes from the capacitance added on x, d1 and gp; we did
not split it further. The drawn bias changes only the start-up: the zero-state start at
ss_cold takes 2.06 us with the bias extracted, in ``signoff/pg_bias.toml`` (core as its
schematic) and in ``signoff/pinion_gain.toml`` (core extracted) alike, against 1.83 us on the
schematic. With the core extracted, drawing the bias moved the bandwidth at ss_cold from 8.25
to 8.23 MHz and the worst phase margin from 65.16 to 65.10 degrees (``signoff sim`` of both
benches before pg_bias had its layout key, against the whole run after). The other rows were
not run with the bias alone as a schematic.

Corners and crossings
---------------------

Every row runs at five corners. With the PTAT tail the bandwidth is lowest at ss_cold
(8.23 MHz, extracted) and nearly the same at ss_hot (8.28 MHz), where it was 9.02 and 7.34 MHz
with the old bias, and highest at ff_cold (16.5 MHz). The 8 MHz stretch row is met at every
corner. The phase margin is lowest at ff_hot, code 3 (65.1 degrees, extracted), with ff_cold
close behind (65.7 degrees).

``make crossings`` runs each bench once at six crossings that the five corners leave out.
Every row of the specification, the bandwidth stretch row too, is met there. The results and
the one miss (the project's own headroom margin at ss with low resistors, 39.4 mV against
50 mV) are in ``crossings.rst``.

Model
-----

``model/pinion_gain_model.sv`` is the real-number model that an integrator simulates in place
of the transistors. The network sums vin and vout at x with the coefficients a_k and b_k of the
code, the opamp is a gain A0 about vcm followed by two poles, the second pole's rate is held
within the slew limits, and the output stops at the clip levels. It updates every 100 ps with
an exact exponential step for each pole. That step leads the continuous pole by half a step,
while x sees the previous step's vout, so the two cancel to within 0.01 degrees of loop phase
up to 50 MHz. It runs unchanged in Icarus and Verilator, which give the same bandwidth to
about 1e-15.

Two details differ from the plain equations. The clip acts on the first pole's state rather
than on vout, because clipping vout alone lets y1 wind up to A0 times the error, and the model
then took 2 us to leave a 1 us overload against 87 ns now. vout stays between the clip levels
just the same, since y2 only moves part of the way towards y1 on each step. The states start at
vcm, so a run begins at the quiescent point. With en low the opamp is off and no current
flows in the string beyond the tap, so vout sits at x, vcm + a_k/(1 - b_k) (vin - vcm), and the
states follow it. After en rises the model holds that level for WAKE_TIME and then runs its
equations from it, and idd is IDD whenever en is high.

``benches/model.tcl`` is the command bench ``model``. At each corner it runs five decks on
pg_core's own ports, pg_core and pg_bias being their extracted subcircuits:

* The loop gain at code 3 by Middlebrook injection between out and fb, with ``in`` held at
  vcm by an ideal source, from 1 Hz to 1 GHz. T0 = A0 b_3 is its first point.
* a_k and b_k of every code from two 1 Hz small-signal runs of the closed loop with x
  observed, one driving the input and one a source in series between out and fb. In closed
  loop x hardly moves, so a DC difference would be limited by the solver's tolerance. a_k/b_k
  comes out at 1, 2, 4 and 8 and agrees with the transistors' closed-loop gain within 0.06%,
  and 1/b_k is 9.00 to 9.05.
* The slew limits from a 1 V output step at code 0, as the steepest slope on each edge. A
  step half as large is 1.4 to 1.7 times less steep, not 2, so the output partly slews.
* The clip levels from a DC sweep of the input at code 3, far beyond the linear range.
* WAKE_TIME from the wake-up bench's own deck and figures (0.38 to 1.02 us over the corners),
  and IDD from the loop run's operating point (0.63 to 1.18 mA).

It then writes ``model_params.svh``, builds the model in both simulators in its own run folder,
finds the model's -3 dB frequency at code 3 by sine tones referred to a 100 kHz tone, runs the
bandwidth deck on the same netlist and prints the larger error as ``bw_error_pct``.

w1 and w2 make the two-pole loop equal to the measured one, in magnitude and phase, at one
level of \|T|. The nested-Miller loop keeps falling at about 20 dB a decade up to 80 MHz while
its phase drops from -95 to -150 degrees between 3 and 30 MHz, because its second and third
poles form a complex pair near 60 MHz. No two-pole loop follows both, so the closed loop comes
out right only if the match is made near the frequency where the closed loop is 3 dB down. The
level is taken from the measured phase margin: it is the \|T| at which a two-pole loop with that
margin has its closed loop 3 dB down, 0.71 at 75 degrees and 0.62 at 69 degrees
(``fit::closed_loop_level``). The fit went through four attempts, each run at every corner
with the model bench on the extracted core:

1. w1 at the -3 dB point of \|T| and w2 from the phase at the unity crossing, as first planned.
   The model crossed unity 3.2 to 4.7% below the measured loop at every corner, so it was not
   carried further.
2. w1 and w2 solved together at the unity crossing (magnitude 1 and the measured phase).
   Errors of 6.6, 5.8, 8.3, 4.3 and 10.5% at tt, ss_cold, ff_hot, ss_hot and ff_cold, so the
   row failed at ff_cold. The model's closed loop fell low in every case, because its \|T|
   drops below the measured one above the crossing (0.8 dB low at 14 MHz at tt).
3. The same solution at a fixed \|T| = 1/sqrt(2). Errors of 1.4, 0.9, 2.6, 0.02 and 4.3%, but
   10.5% at tt with the bias-resistor fault below, where the margin falls to 69 degrees. A
   fixed level suits only loops with about 75 degrees of margin.
4. The same solution at the level of the measured margin. This is the committed fit.

The closed loop computed from the measured T alone, -(a/b) T/(1 + T), comes 1.0 to 2.1% below
the transistors' bandwidth, which is the feedforward through the network that no model of this
form holds. Figures of the fourth fit with the PTAT tail (``signoff run
signoff/pinion_gain.toml``, model bench logs, both leaves extracted):

::

                              tt      ss_cold  ff_hot   ss_hot   ff_cold
    Transistors (MHz)         11.44   8.23     16.45    8.28     16.51
    Model, both (MHz)         11.21   8.14     15.76    8.17     15.96
    Error (%)                 2.04    1.10     4.17     1.33     3.34
    Phase margin, in held (deg) 74.7  76.5     72.5     75.9     73.1
    T0 (dB)                   65.7    66.2     61.7     64.7     66.4
    Pole 1 (kHz)              4.32    3.08     9.30     3.64     5.56
    Pole 2 (MHz)              27.5    24.4     30.4     22.8     33.2
    Matched at (MHz)          10.96   8.03     15.18    8.03     15.46
    Slew rise/fall (V/us)     45/45   37/30    60/59    37/35    55/57

The aim of 3% is missed at ff_hot and ff_cold, where the margin is lowest and the feedforward
largest. With the old bias the errors were 1.75, 1.42, 2.40, 0.98 and 3.32%, and the PTAT
tail raised ff_hot's bandwidth from 13.4 to 16.5 MHz and lowered its margin.
The model's own step never reaches its slew limit, because its linear step is already slower
at the start than the transistors' (``step.png`` in the datasheet), so the model's printed
slew figures (37 V/us at tt) are below the fitted limits.

The planted fault that halves the length of pg_bias's source resistor
(``tests/faults/bias_resistor_half_length.patch``, the same slip in the schematic and in
``layout/bias.tcl``) is caught by the power row, 2.84 mW at tt against 2.5 mW (the faults
check of ``signoff run signoff/pinion_gain.toml``, on the extracted patched bias). The bias
current about doubles, because the core runs in weak inversion, where the current goes as
1/R. One run of the model bench at tt on a patched copy with its layout redrawn moved the model
as follows:

::

                              Product  With the fault
    Pole 1 (kHz)              4.32     8.39
    Pole 2 (MHz)              27.5     28.8
    Loop crossover (MHz)      7.73     13.90
    Phase margin (deg)        74.7     66.6
    Slew rise/fall (V/us)     45/45    83/85
    Transistor bandwidth (MHz) 11.44   27.56
    Model error (%)           2.04     9.25

The model follows the faulty circuit to 9.3%, inside the 10% limit, while the power row
catches the fault. The margin is thin: the PTAT tail doubles with the bias, so the fault now
moves the loop further than with the old bias (6.35% then).

Fully differential version
--------------------------

pinion_gain_fd puts two single-ended chains (pg_second and pg_output, each with its own Cm1
and Cm2) behind one differential first stage, pg_fd_input, and closes each through its own
pg_network: network A from inp ends on fbn and taps to xp, network B from inn ends on fbp and
taps to xn, so outp - outn = +G (inp - inn). pg_fd_core is drawn (see Floorplan and symmetry
below), and the rows of ``signoff run signoff/pinion_gain_fd.toml`` run on the extractions of
pg_fd_core and pg_bias (SIGNOFF PASS). A figure below is from that run unless it names
another; the breakdowns come from ``make breakdown`` on the schematic, and a DC current or
voltage is the same on the schematic, since the extraction adds capacitance only.

First stage. The tail is 60 fingers of 10/2 um (350 uA at tt), mirrored from three fingers
on vbt as in pg_input, and the pair is pg_input's, 560/0.5 um a side. Each side's PMOS load
has two parts. The fixed part, 136/2 um, carries 85% of the half tail (148.75 uA at tt); it
is mirrored from a replica half: three more tail fingers under a 55/0.5 um device whose gate
sits on vcm, so the replica tail sees the main tail's drain voltage, into a 16/2 um PMOS
diode. The fixed part then tracks the tail at every corner by construction, which is what
row 31 of the design review asks. The variable part, 12/2 um on cmc, carries the remaining
26.25 uA at balance.

The common-mode loop. pg_cmfb senses fbp and fbn, not outp and outn, through two 64 kohm
res_high_po resistors (w = 1, l = 196 um), ten times the network's load on an output, each
with a 5 x 5 um MIM across it. The common mode cms drives two paths into cmc. The fast path
is a 3/0.5 um pair on four tail fingers (23 uA) whose sense side drains into the cmc diode,
8/2 um, mirrored 1.5 times into each variable load: a common-mode transconductance near
gm1/30, where the plan asks for gm1/18 or less. The slow path is an operational
transconductance amplifier of 1/16 um devices on 0.9 uA behind a 100 kohm isolation
resistor that integrates the error on 0.2 pF (trim) and pulls up to 6 uA more from the cmc
diode through a 2/8 um device. The common-mode loop runs through the fast path and all three
stages, and the Miller capacitors compensate it as they compensate the differential loop.
The ``fd_cmfb_poles`` bench (``make breakdown``, schematic, codes 0 and 3 at the five
corners) reads the path at the common-mode crossover; the two crossovers are the extracted
``fd_loop`` and ``fd_cmloop`` runs at every code:

===========================================  =========  =========
Figure                                       least      greatest
===========================================  =========  =========
Common-mode crossover, ``fd_cmloop`` (MHz)   1.33       2.33
Differential crossover, ``fd_loop`` (MHz)    6.19       14.2
Common-mode crossover, schematic (MHz)       1.50       2.63
Sense node cms, lag (deg)                    1.77       2.04
Sense pole, multiple of the crossover        28.1       32.4
Error amplifier's own pole, multiple         20.4       45.1
Integrating path's zero (kHz)                245        564
Whole path from cms to cmc, lag (deg)        12.6       17.0
===========================================  =========  =========

The common-mode crossover is 0.16 to 0.22 of the differential one at each corner and code
(half or below in the plan), and each CMFB pole is 20 times the crossover or more (10 in row
30 of the design review). The split of the error amplifier's lag into its pole and the
integrating zero takes tan(lag) = fz/f + f/fp at the crossover and four times above it. The
zero sits 3.9 (ff_cold) to 5.5 times (ss_hot) under the common-mode crossover: the
integrating capacitor went from 1.2 pF to 0.2 pF for the wake-up (see Power-down of the fully
differential version), which moved the zero from 40 to 105 kHz up to 245 to 564 kHz and
lowered the worst common-mode phase margin from 79.3 degrees (schematic, 1.2 pF) to 68.6
degrees on the extraction (ss_cold, code 0), 13.6 degrees over the 55-degree row. The differential margin is 65.1 degrees at worst (ff_hot,
18 dB).

Where the output common mode comes from. At idle each o1 is pinned, because stage 2 must sink
exactly its top source's current, so the loads must carry exactly half the tail. The fixed
part follows the tail through the replica, so only its mismatch and the 15% left to the
variable part are to be made up through cmc. Without the slow path the remaining gap over the
fast path's transconductance would be the common-mode error; with it, trim moves until the
fast pair's input is balanced, and what is left is the integrating amplifier's own offset. The
output common mode is 0.29 mV (ff_hot) to 3.0 mV (ss_hot) from vcm at the corners and at most
5.09 mV over the 30 mismatch samples at tt (``output_cm`` rows, limit 20 mV).

Operating point. Newton's method does not find the operating point of the balanced loop, whose
integrating path leaves a DC gain near 1e8: neither gmin nor source stepping converges. The
configuration therefore starts every bench from ngspice's transient operating point alone,
``optran 0 0 0 100n 40u 0`` in ``[spice]``, with the failing gmin and source steps skipped;
signoff's note on each bench says that the point came from the transient. ngspice's default
10 us left trim unsettled at ss_cold; on the schematic a 40 us start lands within 0.01 mV of
a 100 us one in the output common mode, and a 20 us start 0.17 mV off. The ``fd_rejection``
bench reads the output common mode from that point, and ``fd_startup``, which ramps the supply
from 0 V, settles to within 20 mV of vcm 3.41 us after the ramp at most (ss_cold).

Run time. On the extraction each transient operating point takes about 5 s at tt, and a deck
that runs ``op`` before its ``ac`` pays it twice, since ngspice redoes it for every analysis.
The whole fully differential run took about 15 minutes on 8 cores with ngspice's default
solver, most of it in the 300 runs of the gain, rejection and loop benches and in the five
wake-up runs of about 4.5 minutes each. Every deck but the two noise decks now runs on KLU
(``.options klu``), which gave the same figures to five digits in a run of the thd, loop,
common-mode loop, rejection and startup decks, a quarter to a third faster. The wake-up row
stands first in the configuration, because signoff starts its runs in the order of the rows
that use them, and the wake-up runs, started last, had left most cores idle at the end.

Noise by block. The first stage is the single-ended one, so its pair gives the same 4.4 nV/rtHz
at tt; the two networks are uncorrelated and each is referred to half the differential input,
so they give the single-ended network's figure times 1.41; the tail, the bias and vcm's source
resistor move both legs alike and drop out. The ``fd_noise_breakdown`` and ``noise_breakdown``
runs at 85 C (schematic), in nV/rtHz at the input:

======================  =========  ===========  =========  ===========
Group                   tt, SE     tt, FD       ss, SE     ss, FD
======================  =========  ===========  =========  ===========
Input pair              4.40       4.36         4.70       4.66
Stage-1 loads           1.96       1.82         2.19       2.04
Stage-1 tail            0.68       0            0.70       0
Stage 2                 0.65       0.83         0.74       0.97
Output stage            0.27       0.35         0.32       0.42
Network strings         4.14       5.86         4.39       6.21
Network switches        0.95       1.35         1.47       2.08
Bias                    0.98       0            1.22       0
vcm's 100 ohm source    1.63       0            1.63       0
CMFB                    --         0.0003       --         0.0003
Total                   6.77       7.70         7.32       8.37
======================  =========  ===========  =========  ===========

(ss is ss_cold's process and supply at 85 C; a 0 is below 1e-9 nV/rtHz.) The total is within
the 8.1 nV/rtHz of the plan's budget at tt and the 8.5 aimed at, and under the 10 nV/rtHz row at
every corner: the noise row reads 7.70 at tt and 8.37 nV/rtHz at ss_cold and ss_hot on the
extraction.

Power. The IP draws 1.341 mA at tt, 2.41 mW (``power`` row, limit 2.5 mW), against the 2.2 mW
aimed at: each side reuses pg_output as it is, idling at 268 uA against the 220 uA of the
plan's budget, for 96 uA more than the plan. The tail takes 350 uA, the replica 17.5 uA, the
fast CMFB path 23 uA and its slow path 1 uA. Bringing the output stage to 220 uA a side means a
pg_output of the fully differential version's own, which is not drawn. At ss_cold pg_output
idles at 179 uA (pg_margins op run, schematic), above the 145 uA that the plan's row 32
budgets for THD there, and the THD row reads -65.1 dBc at ss_cold on the extraction, against
-71.4 dBc on the schematic with its wire-load estimates; what moved it by 6 dB has not been
traced, and the row's -50 dBc limit and -60 dBc stretch are met.

Power-down of the fully differential version
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

en reaches pinion_gain_fd after code1 and goes to pg_bias, whose two inverters make on and off
and whose clamps hold its lines as in the single-ended IP. In pg_fd_core the clamps are kit
devices at L = 0.5 um, each with the reason for its size in its cell:

==============  ==============  =========  ================================================
Clamp           Device          W/L (um)   What it holds
==============  ==============  =========  ================================================
XMclampo1p, n   pfet_01v8       4/0.5      o1p and o1n at vdd, so both second stages are off
pg_output's     as single-ended            gp, gn, pb and nb of each output stage
XMclamptrim     nfet_01v8       1/0.5      trim at vss, so Xtrim passes nothing
XMcutslow       pfet_01v8       2/0.5      cuts the slow path's PMOS from vdd
==============  ==============  =========  ================================================

trim is held at vss rather than left floating: a floating trim drifts about 0.1 mV/us at 85 C
(finding 38 of the review), so after a long power-down it would wake from anywhere; held low,
every wake-up starts from one state, with the fast path carrying the whole variable load and
the integrating path charging trim back from the error. With trim at vss the slow pair's
gates, still near vcm, would pass 0.7 uA at tt from Xslowdiode through Xslowref into the
clamp, and Xslowmirror as much again (1.42 uA in all at tt, fd_power_down on the schematic). XMcutslow takes
the slow path's PMOS off vdd in power-down, and in operation drops 4 to 6 mV.

The wake-up is set by how fast the integrating path brings trim back. With the 1.2 pF of the
first design the start-up from trim low (``fd_startup``, run first, as the review asks) took
5.71 us at ss_cold and 5.49 us at ss_hot, and the wake-up 6.23 and 5.81 us (schematic), past
the 5 us row. The capacitor was cut in steps to 0.2 pF, which trades the common-mode phase
margin for speed (0.4 and 0.3 pF were tried on the way):

===========  =======================  =======================  ======================
Cslow        start-up, ss_cold and    wake-up, ss_cold and     CM margin, worst (deg)
             ss_hot (us)              ss_hot (us)
===========  =======================  =======================  ======================
1.2 pF       5.71, 5.49               6.23, 5.81               79.3
0.2 pF       2.71, 1.45               2.28, 2.00               about 70
===========  =======================  =======================  ======================

(schematic: ``signoff sim signoff/pinion_gain_fd.toml`` with ``--schematic``, the fd_startup,
fd_wake_up and fd_cmloop benches). On the extraction, in ``signoff run
signoff/pinion_gain_fd.toml``, the rows read:

* ``power_down``: 0.0137 uA at tt (limit 1 uA, aim 0.1 uA); ``power_down_corners``: 3.34 uA at
  ff_hot at most (limit 10 uA), about twice the single-ended IP's 1.7 uA there, with two
  output stages.
* ``ramp_off``: 3.34 uA at ff_hot at most, after en was toggled in the supply ramp and left low.
* ``wake_up``: 2.02 us at tt, 2.52 at ss_cold, 1.68 at ff_hot, 2.22 at ss_hot and 1.62 us at
  ff_cold (limit 5 us, aim 2 us, missed at ss_cold and ss_hot), from en's rising edge until
  the differential output follows an always-on copy within 8 mV and the output common mode is
  within 20 mV of vcm for good. The extraction adds 0.2 to 0.5 us to the schematic's figures.

The planted fault ``trim_hold_left_out`` leaves XMclamptrim's drain on a net of its own in the
schematic and in ``layout/cmfb.tcl``; trim then droops from its running level (0.89 to 0.80 V
on the schematic), Xtrim stays on and the power_down row reads 5.49 uA at tt on the extraction
(4.10 uA on the schematic). An o1 clamp left off was not chosen as the fault, because the loads
lift a free o1 to vdd within a microsecond anyway (finding 41).

Floorplan and symmetry
~~~~~~~~~~~~~~~~~~~~~~

.. image:: pinion_gain_fd_layout.png

The macro as ``make layout_png`` draws it. ``layout/pg_fd_core.tcl`` draws the core, 401.5 x
212.04 um (85,134 um2, signoff's area figure), from the region scripts: the networks, stage 2,
the output stage and the Miller array of ``network.tcl`` and ``drive.tcl`` twice, the first
stage of ``fd_input.tcl`` and the common-mode loop of ``cmfb.tcl``. The two halves are mirror
images about the pair's centre line: side p (network A, the drive rows and the Miller array
of outp) on the right, side n on the left, and every wire of a half is written once as a
distance from the centre line. From the bottom:

* The networks at the outer corners, each turned so that its x faces the pair, and between
  them the first stage (``layout/fd_input.tcl``, 121 x 75.5 um) with xp and xn level with the
  networks' x.
* A band over the networks: the vdd rail, eight metal-4 tracks each shared by both halves
  (code1, fbp, code0, fbn, vbp, vbn, off, on), so that fbp and fbn each run between two static
  lines, and the vss rail of the drive rows.
* Stage 2 and the output stage of each side on the band, the second vdd rail, and each side's
  Miller array (five Cm1 units and Cm2, one unit size each, as in pg_core) over its output
  stage.
* pg_cmfb (``layout/cmfb.tcl``, 59.53 x 55.5 um) over the first stage between the two drive
  rows, with the upper vdd rail stepping up over it. The bias lines come down in columns
  beside it from pg_bias, which the macro places above, turned upside down between the two
  Miller arrays.

The two vss rails and the two vdd rails are each joined across the core on metal 5, so the
core is whole without the macro's rails.

First stage. The pair is pg_input's common-centroid array (eight groups of 28 fingers, ABBA
over BAAB), drawn by the same procedures as the single-ended stage. The tail is two rows of
10/2 um fingers, 31 and 35, because the tail diode and the replica tail each have three fingers,
which can't balance in two rows of 33. The fixed loads, the variable loads and the replica
diode share one array of 4/2 um fingers in two rows of 41 with dummies at the ends: one row
of 82 would be twice the pair's width. Each row is its own mirror image with p and n
exchanged, and the replica diode takes the fingers either side of the middle of both rows.
The script prints each device's centroid (x from the region's left edge, y from its bottom,
in um):

=====================  =======  =======
Devices                x        y
=====================  =======  =======
Xpairp, Xpairn         60.500   47.080
Xloadp, Xloadn         60.500   64.860
Xvarp, Xvarn           60.500   63.660
Xrdiode                60.500   64.860
Xtaild (tail diode)    60.500   19.317
Xrtail (replica tail)  60.500   23.410
=====================  =======  =======

Every pair of devices shares its centroid, and every centroid sits on the centre line.

pg_cmfb. The two 64 kohm sense resistors are four 49 um segments each, drawn as
D A B A B A B A B D with a dummy at each end, and their two MIMs alike side by side. cms,
cmslow and trim stay inside pg_cmfb, over the first stage's tail and away from the o1 and
out wires: signoff's extraction of pg_fd_core holds no coupling capacitance from any of the
three to o1p, o1n, outp or outn. The extracted sense resistors are 1.8% longer than the
schematic's (65.19 kohm) and the isolation resistor 2.7%, since the extraction counts the
segments' heads, and LVS matches them.

Symmetry. A capacitance-only extraction leaves the DC point unchanged, so the output
common-mode rows cannot see a layout asymmetry. ``make symmetry`` (inside ``make test``)
extracts pg_fd_core with ``signoff extract`` and ``layout/symmetry.tcl`` sums the capacitance
of each mirrored pair of nets, failing a pair that differs by more than 2% or 2 fF, whichever
is larger (its own tests in ``tests/symmetry_cases.tcl`` include an asymmetric netlist and a
missing and a garbled one). The sense resistors' outer ends are fbp and fbn; their inner ends
are the one net cms.

===========================  ===========  ===========  =============
Pair                         side p (fF)  side n (fF)  allowed (fF)
===========================  ===========  ===========  =============
xp, xn                       205.79       206.08       4.12
o1p, o1n                     643.41       644.38       12.89
gnp, gnn                     79.66        79.66        2.00
gpp, gpn                     77.44        77.44        2.00
pb of the output stages      36.86        36.86        2.00
nb of the output stages      32.12        32.12        2.00
outp, outn                   542.67       542.69       10.85
fbp, fbn                     112.01       111.44       2.24
===========================  ===========  ===========  =============

The macro. ``layout/pinion_gain_fd.tcl`` places the drawn pg_bias and pg_fd_core as the
single-ended macro does, with the procedures both share in ``layout/macro.tcl``: the lower
left corner at 0, 0; vss and vdd as metal-4 rails up the whole left and right edges; inn,
outn, code0 and code1 on the left edge, inp and outp on the right, vcm on the bottom edge and
en on the top; every pin with its direction and use; metal 5 obstructed over the core 4 um
back from each rail. fbp and fbn are tied to outp and outn up the margins. The macro is 411.5
x 218.04 um, 89,723 um2 by signoff's area figure: under the budget of 94,474 um2 (the
single-ended macro) and over the 75,000 um2 aimed at. pg_bias sits in the notch between the
two Miller arrays, so the macro is smaller than the two blocks' outlines added (92,674 um2).
The core's width is set by its bottom row, the two networks (120.5 um each) and the first
stage (121 um) side by side.
``signoff run signoff/pinion_gain_fd_macro.toml`` passes DRC, LVS of the flattened macro, the
LEF check and the bandwidth row on the extracted macro (8.54 MHz at ss_cold to 17.5 MHz), and
``signoff run signoff/pg_fd_core.toml`` the core alone (8.71 to 17.4 MHz, pg_bias as its
schematic). ``make integrate`` places the macro in OpenROAD as it does the single-ended one:
10 of 10 pins read with their direction and use, 8 vias from the grid on each supply rail and
0 violations.

Design failures met on the way:

* The output common mode read -21 mV on one mismatch sample. The fixed loads carried 90% of
  the half tail, which left the integrating path only 4.4 uA of range the other way. The fixed
  part was cut to 85%, and the variable part carries the other 15%.
* The output common mode was -4.6 to -7.4 mV from vcm at every corner without mismatch: the
  integrating amplifier's PMOS mirror worked at unequal drain voltages, its diode side against
  trim at the other. Its pair and mirror were lengthened (then 16/4 and 1/16 um); the output
  common mode at the corners is now 3.0 mV or less.
* The sense pole sat at 12 MHz, 4.9 times the common-mode crossover, because the sense node
  carried the integrating pair's gate as well as the fast pair's behind 80 kohm. The sense
  resistors went to 64 kohm, the fast pair to 3/0.5 um with the common-mode transconductance
  lowered to gm1/30, and the integrating pair moved behind a 100 kohm isolation resistor; the
  sense pole is now 28 times the crossover or more.
* No DC operating point: Newton, gmin stepping and source stepping all failed once the
  integrating path was in, and ngspice's default 10 us transient operating point left trim
  unsettled at ss_cold, 44 mV of output common mode. The transient operating point runs for
  40 us, with the failing steps skipped.
* Start-up took 11 to 15 us at ss_cold. The integrator wound up after power-up: trim started
  at a rail and slewed at 0.1 V/us on the integrating path's current before the loads met the
  half tail. The fast path moved onto four tail fingers, enough to pull the loads to the half
  tail with trim still low, and the integrating pair went to strong inversion at 1/16 um on
  0.9 uA with a 2/8 um trim device.
* Wake-up took 6.23 us at ss_cold and 5.81 us at ss_hot with trim held low, past the 5 us row:
  the integrating path charged 1.2 pF from the error alone. Cslow went to 0.2 pF (table
  above); the wake-up is now 2.52 us at ss_cold on the extraction.
* The supply current with en low read 1.42 uA at tt on the schematic with trim clamped: the
  slow pair's gates, still near vcm, passed current from its PMOS into the clamp. XMcutslow cuts
  that PMOS from vdd in power-down; 0.0137 uA at tt now.
* The first drawing of the core shorted o1 to vdd where the upper vdd rail steps up over
  pg_cmfb; LVS found it, and the step was moved clear of o1's wire.
* The metal-5 links between the rails had no cut: a via4 drawn 1 um square is under Magic's
  1.18 um minimum for a via4 contact, so Magic painted no cut and LVS found the rails apart.
  The links' via4 is painted 1.2 um square.
* vcm's metal-4 riser up to pg_cmfb crossed the band's metal-4 rails. It now switches to
  metal 3 below the band and passes under them.
* The core's two vdd rails, and its two vss rails, met only in the macro's edge rails, so
  pg_fd_core alone was not whole for its own LVS. Both pairs of rails are joined across the
  core on metal 5.
* ``make symmetry`` failed fbp and fbn by 4.07 fF: fbp ran beside the vdd rail and fbn beside
  code1, different neighbours. The band's track order puts each between two static tracks now
  (0.58 fF apart, 2.24 allowed).
* The macro drew metal 4 1.5 um and metal 3 0.4 um past its left edge: pg_bias's vss strip and
  the code pins' stubs were wires whose end caps overhang their end points. Signoff's LEF check
  passed, and the area figure counted the 1.5 um. Both are drawn as rectangles from the edge,
  and each macro script now stops when anything is drawn past the outline it gives the LEF
  (``macro::check_outline``).
* In the first region script of pg_cmfb, setting Magic's DRC style to ``drc(full)`` before
  ``gds write`` dropped the res_high_po marker layer (RPM) from the GDS, so the resistors
  would not have extracted as res_high_po. The script no longer sets the style.

Where the design departs from the plan
--------------------------------------

* The bias draws 83.6 uA at tt rather than 40 uA (startup bench, extracted): the cascodes
  and their legs take 5 uA, the vbn leg 20 uA, and 17.5 uA goes to the tail diode in pg_core
  (see Bias).
* The input tail is 340 uA at tt rather than 330 uA, so that ss_cold keeps 8.2 MHz of
  bandwidth with a tail that falls at cold.
* The output stage idles at 268 uA at tt rather than 250 uA, so that ss_cold keeps 179 uA
  (at least 170 uA).
* The whole IP draws 0.86 mA at tt (1.54 mW from the power bench), against the 0.8 mA budget,
  inside the 1.8 mW aimed at for the PTAT bias and well inside the 2.5 mW limit.
* Cm1 is 8.2 pF and Cm2 0.46 pF, against about 9 pF and 1 pF in the plan.
* The mux is about 124 ohm at ss_cold rather than up to 250 ohm (see Gain network).
* The extracted phase margin is 65.1 degrees at ff_hot and 64.9 degrees at the crossing with
  slow transistors, 85 C and low passives (``crossings.rst``), at the 65-degree budget.
* The 18 dB bandwidth spreads 2.01 times over the corners (extracted), against an aim of 2.0
  (see Bias).
* The model's two poles are matched to the loop at the closed-loop level of its margin, not at
  the unity crossing, and its clip acts on the first pole's state (see Model).
* The wake-up bench takes a copy as never off when it draws more than 10 uA before its edge,
  the power-down limit that holds at every corner, where the plan names the power-down limit
  (1 uA at tt). The pull-up is cut by its own gates on off rather than by a device in series.
* The fully differential version draws 2.41 mW at tt against the 2.2 mW aimed at, because
  each side reuses pg_output at 268 uA; its common-mode loop uses both of the plan's remedies,
  loads that track the tail and an integrating path (see Fully differential version).
* Its wake-up is 2.52 us at ss_cold and 2.22 us at ss_hot (extracted) against the 2 us aimed
  at, and its macro 411.5 x 218.04 um against the 0.075 mm2 aimed at.
* Its first stage's fixed loads, variable loads and replica diode are one array in two rows
  of 41 fingers, each row its own mirror image, rather than one row, which would be twice the
  pair's width.
* Its integrating zero sits 3.9 to 5.5 times under the common-mode crossover, where the plan
  suggested 0.4 pF with the zero near a decade under; 0.2 pF was taken for a quicker wake-up,
  nearer the 2 us aimed at, at 68.6 degrees of common-mode margin.

Design failures met on the way
------------------------------

Each entry gives what failed, why, and what fixed it.

* Bias branches unequal by 12% at tt. The copy device ran at 1.25 V of Vds against 0.58 V on
  the diode. A level shift fixed tt only, so both sides of the core got cascodes.
* Bias start-up slow after the cascodes went in. From the zero-current state at ss_cold it sat
  about 1 us half on, because a wide sense device switched start-up off at 1.4 uA, before the
  cascode gates had charged from their sub-uA legs. The sense device was cut to w = 1 um, so
  start-up stays on until the core carries 3 to 8 uA.
* Bias always-on pull-up too large. A single 0.42/8 pfet_01v8 drew 1.4 uA permanently. Two
  0.42/20 devices in series draw 0.15 to 0.42 uA.
* Bias current 36 to 39 uA with the first resistor. With the core partly in moderate
  inversion the current falls only about as 1/R^1.1, so the resistor was sized from
  simulation (l = 17 um).
* Tail at 400 uA instead of 330 uA. The vbn copy and the PMOS copy ran at much higher Vds than
  their diodes. The copies and the tail moved to L = 2 um and were resized.
* Output quiescent current 416 uA with the planned ratios. The floating pair split unevenly and
  L = 0.35 um output devices have strong DIBL at 0.9 V. The output devices moved to L = 0.5 um
  and the ratios were set by simulation.
* Output quiescent current only 113 to 131 uA at ss_cold with 250 uA at tt. In weak inversion
  the translinear loop makes the quiescent current follow the square of the stack current,
  and the stack mirrors lost current at low Vds. The floating pair and its diodes went to
  L = 1 um and the PMOS stack sink to L = 4 um.
* Gain-bandwidth of 45 to 48 MHz at ss_cold. The tail kept only 66% of its tt current there.
  The L = 4 um reference copy raised that to 82%. (The PTAT tail reference replaced that copy
  later, see Bias.)
* gm2/Cm2 of 2 pi x 76 MHz at tt with 0.76 pF. Matching stage 2 to the mirror's current density
  limits gm2 to 0.37 mS, so Cm2 was cut to 0.55 pF.
* Noise gain up to 9.46 at ss_cold. The mux resistance is in series with the shunts. The shunt
  switches became scaled copies of the mux switch (see Gain network).
* First mux too wide. 240 um NMOS switches put 1.6 to 2.1 pF on x. They were cut to 180 um.
* The startup bench read "not settled" at tt from the zero-current state. The sense current
  rang by 1.7% from one time step to the next once the clamps opened, which is trapezoidal
  integration ringing and not the circuit. The bench now uses Gear integration.
* The op bench printed a margin of 20 V. A loop that printed the branch currents reused the
  variable that held the smallest margin. Fixed, and the tests now check the op figures with the
  smallest margin first and last.
* The stages-2-and-3 bench first solved its operating point with o1 at -89 V. Its servo was an
  unlimited gain of 100, which let Newton settle on a state with both stages off. The
  operating-point check of the figures script refused the run. The servo is now limited to
  0.4 V around vcm.
* The startup figure read 999 at ss and 85 C and at ff and -20 C, where the bias starts
  cleanly, and stopped with an error at a new corner. It compared the final current with
  constants keyed by corner name. The reference now comes from an on-state run in the same
  deck.
* The larger shunt switch reached 11.7% of its shunt at the crossing with slow transistors,
  -20 C and low resistors, where the unit is 352 ohm. Both shunt switches were widened by a
  third.
* Phase margin fell from 66.2 to 64.7 degrees at ff_cold, code 3, once the extracted core
  replaced the schematic (Cm2 at 0.55 pF). On the schematic, a 22% smaller Cm2 gave 1.3
  degrees for 2.3% of bandwidth at ss_hot, and a 5% larger Cm1 gave 1.1 degrees for 6.4%. Cm2
  went to a 15 um square (0.46 pF), which gave 65.7 degrees extracted for 1.9% of bandwidth
  (7.48 to 7.34 MHz at ss_hot).
* The first Miller capacitors were written with the top plate on out. The kit's netgen setup
  does not permute a MIM's pins, so LVS would have failed on all six units. The schematic now
  lists o1 and gn first, and the layout puts the metal-3 bottom plates on out.
* A deck that instanced pg_amp directly found no subcircuit. signoff supplies only the listed
  cells (pg_bias, pg_core), so a deck that uses a child of pg_core includes its files itself.

* Tail copied at equal L from vbn, and still far from PTAT at the fast corners. With the
  tail's reference made an L = 1 um copy of the vbn diode, the tail rose 26% from ss_cold to
  ss_hot, but read 526 uA at ff_hot against 379 uA at tt, because the copy sat at 1.1 to
  1.4 V of Vds against the diode's 0.55 V and its ratio followed the supply. The 18 dB
  bandwidth spread 2.4 times on the schematic. The tail's reference became a cascoded PMOS copy of the
  core current on its own port (vbt), and the tail now stays within 6% of the same multiple of
  the core current at every corner.
* The bias did not start from the supply ramp once vbn had its own diode (0.31 mW in the power
  bench). vbn was fed through a cascode whose gate, vcasp, waited for a sink on vbn, which
  waited for vbn: a second stable state at zero current that the injector into the core diode
  could not leave. The operating point found the on state, so only the transient showed it.
  The PMOS cascode leg's sink moved from vbn to the core diode.
* A sense device of 1 um on the weak-inversion core could not outpull the pull-up (row 25 of
  the design review). It became one 10 um finger of the core diode.
* The first macro put every block 2 um right and 18 um up from where the script meant. Magic's
  getcell places a cell's bounding box, not its origin, at the box, and pg_core's box starts
  at (-2, -18). The macro script now adds each block's own lower left corner.
* After the macro script had written its cells into the folder the blocks were drawn in, a
  fresh pg_core failed DRC with slivers in three device cells. Each drawing script loads its
  top cell from disk first, and with it any damaged cell left there. Each block is now drawn in
  a folder of its own, the macro reads the blocks' GDS files, and ``make layout`` starts from
  an empty folder.

Power-down and the macro in an integrator's flow met these:

* Wake-up took 2.48 us at ss_cold on the schematic, past the 2 us aimed at. In a long
  power-down at ss_cold the PMOS cascodes' sources sag to 0.86 V. When en rises they jump to
  vdd and drag vcasp, the cascodes' gate, to 2.04 V, above the 1.62 V supply, which holds the
  cascodes off until XMcasp_sink alone pulls it back, about 2 us. XMcasp_pull (nfet_01v8
  1/1 um) now pulls vcasp down while kick is high. Wake-up is 1.02 us at ss_cold (extracted),
  and the start from the zero-current state fell from 2.1 to 0.15 us there.
* The wake_up bench read "never off" at ff_hot, because the copy held off drew 1.67 uA against
  a check at 1 uA, the row that holds at tt. That current is leakage, mostly Xpout's, and the
  check now follows the 10 uA limit that holds at every corner; a copy that never turned off
  draws near 0.85 mA.
* The clamps were first sized at L = 0.15 um. For so short a gate the kit's generator places
  the gate contacts on alternate sides of the fingers, so no one-sided gate bar reaches them
  all. Every clamp and the en buffer are at L = 0.5 um.
* The first drawing of the output stage's clamps shorted gp to pb and gn to off. The PMOS
  clamp's pb stub came down where gp's riser from the floating pair goes up, and each gate
  stub sat 0.4 um from a drain stub. The PMOS clamp moved next to Xpout, over Xnf's drain
  strap, and each gate stub leaves the bar over a source stripe.
* In pg_bias the new channel tracks ran into the PMOS row, whose height was still taken from
  the vbt track rather than the highest one, and the off and on pins, 2 um squares 2 um apart,
  touched. The row now sits above the highest track, and the pads are 3 um apart.
* OpenROAD's global router crashed on the first abstract, whose ORIGIN of 11, 66.5 put its
  pins outside the die, and with the metal-5 obstruction at the supply rails' edge no strap
  of the grid got a via onto them. The macro is drawn from 0, 0, the integration script stops
  on any other origin, and the obstruction stands 4 um back from each rail.

The first sizes of pg_network and of the three opamp stages were typed out by throwaway
sizing scripts that are not part of the project. The committed cells are maintained as plain
SPICE.
