# Attempts at the charge of the delay cell on SKY130

The row cell_charge asks for at most 105 fC per stage event at lock, with the supply at 1.8 V, at every corner. The cell at the start of this step drew 153.5 fC at tt and 159.3 fC at ff_hot. The rows of the cell bench that must still hold are cell_range_fast (at most 132.8 ps with VCN at the supply), cell_range_slow (at least 179.7 ps for the slowest chain that carries the pulse), cell_m3_margin (at least 20 ps) and cell_spg_margin (at least 0 ps). Each attempt below is a copy of the project with the change named. Each copy was run with `python3 -m novtap views sky130`, then `signoff sim signoff/vernier_sky130.toml cell --corner C` at the five corners, and the same with `--at vdd=1.8` at tt and ff_hot for the charge. The figures were read with the project's own cell bench functions (`novtap.cellbench`). The runs of an attempt shared the 8 cores of the machine with those of other attempts.

## Where the charge goes

The run report Supply charge of the delay cell by node on SKY130 (`novtap charge-split sky130`) splits the supply current of the cell as drawn by the PMOS that pulls each node up. The same command on the cell as it stood (commit 8e3f509), at tt and VCN 0.953 V, gave the following split. OUT_ drew 33.0 fC through M5. That figure includes X, N2 and Y, which M5 charges through the input that is still high. A drew 25.7 fC, OUT 24.0, SW1 20.3, G 17.2, SW3 16.8 and SW2 16.4. So only two nodes of the delay path, OUT_ and OUT, carry the stage delay. The five nodes of the pulse-width logic drew 96 fC of the 153.

## Attempts

Fast end is the stage delay with VCN at the supply at ss_cold and ss_hot, where it is slowest. Slow end is the least over the corners of the slowest carried stage delay. The M3 margin is the least over the corners. The width is at lock, in stage delays, least and greatest over the corners. The last column counts chains that carried other than one pulse, over the five corners. The one at ss_cold and 0.75 V stands in signoff/pending as cell_pulses.

| # | change from the row it builds on | fast end (ps) | slow end (ps) | M3 margin (ps) | width (stage delays) | charge tt / ff_hot (fC) | bad chains | result |
|---|---|---|---|---|---|---|---|---|
| 0 | the cell at the start, 8 um tile (run report Cell bench on SKY130 of that commit) | 128.1 / 130.7 | 183.7 (ff_hot) | 26.1 | 3.02 to 3.97 | 153.5 / 159.3 | 1 | base |
| 1 | keeper M6 3.0 to 1.0 um long, the first step of the probe in the issue | 129.7 / 130.6 | 177.6 (ff_cold) | -1.4 | 2.84 to 3.69 | 148.3 / 152.5 | 3 | misses the slow end and (5); the stronger keeper stops the cell at 0.75 V at tt and ff_cold |
| 2 | 1, and INV4's NMOS 0.84 to 0.42 um | 129.7 / 130.6 | 177.6 (ff_cold) | 8.9 | 2.99 to 4.15 | 146.7 / 150.8 | 2 | misses the slow end and (5) |
| 3 | 0, keeper split into a minimum switch M6 on A over a 0.42/3 um M6B with its gate at VSS | 132.2 / 134.3 | 194.3 (ff_hot) | -17.9 | 2.75 to 3.58 | 149.9 / 154.9 | 1 | misses (5) at every corner: the long gate on A had been the delay that kept M5 behind M3 |
| 4 | 3, and INV3's PMOS and INV4's NMOS at 0.42 um | 132.4 / 134.4 | 194.6 (ff_hot) | 41.5 | 3.31 to 5.17 | 145.0 / 149.9 | 1 | misses the fast end at ss_hot |
| 5 | 4, and INV3's NMOS and INV4's PMOS at 0.42 um | 132.7 / 134.8 | 195.0 (ff_hot) | 25.4 | 3.13 to 4.85 | 142.0 / 145.3 | 1 | misses the fast end at ss_hot |
| 6 | 5 in a 6.5 um tile | 128.9 / 131.4 | 189.8 (ff_hot) | 24.7 | 3.00 to 4.66 | 134.5 / 137.4 | 1 | meets the four rows |
| 7 | 6, and INV2's PMOS 0.84 to 0.42 um | 126.9 / 126.5 | 186.3 (ff_hot) | 24.9 | 2.96 to 4.64 | 132.4 / 134.5 | 1 | meets the four rows |
| 8 | 7, M1 0.84 to 0.42 um and INV1's PMOS 3.0 to 2.4 um | 137.6 / 136.5 | 198.4 (ff_hot) | 24.8 | 2.84 to 4.47 | 129.3 / 132.8 | 1 | misses the fast end |
| 9 | 7, M1 0.42 um, M3 4.0 to 3.0 um and INV5's NMOS 2.0 to 1.5 um | 129.5 / 131.6 | 191.3 (ff_hot) | 25.6 | 2.89 to 4.55 | 125.7 / 128.2 | 1 | meets the four rows, 1.2 ps to spare at the fast end |
| 10 | 7, M1 0.42 um, M2 and MEN 2.0 to 1.5 um | 140.0 / 145.7 | 216.1 (ff_hot) | 26.7 | 2.82 to 4.47 | 130.2 / 134.1 | 1 | misses the fast end |
| 11 | 7, M1 0.42 um, M3 3.5 um and INV5's NMOS 1.75 um | 127.9 / 129.9 | 189.6 (ff_hot) | 25.4 | 2.93 to 4.58 | 128.3 / 131.1 | 1 | meets the four rows; taken |
| 12 | 9, and M4 3.0 to 3.3 um | 128.4 / 130.2 | 178.5 (ff_hot) | 25.5 | 3.07 to 4.59 | 126.2 / 129.2 | 1 | misses the slow end |
| 13 | 9, and M5 1.5 to 1.0 um | 128.2 / 131.0 | 187.1 (ff_hot) | 24.3 | 3.13 to 5.23 | 125.5 / 127.7 | 1 | meets the four rows, 1.8 ps to spare at the fast end, and the widest pulse |
| 14 | 11 placed in signal-flow order (below) | 122.6 / 125.3 | 175.7 (ff_hot) | 44.9 | 3.55 to 5.21 | 136.9 / 140.9 | 1 | misses the slow end |
| 15 | 14, and M4 2.7 um | 124.0 / 126.8 | 190.3 (ff_hot) | 45.1 | 3.31 to 5.16 | 136.0 / 139.8 | 1 | meets the four rows at more charge than 11 |
| 16 | 15, M3 3.0 um and INV5's NMOS 1.5 um | 125.6 / 128.4 | 192.1 (ff_hot) | 45.4 | 3.27 to 5.14 | 133.5 / 136.9 | 1 | meets the four rows at more charge than 11 |

