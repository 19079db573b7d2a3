# Cell bench on SKY130

Four extracted `pwscdc` cells in a chain, fed by the extracted `spg`, at five VCN points. The stage delay is half the time from the rise of cell 1 to the rise of cell 3, at half the supply. Widths are the area under the pulse of cell 3 and of the SPG divided by the supply, taken from the trigger to the end of the 16 ns run. VCN spans the range the loop is assumed to use, from the charge pump's lowest output of 0.75 V up to the supply, where the start switch can hold it during reset.

Made by `make cell-runs` (benches/cell.sp through `signoff sim` at each corner).

| corner | VCN (V) | stage delay (ps) | width (ps) | width / stage delay | M5 on after OUT (ps) | SPG width (ps) |
|---|---|---|---|---|---|---|
| tt | 0.750 | 500.1 | 1529 | 3.06 | 758 | 2120 |
| tt | 0.850 | 240.8 | 710 | 2.95 | 370 | 994 |
| tt | 1.000 | 139.0 | 450 | 3.24 | 242 | 685 |
| tt | 1.200 | 104.1 | 425 | 4.09 | 225 | 610 |
| tt | 1.800 | 92.7 | 418 | 4.51 | 219 | 582 |
| ss_cold | 0.750 | no pulse | no pulse | no pulse | no pulse | 5017 (still high) |
| ss_cold | 0.850 | 732.4 | 1665 | 2.27 | 922 | 1820 |
| ss_cold | 1.000 | 239.0 | 681 | 2.85 | 385 | 1087 |
| ss_cold | 1.200 | 152.8 | 650 | 4.25 | 347 | 998 |
| ss_cold | 1.620 | 137.4 | 647 | 4.71 | 339 | 968 |
| ss_hot | 0.750 | 461.0 | 1490 | 3.23 | 753 | 1928 |
| ss_hot | 0.850 | 277.8 | 834 | 3.00 | 443 | 1196 |
| ss_hot | 1.000 | 183.9 | 633 | 3.44 | 346 | 946 |
| ss_hot | 1.200 | 153.2 | 611 | 3.99 | 328 | 881 |
| ss_hot | 1.620 | 141.7 | 600 | 4.24 | 320 | 850 |
| ff_cold | 0.750 | 438.4 | 1287 | 2.94 | 629 | 2401 |
| ff_cold | 0.850 | 186.2 | 540 | 2.90 | 277 | 877 |
| ff_cold | 1.000 | 103.0 | 327 | 3.18 | 171 | 522 |
| ff_cold | 1.200 | 75.1 | 299 | 3.98 | 156 | 448 |
| ff_cold | 1.980 | 65.3 | 296 | 4.53 | 152 | 424 |
| ff_hot | 0.750 | 192.7 | 740 | 3.84 | 358 | 1113 |
| ff_hot | 0.850 | 135.4 | 462 | 3.41 | 231 | 702 |
| ff_hot | 1.000 | 97.0 | 352 | 3.63 | 180 | 528 |
| ff_hot | 1.200 | 79.8 | 333 | 4.17 | 170 | 467 |
| ff_hot | 1.980 | 71.7 | 323 | 4.51 | 165 | 436 |

## At the stage delay target

Interpolated linearly in VCN to 156.25 ps. The floor is a stage delay plus the time from the rise of OUT to M5 turning on.

| corner | VCN (V) | width (ps) | width / stage delay | floor (ps) | SPG width / width | result |
|---|---|---|---|---|---|---|
| tt | 0.975 | 494 | 3.16 | 420 | 1.49 | miss |
| ss_cold | 1.192 | 651 | 4.17 | 505 | 1.54 | miss |
| ss_hot | 1.180 | 613 | 3.92 | 486 | 1.45 | miss |
| ff_cold | 0.904 | 463 | 2.97 | 395 | 1.62 | pass |
| ff_hot | 0.814 | 563 | 3.60 | 433 | 1.51 | miss |

## Tuning range

The range must reach 132.8 ps and 179.7 ps (the target less and more 15%) at every corner, with the chain still carrying the pulse.

| corner | fastest (ps) | slowest carried (ps) | misses |
|---|---|---|---|
| tt | 92.7 | 500.1 | pulse width at lock is 3.16 stage delays |
| ss_cold | 137.4 | 732.4 | fastest stage delay 137.4 ps is above 132.8 ps; the SPG pulse did not end within the run at VCN 0.750 V; pulse width at lock is 4.17 stage delays |
| ss_hot | 141.7 | 461.0 | fastest stage delay 141.7 ps is above 132.8 ps; pulse width at lock is 3.92 stage delays |
| ff_cold | 65.3 | 438.4 | none |
| ff_hot | 71.7 | 192.7 | pulse width at lock is 3.60 stage delays |

## Cost

Each corner simulates 16 ns of 925 transistors on one thread at a 2 ps maximum step. The wall time includes the extraction that `signoff sim` runs first and the model set-up, and the five corners ran at once on this machine.

| corner | wall time (s) | ms per transistor per simulated ns |
|---|---|---|
| tt | 317 | 21.43 |
| ss_cold | 360 | 24.32 |
| ss_hot | 303 | 20.50 |
| ff_cold | 317 | 21.42 |
| ff_hot | 317 | 21.45 |
