# Supply charge per stage event on SKY130

The cell bench gives `charge_fc_N`, the charge that a delay cell draws from its supply for one stage event. This includes its own switching and its output load. That figure is checked with a second simulation, benches/ring_charge.sp. The bench has 32 extracted `pwscdc` cells in a ring, each with the 2 fF tap load of the cell bench, and VCN is at 0.953 V (the tt lock point of the cell bench for the first cell that this check was made for; it is 0.950 V for this one). One extracted `spg` starts the ring from a single clock edge at 10 ns. The ring cells have their own supply, VDDR, and the SPG is on a separate VDD, so VDDR carries only the current of the ring. The ring period is the time between the third and fourth rises of stage 1's OUT after the trigger. The charge is taken from VDDR between the second and fourth rises, which is exactly two periods and 64 stage events. The idle current at 9.8 ns times that interval is subtracted, and the result is divided by 64. The run is at tt, 1.8 V and 27 C with `tran 10p 26n 0 10p` on one thread.

| figure | ring run, tt, VCN 0.953 V | cell bench, tt, 1.8 V, VCN 0.950 V | difference (%) |
|---|---|---|---|
| charge per stage event (fC) | 128.17 | 126.4 | +1.4 |

The ring run and the cell bench agree within 10%: the ring figure is 1.4% above the cell bench's. The cell bench figure is its charge at lock at tt with the supply at 1.8 V, interpolated to VCN 0.950 V between the chains of 0.85 and 1.0 V, from `novtap cell-charge sky130` (the second command below). The ring runs at 0.953 V, the lock point of the first cell that this check was made for, and the 3 mV between the two is left as it is.

The ring period is 4596.4 ps, which is 143.6 ps per stage. At lock it would be 5 ns (32 times 156.25 ps), so the ring runs 7% fast. The ring is not at fault here. The stage delay at VCN 0.953 V really is about 144 ps. The lock point was interpolated linearly between the chains at 0.85 V and 1.0 V, but the delay curve bends between those points. For the first cell that this check was made for, a four-cell chain at VCN 0.953 V, laid out like the cell bench with the same extracted cells, gave a stage delay of 145.2 ps against the ring's 145.1 ps then. That deck is not kept in the repository, and it was not run on this cell. This means the true tt lock point for 156.25 ps lies below 0.953 V.

## Commands

Both runs were started from the project's root. The ring run wrote to its own folder, so that it would not empty build/signoff/vernier_sky130 while other runs were using it.

```
/usr/bin/time -f "%U %S" signoff sim signoff/vernier_sky130.toml ring_charge --corner tt --out build/signoff/ring_charge
python3 -m novtap cell-charge sky130
```

The first command made the ring figures. The second runs the cell bench at 1.8 V at every corner (`signoff sim signoff/vernier_sky130.toml cell --corner CORNER --at vdd=1.8`) and made the cell bench figure.

## Cost

The ring simulates 26 ns of 982 transistors (32 cells of 30 and the SPG's 22). It took 126.7 s of user time and 1.4 s of system time, 130 s of wall time, beside other runs. This includes the extraction that `signoff sim` runs first.

## SPG charge per fire

The sizer's supply estimate counts the SPG's fire from benches/spg_charge.sp at ff_cold and ff_hot (Sizing the delay cell from a timing target, section Supply-current budget), and sets it beside the capacitance of the SPG's inner nets and output, from the kit's figures and the extracted wiring, times 1.8 V. One extracted `spg` on its own supply, VDDS, fires once on a clock edge at 10 ns into stage 1 of a chain of two extracted cells with the 2 fF tap loads, VCN at 0.80 V, the ff_hot lock point of the cell bench. The charge is taken from VDDS from 9.9 to 15.9 ns, less the idle current at 9.8 ns over that time. The runs were at ff_hot with the supply at 1.8 V, on one thread.

| run | SPG width (ps) | charge per fire (fC) | CPU (s) |
|---|---|---|---|
| `tran 10p 16n 0 10p`, default tolerances (the deck) | 926.82 | 95.907 | 6.85 |
| `tran 2p 16n 0 2p`, reltol 1e-4 (a copy of the deck) | 926.77 | 95.855 | 12.17 |
| estimate, kit capacitance and extracted wiring at ff_hot | | 84.0 | |

The deck's step agrees with the 2 ps run within 0.06%. C times V is 12% under the simulation: it leaves out the SPG's short-circuit current and the Miller charge of its overlaps.

```
/usr/bin/time -f "%U %S" signoff sim signoff/vernier_sky130.toml spg_charge --corner ff_hot --at vdd=1.8 --out build/signoff/spg_charge
```

## Tap buffer charge per event

benches/tap_charge.sp puts one extracted `tapbuf` on its own supply, VDDT, on the output of stage 1 of a chain fed by the extracted SPG, with 5 fF on the tap and VCN at 0.80 V (The ring line and the arming of its SPG on SKY130, section Tap buffer). The charge is taken from VDDT from 9.9 to 15.9 ns, less the idle current at 9.8 ns over that time. At ff_hot with the supply at 1.8 V, on one thread:

| run | tap delay after OUT (ps) | tap pulse (ps) | charge per event (fC) | CPU (s) |
|---|---|---|---|---|
| `tran 10p 16n 0 10p`, default tolerances (the deck) | 92.37 | 588.75 | 27.401 | 7.0 |
| `tran 2p 16n 0 2p`, reltol 1e-4 (a copy of the deck) | 92.02 | 588.59 | 27.335 | 15.1 |
| C times V, kit capacitance and extracted wiring | | | 20.6 | |

The deck's charge agrees with the 2 ps run within 0.25% and its delay within 0.4 ps. C times V is 25% under the simulation.

```
/usr/bin/time -f "%U %S" signoff sim signoff/vernier_sky130.toml tap_charge --corner ff_hot --at vdd=1.8 --out build/signoff/tap_charge
```

## Cell bench at 1.8 V for row cell_charge

Row cell_charge holds the cell bench's charge at lock with the supply at 1.8 V at every corner. `signoff run` runs it as the bench `cell_charge`, which is benches/cell.sp under its own name, so that a `signoff sim` of the bench `cell` at a corner runs that corner alone. It replaces the five runs of the former `make cell-charge`. At tt the corner's own supply is 1.8 V, so the tt run is the same run as the cell bench's at tt, whose step was set against a 2 ps run of itself (run report Cell bench on SKY130, section Step and tolerance). Two corners were timed side by side on an otherwise idle machine, each on one thread, extraction included:

| corner | charge per stage event at lock (fC) | user (s) | system (s) | wall (s) |
|---|---|---|---|---|
| tt | 126.434 | 40.93 | 1.04 | 41.73 |
| ff_hot | 129.298 | 42.48 | 1.18 | 43.54 |

Both runs exit 1, because the row misses at 105 fC.

```
/usr/bin/time -f "%U %S %e" signoff sim signoff/vernier_sky130.toml cell_charge --corner tt --out /tmp/cc_tt
```
