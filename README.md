# kosmorad

kosmorad sizes, draws and signs off `kr_miller`, a radiation-tolerant 6T SRAM bit cell on the SKY130 thick-oxide devices `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5` at 3.3 V. The cell has nMOS pass gates and a `cap_mim_m3_1` coupling capacitor between its storage nodes Q and QB, drawn over the transistors so that it adds critical charge without adding area. The design point in `design/kr_miller.toml` sets every size, the netlist and the layout are written from it, and the `signoff` command checks the layout after Magic R-C extraction against the locked specification in `signoff/miller.limits.toml`.

## Getting started

On a fresh machine, two commands do all the set-up they need (a venv in `.venv` with the Python packages):

```
make size    # main job: first-cut design point, netlist, layout and bench decks, then the cell size
make test    # unit tests, after signoff extract has written the extracted cell they characterise
```

`make signoff` builds the netlist, the layout and the bench decks from the committed design point and runs `signoff run signoff/miller.toml`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC in the kit's KLayout deck and Magic's full rules, LVS with Magic and netgen, extraction, and the specification rows |
| ngspice | the benches, run by `signoff` for sign-off and by `kosmorad.spice` for the tests, the stand-in check and the searches |
| Magic, netgen, KLayout | called by `signoff` |
| SKY130 PDK | found through `$PDK_ROOT`, with the `sky130A` kit in it |

## Sign-off

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every figure not met yet and every part of the specification not built yet, each with its reason.

Neither DRC deck checks the tip implant (hvntm) over the thick-oxide n+ diffusion, so `make implants` runs the project's own check, `kosmorad.layout.implants`, on every built layout, and CI runs it after the build with the open `tool:` row `kosmorad:tool:hvntm_enclosure` in `signoff/pending`.

The planted fault `storage_short_both` shorts Q and QB in the schematic and the layout and should fail the hold row. `signoff` refuses to extract a cell whose ports are shorted, so the row gives no value instead of a failing one, and the fault stays open as a `tool:` row. The fault `storage_short_both_schematic` plants the same patch and runs `make hold-schematic`, which holds the hold row on the schematic netlist with the project's own runner and finds 0 mV at every corner.

## The bit cell

| Port | Metal | Purpose |
|---|---|---|
| BL, BLB | met2, vertical | bit lines, inside the outline |
| WL | met1, horizontal | word line, through both vertical edges |
| VDD | met1, along the top edge | pull-up sources and the n-tap |
| VSS | met1, along the bottom edge | pull-down sources and the p-tap |
| Q, QB | met2 | storage nodes, ports so that a bench can force them |

The first cut has a 0.42 um pass gate, a 0.84 um pull-down and a 0.42 um pull-up, all 0.5 um long. The drawn cell is 3.830 um wide and 3.765 um high, 14.420 um2 a bit, with a 2.35 x 1.18 um capm (printed by `make size`; `signoff run` measured the same area at the bounding box).

From the bottom edge up, the cell holds a p-tap strip under the VSS rail, one n-diffusion with BL, PG_L, Q, PD_L, VSS, PD_R, QB, PG_R and BLB side by side, two rows of poly contacts for the word line and the cross-coupling, the p-diffusion under the same gate lines as the pull-downs, and an n-tap strip under the VDD rail. Mirrored about its horizontal edges, a cell shares its rails and n-well with the cells above and below. Mirrored about its vertical edges, it shares the rails and the word line, and each column keeps its own BL and BLB. The plan in the architecture put the supply rails on the vertical edges and the bit-line contacts on the horizontal ones. Here the rails run along the horizontal edges instead, over the tap strips. That lets each pull-down and pull-up share one straight gate line, so the whole cross-coupling fits on li. The n-diffusion row ends 0.185 um inside the vertical edges, so the hvntm that runs edge to edge encloses it by the 0.185 um of hvntm.3, in a lone cell and at the outer columns of an array.

The MIM's bottom plate on met3 is Q and its capm with met4 is QB. The capm keeps 0.74 um from every edge, and the QB met3 landing near the top edge keeps 1.34 um from it. `kosmorad.layout.geometry` computes these numbers, and both the layout generator and the first cut read them from there.

## Benches

The bench decks are Jinja2 templates in `kosmorad/templates/benches/`. `make benches` renders them into `build/benches/`, where `signoff` reads them, and `make size` renders the same decks into `tests/cases/benches/`, where they are committed. A `[[rebuilt]]` entry holds the two equal. Each deck instantiates `kr_miller` by name, takes its supply from `{vdd}`, and leaves the models, the corner, the temperature and the cell to `signoff`.

| Bench | Stimulus | Figure |
|---|---|---|
| hold | WL at 0, BL and BLB at vdd. A DC sweep forces Q through its port and reads QB, then forces QB and reads Q. | `hold.snm_mv`, the side of the largest square in the smaller lobe |
| read | as hold, with WL at vdd | `read.snm_mv` |
| write | Q set to 1, BL at 0, BLB at vdd, WL ramped from 0 to vdd over 1 us | `write.margin_mv`, vdd less the WL voltage at which Q and QB cross |
| qcrit | a double-exponential current (5 ps rise, 50 ps fall) drawn from the node storing 1, its charge doubled from 5 fC until the cell flips, then bisected to 0.1 fC | `qcrit.q_fc` and `qcrit.qb_fc`, the least charge that left the cell flipped 3 ns after the strike |
| leakage | WL at 0, BL and BLB at vdd, each stored state | `leakage.cell_pa`, the current from VDD, BL and BLB in the worse state |

