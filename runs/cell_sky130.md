# Cell bench on SKY130

Four extracted `pwscdc` cells in a chain, fed by the extracted `spg`, at five VCN points. The stage delay is half the time from the rise of cell 1 to the rise of cell 3, at half the supply. Widths are the area under the pulse of cell 3 and of the SPG divided by the supply, taken from the trigger to the end of the 16 ns run. VCN spans the range the loop is assumed to use, from the charge pump's lowest output of 0.75 V up to the supply, where the start switch can hold it during reset.

Made by `make cell-runs` (benches/cell.sp through `signoff sim` at each corner).

| corner | VCN (V) | stage delay (ps) | width (ps) | width / stage delay | M5 on after OUT (ps) | SPG width (ps) |
|---|---|---|---|---|---|---|
| tt | 0.750 | 411.0 | 2221 | 5.40 | 1099 | 2117 |
| tt | 0.850 | 218.9 | 944 | 4.31 | 499 | 991 |
| tt | 1.000 | 132.9 | 522 | 3.93 | 292 | 686 |
| tt | 1.200 | 102.0 | 457 | 4.48 | 260 | 611 |
| tt | 1.800 | 91.5 | 442 | 4.83 | 250 | 583 |
| ss_cold | 0.750 | no pulse | no pulse | no pulse | no pulse | 5020 (still high) |
| ss_cold | 0.850 | 634.3 | 2396 | 3.78 | 1307 | 1815 |
| ss_cold | 1.000 | 225.7 | 814 | 3.61 | 476 | 1081 |
| ss_cold | 1.200 | 149.4 | 705 | 4.72 | 411 | 1002 |
| ss_cold | 1.620 | 135.3 | 693 | 5.12 | 399 | 973 |
| ss_hot | 0.750 | 389.5 | 2127 | 5.46 | 1079 | 1922 |
| ss_hot | 0.850 | 253.3 | 1089 | 4.30 | 585 | 1194 |
| ss_hot | 1.000 | 175.5 | 721 | 4.11 | 418 | 950 |
| ss_hot | 1.200 | 148.9 | 668 | 4.49 | 390 | 884 |
| ss_hot | 1.620 | 138.4 | 647 | 4.67 | 378 | 852 |
| ff_cold | 0.750 | 360.8 | 1865 | 5.17 | 910 | 2401 |
| ff_cold | 0.850 | 171.0 | 714 | 4.17 | 375 | 875 |
| ff_cold | 1.000 | 99.3 | 384 | 3.86 | 209 | 524 |
| ff_cold | 1.200 | 74.1 | 320 | 4.32 | 180 | 449 |
| ff_cold | 1.980 | 65.1 | 310 | 4.77 | 173 | 425 |
| ff_hot | 0.750 | 172.8 | 1070 | 6.19 | 500 | 1112 |
| ff_hot | 0.850 | 126.5 | 609 | 4.82 | 302 | 701 |
| ff_hot | 1.000 | 93.7 | 409 | 4.37 | 212 | 531 |
| ff_hot | 1.200 | 78.6 | 362 | 4.61 | 194 | 468 |
| ff_hot | 1.980 | 71.0 | 345 | 4.85 | 186 | 437 |

## At the stage delay target

Interpolated linearly in VCN to 156.25 ps. The floor is a stage delay plus the time from the rise of OUT to M5 turning on.

| corner | VCN (V) | width (ps) | width / stage delay | floor (ps) | SPG width / width | result |
|---|---|---|---|---|---|---|
| tt | 0.959 | 637 | 4.08 | 505 | 1.21 | miss |
| ss_cold | 1.182 | 715 | 4.57 | 573 | 1.41 | miss |
| ss_hot | 1.145 | 683 | 4.37 | 554 | 1.32 | miss |
| ff_cold | 0.881 | 646 | 4.13 | 497 | 1.24 | miss |
| ff_hot | 0.786 | 906 | 5.80 | 585 | 1.07 | miss |

## Tuning range

The range must reach 132.8 ps and 179.7 ps (the target less and more 15%) at every corner, with the chain still carrying the pulse.

| corner | fastest (ps) | slowest carried (ps) | misses |
|---|---|---|---|
| tt | 91.5 | 411.0 | SPG pulse 2117 ps is not wider than the cell's 2221 ps at VCN 0.750 V; pulse width at lock is 4.08 stage delays |
| ss_cold | 135.3 | 634.3 | fastest stage delay 135.3 ps is above 132.8 ps; the SPG pulse did not end within the run at VCN 0.750 V; SPG pulse 1815 ps is not wider than the cell's 2396 ps at VCN 0.850 V; pulse width at lock is 4.57 stage delays |
| ss_hot | 138.4 | 389.5 | fastest stage delay 138.4 ps is above 132.8 ps; SPG pulse 1922 ps is not wider than the cell's 2127 ps at VCN 0.750 V; pulse width at lock is 4.37 stage delays |
| ff_cold | 65.1 | 360.8 | pulse width at lock is 4.13 stage delays |
| ff_hot | 71.0 | 172.8 | slowest stage delay 172.8 ps is below 179.7 ps; pulse width at lock is 5.80 stage delays |

## Cost

Each corner simulates 16 ns of 805 transistors on one thread at a 2 ps maximum step. The wall time includes the extraction that `signoff sim` runs first and the model set-up, and the five corners ran at once on this machine.

| corner | wall time (s) | ms per transistor per simulated ns |
|---|---|---|
| tt | 305 | 23.66 |
| ss_cold | 343 | 26.66 |
| ss_hot | 301 | 23.38 |
| ff_cold | 309 | 24.02 |
| ff_hot | 291 | 22.60 |
