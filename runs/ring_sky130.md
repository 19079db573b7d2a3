# Ring and restart benches on SKY130

benches/ring.sp and benches/restart.sp on the extracted `ring_line` of design/sky130.toml, one thread a run, VCN from the lock table benches/ring_lock.inc (The ring line and the arming of its SPG on SKY130). The block extracts to 1,160 devices and 4,961 capacitors. Every run below was made through `signoff sim signoff/vernier_sky130.toml BENCH --corner CORNER` under `/usr/bin/time -f "%U %S"`, in a copy of the project made as `make ring-check` makes it, and the CPU column is user plus system seconds. Runs made side by side on the shared machine differ by up to 20% in CPU for the same simulation.

## Step and tolerance of the ring bench

At tt over the first eight cycles (`let wanted = 8` in the copy), each run prints the width change against the first pass and the mean period over those cycles. The gate is the same good cycles and a width change within one percentage point of the 2 ps run.

| run | tran | reltol | good cycles | first width (ps) | width change over 8 (%) | period over 8 (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|
| reference | `tran 2p T 0 2p` | 1e-4 | 8 | 582.08 | 0.066 | 4998.43 | 1108.1 |
| 20 ps | `tran 10p T 0 20p` | 1e-3 | 8 | 581.76 | 0.279 | 4997.48 | 167.9 |
| 30 ps | `tran 10p T 0 30p` | 1e-3 | 8 | 581.70 | 0.574 | 4995.16 | 127.8 |
| 40 ps | `tran 10p T 0 40p` | 1e-3 | 8 | 581.27 | 1.362 | 4997.38 | 113.8 |
| 30 ps, 2e-3 | `tran 10p T 0 30p` | 2e-3 | 8 | 581.69 | 0.575 | 4995.17 | 87.7 |
| 30 ps, 5e-3, the deck | `tran 10p T 0 30p` | 5e-3 | 8 | 581.70 | 0.572 | 4995.16 | 80.2 |

The 40 ps cap misses the gate by 0.3 points. At a 30 ps cap the step is held by the cap, and a looser Newton tolerance gave the same figures to the fourth digit for 37% less CPU. The deck therefore runs at 30 ps and reltol 5e-3, 0.51 points and 0.065% of the period from the reference, with KLU (`option klu`). KLU was chosen on the ring of extracted cells with ideal wires, where over the same eight cycles at 20 ps it took 135.7 CPU-s against 178.5 s with the default solver, with every printed figure the same. The whole deck at tt, 64 cycles to 355 ns, took 478.1 CPU-s (8.0 minutes), against 856 s at 20 ps and the default tolerance.

## Step and tolerance of the restart bench

The restart bench only counts pulses, so its gate is the same counts as the 2 ps run: no tap pulse in the last 2.5 ns of each low time, one rise at each of the 32 taps after each injection, one pass at tap 1 in the period after, four good restarts.

| run | tran | reltol | good restarts | counts of every restart | tap pulses after the first fall | OUT\_ of stage 1 at the first stop (% of supply) | CPU (s) |
|---|---|---|---|---|---|---|---|
| reference | `tran 2p 130n 0 2p` | 1e-4 | 4 | 0, 32, 32, 1 | 32 | 48.8 | 1321.3 |
| 20 ps | `tran 10p 130n 0 20p` | 1e-3 | 4 | 0, 32, 32, 1 | 32 | 50.6 | 213.4 |
| 40 ps | `tran 10p 130n 0 40p` | 1e-3 | 4 | 0, 32, 32, 1 | 1 | 58.5 | 127.7 |
| 40 ps, 5e-3, the deck | `tran 10p 130n 0 40p` | 5e-3 | 4 | 0, 32, 32, 1 | 33 | 53.8 | 101.6 |

Every restart gave the same counts at every setting. The first stop lands in the middle of stage 1's discharge, where whether stage 1 still fires turns on a few millivolts, so the pulses in flight after the first fall (32 when stage 1 fires, 1 when it does not) differ between settings and are printed, not judged. The 2 ps run needed more than the bench's 15 minutes, so `make ring-check` raises the limit in its copy.

## Cost of each deck

CPU of each run at the deck's own setting. The tt runs were made while the machine held two or three other runs, the other corners with ten runs on the eight cores, so those read high.

| deck | simulated | tt | ss_cold | ss_hot | ff_cold | ff_hot | share in the CI budget (Novtap architecture, section Build and CI) |
|---|---|---|---|---|---|---|---|
| ring | 355 ns, or up to the first bad cycle | 478 s | 504 s | 495 s | 638 s | 563 s | 10 CPU-minutes |
| restart | about 100 ns | 102 s | 143 s | 132 s | 187 s | 145 s | 3 CPU-minutes |
| ring_period (the lock search, outside CI) | 38 ns | 84 to 102 s | | | | | none |

In `signoff run` of the CI run of 7c883bb, with the five ring runs beside the other benches on eight cores, each ring run took 8.2 (ss_hot) to 10.9 minutes (ff_cold) of wall time and each restart run 1.8 to 2.7 minutes. The five ring runs above add up to 44.6 CPU-minutes against the ring's 50 (five runs of 10), and the five restart runs to 11.8 against 15, though the ring at ff_cold is over its 10 minutes a run by up to 0.9 minutes of wall time in CI. The first drawn runs, at 20 ps and the default tolerance, took 789 to 937 CPU-s for the ring and 194 to 213 CPU-s for the restart.

The looser tolerance was checked at tt only. At ss_cold the ring's period read 5024.2 ps at the deck's setting against 5002.0 ps at 20 ps and the default tolerance, 0.44% longer, where tt moved by 0.05%. Both lie well inside row ring_period.

## The fault without M3

With tests/faults/no_leakage_switch.patch applied, the ring bench at 30 ps and the default tolerance (CI run of ab3e104, `signoff run` with the patch as a [[fault]] entry):

| corner | good cycles | wall time of the run |
|---|---|---|
| ss_cold | 0 | 50 s |
| tt | 64 (period 4464 ps) | 7.5 minutes |
| ss_hot | 64 | 6.6 minutes |
| ff_cold | not finished at 311 ns | 30 minutes, the bench's limit |
| ff_hot | 64 | 6.7 minutes |

At ff_cold the faulted ring went on carrying good cycles (width change 0.46% over the first eight, period 4543 ps) until the time-out at 311 ns, about 5.8 s of wall time a simulated nanosecond against 1.8 s for the clean ring at ff_cold in the CI run of 7c883bb (10.9 minutes for 355 ns), so a little over three times slower. A fault's corners run one after another, so the faults check took 52 minutes, and the time-out left the fault not caught.

Where the time goes was measured at ff_cold with a copy of the ring deck on the drawn block with and without the patch, the two runs side by side, through `signoff sim` (the decks were not kept). The copy stops at 60 ns and prints ngspice's `rusage`:

| ring at ff_cold, 60 ns | CPU (s) | time points | rejected | Newton iterations | per point |
|---|---|---|---|---|---|
| clean | 85.4 | 2,048 | 0 | 8,766 | 4.3 |
| without M3 | 201.8 | 2,557 | 188 | 28,848 | 11.3 |

The step is held by its 30 ps cap in both, and the extra cost is in Newton iterations. A second copy ran only the first 44 ns and printed the iteration count at 0.5, 2, 6, 12, 20, 32 and 38 ns:

| window (ns) | what runs | clean | without M3 |
|---|---|---|---|
| 0.5 to 6 | power-up pulses | 994 | 3,552 |
| 6 to 32 | no pulse (RING_EN low, then high with no TRIG edge) | 1,960 | 1,981 |
| 32 to 44 | the injected pulse | 2,400 | 10,286 |

With no pulse in the ring the two cost the same; each firing costs about four times the iterations. Without M3, M5 pulls OUT_ up while IN2 is still high and M2, MEN and M4 still conduct, and the cell holds a fight with a large DC current until the input pulse ends, which is the metastable state that the Novtap architecture (Delay cell) names. The fight resolves at ff_cold, so the ring survives, but it is a stiff point for Newton at every stage event. Four settings of the faulted 60 ns run gave no relief (four runs side by side, so their CPU reads about 20% high):

| setting | CPU (s) | Newton iterations |
|---|---|---|
| reltol 1e-3 | 245.5 | 30,016 |
| `method=gear` | 223.9 | 29,353 |
| without `option klu` | 318.1 | 28,848 |
| `itl4=30` | 240.0 | 28,848 |

At about 4.4 CPU-s a simulated nanosecond the faulted ring at ff_cold needs some 26 CPU-minutes for its 355 ns alone, and the five corners one after another about 48 minutes (50 s, 7.5, 6.6, 26 and 6.7 minutes), so the fault cannot be judged by `signoff run` inside the hour while the ring survives at four corners.
