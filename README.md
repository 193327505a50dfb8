# kosmorad

kosmorad sizes, draws and signs off `kr_miller`, a radiation-tolerant 6T SRAM bit cell on the SKY130 thick-oxide devices `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5` at 3.3 V. The cell has nMOS pass gates and a `cap_mim_m3_1` coupling capacitor between its storage nodes Q and QB, drawn over a zone of flat ground above the pull-ups, where no edge of the front-end layers or met1 lies under it. A sizing engine finds the smallest cell that meets the table at every corner, crossing and Monte Carlo sample, and writes it into the design point `design/kr_miller.toml` with the figure that it predicts for every bit-cell row. The netlist, the layout and the bench decks are written from that design point, together with the mirrored 4x4 block and the 8x8 and 16x16 arrays of the cell, and the `signoff` command checks every layout after Magic R-C extraction against the locked specification in `signoff/miller.limits.toml`. The same engine sizes `kr_base`, the plain cell without the capacitor that the study compares with, and `kr_ppass`, the cell with pMOS pass gates, and `signoff/base.toml` and `signoff/ppass.toml` sign each off against its own table.

## Getting started

On a fresh machine, two commands do all the set-up they need (a venv in `.venv` with the Python packages):

```
make size    # main job: size the cell, write the design point, then its netlist, layout and bench decks
make test    # unit tests, after signoff extract has written the extracted cell and arrays
```

`make size` is the long job, and the sizing engine's Results give its run time. The targets size and build kr_miller unless you name another cell, as in `make size CELL=kr_base`. `make signoff` builds the netlist, the layout and the bench decks from the committed design point and runs `signoff run signoff/miller.toml`. The other targets of the sizing engine are these.

| Target | Does |
|---|---|
| `make predict` | predicts the figures of the committed design point again and rewrites it, which CI does to hold the file to its source |
| `make agree` | holds the predicted figures of every sized cell to those of its last `signoff run` |
| `make mc SAMPLES=N` | runs the read-margin Monte Carlo of the committed design point with N samples a corner |
| `make wiring` | extracts the cell and writes its wiring, kr_miller's into `design/wiring.toml` |
| `make firstcut` | writes the first cut from the hand equations into `design/firstcut.toml` |
| `make benchmark` | times the sizing decks against one deck a bench and writes `doc/benchmark.md` |
| `make step-check` | runs every array bench at 10 ps and at its own largest step at ss_hot and compares the figures, about 20 min |
| `make views` | writes the symbols, their test schematics and the LEFs into `build/` |
| `make verilog` | replays the pattern bench on the behavioural model of kr_miller_8x8 |
| `make datasheet` | writes `doc/datasheet.md` and its plots from the last `signoff run` |
| `make crossings` | runs the cell's crossings study outside CI and writes `doc/crossings.md` once the three cells' studies have run, about 34 min for kr_miller, 7 min for kr_base and 10 min for kr_ppass on 3 workers |
| `make contest` | measures kr_ppass's read and write margins with its pass gate and pull-down 10 % wider and narrower, and writes `doc/ppass_contest.md`, about 5 min on 3 workers |
| `make flip-rows` | finds the row count at which an opposite bit line flips a read at every corner and temperature, and writes `doc/flip_rows.md` |

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC in the kit's KLayout deck and Magic's full rules, LVS with Magic and netgen, extraction, and the specification rows |
| ngspice | the benches, run by `signoff` for sign-off and by `kosmorad.benches.spice` for the sizing engine, the tests, the stand-in check and the searches |
| Magic, netgen, KLayout | called by `signoff`, and KLayout also by `make kit-rules` for the kit's full deck |
| xschem | netlists the symbols' test schematics in the unit tests |
| Icarus Verilog | compiles and runs the replay of the pattern bench on the behavioural model |
| SKY130 PDK | found through `$PDK_ROOT`, with the `sky130A` kit in it |

## Sign-off

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every figure not met yet and every part of the specification not built yet, each with its reason.

The specification asks for zero errors on the kit's full KLayout deck, and some of its rules are held by neither sign-off deck. `make kit-rules` therefore runs two checks on every built layout, and CI runs it after the build. First, the project's own check, `kosmorad.layout.kitrules`, flattens and merges the masks of the rules in the table below and prints each violation with its rule and its box in um. Then the same command runs the kit's full deck on the layout.

| Rule | The check asks | Missing from the decks |
|---|---|---|
| hvntm.3 | hvntm encloses the thick-oxide n+ diffusion by 0.185 um | `sky130A_mr.drc` holds only hvntm.1 and .2, and Magic ignores hvntm when it reads GDS |
| hvntm.4, hvntm.6a | hvntm keeps 0.185 um from n+ diffusion outside hvi and from p+ tap | as hvntm.3 |
| hvdifftap.18, .20, .24 | the n-well keeps 0.43 um from thick-oxide n+ diffusion and from p+ tap | Magic applies the thin-oxide 0.34 um and 0.13 um |
| hvdifftap.21, .22, .23 | no hvi edge crosses a diffusion or tap, and hvi encloses each one inside it by 0.18 um and keeps 0.18 um from each outside it | `sky130A_mr.drc` holds only hvi.1 and .2a, and Magic passed a tap strip that ran to the edge of hvi |
| capm.10 | no edge of nwell, diff, tap, poly, li or met1 lies inside a capm, though one on the capm's own boundary may | neither deck holds it |
| licon.15 | npc covers every poly licon and encloses it by 0.1 um | Magic ignores npc when it reads GDS and grows its own, and `sky130A_mr.drc` holds npc only as npc.1, npc.2 and licon.6 inside areaid:core |
| npc.4 | npc keeps 0.09 um from every gate and covers none | as licon.15 |

The own check reads `signoff/pending`. A broken rule whose row `kosmorad:rule:RULE` is listed there prints as open with its count and passes, and no such row is listed now. Any other broken rule fails, and so does a listed row under which nothing breaks. Because the sign-off cannot hold these rules, each group has a `tool:` row in `signoff/pending`: `kosmorad:tool:hvntm_enclosure`, `kosmorad:tool:hv_well_spacing`, `kosmorad:tool:hvi_enclosure`, `kosmorad:tool:capm_10` and `kosmorad:tool:npc_enclosure`.

The full deck is `sky130A.lydrc` from `$PDK_ROOT/sky130A/libs.tech/klayout/drc`. `kosmorad.layout.fulldeck` copies it into `build/kitrules/` with its front-end switch `FEOL` set to true, runs it with `klayout -b` on each GDS, and reads the report that it writes there. The deck knows no open rows, so every hit of a foundry rule fails with its rule, its count and the box of its first hit in um. A few rules of the deck measure the wrong layers, and their hits are printed apart under their own heading with their counts, failing nothing.

| Wrong rule of the deck | What it measures | Where the right rule is held |
|---|---|---|
| capm.2b, capm.3, capm.11 | met2 around the capm, where the bottom plate is met3 | `sky130A_mr.drc` in `signoff`'s drc, on met3 |
| capm.4, capm.5 | via2 inside and beside the capm, where the plate contact is via3 | `sky130A_mr.drc` in `signoff`'s drc, on via3 |
| hvntm.3 | hvntm around the p+ diffusion in the n-well | the own check's hvntm.3, on thick-oxide n+ diffusion |

A GDS that is missing, a deck that does not run or exits with an error, and a report that is missing, cannot be read, belongs to another cell or lacks a section of any rule in the two tables all fail the command. In the `make kit-rules` run on the committed cell and its three arrays, the own check held all 12 rules on each layout. The deck took 3.8 to 5.7 s a layout and reported no foundry rule. Of its wrong rules it reported one capm.11 hit on the cell, and one capm.2b and one capm.11 hit on each array. The deck runs on the hierarchy and reports a hit once in the cell that holds it, so each hit on an array lies in its instance of kr_miller and is not counted again for every cell. On kr_ppass the deck took 5.8 s and reported no hit of any rule, foundry or wrong.

The planted faults `hvntm_cut`, `hvntm_edge`, `nwell_spacing` and `npc_enclosure` each break one of the rules above in the layout generator. Their `[[fault]]` entries run `make kit-rules CELLS=kr_miller`, so that each runs the full deck on the lone cell that its patch changes and not on every array. `npc_enclosure` pulls the npc of the poly contact on PD_L back by 20 nm on its left side, and both the own check and the deck report licon.15 at the same box.

The planted fault `storage_short_both` shorts Q and QB in the schematic and the layout and should fail the hold row. `signoff` refuses to extract a cell whose ports are shorted, so the row gives no value instead of a failing one, and the fault stays open as a `tool:` row. The fault `storage_short_both_schematic` plants the same patch and runs `make hold-schematic`, which holds the hold row on the schematic netlist with the project's own runner and finds 0 mV at every corner.

## The bit cell

| Port | Metal | Purpose |
|---|---|---|
| BL, BLB | met2, vertical | bit lines, inside the outline |
| WL | met1, horizontal | word line, through both vertical edges |
| VDD | met1, 0.33 um inside the top edge | pull-up sources and the n-tap, through a met2 strap |
| VSS | met1, along the bottom edge | pull-down sources and the p-tap |
| Q, QB | met2 | storage nodes, ports so that a bench can force them |

