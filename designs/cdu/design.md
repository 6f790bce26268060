# CDU sink and source arrays, first cut

The differencing unit's first two cells are `cdu_sinks` and `cdu_sources`. `cdu_sinks` holds the two matched nfet pairs, MS_p with its copy MCp and MS_n with its copy MCn. Each device carries IB1 = 30 uA in strong inversion on about 125 um2 of gate. `cdu_sources` holds the pfet bias diode MPB and the three sources it sets (MI_p, MI_n and MZ) in the ratio 1 : 3 : 6 : 3 of IBIAS = 10 uA, with k = 2 units per step of the ratio.

## Devices

Every device of an array is a whole number of the same unit, a kit device of two fingers. Sources and bulks go to VSS in `cdu_sinks` and to VDD in `cdu_sources`.

| cell | device | role | D | G | S | B | current | units | w_f (um) | L (um) | fingers | total W (um) | gate area (um2) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| cdu_sinks | MS_p | p FVF feedback sink | P | A_p | VSS | VSS | 30 uA | 4 | 1.95 | 8.0 | 2 | 15.6 | 124.8 |
| cdu_sinks | MCp | copy of MS_p | N | A_p | VSS | VSS | 30 uA | 4 | 1.95 | 8.0 | 2 | 15.6 | 124.8 |
| cdu_sinks | MS_n | n FVF feedback sink | N | A_n | VSS | VSS | 30 uA | 4 | 1.95 | 8.0 | 2 | 15.6 | 124.8 |
| cdu_sinks | MCn | copy of MS_n | Z | A_n | VSS | VSS | 30 uA | 4 | 1.95 | 8.0 | 2 | 15.6 | 124.8 |
| cdu_sources | MPB | bias diode | PB | PB | VDD | VDD | 10 uA | 2 | 6.0 | 2.0 | 2 | 24 | 48 |
| cdu_sources | MI_p | p FVF source | A_p | PB | VDD | VDD | 30 uA | 6 | 6.0 | 2.0 | 2 | 72 | 144 |
| cdu_sources | MI_n | n FVF source | A_n | PB | VDD | VDD | 60 uA | 12 | 6.0 | 2.0 | 2 | 144 | 288 |
| cdu_sources | MZ | bias into z | Z | PB | VDD | VDD | 30 uA | 6 | 6.0 | 2.0 | 2 | 72 | 144 |

`cdu_sinks` has 16 units in 4 rows of 4. Each pair takes two rows in an ABBA over BAAB pattern, so the two devices of a pair share one centroid:

```
MS_p MCp  MCp  MS_p
MCp  MS_p MS_p MCp
MS_n MCn  MCn  MS_n
MCn  MS_n MS_n MCn
```

`cdu_sources` has 26 units in 2 rows of 13, with MPB's two units at the centre of the rows. With k = 1 the count would be 13, which does not split into 2 or 4 rows, and the unit would need a finger width of 12 um for the same current density.

## As laid out

The group descriptions `cdu_sinks.toml` and `cdu_sources.toml` beside this note carry these sizes and patterns. The tiler puts a dummy finger at each row end, a tap strip under every row and a guard ring of the bulk's tap around the array. `cdu_sources` also has a p-tap ring on VSS outside its n-well, so that the cell ties its own substrate. `signoff run signoff/cdba.toml` on the first-cut layouts gave:

| cell | outline (um) | area (um2) | devices matched in LVS | wiring capacitance |
| --- | --- | --- | --- | --- |
| cdu_sinks | 89.8 by 26.2 | 2355 | 24 (16 units, 8 dummies) | 231 fF in all, about 92 fF on each of A_p and A_n |
| cdu_sources | 71.7 by 25.3 | 1813 | 30 (26 units, 4 dummies) | 398 fF in all, 41 fF on Z |

The wiring on node A is small against the roughly 1.4 pF of gate that MS and its copy put there, so the FVF's bandwidth estimate in the plan stands for this cell. The wiring figures are Magic's coupling capacitances in signoff's extracted netlist, with no wire resistance. The p-tap ring added 144 um2 (9%) to `cdu_sources`.

### Where the area goes

`hunt layout` prints the drawn gate area of each array from its GDS, active units and dummies apart:

| cell | active gate (um2) | dummy gate (um2) | cell (um2) | active share |
| --- | --- | --- | --- | --- |
| cdu_sinks | 499.2 | 124.8 | 2354.9 | 21.2% |
| cdu_sources | 624.0 | 48.0 | 1812.8 | 34.4% |

