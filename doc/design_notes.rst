Design notes
============

These notes explain how pinion-gain works, how its core is drawn, where it departs from the
plan, and what went wrong on the way. Every figure names the run that made it and says whether
it is extracted or schematic. "Extracted" means pg_core as Magic's capacitance-only extraction
of ``build/layout/pg_core.gds`` with pg_bias as a schematic, which is what
``signoff run signoff/pinion_gain.toml`` simulates. "Schematic" means both cells as SPICE
netlists without wire loads, as in ``signoff/pg_margins.toml``, ``make breakdown`` and
``signoff sim ... --schematic``.

Amplifier
---------

The opamp is a three-stage nested-Miller design. The first stage is an nfet_01v8_lvt pair
(560/0.5 um each) on a 327 uA tail, with a pfet_01v8_lvt mirror load. The pair runs at gm/Id
of about 23, in weak inversion, because the kit's noise model gives about twice the 2/3-rule
thermal noise in moderate inversion. The tail is mirrored from its own 10/2 um diode, which is
fed from vbn through an 11/4 um copy and a PMOS mirror. The long copy keeps 86% of its tt
current at ss_cold, where an L = 1 um copy kept 71%, and that holds the gain-bandwidth up at
the slow corner.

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
Input tail         327     277      402     301     371
Stage 2            61      48       81      58      67
Top source         60      48       80      57      66
Output quiescent   265     178      381     232     320
Bias reference     20.0    15.7     26.8    19.0    22.1
Supply (mA)        0.81    0.63     1.07    0.74    0.93
=================  ======  =======  ======  ======  =======

The loop bench (extracted) crosses over at 9.3 MHz at tt for code 3 and at 7.2 MHz for code 0.
Code 3 crosses higher because the 200 ohm source lowers its noise gain, while the shunts hold
code 0 at exactly 9. The crossover of code 3 runs from 6.5 MHz at ss_hot to 13.5 MHz at
ff_cold, and the worst phase margin is 65.7 degrees at ff_cold, code 3.

Bias
----

pg_bias is a beta multiplier with a K = 4 nfet_01v8_lvt core and a 3.0 kohm res_high_po
source resistor, 20 uA in each branch at tt. We added a cascode to each side of the core, each
with its own small bias leg. Without them the two branches differed by up to 10% at the
corners and the vbn branch moved 17% between 1.62 V and 1.98 V. With them the branches match
within 1% and move 1% over the supply range. The cost is 5 uA: the cell draws 45.2 uA at tt
(startup bench, schematic) instead of the planned 40 uA.

The start-up circuit is an always-on pull-up of two pfet_01v8 0.42/20 devices in series
(0.15 to 0.42 uA over the corners) into a node that a small sense device pulls low once the
core runs. While that node is high, XMstart pulls current out of vbp into vbn. Once running,
its gate sits about 0.5 V below its source and it carries nothing measurable. The startup
bench shows the bias settled before the end of the 10 us ramp at every corner, and settled
0.05 to 0.26 us after release from the zero-current state. The bench takes its reference
current from a third run in the same deck, in which vbn and vbp are held near their on-state
voltages until 2 us and then let go, so the check holds at any corner, temperature and supply.

Gain network
------------

The string has 23 identical res_high_po units (5.73 um wide, l = 6.13 um, 420 ohm at tt),
grouped as 5/3, 4/3, 2, 5/2 and 15/2 units, so the gains are exactly 1, 2, 4 and 8 with the
heads included. The gain bench (extracted, ``signoff run signoff/pinion_gain.toml``) reads
-0.008, +0.014, +0.035 and +0.057 dB of error at tt for codes 0 to 3, against the nominal 0,
+0.02, +0.04 and +0.06 dB of the construction. Over the 30 mismatch samples of the same run the
code-3 error has a mean of 0.048 dB and a sigma of 0.034 dB.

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
Input pair              4.60     4.88
Gain network string     4.14     4.39
Stage-1 mirror          2.09     2.31
Stage-1 tail and copy   1.71     1.75
Bias (pg_bias)          1.57     1.89
Bench vcm resistor      1.63     1.63
Mux and shunt switches  0.95     1.47
Stage 2                 0.68     0.78
Output stage            0.29     0.34
Total                   7.23     7.78
======================  =======  =====================

The total is what the noise row judges. It includes the bench's 100 ohm vcm resistor, which
the noise gain of 9 carries to the output, so the figure is about 0.2 nV/rtHz pessimistic for a
quiet reference. Stage 2 adds 0.7 nV/rtHz rather than the 0.1 nV/rtHz of the plan's nodal
model, which still leaves 2.2 nV/rtHz of margin at the worst corner.

Distortion
----------

The thd bench (extracted) at code 3, 1 MHz and 0.8 Vpp reads -85.1 dBc at tt (second harmonic
-86.2, third -91.3), -79.3 dBc at ss_cold and -94.8 dBc at ff_hot.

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
Stages 2 and 3              -45.0 (-45.0, -68.9)     -42.5 (-42.5, -65.9)
Whole opamp, open loop      -46.2 (-49.6, -53.2)     -48.0 (-51.3, -57.8)
Closed loop, thd bench      -85.1 (-86.2, -91.3)     -79.3 (-80.7, -85.0)
==========================  =======================  =======================