The sized cell has a 0.42 um pass gate, a 0.645 um pull-down and a 0.42 um pull-up, all 0.5 um long, and a 2.35 x 1.0 um capm. The drawn cell is 3.830 um wide and 4.710 um high, 18.039 um2 a bit (printed by `make size`; `signoff run` measured the same area at the bounding box). Earlier cells drew the MIM over the transistors, which capm.10 forbids: the first cell, drawn before the sizing engine, was 14.420 um2, and the first sized cell 13.731 um2.

From the bottom edge up, the cell holds a p-tap strip under the VSS rail, one n-diffusion with BL, PG_L, Q, PD_L, VSS, PD_R, QB, PG_R and BLB side by side, two rows of poly contacts for the word line and the cross-coupling, the p-diffusion under the same gate lines as the pull-downs, a zone of flat ground under the MIM, and an n-tap strip under the VDD rail inside the capm's top inset. Mirrored about its bottom edge, a cell shares its VSS rail with the cell below. Mirrored about its top edge, it shares the n-well and keeps its own n-tap and VDD rail, 0.33 um inside the edge. Mirrored about its vertical edges, it shares the rails and the word line, and each column keeps its own BL and BLB. The plan in the architecture put the supply rails on the vertical edges and the bit-line contacts on the horizontal ones. Here the rails run horizontally over the tap strips instead. That lets each pull-down and pull-up share one straight gate line, so the whole cross-coupling fits on li. The n-diffusion row ends 0.185 um inside the vertical edges, so the hvntm that runs edge to edge encloses it by the 0.185 um of hvntm.3, in a lone cell and at the outer columns of an array. The hvi runs edge to edge too, and the p-tap strip stops 0.18 um inside it on three sides for hvdifftap.22, while its implant and the VSS rail still reach the edges. The n-well starts 0.43 um above the n-diffusion for hvdifftap.18 and .24.

The foundry's capm.10 allows no edge of nwell, diff, tap, poly, li or met1 under a capm. The MIM therefore sits over a zone that runs across the cell from the gate end caps of the pull-ups to the capm's top inset, and the zone is as tall as the capm. The n-well covers it whole, and only met2 crosses it: the bit lines and a VDD strap that carries the pull-up sources up to the n-tap. The bottom plate reaches the Q column through a tab below the capm. The QB landing sits over the devices, 1.34 um below the capm, and QB reaches it on met2 from its contact and on met4 from the top plate.

`kosmorad.layout.geometry.stack` gives the rows of two floorplans from the bottom edge up, and the layout generator draws the smaller. The table gives them at the sized point, in um.

| Part of the stack | Zone over the pull-ups (drawn) | Zone under the pull-downs |
|---|---|---|
| below the n-diffusion | p-tap inside hvi 0.47, p-tap to n-diffusion 0.37 | capm inset over the p-tap 0.74, capm 1.0, gate end cap 0.13 |
| devices | pull-down 0.645, contact rows 0.935, pull-up 0.42 | the same |
| above the p-diffusion | gate end cap 0.13, capm 1.0, capm inset over the n-tap 0.74 | pull-up to n-tap 0.27, n-tap 0.29, n-well past the n-tap 0.33 |
| height | 4.710 um | 4.760 um |
| area at the 3.830 um width | 18.039 um2 | 18.231 um2 |

The zone under the pull-downs is 0.05 um taller at any size. Each floorplan hides one tap strip in the capm's 0.74 um inset, and the other tap takes its own rows: the p-tap with its spacing takes 0.84 um below the pull-downs, and the n-tap with its spacing and well enclosure 0.89 um above the pull-ups. It would also need a VSS strap on met2 instead of the VDD strap. A zone beside the devices, which the geometry function does not hold, would keep the height but widen the cell by the capm, its inset and its gap to the row, about 1.9 um by hand, and the word line and both rails would have to cross it on met2.

The thick-oxide mends of hvdifftap.18, .22 and .24 cost 0.16 um of height, all from the p-tap strip, since the contact rows already hold the p-diffusion 0.505 um inside the raised n-well. At the sizes chosen before them the cell grew from 13.731 to 14.324 um2.

The MIM's bottom plate on met3 is Q and its capm with met4 is QB. The capm keeps 0.74 um from the vertical edges and the top edge, and the QB landing keeps 1.34 um from it. `kosmorad.layout.geometry` computes these numbers, and the layout generator, the first cut and the sizing engine all read them from there. The width of the cell does not depend on the device widths, and its height grows with the pull-down and pull-up widths and with the capm's length.

## The arrays

The arrays are built from kr_miller alone, each cell a laygo2 instance of its own, and every file in `build/gds/` for an array holds the cell that it instantiates. Cell (row, column) is mirrored about its vertical axis in an odd column and about its horizontal axis in an odd row, so mirrored neighbours share their word line, their rails and their bit lines as the bit cell describes. The 8x8 and 16x16 are therefore 2 x 2 and 4 x 4 copies of the 4x4 block's cells, and the cells of an N x N array take exactly N cell pitches each way. `kosmorad.layout.array` draws them, and `make layout` writes them beside the cell.

| Cell | Cells | Outline | Area a bit with the spines |
|---|---|---|---|
| kr_miller_4x4 | 16 | 18.660 x 18.840 um | 21.97 um2 |
| kr_miller_8x8 | 64 | 33.980 x 37.680 um | 20.01 um2 |
| kr_miller_16x16 | 256 | 64.620 x 75.360 um | 19.02 um2 |

The outlines are those that `make layout` printed, and the areas a bit are `CELL.area_um2` of `signoff run` on the working tree that became the commit adding the arrays, over the count of cells.

| Port | Metal | Purpose |
|---|---|---|
| BL0 to BLn, BLB0 to BLBn | met2, vertical | the bit lines of each column, labelled over the cells of row 0 |
| WL0 to WLn | met1, horizontal | the word line of each row, out to both sides of the outline |
| VDD, VSS | met2, vertical | the supply spines, labelled at the left side |

Q and QB of each cell are inner nets of the array. The schematics in `cells/` name cell (row, column) `xrROWcCOLUMN` and its storage nodes `xrROWcCOLUMN_q` and `xrROWcCOLUMN_qb`, so a bench probes a cell as `v(xdut.xr0c7_q)`. On the extracted array `signoff` takes the instance path `v(xdut.xr0c7.q)` for the same net, but ngspice knows no such node in the schematic, where Q is a port of the instance, so the array benches use the net's own name, which reads the same node in both.

### Supplies

Each cell keeps its VDD rail 0.33 um inside its top edge, so two rows mirrored about that edge share only their n-well, and each pair of rows sits in an n-well of its own. Tiled alone, the 4x4 would have two VDD nets, the 8x8 four and the 16x16 eight, with VSS joined only through the substrate. Each side of an array therefore carries two met2 spines, 0.64 um wide, VSS at the outside and VDD inside it. Every rail runs out on met1 to the spines of its net and meets each of them with two via cuts or more, and the VSS rails pass under the VDD spine without a cut. The VDD and VSS ports are labelled on the left spines only, so lvs matches an array only where the rails join the right spines too. In a scratch copy outside CI with the via cuts left out, lvs failed all three arrays, with the pull-ups of each pair of rows on a well net of their own and the pull-downs on the untied substrate.

The spines keep 0.07 um from the outline, half the met2 spacing, so that two arrays may abut. The VDD spine keeps 0.18 um from the cells, so the outer bit line of an array lies 0.36 um from its spine, as each inner bit line lies from the same line of the neighbouring column. The word lines cross under both spines to the outline.

### Sign-off of the arrays

`signoff/miller.toml` lists the three arrays with `parasitics = "rc"`, and the Makefile's `CELLS` holds them, so `make build`, `make kit-rules` and `signoff run` cover each. In `signoff run` on the working tree that became the commit adding the arrays, drc, lvs and pex passed on all three, with these devices and wiring.

| Cell | Devices matched | Wiring (`CELL.wiring_fF`) |
|---|---|---|
| kr_miller | 7 | 6.82 fF |
| kr_miller_4x4 | 112 | 111.5 fF |
| kr_miller_8x8 | 448 | 422.8 fF |
| kr_miller_16x16 | 1792 | 1645.1 fF |

The planted fault `bitline_join_layout` joins BLB0 and BLB1 of the 4x4 with a met2 bridge in the layout only, and lvs fails it with "the ports BLB0 and BLB1 are shorted".

## The plain cell kr_base

kr_base is the plain 6T cell that the study compares its hardened cells with. It has nMOS pass gates and no capacitor, and it is kr_miller's device stack with the n-tap strip right above the pull-ups in place of the zone of flat ground. Its ports, their metals and its mirroring are those of kr_miller. The pull-up sources reach the n-tap on an li strap across the 0.27 um between the p-diffusion and the tap, so the cell draws nothing above met2, and Q and QB are ports on met2 pads over their contacts. Its own locked table, `signoff/base.limits.toml`, binds the hold, read and write margins and the area, and keeps the critical charge as a stretch row, which `signoff` measures and reports and which gates nothing.

You size, build and sign it off with the same targets as kr_miller, naming the cell.

