# Class-AB buffer

The buffer copies V(Z) onto W with a low output resistance. It is the CDBA's second half, sized here on its own with Z driven from a source. The topology is `buffer.spice`, the roles and sizes are `buffer.toml`, and `hunt size buffer` checks it at every corner of the locked limits.

## Topology

| device | role | function |
| --- | --- | --- |
| M1, M3 | input_n | main stage: nfet DFVF, M1's gate at W, M3's gate at Z, sources at Y |
| M2 | feedback_p | pfet from VDD into Y, gate at X (M1's drain), closes the follower loop |
| MY | bias | current sink at Y (IB0 = IBIAS) |
| M1P, M3P | input_p | complementary stage: the same cell in pfets, M1P at W, M3P at Z, sources at YP |
| M2P | feedback_n | nfet from YP to VSS, gate at XP |
| MYP | source | current source into YP |
| MPA, MNA | source, bias | loads of the drive nodes A (pull-up gate) and B (pull-down gate) |
| MCP, MCN | control_p, control_n | floating pair between A and B |
| MBP1, MBP2, MBN1, MBN2 | output, control | diode stacks that bias the floating pair's gates |
| MPO, MNO | output_p, output_n | push-pull output at W |
| MWD, MWDP | well_n, well_p | well bias of each input stage |
| CCA, CCB | | MiM capacitors from A and B to W |

M3 drains into A and M3P into B. When Z rises above W, M3 carries more and M3P less, so A and B both fall: the pull-up conducts more and the pull-down less, and W rises. Each output device is driven by two stages of gain. The floating pair keeps A - B fixed, so the output's quiescent current is set by two translinear loops: VSG(MPO) + VSG(MCP) = VSG(MBP1) + VSG(MBP2), and the same in nfets. MCP, MCN and the stack devices beside them sit in wells tied to their own sources, because a body bias of 0.4 to 0.5 V on the floating pair starved it at the cold corners.

The follower loops are folded: M2 is a pfet from VDD into Y and MY a fixed sink, so Y holds V(W) - VGS(M1) while M2 only needs its VSG between VDD and X. The first cut stacked M1 and an nfet M2 under X, which needs VGS(M2) to hold both VDS(M1) and VDS(M2) plus the swing. That needs a level shift at ff_hot and leaves none at ss_cold and sf_cold, where the pfet stage's X collapsed onto VSS. M3 can carry at most IB0 - I(M1) before M2 turns off, 7 uA against the 5 uA of MPA.

The sense is checked from the schematic: with Z fixed and W held by a source 1 mV either side of Z, the current into W falls as V(W) rises, in all and through MPO and MNO alone. A device that copies M2 onto W makes it rise, and the sizer refuses such a topology (`tests/cases/buffer_m2_copy.spice`).

## Well bias

Each input stage sits in a well of its own (an isolated p-well for the nfets, an n-well for the pfets). A diode-connected device from Y to the well, fed with 0.5 uA, holds the well one VGS above Y. The forward bias is therefore that device's VGS: largest at the slow and cold corners, where the input devices need it, and smallest at the fast and hot ones, where the junctions leak most.

This departs from the plan's replica servo. A servo needs a reference for its replica's node Y that does not move with the threshold, and the block has none but IBIAS and AGND. Threshold-referenced targets left the servo at its rail at fs_cold, above 0.6 V of forward bias. The diode bounds the forward bias by construction, and the sizer refuses any design whose well exceeds 0.6 V at any corner.

The gm/ID tables now run VSB from -0.6 V so that the sizer can place the input devices at the limit. They hold no junction current. At ss_cold ngspice puts 0.49 uA of the well's 0.5 uA feed through the source junctions of M1 and M3 (20 nA a unit), and at the four cold corners the wells sit at 0.38 to 0.40 V, 0.07 to 0.15 V under the sizer's figure (test_well_forward_bias_within_20_mv, listed miss; open item hunt:case:buffer_well_junction). The measured forward bias is 0.09 to 0.42 V at every corner, under the limit.

## Sizes

Families take their currents as shares of IBIAS from the pfet line (MPB) and the nfet line (MNB, fed by MIN): 3 uA in each follower (MIX, MIXP), 10 uA in each fixed source at Y (MY, MYP), 5 uA in MPA and MNA, 0.5 uA in each well feed and each stack. The input devices run at about 0.06 uA/um at L 0.5 um, deep in weak inversion, so that VGS(M1) and VSG(M1P) are as small as the kit allows. The output devices are 320 um (pfet) and 160 um (nfet) at L 1 um, 40 times the stacks' diodes. At L 0.35 um the output devices' DIBL against their diode-connected copies gave 131 uA at ff_hot against 12 uA at tt.

## Results

`hunt size buffer` at IBIAS 10 uA, against the buffer's benches on the same netlist (tests/test_buffer_predictions.py). Each pair is sizer / ngspice.

| corner | beta (10 kohm) | Rw (ohm) | bw Vw/Vz (MHz) | Iq (uA) | supply (uA) | pm open | pm 10 kohm | pm 25 pF + 6 kohm | forward bias wn, wp (V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.9928 / 0.9928 | 100.4 / 100.2 | 27.7 / 31.6 | 11.95 / 11.95 | 47.0 / 47.0 | 35.5 / 30.2 | 60.1 / 56.9 | 66.3 / 63.6 | 0.425 / 0.420, 0.274 / 0.274 |
| ss_cold | 0.9886 / 0.9912 | 171.6 / 165.2 | 23.7 / 27.0 | 4.67 / 4.68 | 37.5 / 37.1 | 12.0 / 2.2 | 55.6 / 50.4 | 64.5 / 60.6 | 0.508 / 0.377, 0.499 / 0.396 |
| ss_hot | 0.9916 / 0.9916 | 122.2 / 122.1 | 21.7 / 24.8 | 11.87 / 11.87 | 46.9 / 46.9 | 38.3 / 33.4 | 63.3 / 60.4 | 68.2 / 65.8 | 0.402 / 0.401, 0.252 / 0.252 |
| ff_hot | 0.9889 / 0.9890 | 142.5 / 141.3 | 28.3 / 32.6 | 18.33 / 18.28 | 54.8 / 54.7 | 43.3 / 38.0 | 63.7 / 60.2 | 69.0 / 66.1 | 0.352 / 0.352, 0.088 / 0.088 |
| ff_cold | 0.9938 / 0.9939 | 85.1 / 83.8 | 35.4 / 40.2 | 11.42 / 11.42 | 46.3 / 46.2 | 30.8 / 24.5 | 55.8 / 51.9 | 63.3 / 60.1 | 0.458 / 0.376, 0.321 / 0.319 |
| sf_cold | 0.9901 / 1.0007 | 175.8 / 177.1 | 24.6 / 26.7 | 4.34 / 4.25 | 36.9 / 36.0 | 8.5 / -1.5 | 56.3 / 51.1 | 66.5 / 62.6 | 0.447 / 0.375, 0.552 / 0.399 |
| fs_cold | 0.9932 / 0.9937 | 118.0 / 114.1 | 30.1 / 34.1 | 9.59 / 9.60 | 43.8 / 43.7 | 29.6 / 22.8 | 56.0 / 51.6 | 63.2 / 59.4 | 0.519 / 0.378, 0.263 / 0.263 |

W follows Z within 2.6 mV at every corner in ngspice. Sourcing and sinking four times Iq, W stays within 13.1 mV of Z at Z = -112, 0 and +112 mV at every corner but sf_cold with Z at +112 mV, where ngspice gives 20.6 mV (sourcing) and 32.6 mV (sinking) against the sizer's 3.8 and 12.8 mV. All are inside the 100 mV of w_drive. A 50 mV step at Z with 25 pF in series with 6 kohm at W overshoots by 5 to 20% and does not ring below its final value at any corner.

Rw and beta meet their rows with a wide margin (at most 177 ohm against 270, at least 0.989 against 0.93). The bandwidth of Vw/Vz is 25 to 40 MHz, under the 100 MHz stretch row.

## Misses

The sizer reports 44 missed checks under 11 keys, each in signoff/pending as `hunt:size:buffer:*` with its worst corner and margin.

- **Quiescent current at the slow-pfet cold corners** (hunt:size:buffer:quiescent_spread): Iq is 4.3 to 4.7 uA at ss_cold and sf_cold and 18.3 uA at ff_hot against 12.0 uA at tt (-64% to +53%). Each diode stack needs two VSG of the pfet lvt and a sink's VDS,sat between the rails: 1.3 V or more at sf_cold against 1.14 V. The stack sinks run in triode there (hunt:size:buffer:saturation_MBPI, _MBNI), the floating pair loses its headroom (_MCP, _MCN), and the class-AB loop no longer sets Iq.
- **Phase margin with W unloaded** (hunt:size:buffer:pm_w_open): 8.5 to 43 degrees in the sizer and -1.5 to 38 in ngspice. With 10 kohm or the all-pass load the margin is 50 to 69 degrees at every corner. At the cold corners the output pole falls with Iq.
- **Headroom at the swing's ends** (_M1, _M1P, _MY, _MYP, _MPA): with Z = W at -112 mV at fs_cold, Y sits 62 mV above VSS, under MY's VDS,sat + 50 mV, and at sf_cold with +112 mV the pfet stage's YP is as close to VDD. The plan's review (D1) found the same window: VSG of the pfet lvt at sf_cold is 0.47 V even at 0.05 uA/um with 0.4 V of forward bias, against 0.31 V of room. No well bias up to 0.6 V closes it with the input gates at W and Z.

Three recorded attempts: (1) the DFVF with nfet M2 under X and a level shift into M2's gate, whose pfet stage collapsed at ss_cold and sf_cold; (2) the pfet stage without the level shift, with 2.5 mA through the output at ff_hot because M1P fell into triode; (3) the folded DFVF with the outputs at L 1 um and the floating pair in source-tied wells, committed here. The quiescent spread and the headroom at the slow-pfet cold corners are open with the figures above.

The sizer's predictions meet the issue's tolerances at every corner except: the phase margin with W unloaded (5.3 to 10.0 degrees apart at six corners) and with 10 kohm at ss_cold and sf_cold (5.2 degrees), the drive error at sf_cold with +112 mV, beta at sf_cold (0.9901 against 1.0007), and the wells' forward bias at the four cold corners. Each is a listed miss in tests/test_buffer_predictions.py.

## M3 fault

`tests/faults/buffer_m3_undersized.patch` cuts M3 from 12 units to 1. At tt the sizer gives Rw 354.2 ohm and the impedance deck 353.5 ohm, over the 270 ohm of rout_w, and W sits 62 mV below Z. The intact design gives 100 ohm. tests/test_buffer_fault.py applies the patch to a copy and runs the deck.
