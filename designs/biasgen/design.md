# Bias generator

The generator sinks IOUT, about 10 uA, from the CDBA's IBIAS pin. Its core is a beta multiplier in weak inversion: an nfet diode M1, a device M2 eight times wider with the n-diffusion resistor R1 in its source, and a pfet mirror (PA, PB) that forces equal currents into the two. The output device MO is a copy of M2 and shares M2's source node, so R1 carries both currents and IOUT equals M2's current. A start-up senses the zero-current state, injects current into the nfet gate line until the loop conducts, and then shuts off.

| port | kind | function |
| --- | --- | --- |
| vdd, vss | supply | rails, 1.14 to 1.26 V |
| iout | current output | about 10 uA sunk from the load |

The output is taken from M2's branch because the mirror's error reaches that branch divided by ln K, while it reaches M1's branch, which the first core copied, once more in full. The mirror is the largest source of mismatch in this core, so the move cut IOUT's spread by more than half (the study below).

## Devices

The topology is `biasgen.spice` and the sizes are in `biasgen.toml`. A unit is a kit device of two 2 um fingers unless its role says one.

| device | role | W (um) | L (um) | current at tt |
| --- | --- | --- | --- | --- |
| PA, PB | mirror, pfet | 8 | 2 | 9.8 uA |
| M1 | pair, nfet diode | 80 | 4 | 9.8 uA |
| M2 | pair, nfet over R1 | 640 | 4 | 9.8 uA |
| MO | output, nfet on M2's source | 640 | 4 | 10.2 uA |
| R1 | `sky130_fd_pr__res_generic_nd` | 1 | 31.7 | 3.74 kohm, 20.0 uA |
| SK | sense, pfet | 2 | 0.5 | 4.0 uA, in triode |
| SD1 to SD4 | bleed, nfet chain, gates at VDD | 2 | 8 each | the same |
| SU | inject, pfet | 2 | 4 | off, 12 pA |

MO carries a little more than M2 because its drain sits 0.6 V below VDD while M2's sits one pfet VSG below VDD.

The start-up works like this:

- While the core is dead, PG sits at VDD, so SK is off and the bleed chain pulls node S low. SU then conducts from VDD into NG, the nfet gate line, with 3.4 uA (sf_cold) to 11.1 uA (ff_hot).
- Once the core conducts, SK copies the core's pfet current, which exceeds what the bleed chain can sink, so S rises to within 49 to 98 mV of VDD and SU turns off.
- The bleed chain then carries 2.7 to 6.7 uA, which counts in the supply current.

Every pfet that must conduct runs at 1 uA per um or more (1.01 uA per um in PA at ss_cold is the lowest). SU, the pfet that must be off, leaks 1.9 nA at ff_hot, 0.02% of IOUT. PB is a diode, so its VSD is its VSG, and the sizer checks the saturation of PA, M2 and MO. M2 has the least room, 12 mV over VDS,sat + 50 mV at sf_cold.

## Sizer