```
make size CELL=kr_base      # writes design/kr_base.toml and its views
make signoff-base           # builds every cell and runs signoff run signoff/base.toml
```

The engine reads kr_base's rows from its own table. With no write_time row it bounds no write time, with no capacitor it runs no capacitor search, and it guards the stretch rows of critical charge never. The cell's wiring is in `design/kr_base.wiring.toml` and its guard bands in `design/kr_base.guard_band.toml`, which `kosmorad wiring --cell kr_base` and `kosmorad agree --cell kr_base --guard` write. `kosmorad.layout.geometry.base_cell` gives its outline, and `kosmorad.cells` names the files of each cell.

### Sizing and sign-off of kr_base

The guard bands came from `signoff run` and `make agree` on kr_base drawn at kr_miller's widths, 3 % for the hold margin and the 2 % floor for the read and write margins. `make size CELL=kr_base` with seed 1 then chose a 0.42 um pass gate, a 0.645 um pull-down and a 0.42 um pull-up, all 0.5 um long, the same widths as kr_miller. It ran 356 distinct candidates in 13 generations and the pattern search, in 660 s of engine time and 11.0 min in all on this 8-core machine with nothing else running. The cell is 3.830 um wide and 3.730 um high, 14.286 um2 a bit. As for kr_miller, the smallest finalist, with a 0.635 um pull-down and a 0.425 um pull-up at 14.267 um2, reached the guarded read limit of 204.0 mV in the Monte Carlo at sf_hot without clearing it, so the run chose the next one.

`signoff run signoff/base.toml`, on the working tree that became the commit adding kr_base, passed drc, lvs, pex, the LEF, the rebuilt views, every binding row and its planted fault. These are its worst figures on the extracted cell, and `make agree` found all 45 places within 2.8 % of their prediction.

| Row | Limit | Predicted | Measured | Corner and temperature |
|---|---|---|---|---|
| hold_snm | at least 600 mV | 886.9 mV | 903.7 mV | sf_hot, 125 °C |
| read_snm | at least 200 mV, mean less 3 sigma of 40 samples | 207.0 mV | 205.5 mV | sf_hot, 125 °C |
| write_margin | at least 400 mV | 1265.3 mV | 1287.1 mV | fs_cold, -40 °C |
| qcrit_q, qcrit_qb (stretch) | at least 25 fC | 17.73 fC | 17.66 fC | sf_hot, 125 °C |
| cell_area | at most 35 um2 | 14.286 um2 | 14.286 um2 | bounding box |

Without a capacitor both storage nodes hold the same charge at every place. `make agree` prints the critical charge of each place, since `signoff` notes only the worst of a stretch row, and CI runs it.

| Corner | -40 °C | 125 °C |
|---|---|---|
| tt | 18.75 fC | 18.05 fC |
| ss_hot | 18.36 fC | 17.73 fC |
| ff_cold | 19.22 fC | 18.36 fC |
| sf_hot | 18.28 fC | 17.66 fC |
| fs_cold | 19.14 fC | 18.36 fC |

At sf_hot and 125 °C kr_miller holds 40.31 fC at QB in its datasheet, so its MIM and the zone under it buy 22.65 fC for 3.753 um2 a bit, about 6.0 fC for each um2.

The planted fault `narrow_pulldown` of `signoff/base.toml` narrows kr_base's pull-down as the one of kr_miller does. `make narrow-pulldown CELL=kr_base` found sf_hot the worst read corner and 0.61 um the widest failing pull-down, at 188.9 mV on the schematic, and wrote `tests/faults/base_narrow_pulldown.patch`. `signoff run` caught it at 194.1 mV on the extracted cell.

## The pMOS-pass cell kr_ppass

kr_ppass is the study's second strategy, a 6T cell with pMOS pass gates and no capacitor. All four pMOS share one n-well, with each pass gate beside its pull-up, and only the two pull-downs sit on the n-diffusion. Its ports are BL, BLB, WLB, VDD, VSS, Q and QB, and its word line WLB is asserted at 0 V. `kosmorad.layout.ppass` draws it on a floorplan of its own, one stepped p-row with the pull-down folded into two fingers below it, which mirrors on both axes and keeps BL and BLB on met2 inside the outline. Its locked table, `signoff/ppass.limits.toml`, asks for kr_miller's hold, read and write margins within 35 um2, with the read row at both temperatures.

```
make size CELL=kr_ppass     # three recorded attempts, then writes design/kr_ppass.toml and its views
make signoff-ppass          # builds every cell and runs signoff run signoff/ppass.toml
```

The benches take the word line's levels from the design point's `[word_line]` table, so that hold and the critical charge run with WLB at vdd, the read with WLB at 0 V, and the write ramps WLB from vdd down to -vdd/2. A cell that flips only below 0 V then prints a negative write margin, which fails. The engine searches kr_ppass in three recorded attempts, all lengths at 0.5 um, then the pull-up's length too, then the pass gate's length as well. Where none meets the table, it searches again with the area bound lifted to 80 um2 and writes the point marked out of reach, and it never writes such a point over a feasible one.

### Sizing and sign-off of kr_ppass

No attempt met the table within 35 um2, and the lifted search found no candidate up to 80 um2 that meets every guarded row either. The engine therefore wrote the least-violating candidate, a 2.14 um pass gate, a 1.67 um pull-down and a 0.555/2.61 um pull-up, drawn 8.370 x 5.640 um, 47.207 um2 a bit. The report Sizing of kr_ppass, in `doc/`, gives the run, its three attempts and the contest between read and write that keeps the cell out of reach.

`signoff run signoff/ppass.toml` passes drc, lvs and pex of that cell. Its verdict fails on the write_margin and cell_area rows, which stay in `signoff/pending` as out of reach. These are its worst figures, and `make agree` found all 50 places within 15 % of their prediction, the widest gap 9.3 % on the read margin at ss_hot and 125 °C.

| Row | Limit | Measured | Corner and temperature |
|---|---|---|---|
| hold_snm | at least 600 mV | 672.5 mV | sf_hot, 125 °C |
| read_snm | at least 200 mV, mean less 3 sigma of 40 samples | 200.8 mV | fs_cold, 125 °C |
| write_margin | at least 400 mV | 391.6 mV, not met | sf_hot, -40 °C |
| qcrit_q, qcrit_qb (stretch) | at least 25 fC | 42.11 fC | ss_hot, 125 °C |
| cell_area | at most 35 um2 | 47.207 um2, not met | bounding box |

At sf_hot and 125 °C kr_ppass holds 42.34 fC, kr_miller 40.31 fC and kr_base 17.66 fC. The large pass gates and pull-downs of kr_ppass load its storage nodes, so it passes kr_miller's charge without a MIM, at 2.6 times kr_miller's area.

## Sizing engine

### First cut

`kosmorad.sizing.equations` gives the first cut from hand equations at the worst corner of each row. The read disturb sets the beta ratio, the write trip sets the largest pull-up ratio, and the critical charge is the node capacitance (gates, junctions, wiring and twice the coupling capacitor) times half the supply plus the pull-up's restoring charge. The pass gate and the pull-up take the kit's least width, 0.42 um, and the capacitor is the least drawable one whose estimate meets the critical charge with the agreement limit as a guard. `design/firstcut.toml` holds the cut with its arithmetic, a 0.76 um pull-down and a 1.78 x 1.0 um capm.

### Evaluation netlist

The engine simulates an evaluation netlist that `kosmorad.sizing.evaluation` writes for each candidate. It is the schematic with the drain and source areas and perimeters of the layout's geometry, split on shared diffusion as Magic splits them, and with the wiring of the last extraction lumped into one capacitor from each of Q, QB, BL, BLB and WL to VSS and one between Q and QB. The wiring comes from `design/wiring.toml`, which `make wiring` writes from `signoff extract`, so that a fresh clone sizes without an extraction. The LVS schematic in `cells/` carries none of this.

### Sizing decks

`kosmorad.sizing.batch` writes one deck for each candidate and section of the model library. The deck loads the section once and runs every bit-cell bench at each place in one control block, setting the supply by parameter and the temperature by option. The five corners each run at -40 and 125 °C and at 3.0, 3.3 and 3.6 V, and sf_hot and fs_cold each run once more with the kit's R and C files at the opposite corner. Those files move only the MIM. The lumped wiring keeps its value from `design/wiring.toml`, as the extracted wiring keeps its value in `signoff`, so a crossing does not move the wiring. The bench decks and the sizing deck share one fixture and one set of control steps (`kosmorad/templates/benches/cell.sp.j2` and `controls.sp.j2`), so the same bench gives the same figure in either. Each ngspice process runs with one thread in its worker's own folder, one worker a core. A figure that is missing or unparsed, or a run that crashed, fails the whole evaluation, which then counts as the worst candidate.

### Search

The search varies the three widths on the 5 nm grid with all lengths at 0.5 um. scipy's differential evolution starts from the first cut with a population of 30 drawn within 30 % of it, a fixed seed and deferred updating, so that each generation's 30 candidates run at once. The evolution stops when the best area has not moved for three generations. A generation counts toward that only once some candidate is feasible, because the best area is infinite until then. scipy also ends the evolution when every member of the population has the same objective. A pattern search then tries single-width steps of 40, 20, 10 and 5 nm from the best. Both stop when the budget of 900 evaluations is spent. A run that ends with no feasible candidate fails with "no feasible candidate", naming the nearest candidate and its three worst misses, and never goes on to the Monte Carlo.

