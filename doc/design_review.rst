Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
requirements and the plan and worked concrete cases through it. A second reading of the
plan added case 12. Each row below gives the failing case, how serious it is, what was
changed, and the bench or test that now covers it. Rows marked "open" are on the pending
list (``signoff/pending``).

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
     - datasheet table (open: datasheet not written yet)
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
     - The figure reads 999 when the final current is more than 10% from its design
       value or the start-up branch still carries over 1% of a core branch. A second run
       starts from the zero-current state.
     - ``startup`` bench at every corner; tests ``figures/startup_*``; planted fault
       (open)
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
   * - 12
     - Once the core is drawn its schematic loses the wire loads, but the bandwidth row
       binds on the extracted core. Nothing would simulate the extracted netlist, so a
       layout that drops the ss_cold bandwidth from 5.2 to 4.8 MHz would still pass on
       the schematic.
     - serious
     - The drawn core gets a configuration of kind analog that runs the bandwidth bench
       on the extracted netlist at every corner. The schematic keeps its estimated wire
       loads until then.
     - open: core layout and its analog configuration are not built yet

One case was checked and found not to be a fault. Referring stage-2 noise to the input as
i_n2 Cm1/(gm1 Cm2) would add 8 to 9 nV/rtHz, but the outer Miller loop holds o1 to the
output, so the stage-2 current is cancelled by gm2 and the rest is divided by the whole
open-loop gain. A nodal model gives 0.1 nV/rtHz at 1 MHz. The noise bench's breakdown in
the design notes shows it.
