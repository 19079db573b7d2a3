# Cell bench on SKY130

Four extracted `pwscdc` cells in a chain, fed by the extracted `spg`, at five VCN points. The stage delay is half the time from the rise of cell 1 to the rise of cell 3, at half the supply. Widths are the area under the pulse of cell 3 and of the SPG divided by the supply, taken from the trigger to the end of the 16 ns run. VCN spans the range the loop is assumed to use, from the charge pump's lowest output of 0.75 V up to the supply, where the start switch can hold it during reset. The M3 margin is the time in cell 3 from M3 turning off to M5 turning on, positive when M3 is off first. The charge is what the chain's four cells draw from their own supply over the pulse, less their idle current, per stage event, at the corner's own supply (the row cell_charge holds it at 1.8 V).

Made by `make cell-runs` (benches/cell.sp through `signoff sim` at each corner).

| corner | VCN (V) | stage delay (ps) | width (ps) | width / stage delay | M5 on after OUT (ps) | M3 margin (ps) | charge (fC) | SPG width (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.750 | 446.1 | 1362 | 3.05 | 614 | 102 | 145 | 2656 |
| tt | 0.850 | 217.8 | 645 | 2.96 | 320 | 59 | 149 | 1122 |
| tt | 1.000 | 128.4 | 442 | 3.44 | 232 | 52 | 156 | 727 |
| tt | 1.200 | 98.8 | 422 | 4.27 | 220 | 51 | 159 | 641 |
| tt | 1.800 | 88.8 | 416 | 4.69 | 214 | 51 | 161 | 611 |
| ss_cold | 0.750 | no pulse | no pulse | no pulse | no pulse | no pulse | no pulse | 5151 (still high) |
| ss_cold | 0.850 | 579.1 | 1341 | 2.32 | 645 | 112 | 127 | 1974 |
| ss_cold | 1.000 | 208.5 | 640 | 3.07 | 341 | 94 | 135 | 1146 |
| ss_cold | 1.200 | 141.4 | 616 | 4.35 | 319 | 93 | 139 | 1044 |
| ss_cold | 1.620 | 128.1 | 614 | 4.79 | 313 | 93 | 141 | 1016 |
| ss_hot | 0.750 | 399.9 | 1332 | 3.33 | 617 | 103 | 132 | 2206 |
| ss_hot | 0.850 | 244.2 | 771 | 3.16 | 390 | 71 | 138 | 1296 |
| ss_hot | 1.000 | 165.2 | 617 | 3.74 | 327 | 67 | 142 | 988 |
| ss_hot | 1.200 | 140.6 | 597 | 4.25 | 314 | 66 | 144 | 920 |
| ss_hot | 1.620 | 130.7 | 588 | 4.50 | 308 | 66 | 145 | 889 |
| ff_cold | 0.750 | 410.2 | 1187 | 2.89 | 543 | 87 | 167 | 3300 |
| ff_cold | 0.850 | 173.8 | 513 | 2.95 | 255 | 48 | 163 | 1045 |
| ff_cold | 1.000 | 97.4 | 337 | 3.46 | 174 | 40 | 171 | 568 |
| ff_cold | 1.200 | 72.2 | 314 | 4.36 | 163 | 39 | 174 | 474 |
| ff_cold | 1.980 | 63.4 | 312 | 4.92 | 159 | 40 | 176 | 447 |
| ff_hot | 0.750 | 183.7 | 710 | 3.87 | 322 | 46 | 183 | 1371 |
| ff_hot | 0.850 | 128.4 | 453 | 3.53 | 221 | 30 | 179 | 796 |
| ff_hot | 1.000 | 93.1 | 362 | 3.89 | 184 | 27 | 182 | 566 |
| ff_hot | 1.200 | 78.1 | 346 | 4.43 | 176 | 26 | 184 | 492 |
| ff_hot | 1.980 | 70.9 | 338 | 4.77 | 172 | 26 | 186 | 458 |

## At the stage delay target

Interpolated linearly in VCN to 156.25 ps. The floor is a stage delay plus the time from the rise of OUT to M5 turning on.

| corner | VCN (V) | width (ps) | width / stage delay | floor (ps) | SPG width / width | charge (fC) | result |
|---|---|---|---|---|---|---|---|
| tt | 0.953 | 505 | 3.23 | 416 | 1.68 | 154 | miss |
| ss_cold | 1.156 | 621 | 3.97 | 480 | 1.72 | 138 | miss |
| ss_hot | 1.073 | 610 | 3.90 | 479 | 1.58 | 143 | miss |
| ff_cold | 0.885 | 472 | 3.02 | 393 | 1.98 | 165 | miss |
| ff_hot | 0.800 | 583 | 3.73 | 428 | 1.86 | 181 | miss |

## Tuning range

The range must reach 132.8 ps and 179.7 ps (the target less and more 15%) at every corner. The fast end is the chain with VCN at the supply, the slow end the slowest chain that still carries the pulse.

| corner | at the supply (ps) | slowest carried (ps) | misses |
|---|---|---|---|
| tt | 88.8 | 446.1 | pulse width at lock is 3.23 stage delays |
| ss_cold | 128.1 | 579.1 | the SPG pulse did not end within the run at VCN 0.750 V; pulse width at lock is 3.97 stage delays |
| ss_hot | 130.7 | 399.9 | pulse width at lock is 3.90 stage delays |
| ff_cold | 63.4 | 410.2 | pulse width at lock is 3.02 stage delays |
| ff_hot | 70.9 | 183.7 | pulse width at lock is 3.73 stage delays |

## Cost

Each corner simulates 16 ns of 690 transistors on one thread with `tran 10p 16n 0 10p` at the default tolerances. The CPU time is the user and system time of `signoff sim` and the programs it starts, so it includes the extraction that `signoff sim` runs first and the model set-up. The five corners and the three runs of the next section ran at once on this machine. The hold bench runs only at tt here, so it has no row in this table, and its CPU time is given below.

| corner | wall time (s) | CPU time (s) | ms of CPU per transistor per simulated ns |
|---|---|---|---|
| tt | 66 | 59 | 5.33 |
| ss_cold | 68 | 62 | 5.60 |
| ss_hot | 62 | 56 | 5.04 |
| ff_cold | 66 | 60 | 5.42 |
| ff_hot | 65 | 57 | 5.17 |

## Step and tolerance

Both benches were set against a run of the same deck at tt with a 2 ps step and a tighter tolerance, the reference below. Each difference is the setting less the reference, and the percentage is of the reference.

### Cell bench

The setting is `tran 10p 16n 0 10p` at the default tolerances, the tt rows above. The reference is `tran 2p 16n 0 2p` with `.options reltol=1e-4`.

| VCN (V) | figure | reference (ps) | setting (ps) | difference (ps) | difference (%) |
|---|---|---|---|---|---|
| 0.750 | stage delay | 446.1 | 446.1 | -0.0 | -0.01 |
| 0.750 | width | 1361.8 | 1361.7 | -0.1 | -0.01 |
| 0.750 | M3 margin | 101.8 | 101.8 | -0.0 | -0.02 |
| 0.850 | stage delay | 217.9 | 217.8 | -0.1 | -0.03 |
| 0.850 | width | 644.2 | 644.5 | +0.3 | +0.05 |
| 0.850 | M3 margin | 58.8 | 58.8 | -0.0 | -0.07 |
| 1.000 | stage delay | 128.4 | 128.4 | +0.0 | +0.00 |
| 1.000 | width | 441.4 | 442.0 | +0.5 | +0.12 |
| 1.000 | M3 margin | 52.0 | 52.0 | +0.0 | +0.04 |
| 1.200 | stage delay | 98.6 | 98.8 | +0.2 | +0.18 |
| 1.200 | width | 421.2 | 421.8 | +0.6 | +0.15 |
| 1.200 | M3 margin | 51.4 | 51.3 | -0.1 | -0.12 |
| 1.800 | stage delay | 88.5 | 88.8 | +0.3 | +0.32 |
| 1.800 | width | 415.5 | 416.0 | +0.4 | +0.10 |
| 1.800 | M3 margin | 51.1 | 51.1 | -0.0 | -0.02 |

| figure | largest difference (ps) | at VCN (V) | largest difference (%) | at VCN (V) |
|---|---|---|---|---|
| stage delay | +0.3 | 1.800 | +0.32 | 1.800 |
| width | +0.6 | 1.200 | +0.15 | 1.200 |
| M3 margin | -0.1 | 1.200 | -0.12 | 1.200 |

### Hold bench

The setting is `tran 10p 20.2n 0 20p` with `.options rshunt=1e12` and the reference `tran 2p 20.2n 0 2p` with `.options rshunt=1e12` and `.options reltol=1e-4`. Both figures are a share of the supply, so their differences are in points.

| case | VCN (V) | stop (ps) | outb_final_pct reference | outb_final_pct setting | difference (points) | out_peak_pct reference | out_peak_pct setting | difference (points) |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.80 | 20 | 99.915 | 99.915 | -0.000 | 0.595 | 0.538 | -0.058 |
| 2 | 0.80 | 40 | 99.885 | 99.884 | -0.001 | 2.698 | 2.832 | +0.134 |
| 3 | 0.80 | 60 | 99.863 | 99.863 | -0.001 | 8.820 | 9.088 | +0.268 |
| 4 | 0.80 | 80 | 99.845 | 99.845 | -0.000 | 19.364 | 19.784 | +0.421 |
| 5 | 1.00 | 20 | 99.907 | 99.906 | -0.001 | 0.537 | 0.488 | -0.049 |
| 6 | 1.00 | 40 | 99.839 | 99.837 | -0.001 | 17.370 | 18.394 | +1.024 |
| 7 | 1.00 | 60 | 99.962 | 99.962 | +0.000 | 75.269 | 76.076 | +0.807 |
| 8 | 1.00 | 80 | 99.962 | 99.962 | +0.000 | 97.903 | 98.054 | +0.151 |
| 9 | 1.20 | 20 | 99.903 | 99.902 | -0.001 | 0.509 | 0.511 | +0.002 |
| 10 | 1.20 | 40 | 99.960 | 99.960 | +0.000 | 63.707 | 64.988 | +1.281 |
| 11 | 1.20 | 60 | 99.962 | 99.962 | -0.000 | 100.995 | 100.615 | -0.380 |
| 12 | 1.20 | 80 | 99.963 | 99.963 | -0.000 | 103.138 | 102.847 | -0.291 |

| figure | largest difference (points) | at VCN (V) | stop (ps) |
|---|---|---|---|
| outb_final_pct | -0.001 | 1.00 | 40 |
| out_peak_pct | +1.281 | 1.20 | 40 |

### CPU time at tt

| bench | setting (s) | reference (s) | reference / setting |
|---|---|---|---|
| cell | 59 | 222 | 3.8 |
| hold | 17 | 99 | 5.9 |