For each candidate, a one-dimensional search first sets the capacitor. The drawable capms are listed from the smallest, first 1 um tall and growing along x, then growing in height, which makes the zone and the cell taller. A bisection over that list, which tries the largest first, finds the least capm whose cell holds a strike of the guarded critical charge at both nodes at sf, 125 °C, low R and C and 3.0 V. The search then widens that capm along x to the widest that the same outline holds, because the extra capacitance costs no area. The widest is tried first, and a bisection narrows it only when the lone cell at ss, 125 °C no longer flips within the write-time bound of 1.2 ns. The candidate then runs every sizing deck with that capm.

The objective is the drawn area from the geometry function. A candidate that misses a constraint counts as 1000 um2 plus its shortfall, and equal areas go to the smaller gates. These are the constraints, each at every place of the sizing decks.

| Constraint | Holds |
|---|---|
| hold, write | the figure is at least the row's limit raised by its guard band |
| read | the nominal figure less the drop to the Monte Carlo's mean less 3 sigma at the same corner and temperature, measured at the first cut and scaled with the pull-down and pass-gate widths, is at least the guarded limit |
| critical charge | the cell holds one strike of the guarded limit at Q and at QB |
| lone-cell write time | at most 1.2 ns at ss_hot, which leaves 0.3 ns of the 1.5 ns row for the 8x8 word line |

The guard band of each row is its worst gap in the last agreement run, rounded up to 0.5 % and at least 2 %, from `design/guard_band.toml`, which `kosmorad agree --guard` writes. Without that file the guard band is the 15 % agreement limit.

The engine runs no candidate with a pfet in one of the windows below, and counts it as a failed run. Near these bin edges the kit's combined library gives a drive per width that no device has, and a search finds such a size and rides it. At 3.05/0.5 um and ff, -40 °C the pfet's Idsat per um is 12 times that at 4.1/0.5 um. A window holds a size whose drive per width differs by more than 5 % from the mean of the widths 0.3 um either side, or by more than 3 % from the line between 1.9 and 4.1 um. It was measured with ngspice at tt, ff and sf at -40 °C and at fs and ss at 125 °C, on a width step of 0.01 to 0.02 um. The nfet showed no such window. `kosmorad.devices.PFET_MODEL_WINDOWS` holds them, and a unit test runs the kit again inside the first window and past its length.

| pfet width (um) | pfet length (um) |
|---|---|
| 2.30 to 3.70 | 0.50 to 0.525 |
| 0.72 to 1.36 | 0.78 to 3.00 |
| 0.72 to 3.20 | 1.90 to 2.10 |

### Monte Carlo and the predicted figures

The three smallest candidates that met every constraint are the finalists, the widest headroom first among equal areas. Each runs 40 fixed-seed samples of the read margin at each corner and temperature of the read row, which the table sets at 125 °C, from the locked first seed, and the first whose mean less 3 sigma meets the guarded read limit is chosen. Its figures are then predicted on the evaluation netlist at every corner and temperature of the table, with the full critical-charge search, and written into `design/kr_miller.toml`.

`kosmorad agree` reads the per-corner values that `signoff run` leaves in `build/signoff/miller/spec/values.csv` and the verdicts in its `report.json`, and holds each predicted figure of the rows in `agreement_rows` to the 15 % agreement limit. CI runs it after `signoff run`.

### Results

`make size` with seed 1 chose a 0.42 um pass gate, a 0.645 um pull-down, a 0.42 um pull-up and a 2.35 x 1.0 um capm. It ran 356 distinct candidates in 13 generations and the pattern search, in 817 s on this 8-core machine, with the guard bands of the agreement run before it. The cell is 18.039 um2 a bit. The least capm that held the strike for the chosen widths was 1 um long, and the widening took it to the full 2.35 um, where the lone cell still writes in 0.490 ns at ss, 125 °C. The read row binds the pull-down, and the other rows keep wide margins. The smallest finalist, with a 0.635 um pull-down, missed the guarded read limit of 204.0 mV by less than 0.05 mV in the Monte Carlo at sf_hot, so the run chose the next one. The report Sizing runs of kr_miller, in `doc/`, gives every sizing run and the second seed, and the report Benchmark of the sizing decks gives the speed of the sizing decks against one deck a bench.

`signoff run` measured these worst figures on the extracted cell, on the working tree that became the commit moving the MIM over flat ground. The predicted figure is the design point's at the same corner and temperature. `make agree` found all 45 places within 2.8 % of their measurement, against the 15 % limit.

| Row | Limit | Predicted | Measured | Corner and temperature |
|---|---|---|---|---|
| hold_snm | at least 600 mV | 886.9 mV | 903.6 mV | sf_hot, 125 °C |
| read_snm | at least 200 mV, mean less 3 sigma of 40 samples | 207.0 mV | 205.7 mV | sf_hot, 125 °C |
| write_margin | at least 400 mV | 1251.1 mV | 1271.7 mV | fs_cold, -40 °C |
| qcrit_q | at least 25 fC | 40.55 fC | 40.47 fC | sf_hot, 125 °C |
| qcrit_qb | at least 25 fC | 40.31 fC | 40.31 fC | sf_hot, 125 °C |

## Benches

The bench decks are Jinja2 templates in `kosmorad/templates/benches/`. `make benches` renders them into `build/benches/`, where `signoff` reads them, and `make size` renders the same decks into `tests/cases/benches/`, where they are committed. A `[[rebuilt]]` entry holds the two equal. Each deck instantiates `kr_miller` by name, takes its supply from `{vdd}`, and leaves the models, the corner, the temperature and the cell to `signoff`. Every deck holds the same fixture of sources, set by parameters, and takes its control steps from the macros that the sizing deck also uses.

| Bench | Stimulus | Figure |
|---|---|---|
| hold | WL at 0, BL and BLB at vdd. A DC sweep forces Q through its port and reads QB, then forces QB and reads Q. | `hold.snm_mv`, the side of the largest square in the smaller lobe |
| read | as hold, with WL at vdd | `read.snm_mv` |
| write | Q set to 1, BL at 0, BLB at vdd, WL ramped from 0 to vdd over 1 us | `write.margin_mv`, vdd less the WL voltage at which Q and QB cross |
| qcrit | a double-exponential current (5 ps rise, 50 ps fall) drawn from the node storing 1, its charge doubled from 5 fC until the cell flips, then bisected to 0.1 fC | `qcrit.q_fc` and `qcrit.qb_fc`, the least charge that left the cell flipped 3 ns after the strike |
| leakage | WL at 0, BL and BLB at vdd, each stored state | `leakage.cell_pa`, the current from VDD, BL and BLB in the worse state |

The post script `kosmorad.benches.butterfly` turns the two transfer curves of hold and read into the margin. It rotates both curves by 45 degrees and takes, along each line of slope one, half the difference of x + y between the curves, which is the side of the square whose diagonal spans the lobe. A lobe counts only where the curves close it, as a run of one sign between two crossings. An end of the common span closes a run only where the curves meet there within 1 mV (`MEET_V`). On the extracted cell every margin stays the same with a tenth of that limit, at the ten places of hold and the ten of read, which a test holds. So a pair that crosses once, which is a cell that the read or the hold upsets, gives 0 mV on its open side.

No deck uses `uic`, because a start state set that way reaches only the named piece of an extracted net. The fixture sets the state with `.ic` without `uic` for a transient and with `.nodeset` for an operating point. Each bench prints its start state and gives no figure when the cell did not start there. Without its `.ic` and `.nodeset` lines, the write deck starts with Q at 0 on the extracted cell at tt and ss_hot and gives no figure, which a test holds.

The leakage bench has no row, so `signoff run` does not run it. `signoff sim signoff/miller.toml leakage` runs it on the extracted cell.

### Checks of the benches

`kosmorad.benches.spice` runs a bench deck with ngspice outside `signoff`. It loads one section of the combined model library by including the files that the section names, swaps in the R and C corner, and sets the mismatch switch and a fixed seed for a sample. `tests/test_benches.py` uses it on the netlist of `signoff extract` at tt to hold each bench against a second simulation.

| Bench | Second simulation | Agreement at tt |
|---|---|---|
| write | a DC sweep of the word line from the same state, `tests/cases/checks/write_dc.sp` | within 5 %, and the ramp never reads above the sweep |
| qcrit | the strike source of the deck at the reported charge, integrated over the run, `tests/cases/checks/strike_integral.sp` | within 1 % |
| leakage | the six devices of the design point, each supply terminal behind its own ammeter, `tests/cases/checks/leakage_devices.sp` | within 1 % |

The same file also checks that the critical-charge search brackets a flip before it bisects, and that a search that finds no flip within its count of doublings gives no figure.

### The narrow pull-down fault

