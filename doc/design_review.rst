Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
requirements and the plan and worked concrete cases through it. Each row below gives the
failing case, how serious it is, what was changed, and the bench or test that now covers
it. Rows marked "open" are on the pending list (``signoff/pending``). Rows 29 to 32 are
those of the fully differential version, whose core was judged on its schematic until it was
drawn (fifth round); its rows now run on the extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The noise bench divided the output noise by the pin gain of 8, but with the 200 ohm
       source in circuit the opamp sees a noise gain of 7.4 and Rin a gain of 6.4. A true
       12 nV/rtHz would have read as 9.7 and passed.
     - serious
     - Noise is referred to the source behind a noiseless 200 ohm (``noisy=0``), which is
       ngspice's own input noise for that source.
     - ``noise`` bench; test ``noise_method/own_4ktr`` (a 1 kohm resistor behind the same
       source reads back its own sqrt(4kTR) within 5%)
   * - 2
     - The gain bench subtracted 6.0206 dB a code, which shifts the 18 dB window to
       17.76 to 18.36 dB.
     - minor
     - The error is taken against exactly 0, 6, 12 and 18 dB.
     - ``gain`` bench; tests ``gain/*``
   * - 3
     - From the LNA's open-circuit voltage the code steps are 5.8, 5.6 and 5.2 dB, because
       200 ohm divides against Rin of 3.6 to 0.8 kohm.
     - minor
     - Gain stays pin-referred. The datasheet lists Rin and the source-referred gain of
       each code.
     - gain codes and characteristics tables of ``doc/datasheet.rst`` (``response`` bench)
   * - 4
     - At 1 MHz the 2nd and 3rd harmonics see only 14 and 11 dB of loop gain. With
       -36 dBc open loop the closed-loop THD is -47 dBc at tt and -45 dBc at ss_cold, and
       the constant-gm bias cuts the output quiescent current to 150 uA at ss_cold.
     - serious
     - Open-loop distortion of stages 2 and 3 of -42 dBc or better at ss_cold; output
       quiescent current 250 uA at tt and 170 uA or more at ss_cold.
     - ``thd`` bench at every corner; ``openloop23`` bench (stages 2 and 3) in the design
       notes
   * - 5
     - The NMC rule "pair at 4x crossover, Q < 0.7" ignores the feed-forward zeros through
       Cm1 and Cm2. Phase margin is 51.5 degrees at ff_hot, code 3.
     - serious
     - Complex pair at 9x the loop crossover or more at ff_hot, gm2/Cm2 of 2 pi x 80 MHz
       or more, phase margin budget 65 degrees.
     - ``loop`` bench, every code and corner
   * - 6
     - The white-noise budget used gamma = 2/3, but the kit's noise model gives about 2.3
       times more in moderate inversion. The sum reaches 10.3 nV/rtHz at ss and 85 C.
     - serious
     - Input pair in weak inversion with a 330 uA tail, gm1 about 4 mS at tt and Cm1
       about 9 pF.
     - ``noise`` bench at every corner at 85 C; breakdown in the design notes
   * - 7
     - The PMOS translinear stack needs 1.72 V at ss_cold because the lower diode's
       source sits 0.7 V below its well. The sink drops into triode and the output
       quiescent current falls to 85 uA.
     - serious
     - Lower stack PMOS and floating PMOS in their own source-tied n-wells; every source
       and sink keeps 50 mV of Vds - Vdsat at ss_cold.
     - ``op`` bench rows at every corner; crossings run (open)
   * - 8
     - An input pair at gm/Id = 18 is in moderate inversion, so its Vgs is 0.645 V at
       ss_cold and the tail is left 0.165 V, below its own 0.2 V need.
     - serious
     - Pair in weak inversion (IC 0.3 or less); tail mirrored from its own wide diode
       with Vdsat of 0.1 V at ss_cold.
     - ``op`` bench at every corner; ``bandwidth`` at ss_cold
   * - 9
     - The start-up row passed both failures it exists to catch: a core stuck at zero
       current settles at once, and a start-up branch that never turns off settles to a
       wrong current.
     - serious
     - The figure reads 999 when the final current is more than 10% from the bias's own
       on-state current or the start-up branch is still on at the end of the run (first
       read from the injector's current, now from the kick node, see row 25). A second
       run starts from the zero-current state.
     - ``startup`` bench at every corner; tests ``figures/startup_*``; planted fault
       ``startup_never_off``
   * - 10
     - At mid-rail at ss_cold the mux PMOS is off and the NMOS has 80 mV of overdrive,
       so the mux is about 500 ohm, and small shunt switches would move the noise gain.
     - minor
     - Mux 150 ohm at ss and 85 C and 250 ohm at ss_cold; each shunt switch under 10% of
       its shunt.
     - ``op`` bench prints mux and switch resistance at every corner
   * - 11
     - Finite loop gain at 100 kHz was budgeted as -0.11 dB, but the loop gain is in
       quadrature, so it costs about 0.001 dB. Head mismatch is about half the resistor
       mismatch variance.
     - minor (pessimistic plan)
     - Text corrected.
     - ``gain_mismatch`` row over 30 samples

One case was checked and found not to be a fault. Referring stage-2 noise to the input as
i_n2 Cm1/(gm1 Cm2) would add 8 to 9 nV/rtHz, but the outer Miller loop holds o1 to the
output, so the stage-2 current is cancelled by gm2 and the rest is divided by the whole
open-loop gain. A nodal model gives 0.1 nV/rtHz at 1 MHz. The noise bench's breakdown in
the design notes shows it.

Second round
------------

After the first cut was built, its netlists, benches and waveforms were read again, its
benches were run away from the three first corners, and the plan for the corners, the
layout, the model and the planted faults was read against the built cells and the
sign-off tool's rules.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The lowest bandwidth is at ss and 85 C (7.68 MHz on the first-cut schematic), not at
       ss_cold (9.43 MHz), and the lowest phase margin at ff and -20 C (65.7 degrees). Neither
       point was a signed-off corner.
     - serious
     - Two corners added to the locked limits: ss_hot (ss, 1.62 V, 85 C, res and cap high)
       and ff_cold (ff, 1.98 V, -20 C, res and cap low).
     - every row of ``signoff/pinion_gain.toml`` at five corners in CI
   * - 13
     - The startup figure compared the final bias current with constants keyed by corner
       name. At ss and 85 C and at ff and -20 C the bias started cleanly but read 999, and at
       a new corner the post script stopped with an error.
     - serious
     - A third run in the same deck holds vbn and vbp near their on-state voltages until
       2 us and then lets the bias settle. Its current is the reference, at any corner,
       temperature and supply.
     - ``startup`` row at five corners; ``signoff sim ... startup --corner ss_cold --at
       temp=85`` and ``--corner ff_hot --at temp=-20`` (both print a settle time); tests
       ``figures/startup_stuck_at_zero``, ``figures/startup_branch_stays_on``,
       ``figures/startup_settles_at_85c``, ``figures/startup_reference_off_fails``
   * - 14
     - Once pg_core has its layout, the netlist holds the core as one flat extracted
       subcircuit. A model fitted to runs of pg_network or pg_amp would have nothing to run,
       and one fitted to their schematics would not be the netlist it is compared with.
     - serious
     - Every model parameter comes from runs on pg_core's own ports and labelled nets.
     - ``model`` bench (``model_bandwidth`` row at five corners)
   * - 15
     - A model whose vx comes from DC weights and whose opamp is driven from a source leaves
       out the pole at x (about 2.5 pF against 600 ohm, near 100 MHz) and reads about 10%
       low in bandwidth.
     - serious
     - The loop gain is fitted from the Middlebrook run between out and fb with ``in`` held
       at vcm, which holds the pole at x and the nested-Miller poles and zeros.
     - ``model`` bench; tests ``fit/loop_*``
   * - 16
     - The op bench reads device quantities by instance name. Extracted devices are
       renumbered, so the headroom, mux and shunt rows would void once the core is drawn.
     - serious
     - These rows moved to ``signoff/pg_margins.toml`` (kind models, both cells as
       schematics, five corners), because a DC operating point does not depend on wiring
       capacitance.
     - ``signoff/pg_margins.toml`` in CI at five corners
   * - 17
     - A missing-unit fault in pg_network would never be simulated once the core is drawn
       (the rows run the extraction) and would only break LVS, which is a crash and no
       catch.
     - serious
     - Both circuit faults sit in pg_bias: the start-up sense gate tied to vss, and the bias
       resistor drawn at half its length. Once pg_bias was drawn, each patch makes the same
       slip in its schematic and its layout script (rows 26 and 27).
     - ``[[fault]] startup_never_off`` fails ``spec:startup``; ``[[fault]]
       bias_resistor_half_length`` fails ``spec:power``
   * - 18
     - The Miller capacitors were listed with the top plate on out, while the layout puts
       the bottom plate (metal 3) on out. The kit's netgen setup does not permute a MIM's
       pins, so every unit would mismatch.
     - serious
     - The schematic lists the top plate first (``Xcm1_k o1 out``, ``Xcm2_1 gn out``).
     - ``lvs`` of pg_core in ``signoff/pg_core.toml``
   * - 19
     - A separate output pole in the model would be a third pole with no source, free to
       hide up to 10% of model error.
     - minor
     - No third pole. The slew clamp acts on the second pole's state.
     - ``model/pinion_gain_model.sv``; tests ``model/rise_slower_*``, ``model/fall_slower_*``
   * - 20
     - The CPU estimate left out the core's own bandwidth row, the model's runs and the fault
       reruns, and the startup bench simulates 85 us of the whole IP.
     - minor
     - Estimate redone for about 250 runs.
     - CI time of each landing
   * - 21
     - Three empty files (``op_ff.txt``, ``op_tt.txt``, ``t_ff.txt``) were committed at the
       project's root.
     - minor
     - Removed. Every deck writes only into its own run folder.
     - reading the tree
   * - 22
     - The bandwidth row binds on the extracted core, but nothing simulated the extracted
       netlist, so a layout that lowered the bandwidth below 5 MHz would still pass on the
       schematic.
     - serious
     - The drawn core has a configuration of kind analog, ``signoff/pg_core.toml``, that
       runs the bandwidth bench on the extracted netlist at every corner, and the models
       configuration judges every row on the extracted core. The schematic kept its
       estimated wire loads until the layout replaced them.
     - ``signoff/pg_core.toml`` and ``signoff/pinion_gain.toml`` in CI
   * - 23
     - With both model poles fitted at the unity crossing, the extracted loop, which loses
       phase above its crossing with almost no loss of magnitude, gave a model bandwidth 4 to
       10.5% low, over the 10% limit at ff_cold.
     - serious
     - The two poles are matched to the loop at the \|T| where a two-pole loop with the
       measured margin is 3 dB down in closed loop, which gives 1.0 to 3.3% (design notes,
       Model).
     - ``model_bandwidth`` row at five corners; tests ``fit/level_*``, ``fit/loop_zero_*``,
       ``fit/level_point_*``

Third round
-----------

Before the rest of the IP was drawn, the drawn core and its figures were read, the project
was run on a clean clone, and the plan for the whole IP drawn and for the fully differential
version was read against the built cells and the measured figures.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - A bias core moved deeper into weak inversion does not reach the tail, because
       pg_input copied vbn through an 11/4 um device against the 20/1 um core diode, and
       with unequal L that copy ratio falls as the temperature rises. The tail rose only
       9% from ss_cold to ss_hot, and ss_hot stayed near 7.3 MHz against the 8 MHz
       stretch row.
     - serious
     - pg_bias sends the tail its own current, a cascoded copy of the weak-inversion core,
       on a new port vbt into the tail diode, and pg_core was redrawn for it. The tail
       now rises 28% from ss_cold to ss_hot on the schematic op run, against the 25% that
       was asked before drawing.
     - ``op`` bench tail currents (design notes, Bias); ``bandwidth`` and
       ``bandwidth_8mhz`` rows at five corners on both extracted leaves; ``bandwidth``
       of the extracted macro
   * - 25
     - A core with less current per square leaves the start-up injector on: a 1/1 um
       sense device sinks no more than the pull-up, so kick stays high at every corner,
       as under the planted fault.
     - serious
     - The sense device is one 10 um finger of the core diode, three times the pull-up
       or more at every corner. The cascode-bias legs keep their density because vbn is
       now a diode of its own at the old density; the PMOS cascode leg moved to the core
       diode (design notes, design failures).
     - ``startup`` row at five corners in ``signoff/pinion_gain.toml`` and in the drawn
       bias's own ``signoff/pg_bias.toml``
   * - 26
     - Once pg_bias is drawn, only an ``@m`` probe of the injector's current tells the
       never-off start-up from a clean one (the on-state reference run carries the same
       fault), and ``@m`` probes into an extracted block fail.
     - minor
     - pg_bias labels kick and the core diode vbc. The startup bench reads its own sense
       source and labelled nets only, and prints 999 while v(kick) is above vdd/2 at the
       end of a run.
     - tests ``figures/startup_kick_*``; ``[[fault]] startup_never_off`` with both views
       patched
   * - 27
     - Moving the output stage to a leg with a resistor of its own would take it out of
       reach of the half-length resistor fault, which is caught by the power row.
     - minor
     - Every leg of pg_bias stays on the one source resistor, and the fault patches the
       schematic and the layout script alike.
     - ``[[fault]] bias_resistor_half_length`` fails ``spec:power``
   * - 28
     - A LEF written by Magic obstructs only the layers the cell draws, so an integrator
       could route metal 5 over x and the Cm1 top plates.
     - minor
     - The macro script adds a metal-5 obstruction over the whole macro.
     - ``lef`` check of ``signoff/pinion_gain_macro.toml``; ``layout/pinion_gain.tcl``
   * - 29
     - In the fully differential version, a common-mode injection between out and fb
       cannot see the CMFB loop when pg_cmfb senses outp and outn inside the amplifier.
     - serious
     - pg_cmfb senses fbp and fbn, so one break opens both loops.
     - ``cm_phase_margin`` row (``fd_cmloop``, injection alike in both legs) and
       ``phase_margin`` row (``fd_loop``, opposite) of ``signoff/pinion_gain_fd.toml``, each
       code at every corner
   * - 30
     - In the fully differential version, CMFB poles at 4 times the common-mode crossover
       cost 28 degrees, which leaves about 45 to 50 degrees of margin.
     - serious
     - Each CMFB pole 10 times the common-mode crossover or more, and that crossover at
       half the differential one or below.
     - ``cm_phase_margin`` row (68.6 degrees or more, extracted); ``fd_cmfb_poles`` bench
       in ``make breakdown``: poles 20 times the crossover or more; crossover 0.22 of the
       differential one or less (design notes, Fully differential version)
   * - 31
     - In the fully differential version, loads biased from vbp against a tail on its own
       chain are up to 17 uA apart, 40 mV of output common mode against a 20 mV row.
     - serious
     - Loads mirrored from a copy of the tail's own current, or an integrating CMFB path.
       Both: the fixed part of each load is mirrored from a replica half of the tail, and
       an integrating path trims the rest.
     - ``output_cm`` row at every corner and ``output_cm_mismatch`` row over 30 samples;
       ``[[fault]] cmfb_inputs_exchanged`` fails ``spec:output_cm``
   * - 32
     - A differential output stage at 200 uA a side would idle near 134 uA at ss_cold.
     - minor
     - Budget of 220 uA a side at tt. pg_output is reused as it is, at 268 uA a side at tt
       and 179 uA at ss_cold; the power is 2.41 mW against the 2.2 mW aimed at.
     - ``thd`` row at every corner (-65.1 dBc at ss_cold, extracted) and ``power`` row at tt of
       ``signoff/pinion_gain_fd.toml``

Fourth round
------------

After the whole IP was drawn as one macro, its LEF was read in OpenROAD and the plan for
power-down was read against the built cells.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - Clamping gp to vdd and gn to vss leaves the floating class-AB pair's gates pb and nb at
       their running levels, so Xnf and Xpf go on passing current between the two clamps
       (10 uA at tt 10 us after en falls, and for good at ff_hot through Xnsrc's leakage),
       and at the edge Xnf overpowers clamps sized for leakage.
     - serious
     - pb held at vdd and nb at vss as well, gp and gn clamps sized for the edge current, and
       the power-down rows read over a window from 20 us after en falls.
     - ``power_down`` row at tt (0.0084 uA) and ``power_down_corners`` at every corner
       (1.71 uA at ff_hot), extracted; ``power_down_breakdown`` bench in ``make breakdown``
   * - 34
     - A copy that never wakes differs from the always-on copy until the end of the run, so
       a run that stops within 5 us of the edge would print a pass for a dead IP.
     - serious
     - The wake-up run goes 15 us past the edge, and the figure fails when the outputs still
       differ in its last 2 us or when the woken copy drew more than 10 uA before the edge.
     - ``wake_up`` row at every corner; ``tests/wake_cases.tcl`` (a copy that never wakes,
       one that was never off, one that wakes in the last 2 us)
   * - 35
     - A fault with a clamp left off vbc, vbn or vbt moves no row, because those lines fall
       by themselves once vbp is at vdd.
     - serious
     - The planted fault is the start-up path left uncut in power-down: the pull-up's gates
       on vss and the kick clamp's drain open, so kick rises and XMstart passes current from
       the clamped vbp into the clamped core diode.
     - ``[[fault]] startup_uncut_in_power_down`` fails ``spec:power_down`` (about 130 uA at
       tt on the schematic)
   * - 36
     - The abstract gave every pin as an input signal, supplies included, its ORIGIN was
       11, 66.5, and the supply pins were metal-4 stubs under the metal-5 obstruction.
     - serious
     - Every port carries its class and use, the macro is drawn from 0, 0, and vdd and vss
       are metal-4 rails along the whole right and left edges with metal 5 open over them.
     - ``make integrate`` (inside ``make test``) and ``tests/integrate_cases.tcl``; ``lef``
       check of ``signoff/pinion_gain_macro.toml``
   * - 37
     - en from logic on a lower supply would leave lvt clamps half on at ff_hot.
     - minor
     - en is buffered on vdd by two inverters in pg_bias, and the vdd-side clamps are
       pfet_01v8.
     - ``power_down_corners`` row at every corner

Fifth round
-----------

After the fully differential version and the power-down were built, the plan for drawing
the fully differential IP with power-down was read against the built cells. Findings 39 and
40 concern gain changes during receive, which is not built yet, and are not in this table.
The last two rows are lesser points of the same reading.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - With trim held low in power-down, the wake-up is near 6 us at ss_cold and ss_hot: the
       integrating pair charges 1.2 pF from the error alone, and the start-up from that
       state already takes 5.7 and 5.5 us there. A floating trim drifts instead.
     - serious
     - trim held at vss in power-down (XMclamptrim), the integrating capacitor cut from 1.2
       to 0.2 pF, and the slow path's PMOS cut from vdd in power-down (XMcutslow); the start
       from trim low at ss_cold run first.
     - ``wake_up`` row of ``signoff/pinion_gain_fd.toml`` at every corner (2.52 us at
       ss_cold, extracted), ``startup`` row (3.41 us at ss_cold, extracted),
       ``cm_phase_margin`` row (68.6 degrees at worst, extracted), ``tests/wake_cases.tcl``
   * - 41
     - One side's o1 clamp left off does not move power_down, because the loads lift a free
       o1 to vdd within a microsecond.
     - serious
     - The planted fault is trim's power-down hold left out, in the schematic and in the
       pg_cmfb region script alike.
     - ``[[fault]] trim_hold_left_out`` fails ``spec:power_down`` (5.49 uA at tt, extracted)
   * - 42
     - cmfb_inputs_exchanged patched the schematic alone, so once pg_fd_core is drawn LVS
       would fail and the rows would run an extraction without the fault.
     - serious
     - The same exchange is made in ``layout/cmfb.tcl``, and the entry has
       ``build = "make layout"``.
     - ``[[fault]] cmfb_inputs_exchanged`` fails ``spec:output_cm`` on the extraction
       (984 mV at ff_cold)
   * - (a)
     - A capacitance-only extraction leaves the DC point unchanged, so the output
       common-mode rows cannot see a layout asymmetry.
     - minor
     - A test of the project's own compares the extracted capacitance of each mirrored pair
       of nets within 2% or 2 fF.
     - ``make symmetry`` (inside ``make test``), ``tests/symmetry_cases.tcl``; every pair
       within 1 fF (design notes, Floorplan and symmetry)
   * - (b)
     - The fully differential macro's area had no budget.
     - minor
     - Budget 0.0945 mm2, the single-ended macro's, aim 0.075 mm2.
     - area figure of ``signoff run signoff/pinion_gain_fd_macro.toml``: under the budget,
       over the aim
