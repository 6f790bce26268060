# Class-AB buffer

The buffer copies V(Z) onto W with a low output resistance. It is the CDBA's second half, sized here on its own with Z driven from a source. The topology is `buffer.spice`, the roles and sizes are `buffer.toml`, and `hunt size buffer` checks it at every corner of the locked limits.

## Topology

| device | role | function |
| --- | --- | --- |
| M1 | input_n | main stage: nfet DFVF follower, gate at W, source at Y |
| M3 | input_z | main stage: gate at Z, source at Y, drain at A; sets Rw |
| M2 | feedback_p | pfet from VDD into Y, gate at X (M1's drain), closes the follower loop |
| MY | bias | current sink at Y (IBIAS) |
| M1P, M3P | input_p | complementary stage: the same cell in pfets, M1P at W, M3P at Z, sources at YP, M3P's drain at B |
| M2P | feedback_n | nfet from YP to VSS, gate at XP |
| MYP | source | current source into YP |
| MPA, MNA | source, bias | loads of the drive nodes A (pull-up gate) and B (pull-down gate) |
| MCN, MCP | control_n, control_p | floating pair between A and B |
| MBN1, MBN2, MBP1, MBP2 | output_n, control_n, output_p, control_p | diode stacks that bias the floating pair's gates |
| MPO, MNO | output_p, output_n | push-pull output at W |
| MWD, MWDP | well_n, well_p | well bias of each input stage |
| CCA, CCB | | MiM capacitors from A and B to W |

When Z rises above W, M3 carries more and M3P less, so A and B both fall: the pull-up conducts more, the pull-down less, and W rises. Each output device is driven by two stages of gain.

The follower loops are folded. M2 is a pfet from VDD into Y and MY a fixed sink, so Y holds V(W) - VGS(M1) while M2 only needs its VSG between VDD and X. M3 can carry up to IBIAS - I(M1), 7 uA, before M2 turns off, against the 5 uA of MPA.

The sense is checked from the schematic. With Z fixed and W held by a source 1 mV either side of Z, the current into W must fall as V(W) rises, in all and through MPO and MNO alone. A device that copies M2 onto W makes it rise, and the sizer refuses such a topology (`tests/cases/buffer_m2_copy.spice`).

## Class-AB control

The nfet loop VGS(MNO) + VGS(MCN) = VGS(MBN1) + VGS(MBN2) sets the quiescent current. The pfet loop VSG(MPO) + VSG(MCP) = VSG(MBP1) + VSG(MBP2) is biased about 12 times lower, so MCP carries 0.01 to 0.2 uA at quiescence against MCN's 1.7 to 1.9 uA. MCP matters when W sinks: A rises, MCP turns on and lifts B, and the pull-down sinks at the slow-pfet cold corners, where the pfet stage has no headroom with W at +112 mV. Without MCP, W was 887 mV (ss_cold) and 914 mV (sf_cold) from Z while sinking four times Iq with Z at +112 mV.

The floating devices and the stack devices beside them sit in wells tied to their own sources, because a body bias of 0.4 to 0.5 V on the floating pair starved it at the cold corners.

## Well bias

Each input stage sits in a well of its own (an isolated p-well for the nfets, an n-well for the pfets). A diode-connected device from Y to the well, fed with 0.5 uA, holds the well one VGS above Y. The forward bias is therefore that device's VGS: largest at the slow and cold corners, where the input devices need it, and smallest at the fast and hot ones.

This departs from the plan's replica servo, which was not simulated. A servo needs a reference for its replica's node Y that does not move with the threshold, and the block has none but IBIAS and AGND. By the tables, holding Y at VDS,sat + 50 mV over VSS with the input at -112 mV asks for VGS(M1) of about 0.33 V at fs_cold, and the nfet lvt at L 1 um gives 0.41 V at 0.05 uA/um even with 0.4 V of forward bias, so such a servo would run its well to its limit there. The diode bounds the forward bias by construction, and the sizer refuses any design whose well exceeds 0.6 V at any corner.

The gm/ID tables now run VSB from -0.6 V so that the sizer can place the input devices at the limit, and they hold the junction currents, which the sizer's operating point carries. At the four cold corners the junctions of M1 and M3 take 0.44 to 0.50 uA of their well's 0.5 uA feed, and at ss_cold and sf_cold those of M1P and M3P take 0.46 to 0.51 uA of theirs. These wells settle at 0.375 to 0.40 V. At tt they take 68 nA and at the hot corners 2 to 6 nA. The first sizing left the junctions out and put the cold wells 0.07 to 0.15 V too high. The sizer's forward bias now agrees with ngspice within 2 mV and its junction current within 10% at every corner, and the forward bias is 0.09 to 0.42 V, under the limit.

## Sizes

Families take their currents as shares of IBIAS from the pfet line (MPB) and the nfet line (MNB, fed by MIN): 3 uA in each follower (MIX, MIXP), 10 uA in each fixed source at Y (MY, MYP), 5 uA in MPA and MNA, 2 uA in the nfet stack, 0.5 uA in the pfet stack and in each well feed. The input devices run at about 0.06 uA/um at L 0.5 um, deep in weak inversion, so that VGS(M1) and VSG(M1P) are as small as the kit allows. The output devices are 320 um (pfet) and 256 um (nfet) at L 1 um. At L 0.35 um the output devices' DIBL against their diode-connected copies gave 131 uA at ff_hot against 12 uA at tt. Each MiM capacitor is 18 um square.

## Results

`hunt size buffer` at IBIAS 10 uA, against the buffer's benches on the same netlist (the runs of tests/test_buffer_predictions.py). Each pair is sizer / ngspice.

| corner | beta (10 kohm) | Rw (ohm) | bw Vw/Vz (MHz) | Iq (uA) | pm open | pm 10 kohm | pm 25 pF + 6 kohm | forward bias wn, wp (V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.9976 / 0.9976 | 53 / 53 | 15.2 / 16.4 | 18.8 / 18.9 | 59.5 / 58.0 | 69.7 / 68.3 | 71.5 / 70.2 | 0.420 / 0.420, 0.274 / 0.274 |
| ss_cold | 1.0001 / 1.0001 | 69 / 69 | 17.0 / 18.4 | 11.4 / 11.5 | 48.7 / 47.5 | 63.9 / 62.8 | 67.0 / 65.9 | 0.377 / 0.377, 0.396 / 0.396 |
| ss_hot | 0.9975 / 0.9974 | 63 / 63 | 11.3 / 12.1 | 18.9 / 18.9 | 61.8 / 60.4 | 71.8 / 70.5 | 72.4 / 71.2 | 0.401 / 0.401, 0.252 / 0.252 |
| ff_hot | 0.9928 / 0.9930 | 107 / 106 | 14.3 / 15.5 | 25.1 / 25.1 | 63.5 / 61.7 | 72.7 / 71.0 | 74.2 / 72.7 | 0.352 / 0.352, 0.088 / 0.088 |
| ff_cold | 0.9979 / 0.9979 | 44 / 44 | 21.5 / 23.4 | 18.2 / 18.2 | 55.4 / 53.7 | 66.1 / 64.7 | 69.1 / 67.7 | 0.376 / 0.376, 0.319 / 0.319 |
| sf_cold | 1.0108 / 1.0098 | 72 / 70 | 18.0 / 19.6 | 11.8 / 12.0 | 48.1 / 46.7 | 63.7 / 62.4 | 67.1 / 65.9 | 0.375 / 0.375, 0.399 / 0.399 |
| fs_cold | 0.9995 / 0.9994 | 59 / 59 | 18.9 / 20.4 | 14.6 / 14.6 | 51.7 / 50.4 | 64.3 / 63.1 | 67.3 / 66.2 | 0.378 / 0.378, 0.263 / 0.263 |

beta exceeds 1 at ss_cold and sf_cold, in the sizer and in ngspice alike. The sizer gave 0.9977 and 0.9992 there before its tables held the junction currents.

The supply current is 45.1 to 63.2 uA in the sizer (IBIAS included), held within 5% by the benches. At tt with IBIAS 7 and 14 uA the sizer gives Iq 13.7 and 25.4 uA, a supply current of 39.5 and 76.4 uA, Rw 72 and 39 ohm and an unloaded margin of 61 and 58 degrees.

W follows Z within 1.3 mV at every corner in ngspice. Sourcing and sinking four times Iq with Z at -112, 0 and +112 mV, W stays within 34.0 mV of Z (sf_cold, sinking with Z at +112 mV), inside the 100 mV of w_drive, and the sizer's figure is within 1.6 mV of ngspice's in every case. A 50 mV step at Z with 25 pF in series with 6 kohm at W overshoots by 2 to 9% and does not ring below its final value at any corner. The margin with W unloaded is the tightest, 46.7 degrees at sf_cold.

## Misses

The sizer reports 47 missed checks under 13 keys, each in signoff/pending as `hunt:size:buffer:*` with its worst corner and margin.

- **Phase of the voltage path** (hunt:size:buffer:phase_v): Vw/Vz lags 4.8 to 8.4 degrees at 1.061 MHz with the all-pass load at W, against the all-pass budget's 1 degree (about -6 to -10% of the centre). The MiM capacitors were raised to 18 um for the unloaded margin. At 12 and 14 um (attempts 3 and 4 below) the lag was 3.0 to 5.8 degrees, but the unloaded margin fell under 45 degrees at the cold corners. No point of the searched range (capacitors 8 to 30 um, output current 4 to 37 uA, input stages at 3 to 9 uA) holds both 45 degrees unloaded and the 1 degree lag. A single pole would need to sit above 60 MHz.
- **Quiescent current** (hunt:size:buffer:quiescent_spread): 11.4 uA at ss_cold and 25.1 uA at ff_hot against 18.8 uA at tt (-40% and +34%). Each diode stack needs two gate voltages and a source's VDS,sat between the rails, and at the cold corners the stacks' feeds leave saturation (hunt:size:buffer:saturation_MBNI, _MBPI) and the floating pair loses its headroom (_MCN, _MCP).
- **Headroom at the swing's ends** (_M1, _M1P, _MY, _MYP, _MIX, _MIXP, _MPA): with Z = W at -112 mV at fs_cold, Y sits 27 mV above VSS, under MY's VDS,sat + 50 mV, and at sf_cold with +112 mV the pfet stage's YP is as close to VDD. The followers' sources MIX and MIXP then leave saturation too. The plan's review (D1) found the same window. VSG of the pfet lvt at sf_cold is 0.47 V even at 0.05 uA/um with 0.4 V of forward bias, against 0.31 V of room, and no well bias up to 0.6 V closes it with the input gates at W and Z.

Attempts recorded for these rows:

1. The DFVF with an nfet M2 under X and a level shift into M2's gate. Its pfet stage collapsed at ss_cold and sf_cold (XP on VSS, W 0.39 to 0.45 V from Z).
2. The pfet stage without the level shift. M1P fell into triode at ff_hot and 2.5 mA flowed through the output.
3. Folded followers with a Monticelli pair of equal loops, outputs at L 1 um, 12 um capacitors. Iq was -64% at sf_cold and +54% at ff_hot, and the unloaded margin -1.5 degrees at sf_cold in ngspice.
4. The nfet loop alone. Iq stayed within -37% and +29%, but the pull-down could not sink with Z at +112 mV at ss_cold and sf_cold.
5. The nfet loop with a weak pfet loop beside it and 18 um capacitors, committed here.

The sizer's predictions meet the issue's tolerances at every corner (tests/test_buffer_predictions.py): beta within 0.005, Rw within 15%, the bandwidth within 20%, the quiescent and supply current within 5%, the phase margin within 5 degrees with each load, the drive error within 10 mV, the wells' forward bias within 10 mV and their junction current within 10%.

## M3 fault

`tests/faults/buffer_m3_undersized.patch` gives M3 its own length of 8 um and one unit (W/L 192 times smaller). At tt the sizer gives Rw 303.9 ohm and the small-signal deck (benches/buffer_ac.cir) 301.0 ohm, over the 270 ohm of rout_w, and W sits 85 mV below Z. One unit at L 0.5 um gives only 188 ohm and L 4 um 209 ohm, because two stages of gain follow M3. The intact design gives 54 ohm. tests/test_buffer_fault.py applies the patch to a copy and runs the deck.
