# A ring of extracted cells on SKY130

A study of the ring line before it is drawn as a block. benches/ring_cells.sp builds the ring in the deck from the extracted cells of design/sky130.toml: 32 `pwscdc`, the ring SPG `spg` with its arming `ringarm`, and a `tapbuf` with 5 fF on every stage, joined by ideal wires (The ring line and the arming of its SPG on SKY130). RING_EN drives EN of stage 1, every other EN is high, and stage 32 returns to IN2 of stage 1. The supply ramps over 0.5 ns with RING_EN low; RING_EN rises at 12 ns, after the minimum low time of two reference periods; TRIG rises at 22 ns and again at 34.5 ns, half a ring period from the returning pulse; the run ends at 142 ns. VCN is each corner's lock point of the cell bench, interpolated linearly between its chains (Sizing the delay cell from a timing target, section Ring-to-replica budget). Each corner ran on one thread, all five side by side:

```
/usr/bin/time -f "%U %S" signoff sim signoff/vernier_sky130.toml ring_cells --corner CORNER --at vcn=VCN --out build/signoff/ring_CORNER
```

| corner | VCN (V) | pulses at the taps before RING_EN rises | pulses at the taps after it, before TRIG | passes at tap 1 after TRIG | first width (ps) | second width (ps) | last whole width (ps) | largest change against the first (%) | ring period (ps) | against 5.0 ns (%) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.950 | 1 | 0 | 26 | 544.3 | 541.9 | 542.6 | -0.4 | 4680.1 | -6.4 | 459 |
| ss_cold | 1.147 | 31 | 0 | 26 | 748.3 | 738.7 | 737.7 | -1.4 | 4693.2 | -6.1 | 470 |
| ss_hot | 1.043 | 0 | 0 | 24 | 694.3 | 706.8 | 706.8 | +1.8 | 4997.8 | -0.04 | 452 |
| ff_cold | 0.886 | 32 | 0 | 26 | 480.0 | 472.4 | 472.9 | -1.6 | 4669.5 | -6.6 | 525 |
| ff_hot | 0.800 | 31 | 0 | 25 | 552.8 | 547.4 | 548.3 | -1.0 | 4964.8 | -0.7 | 469 |

The largest change is read from the three widths printed, not from every pass. The ring period is the mean from the second pass to the last whole one.

- One pulse circulates at every corner: the passes at tap 1 are one a period, and the second TRIG edge injected nothing.
- The width stays within 2% of the first pass, against the 15% of row ring_survival. The first pass is wider than the later ones except at ss_hot, where it is 1.8% narrower.
- At ss_cold, ff_cold and ff_hot a pulse made as the supply comes up runs once through the ring, 31 or 32 taps, while RING_EN is low, and dies at stage 1. A first run with RING_EN rising at 2 ns, 1.5 ns after the supply ramp, counted 135 tap pulses in the idle window at ff_cold: that pulse was caught in the ring and circulated. The minimum RING_EN low time of the port table must therefore hold from power-up too, and the ring bench's idle window must start after it.
- The ring runs 6.1 to 6.6% fast at tt, ss_cold and ff_cold. Linear interpolation between the cell bench's chains at 0.85, 1.0 and 1.2 V does not find the lock point where the delay curve bends, as the ring check of the run report Supply charge per stage event on SKY130 found at tt. The ring bench needs its own search of VCN or a table made by one.

## Step

The deck runs `tran 20p 142n 0 20p` with default tolerances. A copy with `tran 2p 52n 0 2p` and reltol 1e-4 at tt, made while RING_EN still rose at 2 ns, gave the same passes and idle count, a first width of 545.03 ps (0.13% over the deck's 544.3), a second of 541.67 ps (0.04% under) and a period of 4682 ps (0.04% over). It took 1086 CPU-s against 154 CPU-s for the same 52 ns at the deck's step.

## Cost

142 ns of the ring took 452 to 525 CPU-s a corner. The ring bench of row ring_survival needs 64 good cycles after the first, about 352 ns, so about 19 to 22 minutes a corner at this rate, against the ring's share of 13 CPU-minutes a corner in the CI budget (Novtap architecture, section Build and CI). It must stop at the first bad cycle, and it must be made cheaper before it is added to CI.