The fault `narrow_pulldown` narrows the pull-down of the design point until the read row fails at the worst read corner. `make narrow-pulldown` finds the width. It runs the read bench on the schematic at the five corners at 125 °C with 40 fixed-seed samples each, takes the corner with the least mean less 3 sigma, and bisects the pull-down width there on the 5 nm grid. A width counts as failing when its margin stays under 200 mV by three standard errors of that estimate, so that the 40 samples of `signoff` fail it too. The search writes `tests/faults/narrow_pulldown.patch`. On the committed design point it found sf_hot the worst read corner, at 207.0 mV on the schematic, and 0.61 um the widest failing pull-down, at 188.9 mV. `signoff run` caught the fault there at 187.3 mV on the extracted cell. Had the margin held at 0.42 um, the kit's least width, the search would have written nothing and the fault would have stayed in `signoff/pending` as a listed miss.

## Array benches

Two rows of the table are measured on the extracted kr_miller_8x8, not on the lone cell. `make benches` renders their decks from `kosmorad/templates/benches/` with the other benches, and from the locked cycle of `signoff/acceptance.toml` (10 ns, 100 ps word-line edges, 16 cycles a pattern), so they depend on no design point.

| Bench | Start state | Cycles | Figure |
|---|---|---|---|
| write_time | checkerboard | row 0 written to the inverse checkerboard, then to the checkerboard and to the inverse again, each write timed | `write_time.flip_ns`, word line 0 at 50 % at its pin to Q and QB of cell xr0c7 crossing, the slower of the two timed writes |
| pattern | inverse checkerboard | the checkerboard written a row a cycle and read back a row a cycle, then the same for its inverse | `pattern.bit_errors`, bits read wrong in the 16 reads |

The checkerboard stores 0 in cell (0, 0). The pattern bench starts in the inverse of its first pattern, so every write flips every cell of its row. The word-line pins lie at the left side of the array, so xr0c7 is the far cell of row 0.

### The cycle

Every cycle has the same shape, with times from its start.

| Time | Write | Read |
|---|---|---|
| 0.5 ns | the drivers take the data of the row, BL at the bit and BLB at its inverse | the drivers let go of both bit lines, which stay precharged to vdd |
| 1.0 ns | the word line starts to rise over 100 ps | as for a write |
| 5.9 ns | | the bench strobes BL less BLB of every column |
| 6.0 ns | the word line starts to fall | as for a write |
| 7.0 ns | the drivers take both bit lines back to vdd | the drivers take hold of both bit lines at vdd again |

The word lines are ideal sources at the pins. Each bit line has a bench driver, a behavioural current source that pulls it toward its data through 100 ohm while the enable source is high and carries no current while it is low. The first cycle starts at 2 ns, after a start phase with every word line at 0 and both bit lines of every column at vdd.

Every cell starts in the stated pattern by `.ic` without `uic` on its two storage nets (design review R21). Each deck prints Q less QB of all 64 cells 0.1 ns before the first cycle, and the write_time deck also prints the far cell 0.1 ns before each timed word line rises and 0.1 ns before its cycle ends. The decks print every 50 ps, half the locked edge, and `signoff/miller.toml` names KLU in its `[spice]` options, so every simulation of `signoff` and the project's own runs of the array decks use that solver (R26). Each bench's largest internal step, the fourth argument of its `tran` line, comes from `kosmorad.benches.timestep`, 1 ns for both decks (R35). The cycle is idle for most of its 10 ns, and the source breakpoints and ngspice's truncation-error control shorten the step at every edge.

### Read-out

The post script `kosmorad.benches.readout` reads what each deck printed and gives the figure. It runs on the system's `python3` and imports only the standard library, the specification reader and the cycle plan in `kosmorad.benches.sequence`, which the deck template also renders from.

A cell counts as storing a bit when Q less QB lies beyond 80 % of the supply on that side, as in the bit-cell benches. When any cell did not start in its stated pattern, the script names each one and gives no figure. A read counts a bit as 1 when BL less BLB is at least 200 mV, as 0 when it is at most -200 mV, and as wrong otherwise, because a split under 200 mV leaves a sense amplifier no margin for its offset. For the write time, the far cell must hold the opposite value before each timed write and the written value at the end of its cycle, or there is no figure. A missing line, a line that does not parse and a value that is no finite number fail the script.

The script also reads the stored bits a second way. The pattern deck prints Q less QB of every cell at the end of each pattern, and the script counts the cells off that pattern beside the bits read wrong.

### Results

In `signoff run` on the working tree of the commit that gave the benches their own largest steps (R35), on the netlist of `signoff extract`, both rows were met.

| Corner | Bits read wrong | Cells off the pattern at its end | Least split |
|---|---|---|---|
| tt | 0 | 0 | 2248.9 mV |
| ss_hot | 0 | 0 | 2267.4 mV |
| ff_cold | 0 | 0 | 2241.1 mV |
| sf_hot | 0 | 0 | 2418.6 mV |
| fs_cold | 0 | 0 | 2247.4 mV |

The write time at ss_hot was 0.5077 ns against the 1.5 ns limit, 0.5077 ns for Q rising and 0.5075 ns for Q falling. The spec check of that run took 233 s on eight cores, shared with `make step-check`.

The least split lies about 1 V under the full swing because of the bit lines' coupling (design review R19). Mirrored columns put bit lines of the same kind 0.36 um apart, and in a checkerboard the two neighbours of a column store the opposite bit. While one line of a column discharges, the floating line that should stay at vdd beside it is pulled down about 1 V, so the inner columns split by about 2.25 V and the two outer columns, whose outer line faces the VDD spine, by about 3.29 V.

### Checks of the array benches

`tests/test_array_benches.py` and `tests/test_readout.py` hold the decks and the read-out.

| Check | Second reading | Agreement |
|---|---|---|
| write time | lone extracted kr_miller cells for row 0 behind a lumped word line from the 8x8's extraction, at ss_hot, `kosmorad/templates/benches/write_time_lone.sp.j2` | within 10 % |
| bits read wrong | Q less QB of every cell at the end of each pattern | the same count at every corner of the table above |
| time step | every array bench at 10 ps, `make step-check` | bit errors equal, least split, write time and both reduced delays within 1 % |

For the lumped word line, `kosmorad.studies.wordline` solves the extracted word-line resistors from the port to the gates of the far cell's pass gates and sums the wiring capacitance of the net. WL0 of the 8x8 has 245.8 ohm to xr0c7 and 10.61 fF, and the lone cell's extraction has 230.4 ohm and 1.29 fF of its own, so the lumped line is 15.4 ohm and 0.31 fF with the eight lone cells on it. Nearly all the word line's resistance lies in each cell's own poly and contacts. In the unit test on the same netlists the array gave 0.5081 ns and the lone cells 0.5047 ns, 0.7 % apart, where a factor of 2 or a time taken from the falling word line would be far outside the 10 %.

The largest steps were chosen from a sweep at ss_hot on the netlists of `signoff extract`, in which the rendered decks ran with only the fourth argument of their `tran` line changed, seven runs at a time on eight cores. A run with a 50 ps print step and a 10 ps largest step gave the same figures as one at 10 ps throughout, so the largest step alone sets the accuracy.

| Largest step | Least split | Write time | Delay, full 16x16 | Delay, model | Pattern run |
|---|---|---|---|---|---|
| 10 ps | 2267.67 mV | 0.50928 ns | 0.09715 ns | 0.09414 ns | 1141 s |
| 20 ps | | | 0.09689 ns | 0.09388 ns | |
| 25 ps | | | 0.09671 ns | 0.09369 ns | |
| 40 ps | | | 0.09639 ns | 0.09337 ns | |
| 50 ps | 2267.68 mV | 0.50814 ns | 0.09633 ns | 0.09329 ns | 277 s |
| 250 ps | 2267.14 mV | 0.50737 ns | 0.09613 ns | 0.09312 ns | 101 s |
| 500 ps | 2266.98 mV | 0.50770 ns | 0.09613 ns | 0.09312 ns | 86 s |
| 1 ns | 2267.40 mV | 0.50770 ns | 0.09613 ns | 0.09312 ns | 85 s |
| 2 ns | 2268.79 mV | 0.50770 ns | 0.09613 ns | 0.09312 ns | 82 s |

Every pattern run read 0 bits wrong. The write time and the least split stay within 0.4 % of the 10 ps run at every step, and 1 ns takes most of the gain, so both decks step at 1 ns. The reduced delays move by 1.05 % and 1.08 % at 250 ps and longer, so the reduced bench keeps 50 ps, where they move by 0.84 % and 0.90 %.

`make step-check` then ran once on the committed steps at ss_hot and passed. At 10 ps the benches read 0 bits wrong, a least split of 2267.67 mV, a write time of 0.50928 ns and delays of 0.09715 ns (full) and 0.09414 ns (model). At their own steps they gave 0 bits, 2267.4 mV, 0.5077 ns, 0.09633 ns and 0.09329 ns. The check took 19 min on eight cores, nearly all of it the pattern run at 10 ps.

### The dead_cell fault

The planted fault `dead_cell` makes cell xr5c2 of the 8x8 a cell whose pass gates reach no bit line. Its layout leaves out the two via stacks from the bit-line diffusions up to met2, and its schematic puts the pass gates' bit-line terminals on nets of their own, so lvs still matches and the cell can be neither written nor read. The architecture names a cell whose pass gates take their gate from VSS, but the word line on met1 runs straight over both pass-gate poly contacts, so a tie to VSS would need a poly or li route that the cell has no room for. The fault fails the pattern row.

