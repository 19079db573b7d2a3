# Cell bench on SKY130

Four extracted `pwscdc` cells in a chain, fed by the extracted `spg`, at five VCN points. The stage delay is half the time from the rise of cell 1 to the rise of cell 3, at half the supply. Widths are the area under the pulse of cell 3 and of the SPG divided by the supply, taken from the trigger to the end of the 16 ns run. VCN spans the range the loop is assumed to use, from the charge pump's lowest output of 0.75 V up to the supply, where the start switch can hold it during reset. The M3 margin is the time in cell 3 from M3 turning off to M5 turning on, positive when M3 is off first.

Made by `make cell-runs` (benches/cell.sp through `signoff sim` at each corner).

| corner | VCN (V) | stage delay (ps) | width (ps) | width / stage delay | M5 on after OUT (ps) | M3 margin (ps) | SPG width (ps) |
|---|---|---|---|---|---|---|---|
| tt | 0.750 | 498.8 | 1607 | 3.22 | 817 | 150 | 2119 |
| tt | 0.850 | 240.3 | 733 | 3.05 | 394 | 79 | 994 |
| tt | 1.000 | 138.9 | 462 | 3.33 | 254 | 61 | 685 |
| tt | 1.200 | 104.2 | 435 | 4.17 | 235 | 60 | 610 |
| tt | 1.800 | 92.9 | 428 | 4.60 | 228 | 59 | 582 |
| ss_cold | 0.750 | no pulse | no pulse | no pulse | no pulse | no pulse | 5017 (still high) |
| ss_cold | 0.850 | 730.9 | 1740 | 2.38 | 982 | 176 | 1818 |
| ss_cold | 1.000 | 238.6 | 705 | 2.95 | 400 | 113 | 1087 |
| ss_cold | 1.200 | 152.8 | 666 | 4.36 | 358 | 112 | 999 |
| ss_cold | 1.620 | 137.5 | 664 | 4.83 | 350 | 112 | 970 |
| ss_hot | 0.750 | 457.1 | 1560 | 3.41 | 810 | 152 | 1927 |
| ss_hot | 0.850 | 276.1 | 861 | 3.12 | 470 | 91 | 1196 |
| ss_hot | 1.000 | 183.2 | 652 | 3.56 | 363 | 81 | 948 |
| ss_hot | 1.200 | 152.8 | 626 | 4.10 | 344 | 79 | 882 |
| ss_hot | 1.620 | 141.4 | 614 | 4.34 | 335 | 78 | 850 |
| ff_cold | 0.750 | 437.4 | 1352 | 3.09 | 680 | 120 | 2400 |
| ff_cold | 0.850 | 185.9 | 556 | 2.99 | 295 | 60 | 877 |
| ff_cold | 1.000 | 102.9 | 336 | 3.26 | 179 | 43 | 523 |
| ff_cold | 1.200 | 75.3 | 306 | 4.06 | 163 | 41 | 448 |
| ff_cold | 1.980 | 65.6 | 302 | 4.60 | 158 | 41 | 424 |
| ff_hot | 0.750 | 192.4 | 770 | 4.00 | 387 | 65 | 1113 |
| ff_hot | 0.850 | 135.2 | 473 | 3.50 | 247 | 40 | 702 |
| ff_hot | 1.000 | 97.0 | 359 | 3.70 | 190 | 31 | 529 |
| ff_hot | 1.200 | 80.0 | 339 | 4.24 | 179 | 31 | 467 |
| ff_hot | 1.980 | 72.0 | 330 | 4.58 | 173 | 29 | 437 |

## At the stage delay target

Interpolated linearly in VCN to 156.25 ps. The floor is a stage delay plus the time from the rise of OUT to M5 turning on.

| corner | VCN (V) | width (ps) | width / stage delay | floor (ps) | SPG width / width | result |
|---|---|---|---|---|---|---|
| tt | 0.974 | 509 | 3.26 | 434 | 1.45 | miss |
| ss_cold | 1.192 | 668 | 4.27 | 516 | 1.50 | miss |
| ss_hot | 1.178 | 629 | 4.03 | 502 | 1.41 | miss |
| ff_cold | 0.904 | 478 | 3.06 | 410 | 1.57 | miss |
| ff_hot | 0.813 | 582 | 3.73 | 454 | 1.47 | miss |

## Tuning range

The range must reach 132.8 ps and 179.7 ps (the target less and more 15%) at every corner. The fast end is the chain with VCN at the supply, the slow end the slowest chain that still carries the pulse.

| corner | at the supply (ps) | slowest carried (ps) | misses |
|---|---|---|---|
| tt | 92.9 | 498.8 | pulse width at lock is 3.26 stage delays |
| ss_cold | 137.5 | 730.9 | stage delay at the supply 137.5 ps is above 132.8 ps; the SPG pulse did not end within the run at VCN 0.750 V; pulse width at lock is 4.27 stage delays |
| ss_hot | 141.4 | 457.1 | stage delay at the supply 141.4 ps is above 132.8 ps; pulse width at lock is 4.03 stage delays |
| ff_cold | 65.6 | 437.4 | pulse width at lock is 3.06 stage delays |
| ff_hot | 72.0 | 192.4 | pulse width at lock is 3.73 stage delays |

## Cost

