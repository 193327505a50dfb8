# Sizing runs of kr_miller and kr_base

This report gives the sizing runs that led to the committed design points of kr_miller and kr_base, each on this machine (AMD EPYC, 8 cores, 8 workers). The README's section on the sizing engine describes the method. The area is the drawn area from the geometry function, and one grid step of the pull-down or pull-up moves it by 0.019 um2.

## Runs

Each run started from the first cut, 0.42, 0.76 and 0.42 um with a 1.62 x 1.1 um capm, and took the wiring and the guard bands that the run before it left. Runs 1 to 3 ran `make size` on the working tree that became commit b72702a. Run 4 ran `kosmorad size --seed 2` on a clean clone of b72702a, and run 5 ran `make size` on a clean clone of 10a431d with an empty HOME. Run 6 ran `make size` on commit 0a5d79d, after the butterfly counted only closed lobes, the stop rule waited for a feasible candidate and the Monte Carlo was keyed by corner and temperature. Run 7 ran `make size` on the working tree that became the commit mending the thick-oxide rules, which moved the p-tap strip 0.18 um inside hvi and the n-well to 0.43 um from the n-diffusion. Its wiring came from the mended cell at run 6's sizes. Its first cut kept the widths and took a 1.42 x 1.26 um capm, the smallest drawable one in the taller outline whose estimate meets the guarded critical charge. Run 8 ran `make size` on the working tree that became the commit moving the MIM over flat ground, where the capm adds its length to the height and the search widens it to the widest that the outline holds. Its wiring came from that cell at run 7's widths with a 2.35 x 1.0 um capm, and its first cut took a 1.78 x 1.0 um capm.

| Run | Seed | Guard bands | Wiring of | Evaluations | Generations | Wall time | Widths (um) | capm (um) | Area (um2) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1 | the 15 % agreement limit | the first drawn cell | 164 | 4 | 397 s | 0.42, 0.70, 0.42 | 1.04 x 1.04 | 13.884 |
| 2 | 1 | run 1's agreement | run 1's cell | 295 | 9 | 683 s | 0.42, 0.655, 0.42 | 1.0 x 1.0 | 13.731 |
| 3 | 1 | run 1's agreement | run 2's cell | 295 | 9 | 730 s | 0.42, 0.655, 0.42 | 1.0 x 1.0 | 13.731 |
| 4 | 2 | run 1's agreement | run 2's cell | 222 | 6 | 522 s | 0.42, 0.655, 0.425 | 1.0 x 1.0 | 13.731 |
| 5 | 1 | run 1's agreement | run 2's cell | 295 | 9 | 665 s | 0.42, 0.655, 0.42 | 1.0 x 1.0 | 13.731 |
| 6 | 1 | run 1's agreement | run 2's cell | 295 | 9 | 644 s | 0.42, 0.655, 0.42 | 1.0 x 1.0 | 13.731 |
| 7 | 1 | run 1's agreement | the mended cell | 356 | 13 | 804 s | 0.42, 0.645, 0.42 | 1.0 x 1.145 | 14.286 |
| 8 | 1 | run 1's agreement | the cell over flat ground | 356 | 13 | 817 s | 0.42, 0.645, 0.42 | 2.35 x 1.0 | 18.039 |

The widths are those of the pass gate, the pull-down and the pull-up. Evaluations count distinct candidates, and the wall time covers the whole run with the Monte Carlo of the finalists. Every run ended well inside the 900-evaluation budget and the 20-minute budget.

Run 3 repeats run 2 with the wiring of run 2's own cell, and it wrote the same design point, which is the one committed. Runs 5 and 6 wrote every committed file again unchanged, so the repairs of run 6 moved neither the search nor the design point. `make predict` writes the same file again from the committed sizes. Run 4 reached the same area with the second seed, with the pull-up one grid step wider at the same height. The cell was then as short as the least capm allows, so the pull-down and pull-up had room to trade without a change of area. After the mend the devices set the height, so run 7 narrowed the pull-down by 10 nm and let the capm grow to 1.145 um into the height that the devices leave. Its smallest finalist, with a 0.635 um pull-down, missed the guarded read limit in the Monte Carlo, and its second finalist was committed. Run 8 chose the same widths after the same miss of its smallest finalist. Once the engine took its rows from the table of the cell that it sizes, `kosmorad size --workers 5` ran again from run 8's inputs on the working tree that became the commit adding kr_base. It ran beside the crossings study, on 5 workers, so it took 1571 s, and it wrote `design/kr_miller.toml`, the netlist, the bench decks and the views byte for byte as committed, after the same 356 candidates in 13 generations. Its capm is 1 um long, the least side, and as wide as the outline allows, so only the widths trade against the height.

## Guard bands

Run 1 sized against the 15 % agreement limit on every row. `signoff run` on its cell met every bit-cell row, and `kosmorad agree --guard` found worst gaps of 3.10 % (hold), 0.77 % (read), 1.77 % (write) and 1.08 % (both critical charges). That set the guard bands of `design/guard_band.toml` to 3.5 % for the hold margin and the 2 % floor for the other rows, which runs 2 to 8 used. On the cell of run 3, `signoff run` and `make agree` found every place within 2.9 %, and the read margin, the row that binds, at 209.2 mV against its 200 mV limit. On the cell of run 7 they found every place within 2.8 %, and the read margin at 205.6 mV. On the cell of run 8 they found every place within 2.8 % again, the read margin at 205.7 mV and the least critical charge at 40.31 fC.

## kr_base

kr_base's table binds the hold, read and write margins, and its engine runs no capacitor search and bounds no write time. Before its first sizing run, `kosmorad predict --cell kr_base` predicted kr_base drawn at kr_miller's widths, and `signoff run signoff/base.toml` and `kosmorad agree --cell kr_base --guard` on that cell found worst gaps of 2.78 % (hold), 0.72 % (read) and 1.69 % (write). That set the guard bands of `design/kr_base.guard_band.toml` to 3 % for the hold margin and the 2 % floor for the other two rows. Run 1 then ran `make size CELL=kr_base` on the working tree that became the commit adding kr_base, with the wiring of that same cell.

| Run | Seed | Guard bands | Wiring of | Evaluations | Generations | Wall time | Widths (um) | Area (um2) |
|---|---|---|---|---|---|---|---|---|
| 1 | 1 | the agreement at kr_miller's widths | kr_base at kr_miller's widths | 356 | 13 | 660 s | 0.42, 0.645, 0.42 | 14.286 |

Its first cut from the equations, without the capacitor, was 0.42, 0.76 and 0.42 um. The run chose kr_miller's widths after its smallest finalist, with a 0.635 um pull-down and a 0.425 um pull-up at 14.267 um2, missed the guarded read limit of 204.0 mV at sf_hot by less than 0.05 mV in the Monte Carlo. Since the chosen widths are those of the cell whose wiring and guard bands the run took, a second run would start from the same inputs. `make size CELL=kr_base` took 11.0 min in all, with the rebuild of the views.

## Benchmark

The report Benchmark of the sizing decks times one evaluation at the five corners as sizing decks against one deck a bench, on one worker in the same run. Its run on commit 974120d found the sizing decks 1.38 times as fast.
