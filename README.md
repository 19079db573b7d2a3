# Novtap

Novtap sizes the timing vernier of a pin-electronics timing generator. From one timing target it writes device sizes, SPICE netlists, Magic layouts and ngspice testbenches for a cyclic delay line of 32 pulse-width self-controlled delay cells (PWSCDC), after Wang, Lin and Tsao, locked to a 5.0 ns reference by a charge-pump DLL so that each stage is 156.25 ps. Release 1 targets SKY130 1.8 V devices and release 2 SG13G2 1.2 V devices, from the same inputs. Today the tool draws and characterises the delay cell `pwscdc` and the short-pulse generator `spg` on SKY130, as told in the cell description (Delay cell and short-pulse generator on SKY130), and sizes the three devices of the cell that set its tuning range and constraint (5) from the timing target (Sizing the delay cell from a timing target). The ring line `ring_line`, 32 delay cells with the ring SPG, its arming `ringarm` and a tap buffer on every stage, is drawn by the tool as a block and held by the ring and restart benches at every corner (The ring line and the arming of its SPG on SKY130). Its delay model puts equations (2) to (9) of the paper into code with device figures measured on the kit's own models, and is checked against the cell bench at every corner (Equations (2) to (9) on SKY130). The replica line, the charge pump and the loop come next, and signoff/pending lists everything not built or not met yet.

## Set-up

```
make          # the sizer (make size), then netlists and layouts of every cell from design/sky130.toml, into build/
make test     # unit tests, the views, the generated files, signoff run signoff/vernier_sky130.toml, the sizer's
              # design file, the charge split, the model comparison, then signoff/pending
make kit      # novtap kit sky130: device and gate figures of the kit into novtap/kits/sky130.json
make size     # novtap size targets/vernier.toml --kit sky130: sizes of the delay cell into design/sky130.toml
```

design/sky130.toml is written by the sizer from the timing target targets/vernier.toml, and `make test` checks that it is what the sizer writes today (Sizing the delay cell from a timing target). The sizer also prints the delay model's first sizes and the supply-current estimate of the whole vernier, which it reports and does not hold. It holds the ring-to-replica budget and misses it, and `make size` and `make size-check` accept that miss by name (`--accept-miss ring-to-replica`, novtap:miss:sizer_ring_to_replica in signoff/pending).

`make test` runs its steps side by side (`make -j`, one job a core): the unit tests on four workers (pytest-xdist) beside the views, the kit figures and the equations study, then `signoff run`, and after it the steps that read its runs. Every row of the cell, hold, arming, ring and restart benches is a row of signoff/vernier_sky130.toml and is judged by `signoff run` alone. A row that misses stands in signoff/pending with its best figure. The kit figures (novtap/kits/sky130.json) and the equations study (doc/equations_sky130.md) are rebuilt into build/generated/ and compared with the committed files by `signoff run` (`[[rebuilt]]`).

`make compare` (`novtap compare sky130`) predicts the stage delay and pulse width at every corner and VCN point of the cell bench and compares them with the runs of `signoff run`. A point more than 20% off must stand in signoff/pending as a `novtap:model_miss:` row. Without `--runs` it simulates the cell bench itself. `novtap equations sky130` writes the study of the equations at each corner's lock point. `make cell-charge` (`novtap cell-charge sky130`) prints the charge per stage event at lock at every corner from the runs of row cell_charge, which `signoff run` makes with the supply at 1.8 V; the sizer's supply estimate reads the same runs. `make charge-split` (`novtap charge-split sky130`) splits that charge by node on the tt run of `signoff run`, one supply branch for each PMOS that pulls a node up, and checks the committed run report Supply charge of the delay cell by node on SKY130 against it. `make vcn-floor` (`novtap vcn-floor sky130`), a step of `make test`, sweeps the charge pump's DN output branch (benches/pump_floor.sp) at every corner with the kit's models and fails when the target's vcn_min is under its floor, the lowest VCN at which the branch still sinks 90% of its current. `make ring-lock` (`novtap ring-lock sky130`) searches, on the drawn ring, the VCN at which it runs at 5.0 ns at each corner and writes the ring bench's lock table benches/ring_lock.inc. `make ring-check` runs the ring bench at tt over its first eight cycles at its own step, at twice that step and against a 2 ps reference. `make cell-runs` runs the cell bench at the five corners on the extracted cells, and the cell and hold benches at tt against a 2 ps run of each, and writes the run report Cell bench on SKY130 into runs/, with a table of the cell before and after its last change (from runs/cell_sky130_before.toml and the last `signoff run`).

## In a folder of your own

Installed with `pip install .`, the tool works in any project folder: `novtap views sky130` reads design/sky130.toml there and writes build/ there. `novtap --project DIR ...` names another folder, and the variable NOVTAP_PROJECT does the same. The kit figures (novtap/kits/sky130.json) ship inside the package. The commands that run or read the project's benches (`cell-charge`, `charge-split`, `compare`, `equations`, `cell-report`) also read benches/ and signoff/ of the project folder. The test of this (tests/test_install.py) lays the package out in a folder of its own and runs it from another. pip's own wheel build needs the `wheel` package, which this machine does not have, so `pip install .` itself is not run by the tests.

## Tools

| Tool | Used for |
|---|---|
| Python 3.11, pytest and pytest-xdist | the package `novtap` and its tests |
| ngspice 45 | every bench |
| Magic 8.3 | layouts, drawn from Tcl that `novtap views` writes |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification table |
| SKY130 PDK in `$PDK_ROOT` | device models and rule decks |

The sign-off is the `signoff` command installed on the machine. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| `novtap/` | the tool: `kit` (kit figures), `model` (equations (2) to (9)), `compare`, `equations`, `netlist`, `layout` (cells as tiles, the ring line as a block), `ringlock` (the ring bench's lock table), `cellbench`, `holdbench`, `chargesplit`, `target`, `sizer`, `seed` (the model's first sizes), `supply` (supply-current estimate), `cli.py` |
| `design/` | sizes per kit, written by `novtap size` |
| `targets/` | timing targets, the sizer's input |
| `benches/` | ngspice decks that `signoff` runs |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `doc/` | cell descriptions and the design review table |
| `runs/` | short reports of runs, each naming the command that made it |
| `tests/` | unit tests, `cases/` for inputs written here, `faults/` for planted patches |
