# Sizing of kr_ppass

kr_ppass is the pMOS-pass cell of the study's second strategy. Its pass gates are pMOS beside the pull-ups in one n-well, only the two pull-downs sit on the n-diffusion, and it has no capacitor. Its word line WLB is asserted at 0 V. This report gives the three recorded attempts of its sizing run, the point that the run wrote, that point's figures after extraction at the ten places of its table, and why no drawable size within 35 um2 meets its read and write rows together.

## The cell

| Port | Use |
|---|---|
| BL, BLB | bit lines, resting at vdd |
| WLB | word line, asserted at 0 V and deasserted at vdd |
| VDD, VSS | supplies, VDD also biasing the n-well |
| Q, QB | storage nodes |

The layout is one stepped p-row, BL, pass gate, Q, pull-up, VDD, pull-up, QB, pass gate and BLB, with the pull-down folded into two fingers below it. WLB runs on met1 over the upper contact row, and BL and BLB run on met2 inside the outline.

The locked table asks for kr_miller's margins within 35 um2: a hold margin of at least 600 mV, a read margin of at least 200 mV as the mean less 3 sigma of 40 fixed-seed samples, and a write margin of at least 400 mV. Each of the three rows runs at the five corners at -40 and 125 °C, ten places at 3.3 V. The critical charge is a stretch row that gates nothing.

## Method

The first-cut equations hold nMOS pass gates only, so the run starts from the window of the design review instead, a 2.0 um pass gate, a 1.535 um pull-down and a 0.42/2.0 um pull-up. The engine evaluates each candidate on the evaluation netlist at the ten places and also at 3.0 and 3.6 V with the R and C crossings. It guards each row by the bands of `design/kr_ppass.guard_band.toml`, 3 % on the hold margin and 2 % on the read and write margins, which were taken from kr_base's. The read margin is guarded at every corner and temperature, fs at 125 °C and ff at -40 °C among them.

Each attempt is a search of 300 evaluations within the 35 um2 area row, started from the nearest candidate of the attempt before it. A candidate whose drawn area passes the row misses it as one more shortfall. The search bounds of every variable come from the area row through the cell's geometry function. Where no attempt is feasible, one more search of 300 evaluations runs with the area bound lifted to 80 um2.

The engine runs no candidate with a pfet where the kit's model drive jumps near a bin edge (README, Search). The first sizing run, made before the engine knew those windows, chose a 3.04/0.5 um pass gate at 37.98 um2, right in the first window. There the pfet model gives up to 12 times the drive per width of a 4.1 um device, at ff and -40 °C, and that point drew its write margin from the model, not from its sizes. The run below replaces it.

## Attempts

`kosmorad size --cell kr_ppass --workers 7` ran on the working tree that became the commit adding kr_ppass. The engine took 2309 s for 1176 distinct candidates, and its records are in `design/kr_ppass.toml`. The sizes are in um, the pull-up given as width/length where its length is not 0.5 um. The shortfalls are those of the guarded figures against their limits, the largest first.

| Attempt | Space | Evaluations | Nearest candidate | Area (um2) | Shortfalls |
|---|---|---|---|---|---|
| 1 | all lengths 0.5 um | 300 | pass gate 2.275, pull-down 1.71, pull-up 0.42 | 24.049 | write 54.7 % at sf_hot, -40 °C, 3.0 V and 30.9 % at 3.3 V, read up to 10.3 % at fs_cold, 125 °C, and five more write places |
| 2 | the pull-up's length searched | 280 | pass gate 1.85, pull-down 1.45, pull-up 0.47/1.86 | 35.999 | write 36.3 % at sf_hot, -40 °C, 3.0 V and 11.3 % at 3.3 V, area 2.9 % |
| 3 | the pass gate's length searched too | 300 | the same as attempt 2 | 35.999 | the same as attempt 2 |

With all lengths at 0.5 um the nearest candidate fits the row with 11 um2 to spare, but it writes 31 % short at 3.3 V and reads short at fs_cold and 125 °C. Attempt 2 closes most of the write by lengthening the pull-up, which weakens the device that holds the falling node, and that length costs the width that takes it just over 35 um2. Attempt 3 found no pass-gate length better than 0.5 um, since a longer pass gate weakens the write that binds. No attempt found a candidate within the row, so the engine lifted the area bound. The lifted search found no candidate up to 80 um2 that meets every guarded row, so it wrote the least-violating candidate. Its 300 evaluations are a small search, and they do not show that no cell up to 80 um2 meets those rows.

