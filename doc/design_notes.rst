Design notes
============

These notes explain how the first transistor-level cut of pinion-gain works, where it departs
from the plan, and what went wrong on the way. Every figure names the run that made it. All
of them are schematic figures (transistors with estimated wire loads, no layout), from
``signoff run signoff/pinion_gain.toml``, ``signoff sim`` of one bench, or ``make breakdown``.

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

Cm1 is 8.2 pF (five 28.5 um MIM squares) from out to o1 and Cm2 is 0.55 pF from out to gn.

Branch currents from the op bench (``signoff sim ... op``):

=================  ========  =========  ========
Branch (uA)        tt        ss_cold    ff_hot
=================  ========  =========  ========
Input tail         327       277        402
Stage 2            61        48         81
Top source         60        48         80
Output quiescent   265       178        381
Bias reference     20.0      15.7       26.8
Supply (mA)        0.81      0.63       1.07
=================  ========  =========  ========

Loop crossover from the loop bench is 9.7 MHz at tt for code 3 (8.1 MHz at ss_cold, 11.9 MHz
at ff_hot), and 7.5 MHz for code 0. Code 3 crosses higher because the 200 ohm source lowers
its noise gain, while the shunts hold code 0 at exactly 9. The worst phase margin is 67.9
degrees at ff_hot, code 3.

Bias
----

pg_bias is a beta multiplier with a K = 4 nfet_01v8_lvt core and a 3.0 kohm res_high_po
source resistor, 20 uA in each branch at tt. We added a cascode to each side of the core, each
with its own small bias leg. Without them the two branches differed by up to 10% at the
corners and the vbn branch moved 17% between 1.62 V and 1.98 V. With them the branches match
within 1% and move 1% over the supply range. The cost is 5 uA: the cell draws 45.2 uA at tt
instead of the planned 40 uA.

The start-up circuit is an always-on pull-up of two pfet_01v8 0.42/20 devices in series
(0.15 to 0.42 uA over the corners) into a node that a small sense device pulls low once the
core runs. While that node is high, XMstart pulls current out of vbp into vbn. Once running,
its gate sits about 0.5 V below its source and it carries nothing measurable. The startup
bench shows the bias settled before the end of the 10 us ramp at every corner, and settled
0.05 to 0.25 us after release from the zero-current state.

Gain network
------------

The string has 23 identical res_high_po units (5.73 um wide, l = 6.13 um, 420 ohm at tt),
grouped as 5/3, 4/3, 2, 5/2 and 15/2 units, so the gains are exactly 1, 2, 4 and 8 with the
heads included. The gain bench reads -0.008, +0.014, +0.035 and +0.057 dB of error at tt for
codes 0 to 3, against the nominal 0, +0.02, +0.04 and +0.06 dB of the construction. Over the
30 mismatch samples of ``signoff run`` the code-3 error has a mean of 0.065 dB and a sigma of
0.029 dB.

The shunts hang on x behind the tap mux, so the mux resistance sits in series with them and
raises the noise gain. With the plan's 250 ohm mux this gave a noise gain of 9.46 at ss_cold.
We made each shunt switch a scaled copy of the mux switch, so it raises its shunt by the same
share as the mux and tracks it over corners. The rule that a shunt switch stays under 10% of
its shunt then caps the mux at about 140 ohm at ss_cold, so the mux NMOS devices are 180 um
wide. The op bench reads 124 ohm for the mux and 8.8% for the larger shunt switch at ss_cold.

The price is 1.1 to 1.5 pF on x, which lags the feedback factor by about 7 degrees at 10 MHz
at code 3. That is why code 3 has the lowest phase margin.

The unit resistor reads 370 ohm at ff_hot and 468 ohm at ss_cold (op bench). The plan's 400 to
480 ohm window can't be held by any length, because the kit's corner spread and temperature
coefficient are wider than that.

Noise
-----

``make breakdown`` refers each device's output noise to the source, at 1 MHz, code 3 and 85 C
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

The thd bench at code 3, 1 MHz and 0.8 Vpp reads -83.8 dBc at tt (second harmonic -84.4,
third -92.7), -78.5 dBc at ss_cold and -91.6 dBc at ff_hot.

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
Stages 2 and 3              -45.3 (-45.3, -69.5)     -42.6 (-42.7, -65.3)
Whole opamp, open loop      -46.1 (-49.5, -53.2)     -47.8 (-51.1, -57.8)
Closed loop, thd bench      -83.8 (-84.4, -92.7)     -78.5 (-79.3, -86.4)
==========================  =======================  =======================

Stages 2 and 3 meet the plan's -42 dBc at ss_cold with 0.6 dB to spare, and the distortion
there is almost all second harmonic. Closed loop, the row has 28 dB of margin at ss_cold.

Where the first cut departs from the plan
-----------------------------------------

* The bias draws 45.2 uA at tt rather than 40 uA, for the cascodes (see Bias).
* The output stage idles at 265 uA at tt rather than 250 uA, so that ss_cold keeps 178 uA
  (at least 170 uA).
* The whole IP draws 0.81 mA at tt (1.46 mW from the power bench), 10 uA over the 0.8 mA
  budget and well inside the 2.5 mW limit.
* Cm1 is 8.2 pF and Cm2 0.55 pF, against about 9 pF and 1 pF in the plan.
* The mux is about 124 ohm at ss_cold rather than up to 250 ohm (see Gain network).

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
* A deck that instanced pg_amp directly found no subcircuit. signoff supplies only the listed
  cells (pg_bias, pg_core), so a deck that uses a child of pg_core includes its files itself.

The first sizes of pg_network and of the three opamp stages were typed out by throwaway
sizing scripts that are not part of the project. The committed cells are maintained as plain
SPICE.