In the `signoff run` of the results above, the fault read 2 bits wrong at each of the five corners, both at xr5c2, which kept its start value through both writes. Its column still split by 1.02 to 1.06 V, because its bit lines couple to the neighbouring columns as described above, and in a checkerboard that split points to the inverse of the cell's bit, so the dead cell read as the wrong value rather than as no split. The stored bits found one cell off, since the dead cell's start value is the inverse checkerboard's. `signoff` runs the row of a fault at one corner after another, and the faults check took 399 s in all.

The pattern row holds function and not read speed. Its strobe comes 4.9 ns after the word line rises, when even the slowest column has split by more than 2 V, so a cell with a weak read current would still read right. The reduced row times the bit line, as the next section says.

## Reduced model

The reduced model stands for a large array of kr_miller in a short simulation, by the dummy-matrix method of the reference study (Design of Rad-Hard SRAM Cells: A Comparative Study, Section III). `kosmorad.reduced.model` writes an R x C model from the Jinja2 template `kosmorad/templates/reduced/model.spice.j2`. The extracted kr_miller sits at the four corners, (0, 0), (0, C-1), (R-1, 0) and (R-1, C-1). Dummy cells, which hold no transistor, fill the two selected columns and the two selected rows, and each other bit line and word line is lumped into one resistor and one capacitor.

| Port | Net |
|---|---|
| BL0 to BL(C-1), BLB0 to BLB(C-1) | every bit line, at row 0, so that a bench precharges and releases the lumped ones as the real ones |
| WL0, WL(R-1) | the two selected word lines, at column 0 |
| WLU | the word lines of the other rows, lumped |
| VDD, VSS | the supplies |

The generator takes 2 to 4,096 rows and an even count of 2 to 256 columns, because the columns mirror in pairs, and refuses any other count with the reason.

### Dummy cells

A dummy cell holds the wiring of a cell inside the extracted kr_miller_4x4, not that of the lone cell (design review R19). Mirrored columns put bit lines of the same kind 0.36 um apart, so an inner line couples to the line beside it, and `kosmorad.reduced.wiring` keeps three kinds of bit line and the word line apart.

| Kind | Taken from | Wiring a cell | To the line beside it |
|---|---|---|---|
| outer BL, beside the supply spine | BL0 | 0.942 fF | none |
| inner BL | BL1 | 0.967 fF | 0.397 fF to BL2 |
| inner BLB | BLB0 | 1.007 fF | 0.397 fF to BLB1 |
| word line | WL1 | 1.421 fF | none |

The lone cell's BL, BLB and WL carry 0.739, 0.776 and 1.287 fF. Each value is the sum of the line's capacitors over the four cells of the 4x4. The resistance from the port to each pass-gate terminal comes from the extracted resistors by nodal analysis. The nearest terminal gives the branch from the line to the device, 237.4 ohm for a bit line and 230.6 ohm for the word line, almost all of it in the contacts, and the spread to the farthest gives the line's own 2.3 and 2.5 ohm a cell.

Magic's extraction holds only the wiring, so each dummy also carries the pass-gate terminal capacitance of a one-device AC run at the corner of the run (R5). Two pass gates with the drawn drain and source of the extracted cell, one storing 0 and one storing 1, sit at the bit-line bias of the mode, vdd for the read delay and 0 V for the flip. The word-line dummy adds the gate capacitance of both pass gates, the mean over five gate levels from 0 V to vdd. The real cells carry their own extracted wiring, and the model adds the array's wiring less their own on each line, toward the neighbouring line where there is one.

### The reduced bench

The `reduced` bench in `signoff/miller.toml` is a command, `kosmorad.reduced.bench`, which `signoff` runs once at each corner with the extracted kr_miller_16x16. At that corner it measures the pass-gate terminals, writes the 16x16 model, and reads the far-corner cell xr15c15 in the full extraction and in the model, one run after the other. It prints `reduced.bl_delay_error_pct`, the difference of the two bit-line delays over the full one.

| Step | Time |
|---|---|
| every bit line precharged to vdd through 100 ohm | from 0 ns |
| the precharge lets go | 2.5 ns |
| WL15 starts to rise over the locked 100 ps | 3.0 ns |
| WL15 starts to fall | 8.0 ns |
| the far cell is probed after the read | 8.9 ns |

Every cell of the full array starts by `.ic` without `uic` in a checkerboard with 1 in the far cell, and the model's four real cells start as their places in it (R21). The far cell stores 1, so it reads through its inner line BLB15, whose neighbour BLB14 stays at vdd in both models because cell xr15c14 stores 0 (R19). Each run prints Q less QB of its cells 0.1 ns before the word line rises, and the bench gives no figure when a cell is not within 80 % of the supply of its stated state, when the split never reaches 10 % of the supply, or when the read flips the far cell. The delay runs from WL15 at 50 % at its port to BL15 less BLB15 at 10 % of the supply, at the port of row 0. Both runs print every 50 ps and step at 50 ps at most, the reduced bench's largest step in `kosmorad.benches.timestep` (R35). The flip-row study keeps the same step.

The bench reads the dummy wiring and the lone cell from `build/extracted/`, which `make extract` writes with `signoff extract`, and refuses an extraction older than its layout. `.ci/run` and `make signoff` therefore run `make build extract`, in which make draws each layout once and extracts it after.

`kosmorad reduced --corner NAME` runs the same comparison outside `signoff`, on the 16x16 in `build/extracted/`.

### Results

In `signoff run` on the working tree of the commit that added the model, on the netlists of `signoff extract`, the row was met at every corner.

| Corner | Pass-gate terminal at vdd | Gate, mean over the swing | Delay, full 16x16 | Delay, model | Error | Bench run |
|---|---|---|---|---|---|---|
| tt | 0.2550 fF | 0.4783 fF | 0.0722 ns | 0.0700 ns | 2.979 % | 103 s |
| ss_hot | 0.2720 fF | 0.4669 fF | 0.0963 ns | 0.0933 ns | 3.156 % | 107 s |
| ff_cold | 0.2369 fF | 0.4901 fF | 0.0586 ns | 0.0569 ns | 2.799 % | 85 s |
| sf_hot | 0.2252 fF | 0.4768 fF | 0.0747 ns | 0.0723 ns | 3.278 % | 79 s |
| fs_cold | 0.2820 fF | 0.4815 fF | 0.0733 ns | 0.0713 ns | 2.755 % | 82 s |

The run times are wall times on eight cores, shared with the other runs of `signoff` and with `make flip-rows`. Nearly all of each is the transient of the full extraction, and the model's own run took under a second. The delay is short against the 100 ps edge because the split of 330 mV comes while the word line is still rising. At a 10 ps step the model's delay at tt was 70.75 ps against 70.0 ps at 50 ps, so the step moves the figure by about 1 %, on both sides alike.

### Flip rows

`make flip-rows` finds, at each of the five corners at -40 °C and at 125 °C, the least row count at which a bit line left at 0 V flips the cell that it reads. The model has 16 columns. The far-corner cell stores 1 at QB, its inner line BLB15 is precharged to 0 V and released, every other bit line is precharged to vdd, and WL(R-1) rises once for the locked read cycle. The pass-gate terminals are taken at 0 V. The count is bisected from 2 to 4,096 rows, at most 14 runs a place, a place a worker, each in a run folder of its own under `build/flip_rows/`. A place where 4,096 rows do not flip the cell is reported as "above 4,096". A run whose far cell settles in neither state stops the study. The command writes `doc/flip_rows.md`.

In the run that `doc/flip_rows.md` names, the least count lay between 23 rows at sf_hot at 125 °C and 37 rows at fs_cold, and no corner moved by more than one row between -40 °C and 125 °C, because the flip is a sharing of charge between the storage node and the bit line, faster than the pull-up can restore it. The worst place allows a bank of 11 rows with a factor of two to spare. The 64-row bank of the next release must therefore bring both bit lines back to vdd before every read. The study took about 4 minutes on three workers, with a `signoff run` sharing the machine.

### Checks of the reduced model

`tests/test_reduced.py` and `tests/test_flip_rows.py` hold the model, the bench and the study.

| Check | Against | Agreement |
|---|---|---|
| capacitance of a dummy column of 16 | an AC run on BL0, an outer line, and BLB7, an inner line, of the extracted kr_miller_16x16, every cell in the checkerboard by `.nodeset`, at tt with the bit lines at vdd and at 0 V | within 5 % |
| the flip-row count at sf_hot at 125 °C | a lone extracted kr_miller with the capacitance of the model's far column lumped on each bit line | flips at the count, holds at the count over 1.5 |
| wiring a cell, line and branch resistance | a two-cell column in `tests/cases/reduced/`, worked by hand | exact |
| capacitance on the far cell's two lines in a made-up 16x16 model | a sum by hand | exact |

In the unit test at tt, the dummy column gave 19.148 fF on BL0 and 20.198 fF on BLB7 with the bit lines at vdd, against 19.089 and 20.139 fF in the extracted 16x16, and 20.384 and 21.433 fF at 0 V against 20.325 and 21.374 fF, all within 0.31 %. At sf_hot at 125 °C, where the model gave the count of the study, the lone cell flipped with the 29.6 fF of that count on BLB and held with the 19.4 fF of the count over 1.5. The lumped column also flipped one row under the count, a little sooner than the model, because it holds the coupling to the neighbouring line as a capacitor to ground.