## The point

`design/kr_ppass.toml` holds the case "least violating" and marks the write_margin and cell_area rows out of reach, because its predicted write margin misses at sf_hot and -40 °C. The point is a 2.14/0.5 um pass gate, a 1.67/0.5 um pull-down and a 0.555/2.61 um pull-up, drawn 8.370 x 5.640 um, 47.207 um2.

`signoff run signoff/ppass.toml`, run on that working tree with the extraction that `make build extract` wrote, passed drc, lvs and pex and gave these figures on the extracted cell.

| Place | Hold (mV) | Read, mean less 3 sigma (mV) | Write (mV) |
|---|---|---|---|
| tt, -40 °C | 972.6 | 482.8 | 567.0 |
| tt, 125 °C | 796.3 | 293.2 | 864.5 |
| ss_hot, -40 °C | 1024.8 | 489.9 | 555.8 |
| ss_hot, 125 °C | 848.6 | 298.7 | 834.4 |
| ff_cold, -40 °C | 918.5 | 471.5 | 582.2 |
| ff_cold, 125 °C | 742.9 | 284.9 | 902.3 |
| sf_hot, -40 °C | 846.7 | 560.3 | 391.6 |
| sf_hot, 125 °C | 672.5 | 369.1 | 733.9 |
| fs_cold, -40 °C | 1094.8 | 382.9 | 753.8 |
| fs_cold, 125 °C | 916.7 | 200.8 | 1024.9 |

The hold row is met everywhere. The read row is met by 0.8 mV at fs_cold and 125 °C, and the write row is missed by 8.4 mV at sf_hot and -40 °C. The critical charge is at least 42.11 fC, at ss_hot and 125 °C. `make agree` holds every predicted place within 15 % of these figures, with worst gaps of 3.4 % on hold, 9.3 % on read and 3.7 % on write. At fs_cold and 125 °C the read was predicted 3.0 % high, more than its 2 % guard band, so you should take the guard bands from this agreement before a further sizing run.

## The read and write contest

In a read, WLB falls to 0 V with both bit lines at vdd, and the pass gate raises the node that stores 0 against its pull-down. The read margin therefore grows with the pull-down over the pass gate. In a write, BL is at 0 V, and the pass gate of that side can pull Q only down to about its threshold voltage, so it needs to beat the pull-up of Q far enough for the other inverter to trip. The pass gate of the other side helps by raising QB against its pull-down, which is the read's contest run the other way. A wider pass gate therefore buys write margin and costs read margin, and a wider pull-down does the reverse. Only a weaker pull-up moves the write without the read, and a longer pull-up is the one way to weaken it at a small width, which costs area.

The corners show the same split. The kit's fs section gives slow nMOS and fast pMOS, so a strong pass gate meets a weak pull-down, and the read is worst at fs_cold and 125 °C. At sf_hot and -40 °C the pass gate is slow and the pull-down fast, and the write is worst there.

The report Pass-gate and pull-down contest of kr_ppass measures the point with each of its two contested devices 10 % wider or narrower, on the schematic at the ten places, with `kosmorad contest --cell kr_ppass --workers 3` on the same working tree. These are the worst figures of each variant.

| Variant | Worst read (mV) | Worst write (mV) |
|---|---|---|
| the point | 207.1 | 389.5 |
| pass gate 1.925 um | 293.4 | 316.3 |
| pull-down 1.835 um | 287.6 | 330.3 |
| pull-down 1.505 um | 111.4 | 455.5 |

The read is worst at fs_cold and 125 °C and the write at sf_hot and -40 °C in every variant. Narrowing the pull-down by 10 % buys 66 mV of write for 96 mV of read, so the 10.5 mV that the point's write lacks on the schematic would cost about 15 mV of read, which has 7 mV to spare. The pass gate 10 % wider, 2.355 um, lies in the pfet model's first window, so the study does not run it.

## Open items

The write_margin and cell_area rows stay in `signoff/pending` with their best figures and a pointer to this report. They leave the list when a drawn kr_ppass meets its table.

The report Crossings study of kr_miller, its arrays, kr_base and kr_ppass runs the point at 3.0 and 3.6 V as well. There the write falls to 282.8 mV at sf, 3.0 V and -40 °C and the read to 198.0 mV at fs, 3.0 V and 125 °C, so `kosmorad:study:crossings` stays open too.