The post script `kosmorad.butterfly` turns the two transfer curves of hold and read into the margin. It rotates both curves by 45 degrees and takes, along each line of slope one, half the difference of x + y between the curves, which is the side of the square whose diagonal spans the lobe.

No deck uses `uic`, because a start state set that way reaches only the named piece of an extracted net. The write and qcrit benches set the state with `.ic` without `uic`, the leakage bench with `.nodeset`. Each prints its start state and gives no figure when the cell did not start there. Without its `.ic` line, the write deck starts with Q at 0 on the extracted cell at tt and ss_hot and gives no figure, which a test holds.

`signoff run` measured these worst figures on the extracted kr_miller at the five corners, on the working tree that became the commit adding the benches. The leakage bench has no row, so `signoff` does not run it, and its figure comes from `signoff sim signoff/miller.toml leakage` on the same netlist.

| Row | Limit | Worst figure | Corner and temperature |
|---|---|---|---|
| hold_snm | at least 600 mV | 889.1 mV | sf_hot, 125 °C |
| read_snm | at least 200 mV, mean less 3 sigma of 40 samples | 290.0 mV | sf_hot, 125 °C |
| write_margin | at least 400 mV | 1245.2 mV | fs_cold, -40 °C |
| qcrit_q | at least 25 fC | 45.2 fC | sf_hot, 125 °C |
| qcrit_qb | at least 25 fC | 45.0 fC | sf_hot, 125 °C |
| leakage (no row) | none | 4271.6 pA | sf_hot, 125 °C |

### Checks of the benches

`kosmorad.spice` runs a bench deck with ngspice outside `signoff`. It loads one section of the combined model library by including the files that the section names, swaps in the R and C corner, and sets the mismatch switch and a fixed seed for a sample. `tests/test_benches.py` uses it on the netlist of `signoff extract` at tt to hold each bench against a second simulation.

| Bench | Second simulation | Agreement at tt |
|---|---|---|
| write | a DC sweep of the word line from the same state, `tests/cases/checks/write_dc.sp` | within 5 %, and the ramp never reads above the sweep |
| qcrit | the strike source of the deck at the reported charge, integrated over the run, `tests/cases/checks/strike_integral.sp` | within 1 % |
| leakage | the six devices of the design point, each supply terminal behind its own ammeter, `tests/cases/checks/leakage_devices.sp` | within 1 % |

The same file also checks that the critical-charge search brackets a flip before it bisects, and that a search that finds no flip within its count of doublings gives no figure.

### The narrow pull-down fault

The fault `narrow_pulldown` narrows the pull-down of the design point until the read row fails at the worst read corner. `make narrow-pulldown` finds the width. It runs the read bench on the schematic at the five corners at 125 °C with 40 fixed-seed samples each, takes the corner with the least mean less 3 sigma, and bisects the pull-down width there on the 5 nm grid. A width counts as failing when its margin stays under 200 mV by three standard errors of that estimate, so that the 40 samples of `signoff` fail it too. The search writes `tests/faults/narrow_pulldown.patch`. On the committed design point it found sf_hot the worst read corner, at 288.1 mV on the schematic, and 0.61 um the widest failing pull-down, at 188.9 mV. `signoff run` caught the fault there at 186.0 mV on the extracted cell. Had the margin held at 0.42 um, the kit's least width, the search would have written nothing and the fault would have stayed in `signoff/pending` as a listed miss.

## Layout path

The layout is drawn with laygo2 0.6.9. `kosmorad.layout.tech` is the project's laygo2 technology module for the thick-oxide devices, with a 5 nm placement grid, met1 and met2 routing grids, and templates for gates, diffusion and poly contacts, taps, via stacks and the MIM. `kosmorad.layout.bitcell` places the templates and draws the wires. laygo2's own GDS writers lose the database scale, write labels on layer 0 and drop instance transforms, so `kosmorad.layout.gds` walks the laygo2 design and writes it with klayout.db. The GDS goes to `build/gds/` and is never committed.

Every package that the specification names is served by the package registry: laygo2, gdspy, Jinja2, numpy and pytest, with matplotlib and PyYAML because laygo2 imports them, and klayout for the GDS writer.

## Repository

| Path | Holds |
|---|---|
| `kosmorad/` | the package: specification reader, device facts, design point, first cut, netlist, layout, bench decks, butterfly margin, ngspice runner, pull-down search and the schematic row check |
| `design/` | the committed design point |
| `cells/` | schematic netlists, generated and committed |
| `signoff/` | the sign-off configuration, the locked copies and the pending list |
| `tests/` | unit tests, with the rendered bench decks and the second-simulation decks in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the design review table |

The locked files come from `../shared/lock/` through `rsync -rl --exclude pending ../shared/lock/ .`, run by hand.
