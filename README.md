# pinion-gain

pinion-gain is a programmable-gain driver for the receive channel of a wearable ultrasound
patch, in SKY130 at 1.8 V. It takes the LNA output through about 200 ohm and drives the 2 pF
sampling capacitor of the ADC that follows, at 0, 6, 12 or 18 dB set by two static code pins.
An inverting res_high_po network sits around a three-stage nested-Miller opamp: an
nfet_01v8_lvt input pair in weak inversion, a common-source second stage and a class-AB
push-pull output, all biased from a constant-gm reference. The main figure is the closed-loop
bandwidth at the 18 dB code, at least 5 MHz into 2 pF.

```
  vdd --- pg_bias --- vbn, vbp ------------------------------------------+
                                                                         |
  in ---+-- R string, taps t3 t2 t1 t0 ---+--- fb                        |
        |      |  two-level TG mux        |                              v
        |      +--------------------------x--> inn  pg_input --o1--> pg_second --gn--> pg_output --+-- out
        |   shunt A (3R) and shunt B      vcm --> inp    ^                          ^             |
        |   (5/3 R) from x to vcm                        +--------- Cm1 ------------+---- Cm2 ----+
```

## Results

The core (pg_core: opamp and gain network) is drawn in Magic, and every row below except the
project's own margins is judged on its capacitance-only extraction, with pg_bias as a
schematic. The figures come from `signoff run signoff/pinion_gain.toml` at the five corners of
the specification: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and MIM high),
ff_hot (ff, 1.98 V, 85 C, resistors and MIM low), ss_hot (ss, 1.62 V, 85 C, high) and
ff_cold (ff, 1.98 V, -20 C, low). signoff prints these rows as "met on the schematic" because
pg_bias is not drawn. The bandwidth row is judged again by `signoff run signoff/pg_core.toml`
(kind analog, drc, lvs and extraction), with the same figures. The noise row runs each
corner's process and supply at 85 C. Gain is taken from the `in` pin to `out`.

| Figure | Specification | tt | ss_cold | ff_hot | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|---|
| Gain error, codes 0 to 3, 100 kHz (dB) | within 0.3 | -0.008 to 0.057 | -0.008 to 0.057 | -0.012 to 0.054 | -0.009 to 0.056 | -0.007 to 0.057 | met, extracted |
| Gain error over 30 mismatch samples at tt (dB) | within 0.3 | -0.031 to 0.107 | | | | | met, extracted |
| -3 dB bandwidth, 18 dB code (MHz) | at least 5 | 10.8 | 9.02 | 13.4 | 7.34 | 16.6 | met, extracted |
| Stretch: the same bandwidth (MHz) | at least 8 | 10.8 | 9.02 | 13.4 | **7.34** | 16.6 | missed at ss_hot (stretch) |
| Phase margin, worst code (deg) | at least 55 | 69.7 | 70.9 | 67.8 | 72.7 | 65.7 | met, extracted |
| THD, 1 MHz, 0.8 Vpp, 18 dB code (dBc) | at most -50 (-60 stretch) | -85.1 | -79.3 | -94.8 | -80.7 | -89.2 | met, extracted |
| Input noise, 1 MHz, 18 dB code, 85 C (nV/rtHz) | at most 10 | 7.24 | 7.80 | 6.72 | 7.80 | 6.72 | met, extracted (.noise estimate) |
| Power at idle (mW) | at most 2.5 at tt | 1.46 | | | | | met, extracted |
| Bias settling after the supply ramp (us) | at most 20 | 0 | 0 | 0 | 0 | 0 | met (settled before the ramp ends) |
| Bias settling from the zero-current state (us) | at most 20 | 0.056 | 0.256 | 0.054 | 0.096 | 0.055 | met |
| Whole IP from a supply ramp, 100 kHz, 0.8 Vpp (dB) | 17.7 to 18.3 | 18.06 | 18.06 | 18.05 | 18.06 | 18.06 | met, extracted |
| Model against transistors, 18 dB bandwidth (%) | at most 10 | | | | | | open: the model is not built yet |