The tests also hold the bisection with the least count and one above it, the worst place with unequal counts in both orders, a place that never flips, every refused count of the generator, and garbled, missing and undecided simulation output, each of which fails.

## Views

`make views` writes a symbol, a test schematic and a LEF for kr_miller and each array into `build/`, and `kosmorad views --out .` writes the same files into `xschem/` and `lef/`, where they are committed. `make predict` and `make size` rewrite both. Three `[[rebuilt]]` entries of `signoff/miller.toml` hold the committed files equal to the built ones, and CI also holds them to their source after `make predict`.

### Symbols

`kosmorad.views.symbol` reads the ports of each cell from the `.subckt` line of its schematic in `cells/` and writes `xschem/CELL.sym` with one pin a port, in that order. The word lines are inputs, and every other port is an inout. BL and the word lines sit on the left, BLB, Q and QB on the right, VDD at the top and VSS at the bottom. The symbol is an xschem primitive, so you include `cells/CELL.spice` in your netlist beside it. `xschem/test_CELL.sch` places the symbol as `xdut` with a label named as each port on its pin.

`tests/test_views.py` netlists each test schematic with xschem in batch mode, asks xschem for the instance's pins, and compares both the pins and the nets on them with the `.subckt` line. Copies of the lone cell's symbol with QB left out, with QB renamed QN, and with WL and VDD swapped each fail.

### LEF

`kosmorad.views.lef` reads each layout in `build/gds/` with klayout.db and writes a LEF 5.7 macro of class BLOCK. The macro's size is the placement boundary, which is the array pitch of the cell. Each port's pin is the pin shape under its label in the top cell, on that label's metal, in the schematic's port order, with INPUT for the word lines, POWER for VDD and GROUND for VSS. In the arrays the bit lines are labelled over row 0 and the supplies on the left spines, so those shapes are the pins, and the rest of each net lies under OBS.

The obstruction of each layer from li1 to met4 is the extent of that layer's metal, less a clearance of the layer's least spacing around each pin, together with all of the layer's metal outside the pins. A router therefore reaches each pin and nothing else. The writer reads every LEF back and holds its size, its pin order and each pin's metal and rectangle to the layout, and it writes nothing when they differ. A LEF with BL on met1, one with its size or a pin off by one grid step, one with two pins swapped, and a missing or garbled LEF each fail the tests.

| Cell | Size | LEF lines |
|---|---|---|
| kr_miller | 3.830 x 4.710 um | 94 |
| kr_miller_4x4 | 18.660 x 18.840 um | 163 |
| kr_miller_8x8 | 33.980 x 37.680 um | 283 |
| kr_miller_16x16 | 64.620 x 75.360 um | 523 |

### Behavioural model

`verilog/kr_miller_8x8.v` is a behavioural model of the 8x8 with the array's ports. You write a row by driving BL and BLB of each column to complementary levels while one word line is high, and you read it by releasing both lines to z before the word line rises. The model then drives BL with the stored bit and BLB with its inverse until the word line falls. It gives x in these cases.

| Case | Result |
|---|---|
| two or more word lines high at once | every cell of those rows lost, and the read lines driven x |
| a write with both lines high, both low or either unknown | x stored in that column's cell |
| a word line neither high nor low, or VDD not high or VSS not low | every cell lost |

`make verilog` replays the pattern bench on the model with iverilog. `kosmorad.views.verilog` builds the replay from the same cycle plan and the same source levels that render `pattern.sp`, with each level changing at the middle of its edge and a released driver as z. The replay prints the start state, each read at its strobe and the stored bits in the lines of the analog bench, so the bench's own read-out judges it. In `make verilog` on the commit that added the model, it read 128 bits and 0 wrong. The planted fault `stuck_bit` makes cell (5, 2) ignore every write, and in the unit test the replay found 1 bit read wrong and 1 cell off its pattern. The unit tests also raise WL1 with WL0 in a read, which reads x on every line, and keep BLB3 high in a write, which reads x in column 3.

### Datasheet

`make datasheet` writes `doc/datasheet.md` and its plots in `doc/img/` from the last `signoff run`. It reads `report.json` and `spec/values.csv` in `build/signoff/miller/`, the run folders beside them and the locked limits. You run it after `make signoff` and commit the datasheet with its plots. The datasheet gives the sizes of the cell and its arrays, the devices, the ports and the corners, and one table of every row with its limit, its worst figure, the corner and temperature of that figure, its margin and its verdict. A row that the run did not measure reads as not measured. The first line names the generator, and the line after the title names the run by its commit and date.

For each row the writer takes the place nearest the limit in the values table, the least figure for a lower limit and the greatest for an upper one, the first of equals. It holds that figure to the one that the report gives the row, and the verdict to the report's status, and fails when they disagree. A report or values table that is missing or cannot be read fails it too, and so does a file that the run read and that has changed since, by the digests that `report.json` lists. The replays below run in `build/datasheet/replay/`.

| Plot | Drawn from | Held to |
|---|---|---|
| hold butterfly | the transfer curves of the hold run at the place of the least hold margin | the row's figure, within 1 mV |
| read butterflies | the transfer curves of all 40 samples of the read run at the place of the least read margin | each sample's printed `read.snm_mv` and the row's mean less 3 sigma, within 1 mV |
| critical charge | a replay of the qcrit run at its largest charge that held and at the reported charge, at the worst place of each qcrit row | the struck node holds at the first charge and flips at the second |
| write time | a replay of the write_time run with the word line and the far cell written out | the row's figure, within 2 ps |

The writer finds the squares of a butterfly on its own, along the diagonal every 0.25 mV, and not with the bench's post script. Each replay runs the deck that `signoff` left in its run folder, beside the netlist copy there, with only its control block changed as the table says. It runs without `.spiceinit` and without a time limit, as `signoff` ran it.

CI writes the datasheet again into `build/datasheet/` after its own `signoff run` with `make datasheet-check`, and fails when a line differs from the committed datasheet, the line that names the run aside. The lock check's line is held by its name alone, because `signoff` compares the lock only where the clone has one beside it and reports the check as not applicable elsewhere. The numbers of the reduced_bl_delay row may differ by 1 %. `signoff extract` numbers the nodes of the extracted 16x16 differently from run to run, and over five sign-off runs of one design (four in CI and one on this machine) that row's figures moved by up to 0.63 % at a corner. Every other figure repeated to its last digit in those runs.

## Crossings study

`make crossings` runs each row of kr_miller and the shortest benches of its arrays once at the crossings that the supply and temperature ranges allow, `make crossings CELL=kr_base` and `make crossings CELL=kr_ppass` do the same for the other two cells, and each writes the report Crossings study of kr_miller, its arrays, kr_base and kr_ppass, in `doc/`, once the three studies have run. CI does not run it. `signoff/crossings.toml` includes `signoff/miller.toml` and adds 22 corners. Each process corner runs at 3.0 V and 3.6 V and at -40 °C and 125 °C, with the R and C corner that the table gives that process. sf at 125 °C with high R and C and fs at -40 °C with low R and C set the passives against the devices. The study has four parts, and it copies what each `signoff` command leaves into `build/crossings/` before the next command empties that folder.

| Part | Command | What it covers |
|---|---|---|
| run | `signoff run signoff/crossings.toml --only spec` | every row that names no corners of its own at every corner, so hold, write margin and critical charge at both temperatures, pattern and the reduced model's bit-line delay |
| read | `signoff sim signoff/crossings.toml read --corner NAME --samples 40 --at temp=TEMP` | the read Monte Carlo at each crossing, at the crossing's own temperature, because the row names its corners and its temperature (R18) |
| write_time | `signoff sim signoff/crossings.toml write_time --corner NAME` | the timed write of the extracted 8x8 at ss and 3.0 V, at 125 °C and at -40 °C |
| wiring | the project's runner with the qcrit deck | the critical charge of the extracted kr_miller with every wiring capacitor scaled by 0.85, 1 and 1.15 and the MIM as extracted, at sf_hot and at sf, 3.0 V and 125 °C (R17) |

`kosmorad crossings --part read` runs one part again and keeps the others, and `kosmorad crossings --report` only writes the report. The report takes the worst figure of each row over the crossings, with the place, the limit, the margin and the run that made it. A crossing place without a figure reads as not measured and counts as a miss. A miss keeps `kosmorad:study:crossings` in `signoff/pending`.

The wiring part scales every capacitor line of the netlist that `signoff extract` wrote, and leaves the MIM subcircuit alone. Its run at scale 1 and sf_hot gave 40.47 fC at Q and 40.31 fC at QB, the figures of `signoff run` there.

kr_base's study runs from `signoff/base_crossings.toml`, which includes `signoff/base.toml` and repeats the 22 corners, and keeps its runs in `build/crossings/kr_base/`. Its table has no write_time row, so it skips that part, and its critical charge is a stretch row, which the report gives as not met, as the datasheet words a stretch goal, and which gates nothing.

