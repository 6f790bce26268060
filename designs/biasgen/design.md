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
| M1 | pair, nfet diode | 80 | 2 | 9.7 uA |
| M2 | pair, nfet over R1 | 320 | 2 | 9.7 uA |
| MO | pair, nfet output | 80 | 2 | 10.0 uA |
| R1 | `sky130_fd_pr__res_generic_nd` | 1 | 41.8 | 4.93 kohm |
| SK | sense, pfet | 2 | 0.5 | 4 to 7 uA, in triode |
| SD1 to SD4 | bleed, nfet chain, gates at VDD | 2 | 8 each | the same |
| SU | inject, pfet | 2 | 4 | off, 9 pA |

The start-up works like this:

- While the core is dead, PG sits at VDD, so SK is off and the bleed chain pulls node S low. SU then conducts from VDD into NG, the nfet gate line, with 3.4 uA (sf_cold) to 11.1 uA (ff_hot).
- Once the core conducts, SK copies the core's pfet current, which exceeds what the bleed chain can sink, so S rises to within 20 to 70 mV of VDD and SU turns off.
- The bleed chain then carries 4 to 7 uA, which counts in the supply current.

Every pfet that must conduct runs at 1 uA per um or more (1.01 uA per um in PA at ss_cold is the lowest). SU, the pfet that must be off, leaks 1.6 nA at ff_hot, 0.013% of IOUT. The kit's fs corner at 85 C is not among the locked corners and has no tables, so SU's leakage there is not checked.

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
| tt | 10.03 | 10.02 | 23.5 | 23.49 | 4.93 | 7.49 |
| ss_cold | 8.13 | 8.13 | 20.3 | 20.30 | 4.72 | 4.08 |
| ss_hot | 9.62 | 9.61 | 21.6 | 21.57 | 5.64 | 5.48 |
| ff_hot | 11.91 | 11.90 | 26.8 | 26.83 | 5.04 | 11.13 |
| ff_cold | 10.55 | 10.55 | 26.9 | 26.87 | 4.22 | 10.71 |
| sf_cold | 8.63 | 8.63 | 21.9 | 21.90 | 4.48 | 3.36 |
| fs_cold | 9.13 | 9.13 | 22.3 | 22.29 | 4.48 | 7.93 |

Over the corners IOUT spans 0.81 to 1.19 times its tt value. The PTAT slope dominates, and the resistor's tc1 of +1.42e-3 per kelvin cancels only part of it. The res corners then push ss_cold lower (resistors high) and ff_hot higher (resistors low).

Mismatch was run on 30 samples at tt with `hunt.sizer.biasgen.iout_samples` (seeds 1 to 3, ten copies a run). The mean is 10.05 uA and sigma is 0.234 uA, so 3 sigma is 7.0% of the mean. In signoff's own 30 samples (`iref_mc`), IOUT ran from 9.49 to 10.78 uA. Most of the spread comes from the pfet mirror, because an error in PA's current reaches the output once through M1 and again through the loop.

Start-up, from `signoff run signoff/biasgen.toml` on the schematic. Each entry is settle_us, the time after the ramp ends until IOUT stays within 5% of its final value.

| corner | 1 us | 10 us | 100 us | 1 ms |
| --- | --- | --- | --- | --- |
| tt | 0.27 | 0 | 0 | 0 |
| ss_cold | 0.46 | 0 | 0 | 0 |
| ss_hot | 0.40 | 0 | 0 | 0 |
| ff_hot | 0.16 | 0 | 0 | 0 |
| ff_cold | 0.19 | 0 | 0 | 0 |
| sf_cold | 0.53 | 0 | 0 | 0 |
| fs_cold | 0.26 | 0 | 0 | 0 |

Over 10 samples at tt, the 1 us and 1 ms ramps settle within 0.32 us. The bench prints no settle_us unless the final IOUT lies between 7 and 14 uA, so a generator that stays in its zero-current state fails the row.

## The bias window

