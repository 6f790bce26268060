# HUNT

HUNT sizes and lays out low-voltage current-mode blocks on sky130A. It is proved on a 1.2 V CDBA (a current differencing buffered amplifier with an FVF current-differencing stage and a DFVF class-AB buffer) and on its bias generator with start-up. The CDBA's differencing unit is folded, so that every signal mirror has both drains at AGND. Its mirrors are nfet arrays (MS_p/MCp and MS_n/MCn), fed by pfet sources mirrored from IBIAS.

The compiler draws every device from HUNT's own sky130A primitives. A group description (devices, units per device, pattern) goes to the tiler, which first plans the array (rows, units, dummies, tracks and trunks) and then draws it: a dummy at each row end, a tap strip under every row, a guard ring, gate, drain and tail-source tracks on met2 per net and met3 trunks labelled as ports. A pfet array also gets a p-tap ring on VSS outside its n-well, so that every cell ties its own substrate. The netlister writes the matching subcircuit on its own code path, one kit instance per unit.

The n-diffusion resistor (`sky130_fd_pr__res_generic_nd`) is drawn as straight segments in series on met1, with a dummy segment at each side once it is split (or when `dummies = 1` asks for them on a straight one), one to four rows of contacts in each head (`head_rows`), a lead back from the far end as wide as a segment, and a p-tap ring on its body net. A block description places arrays, resistors and single devices by column and row and lists the nets between their ports. Each part turns its ports out to the channel above or below it, and the router joins them on horizontal met3 tracks through vertical met2 stubs, with a met2 column in a gutter on the left for a net that reaches two channels. A part that comes down onto the row below is moved right until none of its stubs runs beside one of another net. The block gets an n-tap ring in its own n-well and a p-tap ring outside it, and its ports are labelled in the top cell. A net that finds no free track, two nets that would short on one track, an unknown part or port and a negative position are refused before anything is drawn.