Stages 2 and 3 meet the plan's -42 dBc at ss_cold with 0.5 dB to spare, and the distortion
there is almost all second harmonic. Closed loop (extracted), the row has 29 dB of margin at
ss_cold. The open-loop rows are schematic runs.

Layout
------

``make layout`` runs ``layout/pg_core.tcl`` in Magic. It draws three regions, each a cell of
its own from the kit's device generators, and then places them and draws the wires between
them on fixed tracks. Inside a region the wiring is local interconnect, metal 1 and metal 2.
Between regions it is metal 3, with the supply rails and two crossings on metal 4. Every net
that leaves a region ends on a labelled metal-3 pad.

.. image:: pg_core_layout.png

From the left (``make layout_png``):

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
  the inn and inp tracks run out to the left. The tail (59 fingers of 10 um and one diode
  finger, sharing one gate plate) sits below the pair, and the PMOS mirror above it, its two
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
(``signoff run signoff/pg_core.toml``). The core is 64,500 um2. The extraction holds 2,618 fF
of wiring capacitance (signoff's ``pg_core.wiring_fF``). Per net, from
``signoff extract signoff/pg_core.toml pg_core``:

========  ========  =================================================================
Net       Total     Where most of it is
========  ========  =================================================================
x         206 fF    the mux track and the wire to the pair, spread over many neighbours
o1        578 fF    374 fF to out, from the top-plate bus over the Cm1 sheet
gn        78 fF     29 fF to out, 27 fF to vss
gp        74 fF     mostly the floating PMOS's well on gp
out       544 fF    374 fF to o1 (above), 111 fF to vss from the bottom-plate sheet
========  ========  =================================================================

The 374 fF between o1 and out adds 4.5% to Cm1 and lowers the gain-bandwidth by as much. The
x node adds 0.2 pF to the 1.1 to 1.5 pF of the mux devices, against the 20 fF first estimated.

Schematic against extracted
---------------------------

Each row at its worst corner, on the schematic without wire loads
(``signoff sim signoff/pinion_gain.toml BENCH --schematic --corner C``) and extracted
(``signoff run signoff/pinion_gain.toml``). Both runs have Cm2 at 0.46 pF.

=========================  =========  ==========  ==========
Row                        Corner     Schematic   Extracted
=========================  =========  ==========  ==========
Gain error, code 3 (dB)    ff_cold    0.0572      0.0572
Bandwidth (MHz)            ss_hot     7.48        7.34
Phase margin (deg)         ff_cold    67.2        65.7
THD (dBc)                  ss_cold    -78.7       -79.3
Noise at 85 C (nV/rtHz)    ss_cold    7.78        7.80
Power (mW)                 tt         1.461       1.461
Start-up (us)              ss_cold    0.252       0.256
Function (dB)              ff_cold    18.057      18.057
=========================  =========  ==========  ==========

The layout costs 2% of bandwidth and 1.5 degrees of phase margin. The first is mostly the
o1-to-out coupling above. The second comes from the capacitance added on x, d1 and gp; we did
not split it further. The extracted THD is 0.6 dB better than the schematic's at ss_cold.

Corners and crossings
---------------------

Every row runs at five corners. ss_hot has the lowest bandwidth and ff_cold the lowest phase
margin, because the pair runs in weak inversion, where gm is I/(n kT/q), while the tail follows
the bias reference, which rises only 21% from -20 C to 85 C at ss (15.7 to 19.0 uA). The
tail itself rises only 9% (277 to 301 uA), because its 11/4 um copy of vbn loses ratio with
temperature against the 1 um diode. So gm1 falls by about a quarter from cold to hot.

The bandwidth stretch row (8 MHz) misses at ss_hot, 7.34 MHz extracted. Mending it needs a
tail that rises with absolute temperature. We tried a deeper weak-inversion bias core (twice the
width in both core devices): the tail still rose only 8% from ss_cold to ss_hot, because the
L = 4 um copy sets its temperature dependence, and every branch current halved. A tail that
tracks the pair's gm needs a PTAT reference of its own into pg_input, which is a new port on
the drawn core, so the row is left as a missed stretch row. The phase margin at ff_cold would
improve with such a tail, not fall.

``make crossings`` runs each bench once at six crossings that the five corners leave out.
Every row of the specification is met there. The results and the one miss (the project's own
headroom margin at ss with low resistors, 36.5 mV against 50 mV) are in ``crossings.rst``.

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
vcm, so a run begins at the quiescent point.

``benches/model.tcl`` is the command bench ``model``. At each corner it runs four decks on
pg_core's own ports, pg_core being the extracted subcircuit and pg_bias the schematic:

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

It then writes ``model_params.svh``, builds the model in both simulators in its own run folder,
finds the model's -3 dB frequency at code 3 by sine tones referred to a 100 kHz tone, runs the
bandwidth deck on the same netlist and prints the larger error as ``bw_error_pct``.

w1 and w2 make the two-pole loop equal to the measured one, in magnitude and phase, at one
level of |T|. The nested-Miller loop keeps falling at about 20 dB a decade up to 80 MHz while
its phase drops from -95 to -150 degrees between 3 and 30 MHz, because its second and third
poles form a complex pair near 60 MHz. No two-pole loop follows both, so the closed loop comes
out right only if the match is made near the frequency where the closed loop is 3 dB down. The
level is taken from the measured phase margin: it is the |T| at which a two-pole loop with that
margin has its closed loop 3 dB down, 0.71 at 75 degrees and 0.62 at 69 degrees
(``fit::closed_loop_level``). The fit went through four attempts, each run at every corner
with the model bench on the extracted core:

1. w1 at the -3 dB point of |T| and w2 from the phase at the unity crossing, as first planned.
   The model crossed unity 3.2 to 4.7% below the measured loop at every corner, so it was not
   carried further.
2. w1 and w2 solved together at the unity crossing (magnitude 1 and the measured phase).
   Errors of 6.6, 5.8, 8.3, 4.3 and 10.5% at tt, ss_cold, ff_hot, ss_hot and ff_cold, so the
   row failed at ff_cold. The model's closed loop fell low in every case, because its |T|
   drops below the measured one above the crossing (0.8 dB low at 14 MHz at tt).
3. The same solution at a fixed |T| = 1/sqrt(2). Errors of 1.4, 0.9, 2.6, 0.02 and 4.3%, but
   10.5% at tt with the bias-resistor fault below, where the margin falls to 69 degrees. A
   fixed level suits only loops with about 75 degrees of margin.
4. The same solution at the level of the measured margin. This is the committed fit.

The closed loop computed from the measured T alone, -(a/b) T/(1 + T), comes 1.0 to 2.1% below
the transistors' bandwidth, which is the feedforward through the network that no model of this
form holds. Figures of the fourth fit (``signoff sim signoff/pinion_gain.toml model``, one
corner a run, extracted pg_core):

::

                              tt      ss_cold  ff_hot   ss_hot   ff_cold
    Transistors (MHz)         10.82   9.02     13.39    7.34     16.57
    Model, both (MHz)         10.63   8.89     13.07    7.27     16.02
    Error (%)                 1.75    1.42     2.40     0.98     3.32
    Phase margin, in held (deg) 75.2  75.6     74.4     76.8     73.1
    T0 (dB)                   65.7    66.2     61.8     64.6     66.4
    Pole 1 (kHz)              4.15    3.29     7.85     3.33     5.57
    Pole 2 (MHz)              27.5    24.1     30.8     22.5     33.3
    Matched at (MHz)          10.42   8.74     12.74    7.18     15.53
    Slew rise/fall (V/us)     42/43   41/32    51/53    34/32    55/58

The aim of 3% is missed at ff_cold, where the margin is lowest and the feedforward largest.
The model's own step never reaches its slew limit, because its linear step is already slower
at the start than the transistors' (``step.png`` in the datasheet), so the model's printed
slew figures (36 V/us at tt) are below the fitted limits.

The planted fault that halves the length of pg_bias's source resistor
(``tests/faults/bias_resistor_half_length.patch``) is caught by the power row, 2.79 mW at tt
against 2.5 mW (``signoff sim signoff/pinion_gain.toml power`` on a patched copy). The bias
current about doubles rather than rising four times, because the core runs near weak
inversion, where the current goes as 1/R. One run of the model bench at tt with the patch
applied moved the model as follows:

::

                              Product  With the fault
    Pole 1 (kHz)              4.15     7.22
    Pole 2 (MHz)              27.5     30.6
    Loop crossover (MHz)      7.44     12.78
    Phase margin (deg)        75.2     68.8
    Slew rise/fall (V/us)     42/43    70/78
    Transistor bandwidth (MHz) 10.82   23.13
    Model error (%)           1.75     6.35

The model follows the faulty circuit to 6.4%, inside the 10% limit, while the power row
catches the fault.

Where the design departs from the plan
--------------------------------------

* The bias draws 45.2 uA at tt rather than 40 uA, for the cascodes (see Bias).
* The output stage idles at 265 uA at tt rather than 250 uA, so that ss_cold keeps 178 uA
  (at least 170 uA).
* The whole IP draws 0.81 mA at tt (1.46 mW from the power bench), 10 uA over the 0.8 mA
  budget and well inside the 2.5 mW limit.
* Cm1 is 8.2 pF and Cm2 0.46 pF, against about 9 pF and 1 pF in the plan.
* The mux is about 124 ohm at ss_cold rather than up to 250 ohm (see Gain network).
* The extracted phase margin is 65.7 degrees at ff_cold and 65.2 degrees at the crossing with
  slow transistors and low passives (``crossings.rst``), just over the 65-degree budget.
* The model's two poles are matched to the loop at the closed-loop level of its margin, not at
  the unity crossing, and its clip acts on the first pole's state (see Model).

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
  The L = 4 um reference copy raised that to 82%.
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

The first sizes of pg_network and of the three opamp stages were typed out by throwaway
sizing scripts that are not part of the project. The committed cells are maintained as plain
SPICE.