The band of tracks and poly bars above each row costs the most. Every row carries its drain tracks, the poly bar with the gate contacts and its gate tracks, 3.37 um in `cdu_sinks` and 4.41 um in `cdu_sources`, against fingers of 1.95 um and 6 um. In `cdu_sinks` the four bands take 51% of the cell's height and the fingers only 30%. The tap strips with their gap to the diffusion take another 16%. Across a row, the active fingers take 71% of the width in both cells. The next cost is the dummies of `cdu_sinks`, whose fingers are as long as the units' (8 um), so the eight of them take 16 um of every 89.8 um row. The channel with the met3 trunks takes 4.6 um and 3.8 um.

Fewer and wider rows would shrink the bands' share. That changes the devices' fingers, so it waits for the sizer.

## Hand calculation

### Assumptions

- UT = kT/q = 25.9 mV at 27 C.
- The EKV model in saturation, ID = Ispec (W/L) [ln(1 + exp((VGS - VT) / (2 n UT)))]^2, where Ispec = 2 n mu Cox UT^2 is the specific current per square and IC = ID / (Ispec W/L) is the inversion coefficient.
- From IC, gm/ID = (1 - exp(-sqrt(IC))) / (n UT sqrt(IC)), VGS = VT + 2 n UT ln(exp(sqrt(IC)) - 1) and VDS,sat = 2 UT sqrt(IC + 1/4) + 3 UT.
- n, VT and Ispec come from one reference operating point per device type, taken at a fixed gate voltage on the chosen geometry (deck below). We take n = 1 + gmb/gm at that point.

| reference point | ID | VT | gm | gmb | n | Ispec per square | mu Cox |
| --- | --- | --- | --- | --- | --- | --- | --- |
| one nfet device (4 units), VGS = 0.75 V, VDS = 0.6 V | 22.70 uA | 0.439 V | 138.1 uS | 27.4 uS | 1.20 | 0.463 uA | 289 uA/V2 |
| MPB (2 pfet units), VSG = 0.70 V, VSD = 0.5 V | 16.44 uA | 0.457 V | 131.0 uS | 28.9 uS | 1.22 | 0.0915 uA | 56 uA/V2 |

### Sinks

A gm/ID of 5 at n = 1.20 needs IC of about 42. At 30 uA that is W/L = 1.56, and with 125 um2 of gate it gives L = 9.0 um and W = 14.0 um. We take L = 8 um and W = 15.6 um instead (W/L = 1.95, 124.8 um2), because the longer device costs MI its headroom. A side scan at L = 9 um put VGS(MS) 55 mV higher at ss_hot, which would leave MI about 10 mV of the 64 mV margin found below. At 30 uA the chosen device has:

- IC = 33, so an overdrive VGS - VT of 0.357 V, well into strong inversion
- gm/ID = 5.58 per V and VGS = 0.797 V
- VDS,sat = 0.377 V, which leaves 0.22 V of margin at VDS = 0.6 V

The 3-sigma mirror error follows from the Pelgrom formula with A_VT = 5.46 mV um per device, or 7.72 mV um for the pair:

3 x 5.58 x 7.72 mV um / sqrt(124.8 um2) = 1.16 %

With ngspice's gm/ID of 5.29 it is 1.10 %. The figure is for tt. At the cold corners gm/ID rises to 6.4 to 6.6 and the same area gives 1.3 to 1.4 %. This is the spread of the DC current ratio. alpha is a small-signal ratio and follows the gm ratio, which in strong inversion spreads about half as much (doc/gmid.md, section Mismatch), so this first cut carries more gate than alpha needs.

We use 4 units per device rather than 8. With 8 units the finger width falls to 0.975 um, and a side scan at the same total W and L put VGS 18 mV higher. A row would also hold 10 unit pitches of 17 um.

### Sources

Every pfet unit carries 5 uA at W/L = 6, so every device of the array runs at the same density:

- IC = 9.1, moderate inversion
- VSG = 0.644 V and gm/ID = 9.98 per V
- VSD,sat = 0.236 V

In a plain FVF the node A sits at VSS + VGS(MS). At tt that is -0.6 + 0.797 = 0.197 V, so MI has VDD - V(A) = 0.403 V against VSD,sat + 50 mV = 0.286 V, a margin of 117 mV. MI_p and MI_n see the same margin, because MS_p and MS_n both carry 30 uA. MZ's drain sits at AGND and has 0.6 V.

We chose L = 2 um for MI rather than the 4 um the plan tried. A side scan of MI_n at 60 uA gave these figures:

- At 4 um, VSD,sat (BSIM vdsat) is 0.252 V at ss_hot, which leaves about 5 mV of the headroom margin. At 2 um it is 0.192 V.
- At the VSD that the plain FVF leaves, the longer device sits closer to its knee. The Early voltage of MI_n is 7.9 V at 2 um against 9.1 V at 4 um at tt (VSD = 0.40 V), and 3.3 V against 2.3 V at ss_hot (VSD = 0.31 V).
- A row of 13 units plus dummies would be about 140 um long at 4 um.

