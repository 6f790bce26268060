# Differencing unit

The differencing unit takes the currents into P and N through two flipped voltage followers and gives Iz = Ip - In out of Z. It is folded as the plan describes, so both signal mirrors (MS_p to MCp and MS_n to MCn) are nfet pairs with their drains at AGND. Each follower loop is gain-enhanced: a five-transistor boost stage compares node A with the A reference `ar` and drives the sink gates G, and a MiM capacitor Cc from G to A lets G follow A at high frequency. The study that chose this variant is doc/cdu_study.md.

The topology is `cdu.spice` beside this note, with sizes as symbols, and the design file is `cdu.toml`. `hunt size cdu` turns the targets of the design file into unit counts, solves the operating point of every corner from the gm/ID tables, and predicts the figures. `hunt netlist cdu` writes the sized subcircuit, committed as `netlists/cdu.spice`.

## Ports

| port | function |
| --- | --- |
| vdd, vss | rails, +-vdd/2 in the benches |
| agnd | mid-rail reference; only the replica follower's current flows into it |
| ibias | 10 uA drawn out of this pin sets every current |
| p, n | current inputs at AGND |
| z | current output, Iz = Ip - In |

## Roles

A unit is a kit device of two 2-um fingers (one finger for the A references). The design file gives each role its device, length and either an inversion target or unit counts.

| role | devices | device | L (um) | how it is sized | current at IBIAS 10 uA |
| --- | --- | --- | --- | --- | --- |
| source | MPB, MI_p, MI_n, MZ, MIB, MIA, MIW | pfet | 2 | gm/ID 12 at tt sets the unit current, then 1 : 3 : 6 : 3 : 1/4 : 1/4 : 1/4 of IBIAS | 10, 30, 60, 30, 2.5 each |
| cascode | MZC, the Z source's cascode | pfet | 1 | 48 units | 30 |
| cascode_bias | MPC, diode for MZC's gate | pfet | 4 | 1 unit | 2.5 |
| bias | MNB, MT_p, MT_n, MNR, MNC | nfet | 2 | 4, 4, 4, 1, 4 units | 2.5, 0.6 for MNR |
| reference | MAR_top, MAR_bottom and the copy MAW_top, MAW_bottom | nfet | 8 | one finger each, two in series as one long diode | 2.5 each stack |
| replica_source | MPR, MIR | pfet | 2 | 32 units each, weak inversion | 0.6 |
| follower | MFR, MF_p, MF_n | nfet, isolated p-well | 1 | 1, 48, 96 units, the same density | 0.6, 30, 60 |
| sink | MS_p, MCp, MS_n, MCn | nfet | chosen | gm/ID 5 at tt, then the smallest gate area whose 3-sigma spread fits alpha at tt | 30 |
| boost_pair | MB1, MB2 of each side | nfet | 1 | 4 units | 1.25 |
| boost_load | ML1, ML2 of each side | pfet | 2 | 8 units | 1.25 |

The sizer chose the sinks at 2 units of L = 4 um (8 by 4 um, 32 um2 of gate each). Cc is a 32 by 32 um MiM capacitor, about 2.07 pF at the nominal cap corner.

Each signal mirror's share of alpha's spread is the spread of its gm ratio, not of its DC current ratio, and in strong inversion it is about half as large (doc/gmid.md, section Mismatch). Taken as the current ratio, as in attempts 1 to 5 below, it put the sinks at 44 um2. With the gm ratio the 3-sigma band fits at tt with less gate than the role's shortest length gives, so the sinks now sit at that length, L = 4 um, and 3 sigma of alpha_p is 1.69% at tt against the 2.74% left of the window. A shorter floor lets the sizer go further, but it trades Rz and the input range for bandwidth (`hunt size cdu` with the role's `l` changed, all corners):

| sink floor | sinks chosen | gate a device | bw_p at ss_hot | Rz at ss_hot | missed keys |
| --- | --- | --- | --- | --- | --- |
| 4 um (kept) | 2 units, L = 4 um | 32 um2 | 21.6 MHz | 548 kohm | 6 |
| 3 um | 1 unit, L = 3.05 um | 12.2 um2 | 29.0 MHz | 350 kohm | 11 |
| 2 um | 1 unit, L = 2.7 um | 10.8 um2 | 36.1 MHz | 369 kohm | 10 |

With the shorter sinks Rz falls under 500 kohm at ss_hot, alpha leaves its window at +-25 uA at ss_hot, and alpha_p's 3-sigma band, fitted at tt, misses at a cold or hot corner. We keep 4 um until the unit is reworked for the all-pass.

