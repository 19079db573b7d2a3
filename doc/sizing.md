# Sizing the delay cell from a timing target

`novtap size TARGET --kit KIT` reads a timing target and writes the design file of the kit, design/KIT.toml, in the project folder (or the file that `--out` names). The target of the vernier is targets/vernier.toml. Only the kit's name in it is tied to a kit.

| Field | Value for the vernier | Source |
|---|---|---|
| kit | sky130 | release 1 |
| vdd | 1.8 V | nominal supply of the specification |
| stages | 32 | the cyclic line and the replica |
| period_ns | 5.0 | reference period; the stage delay is 156.25 ps |
| tap_load_ff | 5.0 | the selector input that every tap drives |
| supply_ma | 1.3 | the plan's budget for lines, tap buffers, SPGs, pump and bias at the fast corners (review finding R16) |
| range_margin | 0.15 | tuning range to spare at both ends (review finding R11) |
| vcn_min | 0.75 V | lowest VCN that the charge pump gives |

## What the sizer sizes

The sizer sizes three devices of `pwscdc`, each against the budget it sets, on the cells as drawn and extracted. Every other device keeps the kit's start sizes (novtap/kits/sky130_start.toml, shipped with the package). The start sizes are those of the lighter cell, chosen from corner runs.

| Device | Budget | Corners that bound it | Step |
|---|---|---|---|
| M4, starving device | slow end: the slowest carried stage delay at least 156.25 ps and 15%, 179.7 ps | ff_cold, ff_hot | W4 scaled by the measured slow end over the aim, since at the lowest VCN the stage runs on M4's current alone; as wide as the budget allows, for matching and for the fast end |
| M3, series switch | fast end: the stage delay with VCN at the supply at most 156.25 ps less 15%, 132.8 ps | ss_cold, ss_hot | by the slope between the last two candidates, or 10% of the stage delay per um of M3 without one; as narrow as the budget allows |
| INV5's NMOS, turns M3 off | constraint (5): M3 off at least 20 ps before M5 is on (row cell_m3_margin) | ff_cold, ff_hot | by the slope between the last two candidates, or 10 ps per um of INV5's NMOS without one; as narrow as the budget allows |

Constraint (8), the SPG's pulse wider than the cell's (row cell_spg_margin, at least 0 ps), is checked at all four corners and sizes nothing.

Each budget keeps room for what the corner runs leave out, such as mismatch and the layout moving with the sizes. The fast end aims at 2% under its limit (130.2 ps), the slow end at 2% over (183.3 ps), and constraint (5) at 22 ps. Widths are on a 0.05 um grid and are rounded the way that keeps the room: M4 down, M3 and INV5's NMOS up.

## How it runs

1. The target is read and checked field by field, and the kit's figures come from the package (novtap/kits/KIT.json). Before any run, the fast end is compared with INV1's rise at the slow corners, the least that one stage can take. A target below that is out of reach, and the sizer stops there. A stage delay of 20 ps on SKY130 asks for a fast end of 17.0 ps, against 25.7 ps of INV1 alone at ss_cold.
2. Iteration k draws the candidate (`novtap views`), copies the project four times, and runs the cell bench through `signoff sim` at ss_cold, ss_hot, ff_cold and ff_hot at once, one ngspice thread each. It then reads the worst cases that signoff's post-processing leaves.
3. The next candidate is stepped from the misses, as in the table. There are three iterations by default (`--iterations`).
4. The result is the measured candidate with the narrowest M3 and INV5 that meets every budget with its room, the widest M4 among equals. The design file is written only then, in one step, and its first lines name the command and the target. Without such a candidate the sizer names each budget that the nearest candidate missed and by how much, exits with 2, and writes nothing.

## Not done yet

- The first candidate is the kit's start sizes, not sizes from the delay model. The model of equations (2) to (9) reads within 5% of ngspice at the three points that bound these budgets on today's cell (ff_hot at 0.75 V, ss_hot and ss_cold at the supply). But its kit figures are measured at the design's own sizes (`novtap kit`), and they do not follow a candidate without a new kit run of 4 to 5 CPU-minutes.
- The pulse-width chain, INV1, M2 and MEN, the keeper and the SPG keep their start sizes. Constraints (6), (7) and (9) are not budgets of the sizer. The delay model gives them at least 107 ps to spare at every corner (Equations (2) to (9) on SKY130).
- The supply-current budget is not a budget of the sizer. The sized cell draws 124.0 to 129.6 fC a stage event at 1.8 V, against the 105 fC that the 1.3 mA needs. Sixteen recorded attempts and the reasons why 105 fC is out of reach with this placement style are in the run report Attempts at the charge of the delay cell on SKY130. The row stands in signoff/pending as novtap:miss:cell_charge.
- The ring-to-replica budget of 3% (review findings R9 and R12) waits for the line bench and the mismatch runs.
- The loop part (pump current, loop capacitor, V_START) comes with the charge pump.
- The sizer runs the cell bench through `signoff sim`, so it needs the project's signoff configuration and benches. In a folder without them it stops with a message that names the missing file.

## Cost

A run of three iterations is twelve runs of the cell bench, each at 50 to 60 CPU-s, plus three layouts and their extractions. That is about 10 CPU-minutes, and about 4 minutes of wall time on 8 cores. The run report The sizer on SKY130 gives the run.
