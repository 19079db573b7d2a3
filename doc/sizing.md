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

## Ring-to-replica budget

The ring shares the replica's VCN, so a difference between the mean stage delays of the two lines goes whole into the stage delay of the ring. The budget (review findings R9 and R12) is 3 sigma of one stage delay over the square root of 16 (two lines of 32 stages), plus 0.5% for the loop's phase error, plus the layout offset once the line bench measures it, under 3% of the stage. The sizer estimates sigma from M4's threshold mismatch alone. VCN is M4's gate, so a threshold step of M4 moves the stage delay as a VCN step does: the slope of the stage delay against VCN at lock, from the two chains of the cell bench that bracket 156.25 ps, times M4's sigma of threshold from the kit's Pelgrom figure (8.44 mV um for the NMOS, `novtap kit sky130`). At ff_cold a Monte Carlo of the extracted chain, which counts every device, gave a sigma 8% below this estimate (run report Stage-delay mismatch of the delay cell on SKY130).

| corner | VCN at lock (V) | slope at lock (ps/V) | budget with M4 at 3.1/0.15 um (%) |
|---|---|---|---|
| tt | 0.950 | 614 | 4.2 |
| ss_cold | 1.147 | 306 | 2.3 |
| ss_hot | 1.043 | 110 | 1.2 |
| ff_cold | 0.886 | 537 | 3.7 |
| ff_hot | 0.800 | 587 | 4.0 |

The figures come from the cell bench runs of `signoff run signoff/vernier_sky130.toml`, through `novtap.sizer.lock_slope` and `match_pct`. The budget misses at tt, ff_cold and ff_hot, before any layout offset. The sizer prints it for its four corners as reported and not held: it sizes no device for it yet, and its choice does not require it. tt, where it is worst, is not one of the sizer's corners.

Holding it needs M4 about 4.5 times larger in area (sigma goes as one over the square root of W times L), aimed at 2% to leave room for the layout offset and the other devices. A first try scaled W and L of M4 together, from 3.1/0.15 to 8.25/0.4 um, to keep W/L and so the current. At ff_hot the chain at 0.75 V then ran faster than 156.25 ps, so the slow end was lost. That points to a lower threshold of the longer device near the bottom of the VCN range. Its threshold was not measured. M4's length and width must therefore be chosen together against the slow end, with the fast end and constraint (5) following. Three more cells were drawn and run with a longer M4, each a copy of the project with the sizes named, through `novtap views sky130` and `signoff sim signoff/vernier_sky130.toml cell` at the five corners:

| M4 (um) | M3, INV5's NMOS (um) | fast end, ss_hot (ps) | slow end, ff_hot (ps) | constraint (5), ff_hot (ps) | ring-to-replica, worst (%) | result |
|---|---|---|---|---|---|---|
| 3.1/0.15 (design) | 3.3, 1.4 | 130.0 | 185.6 | 23.5 | 4.2 (tt) | meets the held budgets |
| 5.1/0.45 | 3.3, 1.4 | 135.8 | 148.8 | 20.6 | not read | misses both ends |
| 5.1/0.45 | 4.5, 1.75 | 135.6 | 157.1 | 16.3 | not read | misses both ends and (5) |
| 4.05/0.30 | 3.8, 1.4 | 135.8 | 180.7 | 17.3 | 2.7 (ff_cold) | misses the fast end and (5), and the 0.75 V chain at ff_cold carries no pulse |

The widths at L = 0.3 and 0.45 um were those that give the same current as 3.1/0.15 um at ff_hot, VCN 0.75 V and 0.9 V across the device, from DC sweeps of single kit devices at ff_hot and tt (that deck is not kept in the repository). The same sweeps show why the range shrinks. At that matched current, the longer devices carry 5 to 19% more than the short one at tt and 0.75 V, and with the gate at the supply 20 to 27% less at ff_hot and 12 to 14% less at tt. A longer M4 therefore costs both ends of the range at once, and M3 alone did not win the fast end back.

M4 was also tried as two or three devices of 0.15 um in series, each with the width named, which keeps the short device's threshold and still adds area (the same commands, with the netlist writer patched to draw the stack):

| M4 | fast end, ss_hot (ps) | slow end, ff_hot (ps) | constraint (5), ff_hot (ps) | ring-to-replica, worst (%) | result |
|---|---|---|---|---|---|
| two in series, 6.2/0.15 each | 127.4 | 158.8 | 34.9 | 2.1 (tt) | misses the slow end; no pulse at ff_cold and 0.75 V |
| two in series, 5.35/0.15 each | 132.1 | 181.3 | 18.9 | 2.6 (tt) | meets both ends without their room, misses (5); no pulse at ff_cold and 0.75 V |
| three in series, 8.0/0.15 each | 123.7 | 130.8 | 41.8 | not read | misses the slow end; no pulse at ff_cold and 0.75 V |

For a stack, the ring-to-replica figure takes the sigma of one device over the square root of the count, which is only an estimate, since the devices of a stack do not weigh equally. The ratio of the slow end at ff_hot to the fast end at ss_hot is what the range needs, at least 179.7 / 132.8 = 1.35. It is 1.43 for the design, 1.37 for two 5.35 um devices in series, and lower for the others. Every way of giving M4 more area has so far cost range. Holding the ring-to-replica budget is the next step of the sizer, and it is a trade of range against matching rather than a size alone. It stands in signoff/pending under novtap:tool:sizing, and the stage_delay row stays open.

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
- The ring-to-replica budget is reported and not held (section Ring-to-replica budget). Its layout offset waits for the line bench.
- The loop part (pump current, loop capacitor, V_START) comes with the charge pump.
- The sizer runs the cell bench through `signoff sim`, so it needs the project's signoff configuration and benches. In a folder without them it stops with a message that names the missing file.

## Cost

A run of three iterations is twelve runs of the cell bench, each at 50 to 60 CPU-s, plus three layouts and their extractions. That is about 10 CPU-minutes, and about 4 minutes of wall time on 8 cores. The run report The sizer on SKY130 gives the run.