## Wells and body bias

MF_p, MF_n and the replica MFR sit in one isolated p-well (deep n-well) whose bulk is `aw`, the top of a copy of the A reference. The forward bias V(aw) - V(P) is 0.18 to 0.33 V over the corners, which lowers VGS(MF) by roughly 40 to 70 mV and keeps VREF under VDD less the replica source's saturation voltage. The well has its own stack because the followers' source junctions are forward biased, so with the well on `ar` they tie P and N to the boost stages' reference. In the run that found it (ss_cold, an earlier sizing with the well on `ar`), ngspice's loop gain at 1 Hz was 9445 against the tables' 751, while the operating points agreed within 5 mV. With its own stack the two agree within 9% at every point. A later study run at the present sizes saw only a small change from moving the well back to `ar` (T_p of 677 against 703 at ss_cold), so the size of the coupling depends on the sizing and its mechanism is not settled. The kit's junction model gives more current at -40 C than at 85 C (49 nA against 0.2 nA for a 4-um device at 0.4 V of forward bias), so the cold corners bound the forward bias. The `cdu_op` bench reports the well's junction current as `well_current`; the tables hold no junction current, so the sizer does not predict it. One run of the bench on the sized netlist gave:

| corner | well current | V(aw) |
| --- | --- | --- |
| tt | 2.5 nA | 0.249 V |
| ff_hot | 0.31 nA | 0.218 V |
| fs at 85 C and 1.14 V (a crossing, outside the locked corners) | 3.6 nA | 0.326 V |
| ss_cold | 68 nA | 0.272 V |
| fs_cold | 81 nA | 0.280 V |

All other nfets have their bulk at VSS and all pfets at VDD.

## Saturation and headroom

The sizer takes each device's saturation voltage as 2 ID/gm, which is conservative in weak inversion, and asks for 50 mV above it. The two lower devices of the A-reference stacks run in triode by design, so the role `reference` is exempt. VREF must stay below VDD less the saturation voltage of MIR, the replica's source. The boost stage holds V(A) at V(ar), 0.18 to 0.33 V above AGND, which leaves MI at least 0.24 V of VSD.

## Figures

The sizer's figures and ngspice's on the sized schematic are tabulated for every corner in doc/cdu/predictions.md (`python benches/cdu_compare.py`). The predictions are held against the benches in `tests/test_cdu_predictions.py`. The targets that the unit misses are listed with their worst corner and margin in `signoff/pending` under `hunt:size:cdu`, and `hunt size cdu --pending signoff/pending` refuses a miss that is not listed.

## Sizing attempts

Each attempt was judged by `hunt size cdu` at all corners.

| attempt | change | misses |
| --- | --- | --- |
| 1 | the study's hand point, sinks grown until 3 sigma fitted at every corner (27 units) | no operating point found at fs_cold with sinks that large |
| 2 | boost loads at L = 2 and 8 units, source family at gm/ID 12, replica source at L = 0.5 | 41 checks, among them V(P) of 19 mV at ff_hot |
| 3 | sink length chosen by the sizer at gm/ID 5, Z source cascoded | 49 checks, bandwidth of 10 to 12 MHz at ss_hot with the area fitted at every corner |
| 4 | matched area fitted at tt only, cascode bias at L = 4, MZC at L = 1, replica source at L = 2 with 32 units | 33 checks |
| 5 | the well on its own reference stack, a phase-margin check with 5 pF at the inputs | 46 checks in 12 keys, listed in `signoff/pending` |
| 6 | alpha's spread from the mirrors' gm ratio, the sinks re-sized to 2 units at L = 4 um | 32 checks in 6 keys, listed in `signoff/pending` |

Attempt 6 meets the bandwidth, alpha's 3-sigma band and Rz at every corner. The remaining misses are the copies' saturation at +-25 uA at ss_hot (alpha itself stays in its window there), the replica source's saturation and VREF at fs_cold, and the loops' phase margin with 5 pF at the inputs. With 5 pF at the inputs the input node's pole falls inside the loop's unity-gain band. With the loop open, the follower's drain sees only MI, so its source is not 1/gm but about 3.7 kohm at tt, and 5 pF there makes a pole near 9 MHz. The predicted phase margin is then 1.7 to 20.7 degrees over the corners at 10 uA (2.6 and 5.1 at tt), against the 45 asked for, and the study's transient steps, run at the earlier sizes, show the loops oscillating with 5 pF at every corner. Without the 5 pF they settle.