`kosmorad crossings --workers 3` and `kosmorad crossings --cell kr_base --workers 3`, on the working tree that became the commit adding kr_base, found every row of both cells met at every crossing. On 3 workers kr_miller's study took 1712 s for the run part, 258 s for the read part, 25 s for write_time and 5 s for the wiring, and kr_base's 110 s, 280 s and 4 s. These are kr_miller's worst figures.

| Row | Worst over the crossings | Place | Margin |
|---|---|---|---|
| hold_snm | 851.9 mV | sf, 3.0 V, 125 °C | 251.9 mV |
| read_snm | 204.9 mV | sf, 3.0 V, 125 °C | 4.9 mV |
| write_margin | 1109 mV | fs, 3.0 V, -40 °C | 708.7 mV |
| qcrit_q | 36.56 fC | sf, 3.0 V, 125 °C | 11.56 fC |
| qcrit_qb | 36.41 fC | sf, 3.0 V, 125 °C | 11.41 fC |
| write_time | 0.5452 ns | ss, 3.0 V, 125 °C | 0.9548 ns |
| pattern | 0 bits | every crossing | 0 bits |
| reduced_bl_delay | 3.304 % | sf, 3.0 V, 125 °C | 6.696 % |

With the wiring at 0.85 of its extracted value, the critical charge at sf, 3.0 V and 125 °C fell 3.0 % to 35.31 fC at QB, and at 1.15 it rose by the same share. The read margin is the row that the crossings press hardest, and the lowest supply at sf and 125 °C takes it 0.8 mV under its figure at 3.3 V.

Every worst figure of kr_miller equals that of the study's earlier run on commit 624372e. Two places of the reduced model's delay error moved, 3.27 % to 3.258 % at ff, 3.0 V and 125 °C and 3.17 % to 3.161 % at ss, 3.0 V and 125 °C, and a `signoff sim` of those two corners gave 3.27 % and 3.17 % again. The extracted 16x16 netlists of the two runs have the same count of lines but other node names, as the Datasheet section describes for the sign-off runs, though no run has shown that the names cause the change.

These are kr_base's worst figures. Both cells have the same transistors, and the MIM does not enter a DC butterfly, so kr_base's margins lie within 0.2 mV of kr_miller's at every crossing.

| Row | Worst over the crossings | Place | Margin |
|---|---|---|---|
| hold_snm | 852 mV | sf, 3.0 V, 125 °C | 252 mV |
| read_snm | 204.8 mV | sf, 3.0 V, 125 °C | 4.8 mV |
| write_margin | 1123 mV | fs, 3.0 V, -40 °C | 723 mV |
| qcrit_q, qcrit_qb (stretch) | 15.86 fC | sf, 3.0 V, 125 °C | -9.14 fC |

With the wiring at 0.85, kr_base's critical charge at sf, 3.0 V and 125 °C fell 4.0 % to 15.23 fC, and at 1.15 it rose 3.9 % to 16.48 fC. Without a MIM the kit's R and C corners move nothing in kr_base, so the wiring scale is the only parasitic spread that it sees.

kr_ppass's study runs from `signoff/ppass_crossings.toml` in the same way and keeps its runs in `build/crossings/kr_ppass/`. `kosmorad crossings --cell kr_ppass --workers 3`, on the working tree that became the commit adding kr_ppass, took 271 s for the run part, 331 s for the read part and 8 s for the wiring. It found the read and write margins short at 3.0 V, so `kosmorad:study:crossings` stays in `signoff/pending`. These are kr_ppass's worst figures.

| Row | Worst over the crossings | Place | Margin |
|---|---|---|---|
| hold_snm | 644.5 mV | sf, 3.0 V, 125 °C | 44.5 mV |
| read_snm | 198.0 mV | fs, 3.0 V, 125 °C | -2.0 mV, not met |
| write_margin | 282.8 mV | sf, 3.0 V, -40 °C | -117.2 mV, not met |
| qcrit_q, qcrit_qb (stretch) | 37.97 fC | ss, 3.0 V, 125 °C | 12.97 fC |
| cell_area | 47.21 um2 | bounding box | -12.21 um2, not met |

The write falls 109 mV from its sign-off figure at sf and -40 °C when the supply drops to 3.0 V, as the sizing run's guarded write at 3.0 V foresaw. With the wiring at 0.85, kr_ppass's critical charge at sf, 3.0 V and 125 °C fell 3.5 % to 36.95 fC, and at 1.15 it rose 3.5 % to 39.61 fC.

## Continuous integration

`.ci/run` installs what it uses, runs the unit tests, predicts the figures of the three committed design points again, builds and extracts every view, runs the kit-rule check, `signoff run` of `signoff/miller.toml`, `signoff/base.toml` and `signoff/ppass.toml`, holds the predicted figures of each cell to its sign-off, writes the datasheet again and holds it to the committed one, and prints `signoff/pending`. It keeps the status of each check and prints the seconds since its start at each stage. A fresh clone of the commit that added kr_ppass passed it with an empty HOME in 1286 s on all 8 cores and in 2415 s under `taskset -c 0,1`, each run with nothing else running on the machine. These are the stages of the run on 2 cores.

| Stage | Time |
|---|---|
| system and Python packages | 41 s |
| unit tests, 907 of them | 300 s |
| prediction of the three design points | 235 s |
| build and extraction | 42 s |
| kit rules | 35 s |
| `signoff run` of kr_miller, of which spec 584 s and faults 672 s | 1257 s |
| `signoff run` of kr_base, of which spec 105 s and faults 141 s | 246 s |
| `signoff run` of kr_ppass, of which spec 236 s | 237 s |
| agreement and datasheet | 22 s |

The slowest unit tests are the lumped flip-row check (23 s), the two dummy-column runs on the extracted 16x16 (19 and 18 s) and the capacitor search of the sizing engine (13 s). In the faults check `signoff` runs the pattern row of the dead_cell fault at five corners one after another.

## Layout path

The layout is drawn with laygo2 0.6.9. `kosmorad.layout.tech` is the project's laygo2 technology module for the thick-oxide devices, with a 5 nm placement grid, met1 and met2 routing grids, and templates for gates, diffusion and poly contacts, taps, via stacks and the MIM. `kosmorad.layout.bitcell` places the templates and draws the wires, and `kosmorad.layout.array` places the cells and draws the spines. laygo2's own GDS writers lose the database scale, write labels on layer 0 and drop instance transforms, so `kosmorad.layout.gds` walks the laygo2 design and writes it with klayout.db. It leaves the time out of the GDS header, so an unchanged layout writes the same bytes and the datasheet's check of the run's inputs holds across rebuilds. The GDS goes to `build/gds/` and is never committed.

Every package that the specification names is served by the package registry: laygo2, gdspy, Jinja2, numpy, scipy and pytest, with matplotlib and PyYAML because laygo2 imports them, and klayout for the GDS writer.

## Repository

| Path | Holds |
|---|---|
| `kosmorad/` | the package, in the rooms below |
| `design/` | the committed design points of kr_miller, kr_base and kr_ppass, kr_miller's first cut, and each cell's wiring of its last extraction and guard bands of its last agreement run |
| `cells/` | schematic netlists, generated and committed |
| `signoff/` | the sign-off configurations of the three cells and of their crossings studies, the locked copies and the pending list |
| `tests/` | unit tests, with the rendered bench decks and the second-simulation decks in `tests/cases/`, files that `signoff run` wrote in `tests/fixtures/`, and the planted faults in `tests/faults/` |
| `xschem/`, `lef/` | the symbols with their test schematics and the LEFs, generated and committed |
| `verilog/` | the behavioural model of kr_miller_8x8 |
| `doc/` | the datasheet with its plots, the design review table, the sizing reports of the cells, the benchmark, the flip-row report and the crossings study |

The package keeps what every stage reads at its top and groups the rest by stage.

| Room | Holds |
|---|---|
| `kosmorad/` | the command line, the cells and their files, the specification reader, the reader of the sign-off's figures, the design point, the device facts, the kit's paths with the ngspice runner, the schematic netlist, and the Jinja2 templates of the benches and the sizing decks |
| `kosmorad/sizing/` | the hand equations, the first cut, the evaluation netlist, the batch decks and their worker pool, the optimiser, the Monte Carlo, the drawable capacitors and the sizing run |
| `kosmorad/benches/` | the bench decks, the bench runner and the butterfly margin |
| `kosmorad/layout/` | the laygo2 technology, the geometry functions, the generators of the three bit cells and of the arrays, the GDS writer, the kit-rule check and the run of the kit's full deck |
| `kosmorad/studies/` | the agreement study, the benchmark, the pull-down search, the schematic row check, the time-step check, the lumped word line, the crossings study and the read and write contest of kr_ppass |
| `kosmorad/reduced/` | the dummy wiring, the pass-gate terminal runs, the model generator, the reduced bench and the flip-row study |
| `kosmorad/views/` | the symbol and LEF writers, the replay of the pattern bench on the behavioural model, and the datasheet with its plots |

The locked files come from `../shared/lock/` through `rsync -rl --exclude pending ../shared/lock/ .`, run by hand. They hold the acceptance file and the limits of the three strategies, `miller`, `base` and `ppass`, and each cell's sign-off configuration includes its own.