| block description key | meaning |
| --- | --- |
| `ports` | the block's ports, in the subcircuit's order; both ring nets among them |
| `tracks` | the met3 tracks a channel may use; a channel is drawn as tall as the tracks it uses |
| `rings` | `{ p = "VSS", n = "VDD" }`, the nets of the p-tap ring (the substrate and every resistor's body) and of the n-tap ring |
| `[[part]]` | `name`, `at = [column, row]`, `exits = "top"` or `"bottom"`, and one of `group` (a group description file), `resistor = { w, l, segments }` or `device = { device, w, l, fingers, units, drain, gate, source, ring }` |
| `[[net]]` | `name`, `pins = ["PART.PORT", ...]`, and an optional `track` |

## Status

| part | state |
| --- | --- |
| primitives, tiler, netlister | built, with tests |
| resistor primitive, block router | built, with tests |
| test-cell library (`designs/samples`) | fingers at their limit sizes beside their taps, taps, rings, via stacks, an n-diffusion resistor straight at its least width, in four segments, and straight between dummies with three rows of contacts a head (the generator's R1), a common-centroid pair with a tail node, and a routed block (a pair on its mirror load with a tail resistor and a current source, doc/layout/sample_block.png); passes signoff's drc, lvs and rebuilt checks in CI |
| `cdu_sinks` (MS_p, MCp, MS_n, MCn, common-centroid) | laid out at first-cut hand sizes (designs/cdu/design.md), passes signoff's drc, lvs and pex |
| `cdu_sources` (MPB, MI_p, MI_n, MZ at 1 : 3 : 6 : 3) | laid out at first-cut hand sizes with a substrate ring, passes signoff's drc, lvs and pex |
| gm/ID tables (`make tables`, doc/gmid.md) | swept per corner for both lvt devices with a VSB axis, with lookups, gm/ID as an input and Pelgrom coefficients; built from source in CI and tested against direct ngspice operating points |
| differencing unit (`designs/cdu/cdu.spice`, `cdu.toml`) | boosted FVF inputs chosen by a study (doc/cdu_study.md), sized at every corner by `hunt size cdu` and netlisted as `netlists/cdu.spice`; schematic only, with the targets it misses in `signoff/pending` |
| class-AB buffer (`designs/buffer/buffer.spice`, `buffer.toml`) | folded nfet and pfet DFVF stages, a floating class-AB pair and a push-pull output (designs/buffer/design.md), sized at every corner by `hunt size buffer` and netlisted as `netlists/buffer.spice`; schematic only, with the targets it misses in `signoff/pending` |
| bias generator (`designs/biasgen/biasgen.spice`, `biasgen.toml`) | a beta multiplier in weak inversion with a start-up (designs/biasgen/design.md), sized at every corner with its mismatch by `hunt size biasgen`, netlisted as `netlists/biasgen.spice`, laid out by `hunt layout biasgen` from its placement file `designs/biasgen/layout.toml` and the size file (doc/layout/biasgen.png), and signed off by `signoff run signoff/biasgen.toml` on the extracted netlist |
| whole CDBA, `cdba_biased` | not built; each stands in `signoff/pending` |

## Tools

The project needs the `signoff` command, which is installed on the project's machines and is the project's sign-off. Its last line gives the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`. It also needs Magic, netgen, ngspice and KLayout, the sky130A kit under `$PDK_ROOT`, and Python 3.11 or newer. The Python packages (numpy, scipy, gdstk, klayout, pytest) are installed from PyPI into `.venv` by the Makefile, and matplotlib too for `make plots`.

## Set-up

Build every netlist and layout from source and run sign-off on every configuration:

    make signoff

Pass the tests:

    make test

`make tables` sweeps the gm/ID tables and fits the mismatch into `build/gmid/` (`make test` does it first), `hunt mismatch` fits the mismatch again without sweeping, and `hunt lookup CORNER DEVICE QUANTITY --l L --vgs V --vds V` reads them. `make plots` renews the charts in `doc/gmid/` and the pictures of the library's blocks in `doc/layout/` (`hunt picture FILE.gds -o FOLDER` draws one with KLayout), `make accuracy` holds the tables against ngspice at many points, and `make bench` times a lookup against an ngspice operating point. `make views` builds every layout and netlist, the test-cell library included, and `make samples-signoff` runs the library through signoff's drc, lvs and rebuilt checks (it has no rows of the specification). `hunt layout` and `hunt netlist` take a group or a block description. `hunt layout biasgen` lays out a sized block from its placement file, `designs/biasgen/layout.toml`, whose parts name the topology's devices, and takes every size, unit count and device net from the size file (`--size`, by default `build/size/biasgen.json`), so a re-size reaches the layout without an edit. `make biasgen-compare`, which CI runs after the generator's sign-off, runs the generator's benches on the schematic with `signoff sim` and sets IOUT, the supply current and the start-up time of the extracted netlist beside them in `build/compare/biasgen.md` (`hunt compare biasgen`). It also extracts the layout again with the resistance of wires and contacts (`signoff extract signoff/biasgen_wires.toml biasgen`) and runs the dc bench at tt on that netlist (`hunt wires biasgen`, into `build/compare/biasgen_wires.csv`). It fails when IOUT at tt differs by more than 2% on either extraction, or the start-up time at the slowest corner and the 1 ms ramp by more than 20%, unless the miss stands in `signoff/pending` as `hunt:compare:biasgen:iref_tt`, `hunt:compare:biasgen:iref_tt_wires` or `hunt:compare:biasgen:startup_slowest` with its figure. For an array, `hunt layout` and `hunt area FILE.gds` print its drawn gate area, active units and dummies apart, against its cell area. `make lock` copies the locked specification from the shared folder, and `make netlists` renews the committed netlists in `netlists/` after a change to a group description. `make cdu-op` runs the differencing unit's first-cut operating-point deck, which takes the kit from `$PDK_ROOT`.

`make size` runs `hunt size biasgen`, `hunt size buffer` and `hunt size cdu`. The generator's sizer predicts IOUT, the supply current, the start-up's current into the dead core and the injector's current once the core runs, with the resistor at each corner's res level, and IOUT's mismatch at every corner from the Pelgrom fit and each device's share, and writes `build/size/biasgen.json`. `make biasgen-study` prints the generator's spread by device group, its supply step by cause and its resistor levels (designs/biasgen/design.md). Its benches are `benches/biasgen_dc.cir` and `biasgen_startup.cir`, the `dc` and `startup` benches of `signoff/biasgen.toml`, held against the sizer in `tests/test_biasgen_predictions.py`. The unit's sizer reads the generator's output, supply current and predicted sigma at every corner from that file and the buffer's quiescent spread from `build/size/buffer.json`, runs the unit at the generator's output too, and checks the bias window of the unit's k (`[window]` in `designs/cdu/cdu.toml`) at the corners alone and with 3 sigma of each corner's mismatch. `hunt size cdu` sizes the differencing unit from the tables at every corner, predicts its figures and writes `build/size/cdu.json`. A design that misses a target at any corner is reported with the corner and the margin and is not marked as sized; with `--pending signoff/pending`, as the Makefile runs it, every miss must stand in the pending list, and a row that no longer misses is refused too. `hunt netlist cdu` writes the sized subcircuit (`--probe` breaks the FVF loops for the loop-gain bench). The unit's own benches are `benches/cdu_current.cir`, `cdu_impedance.cir`, `cdu_op.cir` and `cdu_loop.cir`, run by `hunt.bench` and held against the sizer's predictions in `tests/test_cdu_predictions.py`. The buffer's sizer checks every device's headroom with Z = W at -112, 0 and +112 mV, the sense of its loop, beta, Rw, the bandwidth and the all-pass phase of Vw/Vz, the phase margin with three loads, the drive at four times the quiescent current, and the wells' forward bias and junction current. Its benches are `benches/buffer_op.cir`, `buffer_ac.cir`, `buffer_drive.cir`, `buffer_loop.cir` and `buffer_step.cir`, held against the sizer in `tests/test_buffer_predictions.py`. `benches/cdu_mismatch.cir` runs copies of the unit on the kit's mismatch models, and `tests/test_mismatch_spread.py` holds the sizer's alpha spread, and the fit's current and gm spreads of the sinks' and the sources' pairs, against such runs. `make biasgen-montecarlo` runs 200 mismatch draws of the committed `netlists/biasgen.spice` at tt, ss_cold, sf_cold and ff_hot, each corner at its own resistor level, into `tests/cases/biasgen_montecarlo.txt`, and the tests refuse that file once the netlist no longer matches the sha256 it records.

## Layout of the repository

| folder | contents |
| --- | --- |
| `hunt/` | the package: `gmid/` (table sweep, lookup, mismatch fit, gm/ID check, charts, and their ngspice decks), `compiler/` (rules, primitives, group descriptions, tiler, resistor, block descriptions and router, test cells, gate-area figure, layout pictures), `sizer/` (design and topology reading, the table-based operating point and small-signal solver, the differencing unit's, the buffer's and the bias generator's sizing, the bias window), `bench.py` (runs a deck of `benches/` at a corner), `netlist.py`, `cli.py` |
| `designs/cdu/` | the differencing unit's topology and design file, the group descriptions of its arrays, their design notes and operating-point deck |
| `designs/buffer/` | the buffer's topology, design file and design note |
| `designs/biasgen/` | the bias generator's topology, design file, placement file and design note |
| `designs/samples/` | the test-cell library's description and schematics |
| `netlists/` | generated subcircuits, held equal to the rebuilt ones by signoff |
| `signoff/` | configurations, locked limits and the pending list |
| `benches/` | ngspice decks of the differencing unit, the FVF study, and own characterisation runs (the tables against ngspice) |
| `benchmarks/` | speed measurements |
| `tests/` | tests; `cases/` holds their inputs, `faults/` the deliberate-bug patches that signoff plants |
| `doc/` | the gm/ID tables (`gmid.md`), the FVF study (`cdu_study.md`), pictures of the laid-out blocks (`layout/`) and the design review table |
