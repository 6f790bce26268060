# Bias generator

The generator sinks IOUT, about 10 uA, from the CDBA's IBIAS pin. Its core is a beta multiplier in weak inversion: an nfet diode M1, a copy M2 four times wider with the n-diffusion resistor R1 in its source, and a pfet mirror (PA, PB) that forces equal currents into the two. The loop settles where the two gate-source voltages differ by the drop across R1, so the core current is about n UT ln(K) / R. The output device MO is a copy of M1 and holds the output 0.6 V below VDD. A start-up senses the zero-current state, injects current into the nfet gate line until the loop conducts, and then shuts off.

| port | kind | function |
| --- | --- | --- |
| vdd, vss | supply | rails, 1.14 to 1.26 V |
| iout | current output | about 10 uA sunk from the load |

## Devices

The topology is `biasgen.spice` and the sizes are in `biasgen.toml`. A unit is a kit device of two 2 um fingers unless its role says one.

| device | role | W (um) | L (um) | current at tt |
| --- | --- | --- | --- | --- |
| PA, PB | mirror, pfet | 8 | 2.5 | 9.7 uA |
| M1 | pair, nfet diode | 160 | 4 | 9.7 uA |
| M2 | pair, nfet over R1 | 640 | 4 | 9.7 uA |
| MO | pair, nfet output | 160 | 4 | 10.0 uA |
| R1 | `sky130_fd_pr__res_generic_nd` | 1 | 41.3 | 4.87 kohm |
| SK | sense, pfet | 2 | 0.5 | 4.0 uA, in triode |
| SD1 to SD4 | bleed, nfet chain, gates at VDD | 2 | 8 each | the same |
| SU | inject, pfet | 2 | 4 | off, 9 pA |

The start-up works like this:

- While the core is dead, PG sits at VDD, so SK is off and the bleed chain pulls node S low. SU then conducts from VDD into NG, the nfet gate line, with 3.4 uA (sf_cold) to 11.1 uA (ff_hot).
- Once the core conducts, SK copies the core's pfet current, which exceeds what the bleed chain can sink, so S rises to within 42 to 81 mV of VDD and SU turns off.
- The bleed chain then carries 2.7 to 6.7 uA, which counts in the supply current.

Every pfet that must conduct runs at 1 uA per um or more (1.02 uA per um in PA at ss_cold is the lowest). SU, the pfet that must be off, leaks 1.6 nA at ff_hot, 0.014% of IOUT. The kit's fs corner at 85 C is not among the locked corners and has no tables, so the sizer does not check it. A one-off ngspice run there (fs, 85 C, 1.14 V) gave 3.6 nA.

## Sizer