Each corner simulates 16 ns of 985 transistors on one thread with `tran 10p 16n 0 10p` at the default tolerances. The CPU time is the user and system time of `signoff sim` and the programs it starts, so it includes the extraction that `signoff sim` runs first and the model set-up. The five corners and the three runs of the next section ran at once on this machine. The hold bench runs only at tt here, so it has no row in this table, and its CPU time is given below.

| corner | wall time (s) | CPU time (s) | ms of CPU per transistor per simulated ns |
|---|---|---|---|
| tt | 76 | 76 | 4.80 |
| ss_cold | 76 | 76 | 4.80 |
| ss_hot | 67 | 67 | 4.24 |
| ff_cold | 81 | 81 | 5.14 |
| ff_hot | 82 | 81 | 5.16 |

## Step and tolerance

Both benches were set against a run of the same deck at tt with a 2 ps step and a tighter tolerance, the reference below. Each difference is the setting less the reference, and the percentage is of the reference.

### Cell bench

The setting is `tran 10p 16n 0 10p` at the default tolerances, the tt rows above. The reference is `tran 2p 16n 0 2p` with `.options reltol=1e-4`.

| VCN (V) | figure | reference (ps) | setting (ps) | difference (ps) | difference (%) |
|---|---|---|---|---|---|
| 0.750 | stage delay | 498.8 | 498.8 | -0.0 | -0.01 |
| 0.750 | width | 1607.5 | 1607.5 | -0.1 | -0.00 |
| 0.750 | M3 margin | 149.8 | 149.8 | -0.0 | -0.01 |
| 0.850 | stage delay | 240.4 | 240.3 | -0.1 | -0.02 |
| 0.850 | width | 732.2 | 732.6 | +0.4 | +0.05 |
| 0.850 | M3 margin | 78.9 | 78.8 | -0.0 | -0.05 |
| 1.000 | stage delay | 138.9 | 138.9 | -0.0 | -0.01 |
| 1.000 | width | 462.1 | 462.5 | +0.4 | +0.09 |
| 1.000 | M3 margin | 60.8 | 60.8 | +0.0 | +0.07 |
| 1.200 | stage delay | 104.1 | 104.2 | +0.2 | +0.17 |
| 1.200 | width | 434.3 | 434.8 | +0.5 | +0.11 |
| 1.200 | M3 margin | 59.7 | 59.7 | -0.0 | -0.05 |
| 1.800 | stage delay | 92.6 | 92.9 | +0.3 | +0.29 |
| 1.800 | width | 427.2 | 427.7 | +0.5 | +0.12 |
| 1.800 | M3 margin | 59.1 | 58.8 | -0.3 | -0.54 |

| figure | largest difference (ps) | at VCN (V) | largest difference (%) | at VCN (V) |
|---|---|---|---|---|
| stage delay | +0.3 | 1.800 | +0.29 | 1.800 |
| width | +0.5 | 1.800 | +0.12 | 1.800 |
| M3 margin | -0.3 | 1.800 | -0.54 | 1.800 |

### Hold bench

The setting is `tran 10p 20.2n 0 20p` at the default tolerances and the reference `tran 2p 20.2n 0 2p` with `.options reltol=1e-4`. Both figures are a share of the supply, so their differences are in points.

| case | VCN (V) | stop (ps) | outb_final_pct reference | outb_final_pct setting | difference (points) | out_peak_pct reference | out_peak_pct setting | difference (points) |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.80 | 20 | 99.937 | 99.937 | -0.000 | 0.355 | 0.315 | -0.040 |
| 2 | 0.80 | 40 | 99.913 | 99.913 | -0.001 | 1.640 | 1.722 | +0.082 |
| 3 | 0.80 | 60 | 99.897 | 99.897 | -0.000 | 5.681 | 5.822 | +0.141 |
| 4 | 0.80 | 80 | 99.885 | 99.885 | -0.000 | 12.204 | 12.440 | +0.236 |
| 5 | 1.00 | 20 | 99.932 | 99.931 | -0.000 | 0.313 | 0.279 | -0.034 |
| 6 | 1.00 | 40 | 99.886 | 99.885 | -0.001 | 7.499 | 7.918 | +0.419 |
| 7 | 1.00 | 60 | 99.806 | 99.797 | -0.008 | 58.154 | 59.567 | +1.414 |
| 8 | 1.00 | 80 | 99.972 | 99.972 | -0.000 | 94.338 | 94.570 | +0.232 |
| 9 | 1.20 | 20 | 99.929 | 99.928 | -0.001 | 0.292 | 0.260 | -0.031 |
| 10 | 1.20 | 40 | 99.843 | 99.841 | -0.001 | 42.945 | 44.300 | +1.355 |
| 11 | 1.20 | 60 | 99.972 | 99.972 | -0.000 | 99.487 | 99.041 | -0.446 |
| 12 | 1.20 | 80 | 99.973 | 99.973 | +0.000 | 102.743 | 102.442 | -0.301 |

| figure | largest difference (points) | at VCN (V) | stop (ps) |
|---|---|---|---|
| outb_final_pct | -0.008 | 1.00 | 60 |
| out_peak_pct | +1.414 | 1.00 | 60 |

### CPU time at tt

| bench | setting (s) | reference (s) | reference / setting |
|---|---|---|---|
| cell | 76 | 282 | 3.7 |
| hold | 25 | 137 | 5.6 |