With MI_n's ro at tt (131 kohm) and gm(MS) = 158.6 uS, the plain FVF's loop gain on the n side is about 21. The boost stage still has to bring T to 100.

## Hand against ngspice at tt

These first-cut figures predate HUNT's gm/ID tables, so the ngspice figures below come from a single op run, `make cdu-op`. Each device is biased by an ideal current source, and a gate servo (a VCVS of gain 1000) holds the nfet's VDS at 0.6 V and the pfets' VSD at 0.5 V. MPB is therefore run at VSD = 0.5 V here, not as a diode. VDS,sat in the ngspice column is BSIM's vdsat.

| device | bias | figure | hand | ngspice |
| --- | --- | --- | --- | --- |
| MS_p (one nfet device) | 30 uA, VDS = 0.6 V | VGS (V) | 0.797 | 0.799 |
| | | gm/ID (1/V) | 5.58 | 5.29 |
| | | VDS,sat (V) | 0.377 | 0.309 |
| MI_n | 60 uA, VSD = 0.5 V | VSG (V) | 0.644 | 0.643 |
| | | gm/ID (1/V) | 9.98 | 9.53 |
| | | VSD,sat (V) | 0.236 | 0.178 |
| MPB | 10 uA, VSD = 0.5 V | VSG (V) | 0.644 | 0.643 |
| | | gm/ID (1/V) | 9.98 | 9.53 |
| | | VSD,sat (V) | 0.236 | 0.178 |

VGS agrees within 2 mV because the reference points sit close to the design points. The hand gm/ID is about 5 % high, since the model has no mobility degradation. The hand VDS,sat lies 60 to 70 mV above BSIM's vdsat because the two define the knee differently, so the hand headroom check is the conservative one.

The deck is `cdu_op.cir` beside this note. `make cdu-op` runs it at tt and 27 C, and `designs/cdu/cdu_op.sh CORNER TEMP` runs it at any corner section and temperature. The script writes the deck into its own folder under `build/cdu_op/`, with the corner library line taken from `$PDK_ROOT` and the `.temp` line above the committed body. It also copies the kit's spinit into that folder and runs ngspice on one thread.

Note the following about this deck:

- The run folder must hold the kit's `spinit` from `$PDK_ROOT/sky130A/libs.tech/ngspice/` copied to `.spiceinit` (`set ngbehavior=hsa`), which `cdu_op.sh` does. Without it ngspice bins the models by total W instead of W per finger. Several nfet lvt bins then fail the BSIM parameter check (negative Pclm, and negative Vsat at 85 C), and one device drawn as four units differs from the same device as one instance by 15 mV in VGS. HUNT's tables and benches need the same setting.
- `m=` on the kit subcircuit keeps the deck short. With the setting above it gives the same nominal operating point as separate unit instances (0.7993 V in both cases for MS). The netlister still writes every unit as its own instance.

## Corners

The table comes from `cdu_op.sh` at tt and 27 C and at six other corners, at -40 C for the cold ones and 85 C for the hot ones (`designs/cdu/cdu_op.sh ss 85` for ss_hot). The deck contains MOS devices only, so the corners' resistor and capacitor settings do not enter. The headroom sum uses the corner's supply, with V(A) = -vdd/2 + VGS(MS) for a plain FVF. The margin is VDD - V(A) - vdsat(MI_n) - 50 mV.

| corner | VGS(MS) (V) | gm/ID(MS) (1/V) | V(A) (V) | VDD - V(A) (V) | vdsat(MI_n) (V) | margin (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.799 | 5.29 | 0.199 | 0.401 | 0.178 | 173 |
| ss_cold | 0.813 | 6.37 | 0.243 | 0.327 | 0.140 | 137 |
| ss_hot | 0.833 | 4.49 | 0.263 | 0.307 | 0.192 | 64 |
| ff_hot | 0.781 | 4.66 | 0.151 | 0.479 | 0.211 | 218 |
| ff_cold | 0.765 | 6.59 | 0.135 | 0.495 | 0.159 | 286 |
| sf_cold | 0.761 | 6.52 | 0.191 | 0.379 | 0.134 | 195 |
| fs_cold | 0.817 | 6.45 | 0.247 | 0.323 | 0.168 | 106 |

MI keeps its headroom at every corner at IBIAS = 10 uA, and ss_hot is the tightest case. Two results bear on the next cells:

- At IBIAS = 14 uA (every current scaled by 1.4 in the same deck) the margin falls to -47 mV at ss_hot and 23 mV at fs_cold, and stays positive elsewhere. A boost stage that takes V(A) off VGS(MS) is where this can be recovered.
- V(A) is only 135 to 151 mV above AGND at ff_cold and ff_hot. MF's VDS,sat plus 50 mV has to fit into that, which the follower's sizing must take into account.
