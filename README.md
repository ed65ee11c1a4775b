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

Every figure below is from the schematic (transistors, kit devices, estimated wire loads, no
layout yet), made by `signoff run signoff/pinion_gain.toml` at the three corners of the
specification: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and MIM high) and
ff_hot (ff, 1.98 V, 85 C, resistors and MIM low). The noise row runs each corner's process and
supply at 85 C. Gain is taken from the `in` pin to `out`.

| Figure | Specification | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Gain error, codes 0 to 3, 100 kHz (dB) | within 0.3 | -0.008 to 0.057 | -0.007 to 0.057 | -0.012 to 0.054 | met |
| Gain error over 30 mismatch samples at tt (dB) | within 0.3 | -0.072 to 0.136 | | | met |
| -3 dB bandwidth, 18 dB code (MHz) | at least 5 (8 stretch) | 11.3 | 9.43 | 14.1 | met on the schematic; the row binds on the extracted core, not drawn yet |
| Phase margin, worst code (deg) | at least 55 | 69.8 | 71.0 | 67.9 | met |
| THD, 1 MHz, 0.8 Vpp, 18 dB code (dBc) | at most -50 (-60 stretch) | -83.8 | -78.5 | -91.6 | met |
| Input noise, 1 MHz, 18 dB code, 85 C (nV/rtHz) | at most 10 | 7.23 | 7.78 | 6.72 | met (.noise estimate) |
| Power at idle (mW) | at most 2.5 at tt | 1.46 | | | met |
| Bias settling after the supply ramp (us) | at most 20 | 0 | 0 | 0 | met (settled before the ramp ends) |
| Bias settling from the zero-current state (us) | at most 20 | 0.055 | 0.25 | 0.051 | met |
| Whole IP from a supply ramp, 100 kHz, 0.8 Vpp (dB) | 17.7 to 18.3 | 18.06 | 18.06 | 18.05 | met |
| Model against transistors, 18 dB bandwidth (%) | at most 10 | | | | open: the model is not built yet |

The project's own rows, from the same run:

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Smallest Vds - Vdsat of sources, sinks and input pair (mV) | at least 50 | 271 | 87 | 252 |
| Tap mux series resistance at mid-rail (ohm) | at most 250 | 32.6 | 124 | 21.5 |
| Larger shunt switch as a share of its shunt (%) | at most 10 | 2.6 | 8.8 | 1.9 |

What is still open (the model, the drawn core and its extracted runs, the planted faults, the
datasheet and the corner crossings) is listed in `signoff/pending`, which CI prints.

## Running it

```
make sim     # the whole IP at tt: function and bandwidth benches, figures printed
make test    # tests of the project's own measurements, then signoff run on every configuration
```

`make breakdown` prints the noise by block and the open-loop distortion used in
`doc/design_notes.rst`.

The required tools are ngspice 45, Tcl 8.6 (tclsh), GNU make and `signoff`, the sign-off
command installed on this machine. `signoff` judges every row against the locked limits in
`signoff/pinion_gain.limits.toml`, and the last line of its run is the verdict. Only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list.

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
unit R of 420 ohm at tt (370 ohm at ff_hot, 468 ohm at ss_cold).

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: pinion_gain, pg_bias, pg_core, pg_amp, pg_input, pg_second, pg_output, pg_network |
| benches/ | plain ngspice decks, one figure family each, and `figures.tcl`/`measure.tcl`, which turn each deck's tables into figures |
| signoff/ | the configuration, the locked limits copy and the pending list |
| tests/ | tests of the measurements (`tclsh tests/run.tcl`), with their inputs in tests/cases/ |
| doc/ | design review, design notes |
