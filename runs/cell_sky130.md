# Cell bench on SKY130

Four extracted `pwscdc` cells in a chain, fed by the extracted `spg`, at five VCN points. The stage delay is half the time from the rise of cell 1 to the rise of cell 3, at half the supply. Widths are the area under the pulse of cell 3 and of the SPG divided by the supply, taken from the trigger to the end of the 16 ns run. VCN spans the range the loop is assumed to use, from the charge pump's lowest output of 0.75 V up to the supply, where the start switch can hold it during reset. The M3 margin is the time in cell 3 from M3 turning off to M5 turning on, positive when M3 is off first. The charge is what the chain's four cells draw from their own supply over the pulse, less their idle current, per stage event, at the corner's own supply (the row cell_charge holds it at 1.8 V).

Made by `make cell-runs` (benches/cell.sp through `signoff sim` at each corner).

| corner | VCN (V) | stage delay (ps) | width (ps) | width / stage delay | M5 on after OUT (ps) | M3 margin (ps) | charge (fC) | SPG width (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.750 | 480.5 | 1339 | 2.79 | 558 | 130 | 120 | 2588 |
| tt | 0.850 | 222.2 | 658 | 2.96 | 319 | 83 | 124 | 1087 |
| tt | 1.000 | 126.8 | 478 | 3.77 | 254 | 79 | 130 | 716 |
| tt | 1.200 | 97.9 | 456 | 4.66 | 244 | 79 | 132 | 633 |
| tt | 1.800 | 88.3 | 449 | 5.08 | 240 | 79 | 133 | 605 |
| ss_cold | 0.750 | no pulse | no pulse | no pulse | no pulse | no pulse | no pulse | 5135 (still high) |
| ss_cold | 0.850 | 574.0 | 1377 | 2.40 | 647 | 196 | 106 | 1931 |
| ss_cold | 1.000 | 203.9 | 737 | 3.61 | 412 | 181 | 112 | 1123 |
| ss_cold | 1.200 | 140.3 | 708 | 5.05 | 394 | 182 | 116 | 1029 |
| ss_cold | 1.620 | 127.9 | 704 | 5.50 | 389 | 182 | 116 | 1003 |
| ss_hot | 0.750 | 406.9 | 1360 | 3.34 | 609 | 159 | 109 | 2147 |
| ss_hot | 0.850 | 240.8 | 842 | 3.50 | 430 | 127 | 114 | 1260 |
| ss_hot | 1.000 | 162.2 | 696 | 4.29 | 382 | 125 | 117 | 977 |
| ss_hot | 1.200 | 139.2 | 674 | 4.84 | 371 | 125 | 119 | 911 |
| ss_hot | 1.620 | 129.9 | 663 | 5.11 | 366 | 124 | 119 | 882 |
| ff_cold | 0.750 | 438.8 | 1125 | 2.56 | 466 | 91 | 135 | 3229 |
| ff_cold | 0.850 | 179.4 | 500 | 2.79 | 235 | 50 | 136 | 1010 |
| ff_cold | 1.000 | 96.2 | 346 | 3.59 | 174 | 44 | 144 | 556 |
| ff_cold | 1.200 | 71.1 | 323 | 4.54 | 165 | 45 | 146 | 467 |
| ff_cold | 1.980 | 62.8 | 319 | 5.08 | 162 | 44 | 147 | 441 |
| ff_hot | 0.750 | 189.6 | 673 | 3.55 | 284 | 41 | 146 | 1333 |
| ff_hot | 0.850 | 128.8 | 443 | 3.44 | 208 | 28 | 146 | 772 |
| ff_hot | 1.000 | 91.4 | 366 | 4.01 | 182 | 26 | 151 | 557 |
| ff_hot | 1.200 | 76.8 | 350 | 4.56 | 176 | 25 | 153 | 486 |
| ff_hot | 1.980 | 69.9 | 342 | 4.90 | 172 | 25 | 153 | 454 |

## At the stage delay target

Interpolated linearly in VCN to 156.25 ps. The floor is a stage delay plus the time from the rise of OUT to M5 turning on.

| corner | VCN (V) | width (ps) | width / stage delay | floor (ps) | SPG width / width | charge (fC) | result |
|---|---|---|---|---|---|---|---|
| tt | 0.954 | 534 | 3.42 | 431 | 1.56 | 128 | miss |
| ss_cold | 1.150 | 715 | 4.58 | 555 | 1.47 | 115 | miss |
| ss_hot | 1.052 | 691 | 4.42 | 535 | 1.39 | 118 | miss |
| ff_cold | 0.892 | 457 | 2.93 | 374 | 1.93 | 138 | pass |
| ff_hot | 0.805 | 547 | 3.50 | 399 | 1.88 | 146 | miss |

## Tuning range

The range must reach 132.8 ps and 179.7 ps (the target less and more 15%) at every corner. The fast end is the chain with VCN at the supply, the slow end the slowest chain that still carries the pulse.

| corner | at the supply (ps) | slowest carried (ps) | misses |
|---|---|---|---|
| tt | 88.3 | 480.5 | pulse width at lock is 3.42 stage delays |
| ss_cold | 127.9 | 574.0 | the SPG pulse did not end within the run at VCN 0.750 V; pulse width at lock is 4.58 stage delays |
| ss_hot | 129.9 | 406.9 | pulse width at lock is 4.42 stage delays |
| ff_cold | 62.8 | 438.8 | none |
| ff_hot | 69.9 | 189.6 | pulse width at lock is 3.50 stage delays |

## Cost

Each corner simulates 16 ns of 710 transistors on one thread with `tran 10p 16n 0 10p` at the default tolerances. The CPU time is the user and system time of `signoff sim` and the programs it starts, so it includes the extraction that `signoff sim` runs first and the model set-up. The five corners and the three runs of the next section ran at once on this machine. The hold bench runs only at tt here, so it has no row in this table, and its CPU time is given below.

| corner | wall time (s) | CPU time (s) | ms of CPU per transistor per simulated ns |
|---|---|---|---|
| tt | 52 | 52 | 4.57 |
| ss_cold | 59 | 59 | 5.17 |
| ss_hot | 51 | 51 | 4.46 |
| ff_cold | 54 | 54 | 4.73 |
| ff_hot | 52 | 52 | 4.55 |

## Step and tolerance

Both benches were set against a run of the same deck at tt with a 2 ps step and a tighter tolerance, the reference below. Each difference is the setting less the reference, and the percentage is of the reference.

### Cell bench

The setting is `tran 10p 16n 0 10p` at the default tolerances, the tt rows above. The reference is `tran 2p 16n 0 2p` with `.options reltol=1e-4`.

| VCN (V) | figure | reference (ps) | setting (ps) | difference (ps) | difference (%) |
|---|---|---|---|---|---|
| 0.750 | stage delay | 480.5 | 480.5 | -0.0 | -0.00 |
| 0.750 | width | 1338.6 | 1338.7 | +0.1 | +0.01 |
| 0.750 | M3 margin | 129.6 | 129.6 | +0.0 | +0.03 |
| 0.850 | stage delay | 222.3 | 222.2 | -0.1 | -0.03 |
| 0.850 | width | 657.6 | 658.0 | +0.4 | +0.05 |
| 0.850 | M3 margin | 83.2 | 83.1 | -0.1 | -0.11 |
| 1.000 | stage delay | 126.8 | 126.8 | +0.0 | +0.02 |
| 1.000 | width | 478.0 | 478.4 | +0.4 | +0.09 |
| 1.000 | M3 margin | 79.0 | 79.1 | +0.1 | +0.08 |
| 1.200 | stage delay | 97.7 | 97.9 | +0.2 | +0.20 |
| 1.200 | width | 455.9 | 456.3 | +0.4 | +0.08 |
| 1.200 | M3 margin | 79.2 | 79.2 | +0.0 | +0.01 |
| 1.800 | stage delay | 88.0 | 88.3 | +0.3 | +0.34 |
| 1.800 | width | 448.8 | 449.1 | +0.4 | +0.08 |
| 1.800 | M3 margin | 79.2 | 79.2 | +0.0 | +0.05 |

| figure | largest difference (ps) | at VCN (V) | largest difference (%) | at VCN (V) |
|---|---|---|---|---|
| stage delay | +0.3 | 1.800 | +0.34 | 1.800 |
| width | +0.4 | 1.000 | +0.09 | 1.000 |
| M3 margin | -0.1 | 0.850 | -0.11 | 0.850 |

### Hold bench

The setting is `tran 10p 20.2n 0 20p` with `.options rshunt=1e12` and the reference `tran 2p 20.2n 0 2p` with `.options rshunt=1e12` and `.options reltol=1e-4`. Both figures are a share of the supply, so their differences are in points.

| case | VCN (V) | stop (ps) | outb_final_pct reference | outb_final_pct setting | difference (points) | out_peak_pct reference | out_peak_pct setting | difference (points) |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.80 | 20 | 99.841 | 99.841 | -0.000 | 0.608 | 0.547 | -0.061 |
| 2 | 0.80 | 40 | 99.796 | 99.795 | -0.001 | 2.724 | 2.837 | +0.113 |
| 3 | 0.80 | 60 | 99.764 | 99.763 | -0.001 | 6.925 | 7.103 | +0.178 |
| 4 | 0.80 | 80 | 99.738 | 99.737 | -0.001 | 13.676 | 13.978 | +0.302 |
| 5 | 1.00 | 20 | 99.824 | 99.823 | -0.001 | 0.810 | 0.860 | +0.050 |
| 6 | 1.00 | 40 | 99.715 | 99.713 | -0.002 | 18.531 | 19.394 | +0.863 |
| 7 | 1.00 | 60 | 99.948 | 99.948 | +0.000 | 73.715 | 74.897 | +1.182 |
| 8 | 1.00 | 80 | 99.949 | 99.949 | +0.000 | 99.748 | 99.554 | -0.194 |
| 9 | 1.20 | 20 | 99.816 | 99.814 | -0.002 | 1.100 | 1.186 | +0.086 |
| 10 | 1.20 | 40 | 99.947 | 99.947 | +0.000 | 62.337 | 63.735 | +1.398 |
| 11 | 1.20 | 60 | 99.948 | 99.948 | +0.000 | 101.489 | 101.015 | -0.474 |
| 12 | 1.20 | 80 | 99.949 | 99.949 | +0.000 | 102.923 | 102.697 | -0.226 |

| figure | largest difference (points) | at VCN (V) | stop (ps) |
|---|---|---|---|
| outb_final_pct | -0.002 | 1.00 | 40 |
| out_peak_pct | +1.398 | 1.20 | 40 |

### CPU time at tt

| bench | setting (s) | reference (s) | reference / setting |
|---|---|---|---|
| cell | 52 | 196 | 3.8 |
| hold | 17 | 89 | 5.4 |

## Before and after

Before is the cell as of commit 6ee1fe3 (1 um fingers in a 6 um tile, M3 3 um, a 0.42/3 um keeper), run with today's cell bench. After is the cell of design/sky130.toml as this report was made: the fastest stage and the CPU time from the corner runs above, the charge from the cell bench with the supply at 1.8 V at every corner (`make cell-charge`), and wiring and area from the last `signoff run`. CPU times depend on how many runs shared the machine.

| figure | before | after | change (%) |
|---|---|---|---|
| wiring of pwscdc, signoff pex (fF) | 41.2 | 36.7 | -11.1 |
| extracted devices of pwscdc | 43 | 30 | -30.2 |
| area of pwscdc, signoff lvs (um2) | 151.5 | 127.5 | -15.9 |
| fastest stage, VCN at the supply, tt (ps) | 92.9 | 88.3 | -4.9 |
| fastest stage, VCN at the supply, ss_cold (ps) | 137.5 | 127.9 | -7.0 |
| fastest stage, VCN at the supply, ss_hot (ps) | 141.4 | 129.9 | -8.2 |
| fastest stage, VCN at the supply, ff_cold (ps) | 65.6 | 62.8 | -4.2 |
| fastest stage, VCN at the supply, ff_hot (ps) | 72.0 | 69.9 | -2.9 |
| charge per stage event at lock, 1.8 V, tt (fC) | 154.2 | 128.3 | -16.8 |
| charge per stage event at lock, 1.8 V, ss_cold (fC) | 154.2 | 127.3 | -17.4 |
| charge per stage event at lock, 1.8 V, ss_hot (fC) | 159.4 | 131.3 | -17.6 |
| charge per stage event at lock, 1.8 V, ff_cold (fC) | 150.7 | 125.8 | -16.5 |
| charge per stage event at lock, 1.8 V, ff_hot (fC) | 159.1 | 131.1 | -17.6 |
| CPU time of the cell bench, tt (s) | 86 | 52 | -39.5 |
| CPU time of the cell bench, ss_cold (s) | 87 | 59 | -32.7 |
| CPU time of the cell bench, ss_hot (s) | 77 | 51 | -34.5 |
| CPU time of the cell bench, ff_cold (s) | 86 | 54 | -37.3 |
| CPU time of the cell bench, ff_hot (s) | 89 | 52 | -41.9 |