The project's own rows, from `signoff run signoff/pg_margins.toml`, read device quantities at
idle from both cells as schematics (a DC operating point does not depend on wiring
capacitance):

| Figure | Limit | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| Smallest Vds - Vdsat of sources, sinks and input pair (mV) | at least 50 | 271 | 87 | 252 | 194 | 349 |
| Tap mux series resistance at mid-rail (ohm) | at most 250 | 32.6 | 124 | 21.5 | 92.9 | 14.8 |
| Larger shunt switch as a share of its shunt (%) | at most 10 | 1.9 | 6.6 | 1.5 | 4.7 | 1.0 |
| Output stage quiescent current (uA) | 170 (stretch) | 265 | 178 | 381 | 232 | 320 |

Over the 30 mismatch samples at tt (same run, schematic) the opamp's input offset is
0.06 mV mean with a sigma of 0.56 mV (-1.1 to +1.3 mV), and the output stage idles at 233 to
309 uA.

Two planted faults are patches that signoff applies to a copy of the project, and both are
caught: the start-up sense device of pg_bias with its gate on vss (the startup row reads 999 at
every corner) and one finger group of the input pair wired to the other device's drain (lvs of
pg_core fails).

The drawn core is 64,500 um2 (`doc/pg_core_layout.png`, made by `make layout_png`). The corner
crossings that CI does not run are recorded in `doc/crossings.rst`, and what is still open (the
model, its planted fault, the datasheet and one crossing margin) is listed in
`signoff/pending`, which CI prints.

## Running it

```
make layout  # draw pg_core in Magic into build/layout/pg_core.gds
make sim     # the whole IP at tt: function and bandwidth benches, figures printed
make test    # tests of the project's own measurements, the layout, then signoff run on every configuration
```

`make breakdown` prints the noise by block and the open-loop distortion used in
`doc/design_notes.rst` (on the schematic), and `make crossings` runs each bench once at the
crossings recorded in `doc/crossings.rst`.

The required tools are ngspice 45, Magic 8.3, Netgen 1.5 and KLayout (which `signoff` runs for
DRC, LVS and extraction), the sky130A kit under `$PDK_ROOT`, Tcl 8.6 (tclsh), GNU make and
`signoff`, the sign-off command installed on this machine. `signoff` judges every row against
the locked limits in `signoff/pinion_gain.limits.toml` and `signoff/pg_core.limits.toml`, and
the last line of its run is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list. `make layout_png` also needs
`$PYTHON_EXE` with the klayout module.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| vcm | input | mid-rail reference, vdd/2, from outside |
| in | input | signal input, biased at vcm by the source |
| out | output | drives the 2 pF ADC sampling capacitor, quiescent at vcm |
| code0, code1 | input | CMOS gain code: code1 code0 = 00, 01, 10, 11 for 0, 6, 12, 18 dB |

The input resistance at the `in` pin is 7.5 R, 5 R, 3 R and 5/3 R for codes 0 to 3, with the
unit R of 420 ohm at tt and 353 to 490 ohm over the five corners (op bench).

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: pinion_gain, pg_bias, pg_core, pg_amp, pg_input, pg_second, pg_output, pg_network |
| benches/ | plain ngspice decks, one figure family each, and `figures.tcl`/`measure.tcl`, which turn each deck's tables into figures |
| layout/ | Magic Tcl of the core: one file a region (network, input, drive) and `pg_core.tcl`, which places them and draws the wires between them; `plot.py` draws the PNG |
| signoff/ | the configurations (pinion_gain, pg_core, pg_margins), the locked limits copies and the pending list |
| crossings/ | configurations of the crossings for `make crossings` |
| tests/ | tests of the measurements (`tclsh tests/run.tcl`), with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | design review, design notes, crossings, layout picture |