The unit's IB1 is k x IBIAS. With the plan's budget (the CDBA at IBIAS x (10 + 4.05 k) and the buffer's output spread on top, the generator at 40 uA, 340 uA in all, and 25 uA plus 3 uA of IB1 for MS_n), the generator must stay inside (28 uA / k) to (300 uA / (10 + 4.05 k + s)). Here s is 0.626, the buffer's output quiescent spread per IBIAS (25.11 uA at ff_hot against 18.85 uA at tt, at 10 uA). The corner spread of 1.46 needs k of 3.26 or more, and at 4 the low end would reach the 7 uA of the generator's own row.

We chose k = 3.5, which is written into the unit's design file with the unit's share of the budget. The sizer checks the window (`hunt.sizer.window`, run by `hunt size cdu`):

| | window | generator | margin |
| --- | --- | --- | --- |
| low end (ss_cold) | 8.00 uA | 8.13 uA | 0.46 uA of IB1 |
| high end (ff_hot) | 12.10 uA | 11.91 uA | 4.6 uA of the 340 uA |
| low end with 3 sigma | 8.00 uA | 7.56 uA | -1.53 uA of IB1, missed |
| high end with 3 sigma | 12.10 uA | 12.74 uA | -16.1 uA of the 340 uA, missed |

With its mismatch, the generator fits no k: the spread of 1.46 times 1.07 / 0.93 needs a window ratio near 1.68, and that needs k above 4.5, where the low end falls under 7 uA and the CDBA at 10 uA draws over 280 uA. Both mismatch ends stand in `signoff/pending`. The unit's sources still give k = 3 (hunt:size:cdu:k) until the unit's rework.

## Cores tried

Each variant was sized at every corner and run over 30 mismatch samples at tt with the project's runner (the kit's spinit loaded).

| core | IOUT over corners (uA) | max / min | 3 sigma at tt | sizer misses |
| --- | --- | --- | --- | --- |
| K = 8, M1 5 units, PA and PB 1 unit at L 2 | 8.35 to 11.79 | 1.41 | 14.6% | none |
| the same with PA and PB at L 6 | 6.10 to 11.18 | 1.83 | 10.4% | 9 (M2 out of saturation, pfet density) |
| K = 8, M1 10 units, PA and PB 2 units at L 3 | 8.28 to 11.53 | 1.39 | 10.0% | M2 saturation at ss_cold and sf_cold |
| K = 4, M1 20 units, PA and PB 2 units at L 3 | 8.03 to 11.71 | 1.46 | 6.4% | M2 saturation at sf_cold, PA density at ss_cold |
| K = 4, M1 20 units, PA and PB 2 units at L 2.5 (chosen) | 8.13 to 11.91 | 1.46 | 7.0% | none |
| K = 4, M1 30 units, the same mirror | 7.87 to 11.68 | 1.48 | not run | PA and PB density at ss_cold |

A PTAT and CTAT sum was tried as R2 (n diffusion, 1500 squares) from NG to VSS, in a core with K = 4 and an 80-square R1. R2 takes its VGS / R2 from M1 instead of adding to the output, and the loop then settles at a smaller ratio of the two currents. IOUT fell to 0.61 (sf_cold) to 4.45 uA (ff_hot), so we dropped it. A VGS / R reference with its own loop, summed through a second mirror, was not tried. No resistor of the kit has the +3.3e-3 per kelvin that would cancel UT, except the metals, whose sheet resistance is far too low.

## Misses

- The core current at tt is 9.74 uA against 8.79 uA by n UT ln(K) / R, with n = 1.21 from the table's highest gm/ID, 10.8% over. The pair runs in moderate inversion (M1 at gm/ID 22 against its peak of 32). `test_the_ptat_current_matches_n_ut_ln_k_over_r_at_tt` is a strict expected failure. A wider pair moves the figure toward the formula (1.07 at 30 units) but costs the pfets their current density at ss_cold.
- Without its injector, the core starts from leakage at tt on the 1 ms ramp (10.02 uA), so the start-up fault is caught only at the cold corners. `test_the_generator_without_its_injector_prints_no_settling[tt]` is a strict expected failure.
- The window with mismatch, above.
- The layout is not drawn. Every row of `signoff/biasgen.toml` holds on the schematic only, as its ROW/schematic item.
