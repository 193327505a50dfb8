# kosmorad

kosmorad sizes, draws and signs off `kr_miller`, a radiation-tolerant 6T SRAM bit cell on the SKY130 thick-oxide devices `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5` at 3.3 V. The cell has nMOS pass gates and a `cap_mim_m3_1` coupling capacitor between its storage nodes Q and QB, drawn over the transistors so that it adds critical charge without adding area. The design point in `design/kr_miller.toml` sets every size, the netlist and the layout are written from it, and the `signoff` command checks the layout after Magic R-C extraction against the locked specification in `signoff/miller.limits.toml`.

## Getting started

On a fresh machine, two commands do all the set-up they need (a venv in `.venv` with the Python packages):

```
make size    # main job: first-cut design point, netlist and layout, then the cell size
make test    # unit tests
```

`make signoff` builds the netlist and layout from the committed design point and runs `signoff run signoff/miller.toml`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC in the kit's KLayout deck and Magic's full rules, LVS with Magic and netgen, extraction, and the specification rows |
| ngspice | the device facts and, later, the benches |
| Magic, netgen, KLayout | called by `signoff` |
| SKY130 PDK | found through `$PDK_ROOT`, with the `sky130A` kit in it |

## Sign-off

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every figure not met yet and every part of the specification not built yet, each with its reason.

Neither DRC deck checks the tip implant (hvntm) over the thick-oxide n+ diffusion, so `make implants` runs the project's own check, `kosmorad.layout.implants`, on every built layout, and CI runs it after the build with the open `tool:` row `kosmorad:tool:hvntm_enclosure` in `signoff/pending`.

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

## Layout path

The layout is drawn with laygo2 0.6.9. `kosmorad.layout.tech` is the project's laygo2 technology module for the thick-oxide devices, with a 5 nm placement grid, met1 and met2 routing grids, and templates for gates, diffusion and poly contacts, taps, via stacks and the MIM. `kosmorad.layout.bitcell` places the templates and draws the wires. laygo2's own GDS writers lose the database scale, write labels on layer 0 and drop instance transforms, so `kosmorad.layout.gds` walks the laygo2 design and writes it with klayout.db. The GDS goes to `build/gds/` and is never committed.

Every package that the specification names is served by the package registry: laygo2, gdspy, Jinja2, numpy and pytest, with matplotlib and PyYAML because laygo2 imports them, and klayout for the GDS writer.

## Repository

| Path | Holds |
|---|---|
| `kosmorad/` | the package: specification reader, device facts, design point, first cut, netlist, layout |
| `design/` | the committed design point |
| `cells/` | schematic netlists, generated and committed |
| `signoff/` | the sign-off configuration, the locked copies and the pending list |
| `tests/` | unit tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review table |

The locked files come from `../shared/lock/` through `rsync -rl --exclude pending ../shared/lock/ .`, run by hand.
