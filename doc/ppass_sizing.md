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

## Attempts

`kosmorad size --cell kr_ppass --workers 6` ran on the working tree that became the commit adding kr_ppass. It took 3145 s for 1175 distinct candidates, and its records are in `design/kr_ppass.toml`. The sizes are in um, the pull-up and pass gate given as width/length where the length is not 0.5 um. The shortfalls are those of the guarded figures against their limits.

| Attempt | Space | Evaluations | Nearest candidate | Area (um2) | Shortfalls |
|---|---|---|---|---|---|
| 1 | all lengths 0.5 um | 300 | pass gate 3.11, pull-down 2.41, pull-up 0.43 | 28.967 | write 36.4 % at sf_hot, -40 °C, 3.0 V, write 13.6 % at ss_hot, -40 °C, 3.0 V, read 6.0 % at ff_cold, -40 °C, 3.6 V |
| 2 | the pull-up's length searched | 280 | pass gate 3.03, pull-down 2.305, pull-up 0.425/1.205 | 38.086 | area 8.8 %, read up to 7.7 % at fs_cold, 125 °C, write 1.1 % at sf_hot, -40 °C, 3.0 V |
| 3 | the pass gate's length searched too | 300 | pass gate 3.04, pull-down 2.35, pull-up 0.43/1.185 | 37.978 | area 8.5 %, write 2.2 % at sf_hot, -40 °C, 3.0 V |

With all lengths at 0.5 um the nearest candidate fits the row with 6 um2 to spare, but it writes 36 % short. Attempts 2 and 3 close the write by lengthening the pull-up, which weakens the device that holds the falling node, and that length costs the height that takes them over 35 um2. No attempt found a candidate within the row, so the engine lifted the area bound. The lifted search found no candidate up to 80 um2 that meets the guarded rows at 3.0 V as well, so it wrote attempt 3's nearest candidate as the least-violating one. Its 300 evaluations are a small search, and they do not show that no cell up to 80 um2 meets those rows.

## The point

`design/kr_ppass.toml` holds the case "least violating" and marks the table's cell_area row out of reach, because the point's predicted figures miss no other row at the table's own places. The point is a 3.04/0.5 um pass gate, a 2.35/0.5 um pull-down and a 0.43/1.185 um pull-up, drawn 5.520 x 6.880 um, 37.978 um2.

`signoff run signoff/ppass.toml`, run on that working tree with the extraction that `make build extract` wrote, passed drc, lvs and pex and gave these figures on the extracted cell.

| Place | Hold (mV) | Read, mean less 3 sigma (mV) | Write (mV) |
|---|---|---|---|
| tt, -40 °C | 995.0 | 432.8 | 714.2 |
| tt, 125 °C | 822.2 | 293.7 | 1027.0 |
| ss_hot, -40 °C | 1043.9 | 494.5 | 538.0 |
| ss_hot, 125 °C | 869.4 | 305.9 | 811.2 |
| ff_cold, -40 °C | 944.8 | 461.6 | 568.5 |
| ff_cold, 125 °C | 773.8 | 278.6 | 879.9 |
| sf_hot, -40 °C | 876.2 | 482.0 | 597.4 |
| sf_hot, 125 °C | 705.6 | 366.0 | 978.2 |
| fs_cold, -40 °C | 1109.7 | 358.2 | 853.0 |
| fs_cold, 125 °C | 934.7 | 203.9 | 1133.3 |

Every margin row is met, the read row by 3.9 mV at fs_cold and 125 °C, and the only row missed is the area, by 2.98 um2. The critical charge is 40.0 fC at sf_hot and 125 °C on both nodes. `make agree` holds every predicted place within 15 % of these figures, with worst gaps of 4.0 % on hold, 8.0 % on read and 7.8 % on write. Those gaps are wider than the guard bands that the run used, so you should take the guard bands from this agreement before a further sizing run.

## The read and write contest

In a read, WLB falls to 0 V with both bit lines at vdd, and the pass gate raises the node that stores 0 against its pull-down. The read margin therefore grows with the pull-down over the pass gate. In a write, BL is at 0 V, and the pass gate of that side can pull Q only down to about its threshold voltage, so it needs to beat the pull-up of Q far enough for the other inverter to trip. The pass gate of the other side helps by raising QB against its pull-down, which is the read's contest run the other way. A wider pass gate therefore buys write margin and costs read margin, and a wider pull-down does the reverse. Only a weaker pull-up moves the write without the read, and a longer pull-up is the one way to weaken it at the least width, which costs height.

The corners show the same split. The kit's fs section gives slow nMOS and fast pMOS, so a strong pass gate meets a weak pull-down, and the read is worst at fs_cold at 125 °C. At sf_hot and -40 °C the pass gate is slow and the pull-down fast, and the write is closest to its limit there once the supply falls to 3.0 V, which is where every attempt misses.

## Open items

The cell_area row stays in `signoff/pending` with the best figure, 37.98 um2, and a pointer to this report. It leaves the list when a drawn kr_ppass within 35 um2 meets its table.