`hunt size biasgen` solves the operating point at every corner from the gm/ID tables, with R1 at the corner's res level. R1's value is evaluated from the kit's parameters: the sheet resistance of the res level, the active-area bias of the corner's FET section, and the temperature coefficients about 27 C (ngspice ignores the model's tref of 30 C). It checks the following at every corner:

- IOUT between 7 and 14 uA
- the supply current at 40 uA or less
- every saturated device at VDS,sat + 50 mV or more
- the density of every pfet that must conduct
- SU's current at 100 nA or less once the core runs
- the start-up current into the dead core (NG held at VSS and PG at VDD) at 1 uA or more

It also predicts IOUT's mismatch at every corner. Each device's threshold sigma comes from the fitted Pelgrom coefficients (`build/gmid/mismatch.json`) at the device's area and gm/ID, and its sensitivity dIOUT/dV from a gate offset of 1 mV either way on the table model, with the rest of the circuit solved again. Each device adds its product in quadrature to its role's share and to IOUT's sigma. The kit draws mismatch on the threshold of each transistor only. Its n-diffusion model (`rndiff`) has no mismatch term, so R1's share is zero, and the sizer refuses a kit whose model draws one. The size file holds, per corner, each device's sensitivity and gate sigma, each role's share, sigma, and the 3-sigma range of IOUT. `hunt size biasgen` prints a line per corner with the shares.

## Results

Each figure is from the sizer (`hunt size biasgen`) and from ngspice on the generated netlist (`benches/biasgen_dc.cir`, held against the sizer by `tests/test_biasgen_predictions.py`).

| corner | IOUT sizer (uA) | IOUT ngspice (uA) | supply sizer (uA) | supply ngspice (uA) | R1 (kohm) | start-up current (uA) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 10.170 | 10.160 | 23.64 | 23.63 | 3.74 | 7.49 |
| ss_cold | 8.995 | 8.988 | 20.40 | 20.38 | 3.58 | 4.08 |
| ss_hot | 9.915 | 9.910 | 21.85 | 21.84 | 4.27 | 5.48 |
| ff_hot | 11.435 | 11.432 | 26.99 | 27.00 | 3.82 | 11.13 |
| ff_cold | 10.481 | 10.480 | 26.68 | 26.69 | 3.20 | 10.71 |
| sf_cold | 9.541 | 9.534 | 21.86 | 21.87 | 3.40 | 3.36 |
| fs_cold | 9.600 | 9.590 | 22.53 | 22.51 | 3.40 | 7.93 |

Over the corners IOUT spans 0.88 to 1.12 times its tt value, 1.27 times from end to end. The PTAT slope and the resistor's res levels set most of it (the study below).

The weak-inversion figure n UT ln(K) / R, with n = 1.23 from the table's highest gm/ID, puts the current through R1 at 17.6 uA at tt, and the core carries 20.0 uA, 13% more. M1 runs at eight times M2's current density, in moderate inversion (gm/ID 19.8 against the table's 31.5), which raises the difference of the two gate voltages over its weak-inversion value. The first core, at K = 4, was 7.9% over the same figure.

Start-up, from `signoff run signoff/biasgen.toml` on the schematic. Each entry is settle_us, the time after the ramp ends until IOUT stays within 5% of its final value.

| corner | 1 us | 10 us | 100 us | 1 ms |
| --- | --- | --- | --- | --- |
| tt | 1.32 | 0 | 0 | 0 |
| ss_cold | 2.42 | 1.16 | 0 | 0 |
| ss_hot | 1.83 | 0.15 | 0 | 0 |
| ff_hot | 0.94 | 0 | 0 | 0 |
| ff_cold | 0.96 | 0 | 0 | 0 |
| sf_cold | 2.63 | 1.42 | 0 | 0 |
| fs_cold | 1.42 | 0 | 0 | 0 |

Over 10 samples at tt, the 1 us and 1 ms ramps settle within 1.43 us, and over signoff's 30 samples at tt IOUT runs from 10.02 to 10.47 uA. The bench prints no settle_us unless the final IOUT lies between 7 and 14 uA, so a generator that stays in its zero-current state fails the row. With the injector deleted (`tests/faults/biasgen_no_startup.patch`), the core stays in that state on the 1 ms ramp at tt and at every cold corner, and starts from leakage only at ss_hot and ff_hot (a one-off run of the bench at the seven corners).

## Study of the spread

The study was run on the first core (K = 4, MO a copy of M1, the design of the bias-window issue) and on the core chosen here. `make biasgen-study` prints every table below from the sizer (`benches/biasgen_study.py`); the first core's tables come from the same script run on that design file as it stood before this change.

### Mismatch by group

Each entry is a group's share of IOUT's sigma, in percent of IOUT.

| corner | first core: sigma | mirror | pair | output | chosen core: sigma | mirror | pair | output |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 2.71 | 2.51 | 0.90 | 0.49 | 1.13 | 1.06 | 0.38 | 0.12 |
| ss_cold | 3.75 | 3.54 | 1.08 | 0.57 | 1.66 | 1.59 | 0.47 | 0.13 |
| ss_hot | 2.42 | 2.24 | 0.80 | 0.44 | 1.03 | 0.97 | 0.34 | 0.11 |
| ff_hot | 2.07 | 1.87 | 0.77 | 0.43 | 0.85 | 0.78 | 0.32 | 0.11 |
| ff_cold | 3.13 | 2.91 | 1.04 | 0.55 | 1.27 | 1.19 | 0.43 | 0.14 |
| sf_cold | 3.72 | 3.52 | 1.07 | 0.57 | 1.65 | 1.58 | 0.46 | 0.13 |
| fs_cold | 3.09 | 2.85 | 1.05 | 0.57 | 1.31 | 1.22 | 0.45 | 0.14 |

The start-up devices' share is under 0.01% at every corner, and R1's is zero. The mirror dominates in both cores. An error e in PA's current against PB's moves M2's current by e / ln K, and M1's by e (1 + 1 / ln K), so the first core's output, a copy of M1, took 1.72 e and the chosen one's takes 0.48 e. The spread is largest in the cold, where the pfets run at their lowest density and the nfets deepest in weak inversion.

Two runs hold the prediction:

- Gate offsets in ngspice (`hunt.sizer.biasgen.offset_currents`, one deck with a copy of the generator per device, each with a source of that device's predicted gate sigma in its gate). The shares agree within 3.8%. At tt the mirror gives 1.061% against 1.074%, the pair 0.383% against 0.386% and the output 0.1206% against 0.1206%, and at ss_cold 1.586% against 1.529%, 0.473% against 0.465% and 0.1334% against 0.1360% (sizer against ngspice). `test_each_groups_share_matches_its_gate_offsets_in_ngspice` holds each within 10%.
- 200 mismatch samples at tt, ss_cold, sf_cold and ff_hot, each corner at its resistor level (`make biasgen-montecarlo`, one deck a sample on the kit's mismatch sections, seeds 1 to 200, the same seeds at every corner, so sample K is the same draw at each). The results are committed in `tests/cases/biasgen_montecarlo.txt` with the netlist's sha256, and `test_the_predicted_sigma_matches_the_200_sample_runs` holds the prediction within 15%.

| corner | sigma predicted (%) | sigma of 200 samples (%) | mean of 200 samples (uA) | 3-sigma range predicted (uA) | 3-sigma range of the samples (uA) |
| --- | --- | --- | --- | --- | --- |
| tt | 1.13 | 1.12 | 10.161 | 9.824 to 10.515 | 9.819 to 10.503 |
| ss_cold | 1.66 | 1.55 | 8.988 | 8.547 to 9.443 | 8.568 to 9.407 |
| sf_cold | 1.65 | 1.63 | 9.534 | 9.068 to 10.014 | 9.068 to 10.000 |
| ff_hot | 0.85 | 0.86 | 11.434 | 11.144 to 11.726 | 11.137 to 11.730 |

The prediction lies within 7% of the samples' sigma at every corner (tt 1.011 times, ss_cold 1.068, sf_cold 1.014, ff_hot 0.981), and at ss_cold, where the low end binds, it is the larger. The runs are one deck a sample, as signoff runs its samples. A first run with ten copies of the generator a deck (seeds 1 to 20) gave 1.29, 1.79, 1.88 and 1.00% at the same corners, 15 to 16% over these, and a further 400 samples at tt in that form (seeds 21 to 60) gave 1.27%. In that run the two units of PA drew a threshold spread 13% over the kit's coefficient (their normalised delvto, read back from ngspice, had a sigma of 1.13 over 190 draws each, while the 65,000 nfet draws of the same decks had 1.00), and a regression of IOUT on each device's drawn delvto in the batched decks gave sensitivities within 3.4% of the sizer's. So the committed runs are never batched. The same batching, with five copies, is used by the unit's own alpha runs (`cdu.alpha_samples`), which were not rerun one deck a sample here.

For the first core, the prediction gives 2.71, 3.75, 3.72 and 2.07% at the same four corners. The plan's review had 2.63, 3.65, 3.77 and 2.05% from 200 samples of it, one deck a sample.

### Supply step

IOUT's rise from 1.14 to 1.26 V at each corner's process and temperature, split by holding the VDS of one group of devices at its low-supply value in the sizer's operating point. The parts add up to the step within 0.01 point.

| corner | first core: step (%) | MO | mirror | M2 | chosen core: step (%) | MO | mirror | M2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 4.91 | 2.01 | 0.94 | 1.97 | 1.68 | 1.10 | 0.42 | 0.16 |
| ss_cold | 6.57 | 2.58 | 1.13 | 2.90 | 2.17 | 1.32 | 0.51 | 0.37 |
| ss_hot | 4.32 | 1.73 | 0.90 | 1.69 | 1.50 | 0.95 | 0.41 | 0.14 |
| ff_hot | 4.10 | 1.68 | 0.85 | 1.54 | 1.42 | 0.96 | 0.37 | 0.07 |
| ff_cold | 5.92 | 2.48 | 1.02 | 2.46 | 1.97 | 1.35 | 0.44 | 0.19 |
| sf_cold | 6.90 | 2.56 | 1.05 | 3.32 | 2.16 | 1.31 | 0.46 | 0.39 |
| fs_cold | 6.01 | 2.52 | 1.12 | 2.39 | 2.04 | 1.36 | 0.50 | 0.21 |

M1's part is -0.01 to -0.07 points. In the first core M2's output conductance and MO's each gave about 2 points at tt. M2's VDS follows VDD, and in the first core the error that this puts into M2's current reached the output through M1, which MO copied. MO now copies M2 on M2's own source, and M2's part falls to 0.16 points at tt. MO's own output conductance is degenerated by R1, which it shares with M2, so its part falls by half. The mirror's part, PA's VSD following VDD, falls from 0.94 to 0.42 points at tt. The factor 1 / ln K would take it to 0.26 points, and the shorter mirror (L 2 against 2.5) has the higher output conductance. An ngspice run at tt with the output held 0.54 V above VSS, so that MO's VDS stays put, gives a step of 0.58% against 1.68% with the output held 0.6 V below VDD, so MO's part is 1.10 points in ngspice and in the sizer (`test_the_outputs_share_of_the_supply_step_matches_ngspice_with_its_drain_held`).

### Resistor

`res_generic_nd` moves IOUT by 1.25 times between its low and high levels at every corner (1.23 in the first core), and the locked corners pair ss with res high and ff with res low, so the resistor sets most of the corner spread. With every resistor at nominal the chosen core spans 1.18 times over the corners, and 1.27 times at the corners' own levels (1.22 and 1.43 in the first core). ngspice at tt with res low and high gives 11.436 and 9.136 uA against the sizer's 11.441 and 9.139 uA (`test_iout_at_the_other_res_levels_matches_ngspice_at_tt`).

| corner | res | IOUT at res low (uA) | nominal | high |
| --- | --- | --- | --- | --- |
| tt | nominal | 11.441 | 10.170 | 9.139 |
| ss_cold | high | 11.256 | 10.004 | 8.995 |
| ss_hot | high | 12.397 | 11.019 | 9.915 |
| ff_hot | low | 11.435 | 10.181 | 9.169 |
| ff_cold | low | 10.481 | 9.328 | 8.384 |
| sf_cold | nominal | 10.724 | 9.541 | 8.582 |
| fs_cold | nominal | 10.792 | 9.600 | 8.625 |

## The bias window

The unit's IB1 is k x IBIAS. The CDBA draws IBIAS x (10 + 4.05 k + s), where s is 0.626, the buffer's output quiescent spread per IBIAS (read from `build/size/buffer.json`). The window check (`hunt.sizer.window`, run by `hunt size cdu`) reads the generator's IOUT, supply current and predicted sigma at every corner from `build/size/biasgen.json` and checks two ends:

- Low end: k x IOUT x (1 - 3 sigma) covers 25 uA of all-pass peak and 3 uA for MS_n, at the corner where IOUT less its 3 sigma is least.
- High end: the CDBA at IOUT x (1 + 3 sigma) and the generator's own supply, raised by the same 3 sigma because its core carries the output's error, stay within 340 uA, at the corner where that sum is largest.

The check runs once at the corners alone and once with the mismatch. We keep k = 3.5, and R1 was set (31.7 um) so that the two ends keep about the same relative margin with the mismatch (6.8% of the low end's 28 uA and 7.4% of the CDBA's draw).

| | corner | generator | window | margin |
| --- | --- | --- | --- | --- |
| low end | ss_cold | 8.995 uA | 8.000 uA | 3.48 uA of IB1 |
| high end | ff_hot | 11.435 uA, 27.0 uA of its own | 12.621 uA | 29.4 uA of the 340 uA |
| low end with 3 sigma | ss_cold | 8.995 less 4.98%, 8.547 uA | 8.000 uA | 1.91 uA of IB1, 6.8% |
| high end with 3 sigma | ff_hot | 11.435 plus 2.54%, 11.726 uA, 27.7 uA of its own | 12.593 uA | 21.5 uA of the 340 uA, 7.4% of the CDBA's draw |

The window spans 1.574 times at k = 3.5 with the generator's supply at ff_hot, and the generator's 3-sigma range spans 11.726 / 8.547 = 1.372 times. The unit's sources still give k = 3 (hunt:size:cdu:k) until the unit's rework.

## Attempts

Each attempt was sized at every corner, with its mismatch predicted, and checked against the window at k = 3.5 by the same arithmetic as `hunt.sizer.window`. The first core is in the first row.

| core | IOUT over corners (uA) | 3 sigma at ss_cold / ff_hot | 3-sigma range (uA) | window margins at k = 3.5, low and high | sizer misses |
| --- | --- | --- | --- | --- | --- |
| first core: K = 4, MO copies M1, mirror 8/2.5, R1 41.3 | 8.22 to 11.76 | 11.2% / 6.2% | 7.30 to 12.49 | -2.46 uA of IB1 (missed), +1.8 uA | none |
| 1: K = 4, MO copies M2 over a resistor of its own (R2 = R1 = 41.3) | 8.61 to 11.32 | 5.2% / 2.8% | 8.15 to 11.63 | +0.54 uA, +24.1 uA | none |
| 2: K = 4, MO on M2's source, R1 20.0 | 8.93 to 11.72 | 5.5% / 2.8% | 8.44 to 12.05 | +1.54 uA, +13.1 uA | none, but PA at 1.003 uA/um at ss_cold and M2 5 mV over its margin at sf_cold |
| 2 with the mirror at L 3, 3.5 or 4 (R1 19.8 or 20.65) | | | | | M2 15 to 58 mV out of saturation at sf_cold, and PA or PB under 1 uA/um at L 3.5 and 4 |
| 3 (chosen): K = 8, M1 20 units, M2 and MO 160, mirror 8/2, R1 31.7 | 8.99 to 11.43 | 5.0% / 2.5% | 8.55 to 11.73 | +1.91 uA, +21.5 uA | none; PA at 1.01 uA/um, M2 12 mV over |
| 3 with the mirror at L 2.2 (R1 31.5) | 9.06 to 11.50 | 4.4% / 2.4% | 8.66 to 11.77 | +2.31 uA, +20.5 uA | M2 1.4 mV out of saturation at sf_cold |
| 3 with the pair at L 3 (R1 30.8) | 9.05 to 11.50 | 4.8% / 2.5% | 8.61 to 11.79 | +2.14 uA, +19.8 uA | none; PA at 1.01 uA/um, M2 16 mV over |

Attempt 1 fits, but the output then depends on R1 and R2 matching, which the kit does not model, so a real mismatch of the two resistors would go unseen. Attempt 2 shares R1, which needs no matching resistor, and fits, but the density and saturation checks leave almost nothing. The mirror cannot be made longer at K = 4, because its VSG at sf_cold, where the pfet at 1 uA per um is in strong inversion (0.96 V at L 2, 0.99 V at L 2.5), comes out of M2's VDS. Attempt 3 moves to K = 8, which divides the mirror's error by ln 8 instead of ln 4, and takes the extra drop across R1 out of the mirror's length (L 2, 32 mV less VSG at sf_cold). The pair at L 3 gives M2 more room but less gate area, and the chosen core keeps the first core's L 4.

The cores tried in the bias-window issue, with the output copying M1, are kept here for the record (each sized at every corner and run over 30 samples at tt with the project's runner):

| core | IOUT over corners (uA) | max / min | 3 sigma at tt | sizer misses |
| --- | --- | --- | --- | --- |
| K = 8, M1 5 units, PA and PB 1 unit at L 2 | 8.35 to 11.79 | 1.41 | 14.6% | none |
| the same with PA and PB at L 6 | 6.10 to 11.18 | 1.83 | 10.4% | 9 (M2 out of saturation, pfet density) |
| K = 8, M1 10 units, PA and PB 2 units at L 3 | 8.28 to 11.53 | 1.39 | 10.0% | M2 saturation at ss_cold and sf_cold |
| K = 4, M1 20 units, PA and PB 2 units at L 3 | 8.03 to 11.71 | 1.46 | 6.4% | M2 saturation at sf_cold, PA density at ss_cold |
| K = 4, M1 20 units at L 2, PA and PB 2 units at L 2.5 | 8.13 to 11.91 | 1.46 | 7.0% | none |
| K = 4, M1 40 units at L 4, the same mirror (the first core) | 8.22 to 11.76 | 1.43 | 6.6% | none |

A PTAT and CTAT sum (R2 from NG to VSS) took IOUT to 0.61 to 4.45 uA and was dropped in that issue.

## Crossings

These ran once in ngspice outside CI, on the generated netlist, with the dc and start-up benches (1 us and 1 ms ramps) and `benches/biasgen_injector.cir` for SU's current (`benches/biasgen_study.py --crossings FOLDER`). Each lies inside the locked corners' range.

| crossing | IOUT (uA) | supply (uA) | SU (nA) | settle_us, 1 us and 1 ms |
| --- | --- | --- | --- | --- |
| ss, -40 C, 1.14 V, passives low | 11.251 | 24.32 | 0.00 | 2.33, 0 |
| ff, 85 C, 1.26 V, passives high | 9.165 | 22.64 | 2.39 | 0.93, 0 |
| ff, 85 C, 1.14 V, passives low | 11.270 | 25.59 | 1.40 | 1.24, 0 |
| fs, 85 C, 1.14 V | 10.562 | 23.93 | 3.97 | 1.33, 0 |
| sf, 85 C, 1.14 V | 10.493 | 23.24 | 0.01 | 1.84, 0 |

## Layout

![The generator as HUNT draws it](../../doc/layout/biasgen.png)

`hunt layout biasgen` draws the block from its placement file, `layout.toml`, and the size file, `build/size/biasgen.json`. The placement file names the topology's devices in each part and gives positions and nets only. Every size, unit count and device net comes from the size file and the topology, so a re-size reaches the layout without an edit (`tests/test_biasgen_layout.py` lays the block out from size files with MO at 120 units and M1 at 40 and counts the gates in the GDS and the units in the netlist).

| part | devices | drawn as |
| --- | --- | --- |
| pair | M1, M2, MO | one common-centroid array of 340 units in 17 rows of 20, M1's 20 units on the middle row with its own source (VSS), and M2's and MO's 160 each on the rows above and below, split evenly; a dummy at each row end; its p-tap ring |
| R1 | R1 | one straight segment, 1 by 31.7 um, between two dummy segments, three rows of three contacts in each head, in its p-tap ring, beside the pair |
| mirror | PA, PB | a common-centroid array of 2 and 2 units in one row, with a dummy at each end, in its n-well and rings |
| SK, SU, SD1 to SD4 | one device each | a one-row array of its unit, with a dummy at each end |

Every dummy's gate is tied to its own diffusion's net, so LVS drops it as a shorted device. The router joins the parts on ten met3 tracks. The block has an n-tap ring on VDD in its own n-well and a p-tap ring on VSS outside it. The cell is 202.6 by 140.6 um, and signoff's lvs figure gives 28,475 um2.

`signoff run signoff/biasgen.toml` ends with SIGNOFF PASS: lock, drc (KLayout's deck and Magic's full rules), lvs, pex, rebuilt and spec, with every row at every locked corner and ramp and over the mismatch samples on the extracted netlist (signoff's default extraction, with the capacitance of wires and no wire resistance). Its spec group took 80 s of that run on 4 cores here. Over signoff's 30 samples at tt, IOUT on the extracted netlist runs from 9.94 to 10.38 uA (the schematic's run gave 10.02 to 10.47 uA; the extracted netlist lists its devices in another order, so each sample draws other values), and over 10 samples at tt the 1 us and 1 ms ramps settle within 1.70 us.

### Extracted against schematic

`make biasgen-compare`, run by CI after the generator's sign-off, runs the dc and start-up benches on the schematic (`signoff sim signoff/biasgen.toml dc startup --schematic --samples 0`) and sets the extracted figures of signoff's report beside them (`hunt compare biasgen`, into `build/compare/biasgen.md`). The table is from that run on this layout.

| corner | IOUT sch. (uA) | IOUT ext. (uA) | supply sch. (uA) | supply ext. (uA) | 1 us ramp sch. / ext. (us) | 10 us ramp sch. / ext. (us) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 10.160 | 10.161 | 23.63 | 23.63 | 1.32 / 1.67 | 0 / 0 |
| ss_cold | 8.988 | 8.986 | 20.38 | 20.37 | 2.42 / 2.86 | 1.16 / 1.60 |
| ss_hot | 9.910 | 9.909 | 21.84 | 21.84 | 1.83 / 2.23 | 0.15 / 0.64 |
| ff_hot | 11.432 | 11.435 | 27.00 | 27.01 | 0.94 / 1.20 | 0 / 0 |
| ff_cold | 10.480 | 10.481 | 26.69 | 26.70 | 0.96 / 1.18 | 0 / 0 |
| sf_cold | 9.534 | 9.534 | 21.87 | 21.86 | 2.63 / 3.05 | 1.42 / 1.85 |
| fs_cold | 9.590 | 9.590 | 22.51 | 22.52 | 1.42 / 1.66 | 0 / 0 |

The 100 us and 1 ms ramps settle at 0 on both netlists at every corner. The comparison's limits on signoff's extraction are met: IOUT at tt 0.0% apart against 2%, and the start-up at sf_cold, the slowest corner (1 ms ramp, ties broken by the 1 us ramp), 0 us on both against 20% of the 1 us time step. The short ramps settle 0.2 to 0.5 us later on the extracted netlist, which adds the wiring's capacitance (where it sits was not looked at), still far inside the 20 us row.

### Wire and contact resistance

Signoff's extraction carries no wire resistance. The same layout extracted with it (`signoff extract signoff/biasgen_wires.toml biasgen`, Magic's "rc") gives, with the dc bench at tt (`hunt wires biasgen`, in `make biasgen-compare`), 9.533 uA against the schematic's 10.160 uA, 6.2% low, and the comparison's third limit (2%) is missed: `hunt:compare:biasgen:iref_tt_wires` stands in `signoff/pending`. The current is set by IOUT x R1 across R1, so any resistance in series with R1's body, on either side, lowers it. Node voltages of that run at tt (an operating point with every node printed, read here once, outside CI) put the loss in R1's two heads. Magic's sky130A rules give each licon on n-diffusion 185 ohm. The first row of three licons and the diffusion between it and the body come to 144 ohm in the extracted netlist, the two rows behind it to 738 ohm in parallel with it, about 120 ohm a head. From M2's sources to the body's upper end the drop is 2.36 mV and from the body's lower end to M1's sources 1.81 mV, against 70.12 mV across the body at 18.75 uA, so the series resistance is 223 ohm, 6.0% of R1. Three layouts were tried:

| layout of R1 | IOUT at tt, rc extraction (uA) | against the schematic | where the series resistance sits |
| --- | --- | --- | --- |
| four segments of 7.925 um joined on met1 above the pair, one row of three licons a head | 8.414 | -17.2% | 2.74 mV in each of three joins (two heads each, 163 ohm), 1.85 mV on the rs side, 1.42 mV on the VSS side, against 62.0 mV across the body at 16.8 uA |
| one straight segment between dummies, three rows a head, beside the pair (the layout drawn) | 9.533 | -6.2% | 2.36 mV and 1.81 mV at the two ends, against 70.12 mV |
| R1 3 um wide and 94 um long (the same 3.74 kohm at tt), for a third of the heads' resistance | not drawn | | the sizer refuses it: PA at 0.984 uA per um at ss_cold, and IOUT over the corners widens from 8.99 to 11.43 uA (1.27 times) to 8.71 to 11.83 uA (1.36 times), because the kit's width tolerance of this resistor moves against its sheet resistance between the res levels, which a narrow body turns into a partial cancellation |

A hand figure holds the ngspice result: in weak inversion IOUT goes as 1 / R, so 223 ohm in series with 3.74 kohm gives 10.160 x 3740 / 3963 = 9.588 uA against 9.533 uA (0.6% apart), and in the first layout 685 ohm gives 8.587 uA against 8.414 uA (2.1% apart). A factor of two in the extracted resistance would move either figure by 6% or more.

The same netlist at three more corners, run once outside CI with the dc bench, gives 8.409 uA at ss_cold (6.4% under the extracted 8.986 uA), 8.891 uA at sf_cold (6.7% under 9.534) and 10.746 uA at ff_hot (6.0% under 11.435), all inside the iref row's 7 to 14 uA; the other corners were not run. The bias window is another matter. Its low end binds at ss_cold with 3 sigma, where the sizer's 8.995 uA less 4.98% leaves 1.91 uA of IB1 (the bias window section); 8.409 uA less the same 4.98% is 7.990 uA, under the window's 8.000 uA at k = 3.5. So with the resistance of its heads the generator misses the window's low end by about 0.01 uA, and the generator's next step is that the sizer counts R1's heads (their resistance at each corner, from the kit's contact resistance and the head's contacts) and R1's body is shortened by as much, or the heads are drawn wider than the body with more contacts. Neither is done here.

## Misses

- The weak-inversion hand figure n UT ln(K) / R reads the core 13% low at tt (above), over the 10% that `test_the_ptat_current_matches_n_ut_ln_k_over_r_at_tt` allows, so that test is a strict expected failure.
- The kit models no mismatch of the n-diffusion resistor, so neither the prediction nor the Monte Carlo runs see it. The chosen core needs no matched resistor.
- With the resistance of wires and contacts, IOUT at tt is 6.2% under the schematic's (the layout section), against the comparison's 2%; the sizer does not count R1's heads yet (`hunt:compare:biasgen:iref_tt_wires`).