Row 11 is the start of the sizer (novtap/kits/sky130_start.toml). Rows 9 and 13 draw up to 3.4 fC less, but they leave only 1.2 and 1.8 ps at the fast end. That is less than the 2.0 and 4.9 ps by which rows 6 and 7 differ, and those two differ only in INV2's PMOS. Row 11 keeps 2.9 ps. Rows 0 to 5 are in the 8 um tile and the others in the 6.5 um tile. All but rows 14 to 16 use the annealed placement.

The signal-flow order of rows 14 to 16 puts the slots, from left to right, as M8, INV2, M9, INV1, M1 under M5, M2 under M6, MEN under M6B, M4, M3, INV5, NAND A, NAND B, INV3, INV4 and M7. It is given to the layout generator through `ORDER` in novtap/layout/__init__.py. It shortens OUT_ and OUT, so the stage is faster. It stretches SW1 to 6.0 fF of wiring and SW3 to 4.3 fF, against 3.1 and 2.6 fF annealed, and that costs about 8 fC a stage event. The extracted wiring of the whole cell was 37.9 fF in that order and 36.7 fF annealed, with the sizes of row 11 (`signoff run signoff/vernier_sky130.toml --only lvs,pex` on each).

## Why 105 fC is out of reach in this step

With row 11, the charge split gives 72.0 fF as the cell's equivalent capacitance (129.7 fC at 1.8 V). 105 fC needs 58 fF. The two nodes of the delay path hold 29.7 fF: OUT_ 16.3 fF with X, N2 and Y, and OUT 13.4 fF with the next stage's M2 and the bench's 2 fF tap load. Rows 8 and 10 show that INV1's PMOS and M2 cannot shrink without losing the fast end. That leaves 28 fF for the pulse-width logic, which draws 42.3 fF today. Of that, the extracted wiring is about 17 fF (G 4.4, A 3.7, SW1 3.1, SW3 2.6, SW2 1.9 and NG 1.5 fF). The gates of M3 and M5 add about 5 and 2 fF, and constraint (5) and the fast end fix those two devices. That comes to 24 fF before any other gate or junction. INV2 to INV4 are already at the minimum, so the logic cannot reach 28 fF with this placement style. Two rows of devices with every net on its own metal2 track and metal1 stubs across the gap leave this much wiring. A layout with shared diffusions and nets kept in metal1 inside a row is the lever that is left. So is a pulse-width logic with fewer switching nodes, which the architecture would have to admit first. `novtap size` then started from row 11 and narrowed M3 to 3.3 um and INV5's NMOS to 1.4 um, and widened M4 to 3.1 um (Sizing the delay cell from a timing target). That cell draws 124.0 to 129.6 fC over the corners (`make cell-charge`). cell_charge stays in signoff/pending with that best figure.

## Cost

Each attempt cost about 10 to 12 CPU-minutes: seven runs of the cell bench at 60 to 90 CPU-s, plus the layout and extraction. The sixteen attempts took about three CPU-hours.
