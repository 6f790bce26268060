# gm/ID tables

HUNT sizes every device from tables swept in ngspice at each corner of the specification. `make tables` (or `hunt tables -o build/gmid`) reads the corners from `signoff/*.limits.toml`, so a corner added there is swept without a code change, and writes one table per corner and device to `build/gmid/CORNER/DEVICE.npz`, with the mismatch fit in `build/gmid/mismatch.json`. The tables are not committed. CI builds them from source on every run, before the tests.

## Sweep

Each table comes from one ngspice process, on one thread, that holds one instance per length and sweeps the bias sources. The processes run in parallel up to the number of cores the build may use.

| axis | range | step |
| --- | --- | --- |
| VGS | 0 to 1.26 V | 10 mV |
| VDS | 0 to 1.26 V | 30 mV |
| VSB | -0.6 to 0.9 V | 0.1 V |
| L | 0.35 to 8 um | 38 values, see below |

- Devices: `sky130_fd_pr__nfet_01v8_lvt` and `sky130_fd_pr__pfet_01v8_lvt`, each instance written as the netlister writes a unit (`w=4 nf=2`, two fingers of `kit.UNIT_FINGER_W_UM` = 2 um).
- Models: `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, the section of the corner's process, which is the library that signoff simulates with. The kit's spinit (`ngbehavior=hsa`) is copied into each run folder, so the models are binned by finger width.
- Voltages are source-referred magnitudes. For the pfet, VGS is VSG, VDS is VSD and VSB is VBS, so a positive VSB is reverse bias for both devices and a negative one forward bias.
- Stored per point: id (the channel current, without junction currents), gm, gds, gmb, vth, the capacitances cgg = cgg + cgso + cgdo + cgbo, cgs = -cgs + cgso, cgd = -cgd + cgdo and cdd = cdd + cgdo + capbd, and the junction currents ibs and ibd, from ngspice's BSIM4 operating-point values. ngspice gives a pfet's id and vth as magnitudes already, and both junction currents as positive when forward biased. The sizer's operating point carries the junction currents, so a forward-biased well loads whatever feeds it.
- The VSB axis reaches -0.6 V because the buffer's wells may forward bias their sources by up to 0.6 V. Below VGS = 0 the sizer's operating point continues a device's current with its subthreshold slope at 0 V, so that a device turned off while W drives a load can be solved. Every other point outside the tables is refused.
- A failed run stops the build: an ngspice error, a missing vector, a value that is not a number, a sweep off the grid, or a device that does not conduct at the strongest bias. The tables of the last good build are kept, and nothing is written in place of a failed value.

The length axis is denser at the short end and just below the top of each model bin (0.5, 1, 1.5 for the pfet, 2, 4 um), because the continuous models bend there. With linear interpolation in log L, the 38 lengths keep id and gm within 0.75% and vth within 1.5 mV of ngspice along L at six biases at every corner (`make accuracy`, second table).

## Lookup

```python
from hunt.gmid import table
nfet = table.load("ff_hot", "nfet_01v8_lvt")          # that corner's table and no other
nfet.lookup("gm/id", l=1.15, vgs=0.655, vds=0.515, vsb=0.632)
nfet.vgs_at(12.0, l=2.0, vds=0.6, vsb=0.2)             # gm/ID as the input
nfet.size(12.0, 10e-6, l=2.0, vds=0.6, vsb=0.2)        # width, fingers, VGS, gm, gds, cgg for 10 uA
table.worst(tables, "id", "min", l=2.0, vgs=0.6, vds=0.6, vsb=0.0)   # (corner, value)
```

`hunt lookup CORNER DEVICE QUANTITY... --l L --vgs V --vds V --vsb V` (or `--gm-id` in place of `--vgs`) does the same from the shell. A quantity is any stored one, `w`, `ft` = gm / (2 pi cgg), or a ratio such as `gm/id`, `id/w` (A per um of width) or `gm/gds`.

id, gm, gds, gmb and the junction currents are interpolated as logarithms along VGS, VSB and L where they are positive, because they are near exponential in weak inversion and in forward bias, and linearly along VDS, where they fall to zero at VDS = 0. vth and the capacitances are interpolated linearly. A point outside the table in any axis is refused with the axis and the range, never extrapolated. A gm/ID lookup solves for VGS on the branch above the peak gm/ID of that length and bias, and refuses a gm/ID that the branch does not reach.

The lookup is refused for a missing or garbled table, a table that holds another corner or device than its folder says, an unknown corner, a kit other than sky130A and an unknown quantity.

### Accuracy

`tests/test_gmid_lookup.py` holds one point per device and locked corner against a direct ngspice operating point (the drain source's current, gm and vth), at L = 1.15 um, VGS = 0.655 V (nfet) or VSG = 0.755 V (pfet), VDS = 0.515 V and VSB = 0.25 V, off the grid in every axis. Limits are 1% on id and gm, 2 mV on vth and 3% on gds and gmb. All 14 pass. At tt, the capacitances of the same point are held within 3% of an AC run at 1 MHz that drives gate, drain and source in turn (cgg from the gate's own current, cgs and cgd from the gate current with source or drain driven, cdd from the drain's own current). Both devices pass.

`make accuracy` (`benches/gmid_accuracy.py`) runs wider, with the channel current of ngspice. Points below 1 nA are left out, because there the solver's gmin currents are of the same size.

| run | points per device and corner | within 1% (id, gm) and 2 mV (vth) | worst id | worst gm | worst vth |
| --- | --- | --- | --- | --- | --- |
| random, VDS 0.05 to 1.2 V | 40 | 97.4 to 100% | 1.43% (nfet, ff_hot) | 1.68% (nfet, ff_cold) | 0.54 mV |
| dense L at six biases | 1584 | 100% | 0.75% (pfet, sf_cold) | 0.71% | 0.67 mV |

Every miss of the random run is the same point, an nfet at L = 0.5 um and VDS = 0.11 V, in triode, where the 30 mV VDS step is coarse (tt, ff_hot, ff_cold and sf_cold).

### Speed

`make bench` (`benchmarks/lookup_speed.py`), one run on this machine: loading a table takes 0.09 s, a lookup of id and gm at one point 0.41 ms, and 2.1 us a point when 2000 points go in one call. One ngspice operating point of the two devices, with its process and model load, took 3.60 s in the same run, so one ngspice operating point costs as much as about 8,800 single-point lookups.

## Build time and size

| machine | jobs | wall time | run |
| --- | --- | --- | --- |
| this machine, 8 cores | 8 | 79 to 101 s | `make tables` and `.ci/run` on a clean clone |
| the same, pinned to 2 cores (`taskset -c 0,1`) | 2 | 282 s | `.ci/run` on a clean clone |

Each sweep takes 43 to 50 s of one core, the two Monte Carlo runs 21 s each (15 to 17 s at the present bias point). The 14 tables take 1,464 MB (104.6 MB each, float32) and the fit 6 kB.

## Mismatch

The kit draws one threshold shift per device instance (`delvto` with `sw_mm_vth0` over sqrt(W L)), so one operating point of many instances gives many samples. The fit runs 250 pairs per length at 0.35, 0.5, 1, 2, 4 and 8 um, each device `w=4 nf=2`, on the `tt_mm` section at 27 C with seed 1. Per pair it takes dVT from vth, and d(beta)/beta = dI/I + gm/ID dVT. A_VT and A_beta are sigma times sqrt(W L) of the pair's difference. `hunt mismatch -o build/gmid` runs the fit again without sweeping the tables.

| device | L (um) | A_VT (mV um) | A_beta (% um) | correlation | gm/ID (1/V) |
| --- | --- | --- | --- | --- | --- |
| nfet_01v8_lvt | 0.35 | 8.14 | 0.10 | +1.00 | 6.37 |
| | 0.5 | 7.15 | 0.01 | +0.99 | 6.09 |
| | 1 | 6.94 | 0.04 | -1.00 | 5.57 |
| | 2 | 7.66 | 0.13 | -1.00 | 5.25 |
| | 4 | 7.90 | 0.16 | -1.00 | 5.07 |
| | 8 | 7.51 | 0.16 | -1.00 | 5.01 |
| pfet_01v8_lvt | 0.35 | 16.26 | 2.38 | +1.00 | 6.94 |
| | 0.5 | 14.29 | 2.04 | +1.00 | 9.54 |
| | 1 | 13.86 | 1.90 | +1.00 | 11.97 |
| | 2 | 15.31 | 2.31 | +1.00 | 12.16 |
| | 4 | 15.78 | 2.40 | +1.00 | 12.46 |
| | 8 | 14.99 | 2.20 | +1.00 | 13.24 |

The kit's own coefficients are 5.456 mV um (nfet) and 10.89 mV um (pfet) per device, that is 7.72 and 15.40 mV um for a pair. With 250 pairs each A_VT carries about 4.5% of sampling error, which is the spread seen along L. The beta term is not a separate draw. It follows the threshold shift (correlation of one), through the mobility's dependence on the threshold, and for the pfet it cancels an eighth to a quarter of the threshold term at the points tested below. So `Mismatch` adds the two parts with their correlation.

### Bias point

Because the beta term comes from the mobility, it grows with the gate drive, so the fit is taken where the mirrors that the sizer sizes run. The nfet pairs sit at VGS = 0.82 V, where L of 4 to 8 um gives gm/ID of 5.0 to 5.1, the sinks' target. The pfet pairs sit at VSG = 0.53 V, where L of 1 to 4 um gives 12.0 to 12.5, the source family's target at L = 2 um. VDS is 0.6 V for both, the drains of the sinks at AGND. The fit reads the bias back from its own run and writes it into `mismatch.json` as `vgs` and `vds` per device, signed as on the nodes (the pfet's are negative). A point far from these moves A_beta: at VGS = 0.9 V the nfet's A_beta at L = 4 um is 0.20 % um, and at 1.22 V, where the planted bug of `tests/faults/mismatch_gate_inverted.patch` puts it, 0.34 % um.

### Current and gm spreads

With both gates at one voltage, a mirror's DC current ratio moves by d(beta)/beta - (gm/ID) dVT and its gm ratio by d(beta)/beta - (d ln gm / dVGS) dVT. `Mismatch.current_ratio` and `Mismatch.gm_ratio` give the sigma of each, and `Table.log_slope("gm", ...)` gives the gm slope from the tables. In strong inversion the gm slope is about half of gm/ID, so the gm ratio spreads about half as much as the current ratio. alpha is a small-signal ratio, so the sizer takes each signal mirror's gm spread for alpha's 3-sigma band, and reports the current spread beside it for the offset at z.

`tests/test_mismatch_spread.py` holds both against fixed-seed Monte Carlo runs (seed 11) of pairs at the sized unit's own bias, 200 pairs each. In its run at commit 99270b1:

| pair | gm/ID (1/V) | current ratio, predicted | simulated | gm ratio, predicted | simulated |
| --- | --- | --- | --- | --- | --- |
| the sinks, two units of `w=4 nf=2 l=4` a side at MS_n's bias | 5.41 | 0.784% | 0.731% | 0.397% | 0.385% |
| one unit of the source family, `w=4 nf=2 l=2` a side at MPB's bias | 12.30 | 5.837% | 5.824% | 4.045% | 4.047% |

The same file runs 200 samples of the whole sized unit at tt (40 runs of five copies, seeds 11 to 50). The sizer's alpha_p sigma is 0.562% against 0.544% simulated, and alpha_n 0.397% against 0.407%. Each figure must lie within 15% of the simulation.

`tests/test_gmid_mismatch.py` checks the VGS spread against a second Monte Carlo of another gate area, 300 diode-connected pairs of W = 8 um (four fingers) and L = 1.5 um at 16 uA each, seed 2:

| device | gm/ID from the tables (1/V) | sigma(dVGS) predicted | simulated | ratio |
| --- | --- | --- | --- | --- |
| nfet_01v8_lvt | 11.66 | 2.129 mV | 2.161 mV | 0.985 |
| pfet_01v8_lvt | 5.71 | 3.145 mV | 3.240 mV | 0.971 |

Adding the pfet's two parts as independent gave 4.30 mV, 33% high, which is how the correlation was found.

## Body effect

`tests/test_gmid_body.py` checks at every corner, for both devices at L = 1 and 4 um, that vth at VSB = 0.6 V exceeds vth at 0 and vth at -0.3 V is below it. At tt, for the nfet at L = 6.5 um, the table's shift from VSB = 0 to 0.6 V is 113.2 mV against 115.4 mV from the BSIM4 long-channel formula, K1 (sqrt(PHIs + VSB) - sqrt(PHIs)) + K2 VSB, with K1, K2 and NDEP of the model bin read from the kit. The same file looks up VSB = 0.632 V at ff_hot, the follower's bias that the plan's review found just past the old table edge.

## Charts and the pfet check

![nfet_01v8_lvt](gmid/nfet_01v8_lvt.png)

![pfet_01v8_lvt](gmid/pfet_01v8_lvt.png)

The charts are made by `make plots` from `build/gmid`, at VDS = 0.6 V and VSB = 0. `hunt.gmid.physics.check` looks at every point of a table with VDS of at least 0.1 V and id above 1 pA for gm/ID above q/kT, which no slope factor can give, and for gm/ID that rises again above its weak-inversion peak. Run on all 14 tables, neither shows.

- nfet: the highest gm/ID is 0.87 q/kT (slope factor 1.15), at L = 2 um and VSB = 0.9 V, at every corner.
- pfet: the highest is 0.77 to 0.78 q/kT (slope factor 1.29).

The nonphysical gm/ID reported against the kit's MOSFET models (skywater-pdk issue "MOSFET models show nonphysical gm/ID behavior") does not show in these two devices on the continuous models. The pfet does show three things a designer should know:

- At L of 1 um and more, gm/ID against current density flattens into a shoulder at 19 to 21 /V, around 2 to 10 nA/um, with a step in ft and a dip in gm/gds there (second row of the pfet chart). gm/ID still falls, so it is not a hump, but a pfet sized near 20 /V sits on it. This is listed in `signoff/pending` for the sizer.
- Short pfets conduct at VSG = 0 at the tt and hot corners (0.14 uA/um at ff_hot at L = 0.35 um, where |vth| is 54 mV), so their gm/ID never reaches the weak-inversion level. The highest gm/ID there is 23 /V at tt, 19 at ss_hot and 14 at ff_hot, and a lookup above it is refused.
- In this kit's sf section the lvt nfet is the fast device and the pfet the slow one (nfet delvto -0.027 V and mobility +5%, pfet delvto -0.149 V and mobility -10%), and fs is the reverse. The tables follow the kit, so sf_cold has the slowest pfet of all corners.
