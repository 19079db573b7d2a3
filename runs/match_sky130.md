# Stage-delay mismatch of the delay cell on SKY130

The sizer reports the ring-to-replica budget (Sizing the delay cell from a timing target). It estimates the sigma of one stage delay from M4's threshold mismatch alone: the slope of the stage delay against VCN at lock, times M4's sigma of threshold from the kit's Pelgrom figure. This run checks that estimate against a Monte Carlo of the extracted cells at one corner, ff_cold, where the slope is steepest.

| figure | value |
|---|---|
| corner, VCN | ff_cold (1.98 V, -40 C), 0.886 V, the lock point of the cell bench at ff_cold |
| M4 | 3.1/0.15 um, sigma of threshold 8.437 mV um / sqrt(0.465 um2) = 12.37 mV |
| samples | 32 two-stage means, from 8 chains in each of 4 runs |
| mean of the two-stage means | 143.6 ps |
| sigma of the two-stage means | 4.35 ps |
| sigma of one stage (times sqrt 2) | 6.15 ps, 4.3% of the mean |
| estimate: slope between the 0.85 and 1.0 V chains of the cell bench, 536.5 ps/V, times 12.37 mV | 6.64 ps |
| estimate less Monte Carlo | +8% |

The estimate reads 8% above the Monte Carlo, which counts every device's mismatch. It uses the chord between two chains, and the Monte Carlo mean (143.6 ps at 0.886 V) shows that the lock point interpolated between those chains reads high, so the two figures do not sit at quite the same stage delay. Both the estimate and the Monte Carlo make the budget at ff_cold 3 x 4.3% / sqrt(16) + 0.5% = 3.7%, above the 3% limit before any layout offset.

## How it was run

The deck was the ff_cold deck of the cell bench that `signoff run signoff/vernier_sky130.toml` assembled (build/signoff/vernier_sky130/spec/cell/ff_cold/run.sp), with its extracted cells. The bench part was replaced by eight chains of the SPG and four cells, all at VCN 0.886 V, and with the stage delay of each chain taken as half the time from cell 1 to cell 3 at half the supply, as in the cell bench. Both settings of MC_MM_SWITCH in the deck, the one before the cells and the one that signoff appends after the control block, were set to 1. The last setting is the one that counts: with it left at 0, all eight chains gave the same 143.1 ps. The four runs used `.option seed=1` to `seed=4`, each `ngspice -b` on one thread at `tran 10p 14n 0 10p`, and took 66 to 74 s of CPU each. The deck is not kept in the repository. signoff runs mismatch only for rows with samples, and no row of the project has them yet (novtap:study:monte_carlo in signoff/pending).
