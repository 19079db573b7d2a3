# The sizer on SKY130

`novtap size targets/vernier.toml --kit sky130` on this machine, with three iterations, wrote design/sky130.toml. Every iteration ran the cell bench through `signoff sim` at ss_cold, ss_hot, ff_cold and ff_hot, on the extracted cells of its candidate. The four runs of an iteration shared the 8 cores, one ngspice thread each. The sizes are in um. Each budget is given at its worst corner, with the sizer's room in brackets. The room is 2% under the fast end, 2% over the slow end and 2 ps over constraint (5).

| iteration | M4 | M3 | INV5 NMOS | fast end (ps), at most 132.8 (130.2) | slow end (ps), at least 179.7 (183.3) | constraint (5) (ps), at least 20 (22) | constraint (8) (ps), at least 0 | ring-to-replica (%), at most 3 (2), reported | verdict |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 3.0 | 3.5 | 1.75 | 129.9 (ss_hot) | 189.6 (ff_hot) | 25.4 (ff_hot) | 112.0 (ff_hot) | 4.2 (ff_hot) | meets the held budgets with room |
| 1 | 3.1 | 3.45 | 1.2 | 129.5 (ss_hot) | 185.1 (ff_hot) | 20.6 (ff_hot) | 111.8 (ff_hot) | 4.0 (ff_hot) | (5) 1.4 ps short of its room |
| 2 | 3.1 | 3.3 | 1.4 | 130.0 (ss_hot) | 185.6 (ff_hot) | 23.5 (ff_hot) | 112.2 (ff_hot) | 4.0 (ff_hot) | meets the held budgets with room; chosen |

Iteration 0 is the kit's start sizes. Iteration 2 has the narrowest M3 and INV5's NMOS of the candidates that meet every held budget with its room, so the sizer chose it. The ring-to-replica budget is reported and not held: it misses at every iteration, and no device is sized for it yet (Sizing the delay cell from a timing target, section Ring-to-replica budget).

After iteration 0 the sizer printed the delay model's first sizes, from the wiring of that run: M4 3.25 um for the slow end at ff_hot, M3 4.2 um for the fast end at ss_cold, and INV5's NMOS 2.1 um, where the model's constraint (5) at the thresholds peaks at 15.2 ps, under the 22 ps aim. Three runs from those sizes did not converge (Sizing the delay cell from a timing target, section The delay model's first sizes).

Then it ran the chosen sizes at ff_cold and ff_hot with the supply at 1.8 V, and the tap buffer's and the SPG's benches there, and printed the supply estimate, in uA:

| term | events a period | ff_cold | ff_hot | source |
|---|---|---|---|---|
| ring | 32 | 793.8 | 827.5 | cell bench at lock |
| replica | 16 | 396.9 | 413.8 | cell bench at lock |
| dummy loads | 15 | 0.0 | 0.0 | inside the cell's charge |
| tap buffers | 33 | 158.9 | 180.8 | tap_charge bench |
| SPGs | 1 | 24.8 | 19.2 | spg_charge bench |
| gates | 1 | 2.6 | 2.6 | kit capacitance |
| pump | steady | 38.0 | 38.0 | least steered current in the plan's supply budget |
| total (mA), at most 1.3 | | 1.415 | 1.482 | |
| cell charge that the budget leaves (fC) | | 112.1 | 110.4 | |

The cell drew 124.0 fC (ff_cold) and 129.3 fC (ff_hot) a stage event at lock. The supply budget misses by 0.18 mA at ff_hot, and it is reported and not held.

The run reported 733 s of CPU for ngspice and extraction (the twelve runs, the two supply runs and the four bench runs, from `/usr/bin/time` of each `signoff sim`). `/usr/bin/time` of the whole command gave 843 s of user time, 19 s of system time and 358 s (6.0 minutes) of wall time, which adds the four layouts of `novtap views` (about 25 s each) and the model. Runs without the ring-to-replica figure and without the supply estimate chose the same sizes from the same figures. `make size-check` runs the same command in CI with `--reuse` and `--charge`, which read the runs of `signoff run` and `make cell-charge` that are of the same cells instead of running them again, and compares its file with design/sky130.toml. In the CI run of the commit before the tap buffer (clean clone, `.ci/run`), it read iteration 2 from `signoff run` and the supply runs from `make cell-charge`, and reported 343 s of CPU for ngspice and extraction.

## The chosen sizes at every corner

From `signoff run signoff/vernier_sky130.toml` on the design file that the sizer wrote. These are the project's rows. tt is not one of the sizer's corners.

| corner | fast end (ps) | slow end (ps) | constraint (5) (ps) | constraint (8) (ps) |
|---|---|---|---|---|
| tt | 88.5 | 464.9 | 77.2 | 156.2 |
| ss_cold | 128.1 | 554.9 | 179.6 | 299.8 |
| ss_hot | 130.0 | 395.7 | 121.1 | 218.7 |
| ff_cold | 62.9 | 424.2 | 43.1 | 122.4 |
| ff_hot | 70.0 | 185.6 | 23.5 | 112.2 |
| limit | at most 132.8 | at least 179.7 | at least 20 | at least 0 |

## Predicted beside simulated

The delay model (`novtap.model.predict`, with `novtap kit sky130` run again at the chosen sizes and the wiring of `signoff extract`) at the points that bound the budgets, beside the cell bench of `signoff run`.

| point | model (ps) | cell bench (ps) | model less bench (%) |
|---|---|---|---|
| fast end, ss_cold, VCN at the supply | 134.2 | 128.1 | +4.8 |
| fast end, ss_hot, VCN at the supply | 123.3 | 130.0 | -5.2 |
| slow end, ff_hot, VCN 0.75 V | 192.0 | 185.6 | +3.4 |
| slow end, ff_cold, VCN 0.75 V | 690.5 | 424.2 | +62.8 |
| constraint (8), ff_hot, VCN at the supply | 116.4 | 112.2 | +3.7 |

At ff_cold and 0.75 V the model misses by 63%, and that point stands in signoff/pending as a `novtap:model_miss:` row. It does not bound the slow end, which ff_hot does. The model reads constraint (5) at half the supply, as the paper does, and gives 69.1 ps at the ff_hot lock point. Its threshold form, which reads the crossings as the bench does, gives 22.1 ps there against the bench's 23.5 ps (Sizing the delay cell from a timing target, section The delay model's first sizes). The sizer steps on the bench's figures only.