`hunt size biasgen` solves the operating point at every corner from the gm/ID tables, with R1 at the corner's res level. R1's value is evaluated from the kit's parameters: the sheet resistance of the res level, the active-area bias of the corner's FET section, and the temperature coefficients about 27 C (ngspice ignores the model's tref of 30 C). It checks the following at every corner:

- IOUT between 7 and 14 uA
- the supply current at 40 uA or less
- every saturated device at VDS,sat + 50 mV or more
- the density of every pfet that must conduct
- SU's current at 100 nA or less once the core runs
- the start-up current into the dead core (NG held at VSS and PG at VDD) at 1 uA or more

## Results

Each figure is from the sizer (`hunt size biasgen`) and from ngspice on the generated netlist (`benches/biasgen_dc.cir`, held against the sizer by `tests/test_biasgen_predictions.py`).

| corner | IOUT sizer (uA) | IOUT ngspice (uA) | supply sizer (uA) | supply ngspice (uA) | R1 (kohm) | start-up current (uA) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 9.98 | 9.97 | 23.5 | 23.48 | 4.87 | 7.49 |
| ss_cold | 8.22 | 8.22 | 20.5 | 20.44 | 4.66 | 4.08 |
| ss_hot | 9.67 | 9.66 | 21.7 | 21.71 | 5.57 | 5.48 |
| ff_hot | 11.76 | 11.75 | 26.7 | 26.73 | 4.98 | 11.13 |
| ff_cold | 10.39 | 10.38 | 26.7 | 26.67 | 4.17 | 10.71 |
| sf_cold | 8.72 | 8.71 | 22.1 | 22.07 | 4.42 | 3.36 |
| fs_cold | 9.13 | 9.13 | 22.2 | 22.23 | 4.42 | 7.93 |

Over the corners IOUT spans 0.82 to 1.18 times its tt value. The PTAT slope dominates, and the resistor's tc1 of +1.42e-3 per kelvin cancels only part of it. The res corners then push ss_cold lower (resistors high) and ff_hot higher (resistors low). The supply adds to the spread, because ff runs at 1.26 V and ss, sf and fs at 1.14 V: at tt, IOUT rises 4.9% from 1.14 to 1.26 V. The nfets' output conductance in weak inversion sets most of it, and it stays near 2.2% per 120 mV of VDS even at L = 8 um, so M2 (whose VDS follows VDD) and MO (whose VDS is VDD - 0.6 V) move the current. Cascodes on the two were not tried.

At tt the core carries 9.74 uA. By n UT ln(K) / R, with n = 1.23 from the table's highest gm/ID, it would carry 9.03 uA, so the simulated PTAT current is 7.9% over the hand figure. The pair runs in moderate inversion (M1 at gm/ID 22 against its peak of 31.5), which raises the difference of the two gate voltages over its weak-inversion value.

Mismatch was run on 30 samples at tt with `hunt.sizer.biasgen.iout_samples` (seeds 1 to 3, ten copies a run). The mean is 9.98 uA and sigma is 0.220 uA, so 3 sigma is 6.6% of the mean. In signoff's own 30 samples (`iref_mc`), IOUT ran from 9.63 to 10.47 uA. Most of the spread comes from the pfet mirror, because an error in PA's current reaches the output once through M1 and again through the loop.

Start-up, from `signoff run signoff/biasgen.toml` on the schematic. Each entry is settle_us, the time after the ramp ends until IOUT stays within 5% of its final value.

| corner | 1 us | 10 us | 100 us | 1 ms |
| --- | --- | --- | --- | --- |
| tt | 1.14 | 0 | 0 | 0 |
| ss_cold | 2.02 | 0.74 | 0 | 0 |
| ss_hot | 1.53 | 0 | 0 | 0 |
| ff_hot | 0.87 | 0 | 0 | 0 |
| ff_cold | 0.87 | 0 | 0 | 0 |
| sf_cold | 2.21 | 1.07 | 0 | 0 |
| fs_cold | 1.24 | 0 | 0 | 0 |

Over 10 samples at tt, the 1 us and 1 ms ramps settle within 1.19 us. The bench prints no settle_us unless the final IOUT lies between 7 and 14 uA, so a generator that stays in its zero-current state fails the row.

## The bias window

The unit's IB1 is k x IBIAS. With the plan's budget (the CDBA at IBIAS x (10 + 4.05 k) and the buffer's output spread on top, the generator at 40 uA, 340 uA in all, and 25 uA plus 3 uA of IB1 for MS_n), the generator must stay inside (28 uA / k) to (300 uA / (10 + 4.05 k + s)). Here s is 0.626, the buffer's output quiescent spread per IBIAS (25.11 uA at ff_hot against 18.85 uA at tt, at 10 uA). The corner spread of 1.43 needs k of 3.09 or more, and at 4 the low end would reach the 7 uA of the generator's own row.

We chose k = 3.5, which is written into the unit's design file with the unit's share of the budget. The sizer checks the window (`hunt.sizer.window`, run by `hunt size cdu`):

| | window | generator | margin |
| --- | --- | --- | --- |
| low end (ss_cold) | 8.00 uA | 8.22 uA | 0.78 uA of IB1 |
| high end (ff_hot) | 12.10 uA | 11.76 uA | 8.3 uA of the 340 uA |
| low end with 3 sigma | 8.00 uA | 7.68 uA | -1.12 uA of IB1, missed |
| high end with 3 sigma | 12.10 uA | 12.54 uA | -10.9 uA of the 340 uA, missed |

With its mismatch, the generator fits no k: the spread of 1.43 times 1.066 / 0.934 needs a window ratio of 1.63, and that needs k of 4.23 or more, where the low end falls to 6.6 uA, under the generator's own 7 uA. Both mismatch ends stand in `signoff/pending`. The unit's sources still give k = 3 (hunt:size:cdu:k) until the unit's rework.

## Cores tried

Each variant was sized at every corner and run over 30 mismatch samples at tt with the project's runner (the kit's spinit loaded).

| core | IOUT over corners (uA) | max / min | 3 sigma at tt | sizer misses |
| --- | --- | --- | --- | --- |
| K = 8, M1 5 units, PA and PB 1 unit at L 2 | 8.35 to 11.79 | 1.41 | 14.6% | none |
| the same with PA and PB at L 6 | 6.10 to 11.18 | 1.83 | 10.4% | 9 (M2 out of saturation, pfet density) |
| K = 8, M1 10 units, PA and PB 2 units at L 3 | 8.28 to 11.53 | 1.39 | 10.0% | M2 saturation at ss_cold and sf_cold |
| K = 4, M1 20 units, PA and PB 2 units at L 3 | 8.03 to 11.71 | 1.46 | 6.4% | M2 saturation at sf_cold, PA density at ss_cold |
| K = 4, M1 20 units at L 2, PA and PB 2 units at L 2.5 | 8.13 to 11.91 | 1.46 | 7.0% | none |
| K = 4, M1 30 units at L 2, the same mirror | 7.87 to 11.68 | 1.48 | not run | PA and PB density at ss_cold |
| K = 4, M1 40 units at L 4, the same mirror (chosen) | 8.22 to 11.76 | 1.43 | 6.6% | none |
| the same at L 8, M1 80 units | 8.16 to 11.63 | 1.43 | not run | none |

A PTAT and CTAT sum was tried as R2 (n diffusion, 1500 squares) from NG to VSS, in a core with K = 4 and an 80-square R1. R2 takes its VGS / R2 from M1 instead of adding to the output, and the loop then settles at a smaller ratio of the two currents. IOUT fell to 0.61 (sf_cold) to 4.45 uA (ff_hot), so we dropped it. A VGS / R reference with its own loop, summed through a second mirror, was not tried. No resistor of the kit has the +3.3e-3 per kelvin that would cancel UT, except the metals, whose sheet resistance is far too low.

## Crossings

These ran once in ngspice outside CI, on the generated netlist, with the dc and start-up benches (1 us and 1 ms ramps). Each lies inside the locked corners' range.

| crossing | IOUT (uA) | supply (uA) | SU (nA) | settle_us, 1 us and 1 ms |
| --- | --- | --- | --- | --- |
| ss, -40 C, 1.14 V, passives low | 10.13 | 24.3 | 0.0 | 2.02, 0 |
| ff, 85 C, 1.26 V, passives high | 9.59 | 22.5 | 1.9 | 0.88, 0 |
| ff, 85 C, 1.14 V, passives low | 11.29 | 25.2 | 1.2 | 1.03, 0 |
| fs, 85 C, 1.14 V | 10.59 | 23.5 | 3.6 | 1.14, 0 |
| sf, 85 C, 1.14 V | 10.24 | 23.2 | 0.0 | 1.53, 0 |

## Misses

- Without its injector, the core starts from leakage at tt on the 1 ms ramp (9.98 uA, settle_us 24.68), so the bench prints a figure and the start-up fault is caught without a figure only at the cold corners. The row's 20 us would still fail it there. `test_the_generator_without_its_injector_prints_no_settling[tt]` is a strict expected failure. At ss_hot and ff_hot the core also starts on its own on the 1 ms ramp.
- The window with mismatch, above.
- The layout is not drawn. Every row of `signoff/biasgen.toml` holds on the schematic only, as its ROW/schematic item.
