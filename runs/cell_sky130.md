# Cell bench on SKY130

Four extracted `pwscdc` cells in a chain, fed by the extracted `spg`, at 6 VCN points. The stage delay is half the time from the rise of cell 1 to the rise of cell 3, at half the supply. Widths are the area under the pulse of cell 3 and of the SPG divided by the supply, taken from the trigger to the end of the 16 ns run. VCN spans the range the loop can use, from the charge pump's floor of 0.16 V up to the supply, where the start switch can hold it during reset. The M3 margin is the time in cell 3 from M3 turning off to M5 turning on, positive when M3 is off first. The charge is what the chain's four cells draw from their own supply over the pulse, less their idle current, per stage event, at the corner's own supply (the row cell_charge holds it at 1.8 V).

Made by `make cell-runs` (benches/cell.sp through `signoff sim` at each corner).

| corner | VCN (V) | stage delay (ps) | width (ps) | width / stage delay | M5 on after OUT (ps) | M3 margin (ps) | charge (fC) | SPG width (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.160 | no pulse | no pulse | no pulse | no pulse | no pulse | no pulse | 6502 (still high) |
| tt | 0.750 | 464.9 | 1343 | 2.89 | 557 | 129 | 118 | 2590 |
| tt | 0.850 | 217.7 | 661 | 3.03 | 319 | 81 | 123 | 1088 |
| tt | 1.000 | 125.5 | 479 | 3.81 | 254 | 77 | 128 | 716 |
| tt | 1.200 | 97.6 | 456 | 4.67 | 244 | 77 | 130 | 633 |
| tt | 1.800 | 88.5 | 449 | 5.08 | 240 | 77 | 131 | 605 |
| ss_cold | 0.160 | no pulse | no pulse | no pulse | no pulse | no pulse | no pulse | 6594 (still high) |
| ss_cold | 0.750 | no pulse | no pulse | no pulse | no pulse | no pulse | no pulse | 5146 (still high) |
| ss_cold | 0.850 | 554.9 | 1382 | 2.49 | 646 | 194 | 105 | 1933 |
| ss_cold | 1.000 | 201.1 | 738 | 3.67 | 412 | 180 | 111 | 1123 |
| ss_cold | 1.200 | 140.0 | 708 | 5.06 | 394 | 180 | 114 | 1029 |
| ss_cold | 1.620 | 128.1 | 703 | 5.49 | 389 | 180 | 115 | 1003 |
| ss_hot | 0.160 | no pulse | no pulse | no pulse | no pulse | no pulse | no pulse | 5022 (still high) |
| ss_hot | 0.750 | 395.7 | 1359 | 3.44 | 608 | 156 | 108 | 2148 |
| ss_hot | 0.850 | 236.8 | 845 | 3.57 | 429 | 124 | 113 | 1261 |
| ss_hot | 1.000 | 161.0 | 697 | 4.33 | 382 | 122 | 116 | 977 |
| ss_hot | 1.200 | 138.9 | 674 | 4.85 | 371 | 121 | 117 | 911 |
| ss_hot | 1.620 | 130.0 | 663 | 5.10 | 366 | 121 | 117 | 882 |
| ff_cold | 0.160 | no pulse | no pulse | no pulse | no pulse | no pulse | no pulse | 6510 (still high) |
| ff_cold | 0.750 | 424.2 | 1132 | 2.67 | 466 | 90 | 133 | 3231 |
| ff_cold | 0.850 | 175.7 | 502 | 2.86 | 235 | 49 | 134 | 1010 |
| ff_cold | 1.000 | 95.2 | 346 | 3.64 | 174 | 43 | 142 | 556 |
| ff_cold | 1.200 | 70.8 | 323 | 4.56 | 165 | 43 | 144 | 467 |
| ff_cold | 1.980 | 62.9 | 319 | 5.07 | 162 | 43 | 145 | 441 |
| ff_hot | 0.160 | no pulse | no pulse | no pulse | no pulse | no pulse | no pulse | 6147 (still high) |
| ff_hot | 0.750 | 185.6 | 675 | 3.64 | 284 | 39 | 143 | 1334 |
| ff_hot | 0.850 | 126.9 | 444 | 3.50 | 208 | 26 | 144 | 772 |
| ff_hot | 1.000 | 90.7 | 367 | 4.04 | 182 | 24 | 149 | 557 |
| ff_hot | 1.200 | 76.6 | 350 | 4.58 | 176 | 24 | 150 | 486 |
| ff_hot | 1.980 | 70.0 | 342 | 4.89 | 172 | 23 | 151 | 454 |

## At the stage delay target

Interpolated linearly in VCN to 156.25 ps. The floor is a stage delay plus the time from the rise of OUT to M5 turning on.

| corner | VCN (V) | width (ps) | width / stage delay | floor (ps) | SPG width / width | charge (fC) |
|---|---|---|---|---|---|---|
| tt | 0.950 | 539 | 3.45 | 432 | 1.56 | 126 |
| ss_cold | 1.147 | 716 | 4.58 | 555 | 1.47 | 113 |
| ss_hot | 1.043 | 692 | 4.43 | 536 | 1.39 | 116 |
| ff_cold | 0.886 | 465 | 2.97 | 377 | 1.94 | 136 |
| ff_hot | 0.800 | 560 | 3.58 | 403 | 1.88 | 144 |

## Tuning range

The fast end is the chain with VCN at the supply, the slow end the slowest chain that still carries the pulse (rows cell_range_fast and cell_range_slow).

| corner | at the supply (ps) | slowest carried (ps) |
|---|---|---|
| tt | 88.5 | 464.9 |
| ss_cold | 128.1 | 554.9 |
| ss_hot | 130.0 | 395.7 |
| ff_cold | 62.9 | 424.2 |
| ff_hot | 70.0 | 185.6 |

## Cost

Each corner simulates 16 ns of 852 transistors on one thread with `tran 10p 16n 0 10p` at the default tolerances. The CPU time is the user and system time of `signoff sim` and the programs it starts, so it includes the extraction that `signoff sim` runs first and the model set-up. The five corners and the three runs of the next section ran at once on this machine. The hold bench runs only at tt here, so it has no row in this table, and its CPU time is given below.

| corner | wall time (s) | CPU time (s) | ms of CPU per transistor per simulated ns |
|---|---|---|---|
| tt | 24 | 24 | 1.73 |
| ss_cold | 23 | 23 | 1.70 |
| ss_hot | 24 | 24 | 1.73 |
| ff_cold | 27 | 27 | 1.99 |
| ff_hot | 27 | 27 | 1.96 |

## Step and tolerance

Both benches were set against a run of the same deck at tt with a 2 ps step and a tighter tolerance, the reference below. Each difference is the setting less the reference, and the percentage is of the reference.

### Cell bench

The setting is `tran 10p 16n 0 10p` at the default tolerances, the tt rows above. The reference is `tran 2p 16n 0 2p` with `.options reltol=1e-4`.

| VCN (V) | figure | reference (ps) | setting (ps) | difference (ps) | difference (%) |
|---|---|---|---|---|---|
| 0.160 | stage delay | no pulse | no pulse |  |  |
| 0.160 | width | no pulse | no pulse |  |  |
| 0.160 | M3 margin | no pulse | no pulse |  |  |
| 0.750 | stage delay | 464.9 | 464.9 | -0.0 | -0.01 |
| 0.750 | width | 1342.7 | 1342.7 | +0.0 | +0.00 |
| 0.750 | M3 margin | 128.4 | 128.6 | +0.1 | +0.11 |
| 0.850 | stage delay | 217.8 | 217.7 | -0.1 | -0.03 |
| 0.850 | width | 660.3 | 660.7 | +0.4 | +0.07 |
| 0.850 | M3 margin | 81.5 | 81.4 | -0.1 | -0.12 |
| 1.000 | stage delay | 125.5 | 125.5 | +0.0 | +0.02 |
| 1.000 | width | 478.5 | 478.9 | +0.4 | +0.09 |
| 1.000 | M3 margin | 77.2 | 77.2 | -0.0 | -0.01 |
| 1.200 | stage delay | 97.4 | 97.6 | +0.2 | +0.22 |
| 1.200 | width | 455.9 | 456.3 | +0.4 | +0.09 |
| 1.200 | M3 margin | 77.3 | 77.3 | +0.0 | +0.01 |
| 1.800 | stage delay | 88.2 | 88.5 | +0.3 | +0.34 |
| 1.800 | width | 448.5 | 449.0 | +0.5 | +0.10 |
| 1.800 | M3 margin | 77.3 | 77.2 | -0.0 | -0.04 |

| figure | largest difference (ps) | at VCN (V) | largest difference (%) | at VCN (V) |
|---|---|---|---|---|
| stage delay | +0.3 | 1.800 | +0.34 | 1.800 |
| width | +0.5 | 1.800 | +0.10 | 1.800 |
| M3 margin | +0.1 | 0.750 | -0.12 | 0.850 |

### Hold bench

The setting is `tran 10p 20.2n 0 20p` with `.options rshunt=1e12` and the reference `tran 2p 20.2n 0 2p` with `.options rshunt=1e12` and `.options reltol=1e-4`. Both figures are a share of the supply, so their differences are in points.

| case | VCN (V) | stop (ps) | outb_final_pct reference | outb_final_pct setting | difference (points) | out_peak_pct reference | out_peak_pct setting | difference (points) |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.80 | 20 | 99.841 | 99.840 | -0.000 | 0.608 | 0.547 | -0.061 |
| 2 | 0.80 | 40 | 99.794 | 99.793 | -0.001 | 2.876 | 2.996 | +0.120 |
| 3 | 0.80 | 60 | 99.761 | 99.761 | -0.001 | 7.443 | 7.639 | +0.196 |
| 4 | 0.80 | 80 | 99.734 | 99.733 | -0.001 | 15.069 | 15.407 | +0.338 |
| 5 | 1.00 | 20 | 99.823 | 99.822 | -0.001 | 0.827 | 0.879 | +0.052 |
| 6 | 1.00 | 40 | 99.712 | 99.710 | -0.002 | 19.840 | 20.745 | +0.905 |
| 7 | 1.00 | 60 | 99.948 | 99.948 | +0.000 | 76.771 | 77.812 | +1.040 |
| 8 | 1.00 | 80 | 99.949 | 99.949 | +0.000 | 99.953 | 99.763 | -0.190 |
| 9 | 1.20 | 20 | 99.816 | 99.814 | -0.002 | 1.111 | 1.199 | +0.087 |
| 10 | 1.20 | 40 | 99.947 | 99.947 | +0.000 | 63.388 | 64.820 | +1.432 |
| 11 | 1.20 | 60 | 99.948 | 99.948 | +0.000 | 101.525 | 101.061 | -0.465 |
| 12 | 1.20 | 80 | 99.949 | 99.949 | +0.000 | 102.935 | 102.709 | -0.226 |

| figure | largest difference (points) | at VCN (V) | stop (ps) |
|---|---|---|---|
| outb_final_pct | -0.002 | 1.00 | 40 |
| out_peak_pct | +1.432 | 1.20 | 40 |

### CPU time at tt

| bench | setting (s) | reference (s) | reference / setting |
|---|---|---|---|
| cell | 24 | 64 | 2.7 |
| hold | 5 | 25 | 4.5 |

## Before and after

Before is the cell as of commit 6ee1fe3 (1 um fingers in a 6 um tile, M3 3 um, a 0.42/3 um keeper), run with today's cell bench. After is the cell of design/sky130.toml as this report was made: the fastest stage and the CPU time from the corner runs above, the charge from the cell bench with the supply at 1.8 V at every corner (the runs of row cell_charge), and wiring and area from the same `signoff run`. CPU times depend on how many runs shared the machine.

| figure | before | after | change (%) |
|---|---|---|---|
| wiring of pwscdc, signoff pex (fF) | 41.2 | 36.7 | -11.1 |
| extracted devices of pwscdc | 43 | 30 | -30.2 |
| area of pwscdc, signoff lvs (um2) | 151.5 | 127.5 | -15.9 |
| fastest stage, VCN at the supply, tt (ps) | 92.9 | 88.5 | -4.8 |
| fastest stage, VCN at the supply, ss_cold (ps) | 137.5 | 128.1 | -6.9 |
| fastest stage, VCN at the supply, ss_hot (ps) | 141.4 | 130.0 | -8.1 |
| fastest stage, VCN at the supply, ff_cold (ps) | 65.6 | 62.9 | -4.1 |
| fastest stage, VCN at the supply, ff_hot (ps) | 72.0 | 70.0 | -2.8 |
| charge per stage event at lock, 1.8 V, tt (fC) | 154.2 | 126.4 | -18.0 |
| charge per stage event at lock, 1.8 V, ss_cold (fC) | 154.2 | 125.5 | -18.6 |
| charge per stage event at lock, 1.8 V, ss_hot (fC) | 159.4 | 129.6 | -18.7 |
| charge per stage event at lock, 1.8 V, ff_cold (fC) | 150.7 | 124.0 | -17.7 |
| charge per stage event at lock, 1.8 V, ff_hot (fC) | 159.1 | 129.3 | -18.7 |
| CPU time of the cell bench, tt (s) | 86 | 24 | -72.5 |
| CPU time of the cell bench, ss_cold (s) | 87 | 23 | -73.4 |
| CPU time of the cell bench, ss_hot (s) | 77 | 24 | -69.4 |
| CPU time of the cell bench, ff_cold (s) | 86 | 27 | -68.4 |
| CPU time of the cell bench, ff_hot (s) | 89 | 27 | -70.0 |
