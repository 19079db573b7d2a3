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
| vcn_min | 0.16 V | lowest VCN that the charge pump gives (section The VCN floor) |

## The VCN floor

The lowest VCN is the charge pump's figure. The pump pulls VCN down through its DN branch, a switch over a cascoded current source, and VCN can go no lower than where that branch stops sinking its current. The pump is not drawn yet, so the floor comes from its DN output branch on its own (benches/pump_floor.sp): the switch at 4/0.15 um with its gate at the supply, the cascode at 32/0.5 um and the source at 32/1 um, biased at 40 uA through a wide-swing cascode bias whose cascode-gate diode is 2/0.5 um. A DC sweep of VCN from 0 V to the supply gives the current at half the supply, and the floor is the lowest VCN from which the current stays at or above 90% of it. `novtap vcn-floor sky130` (`make vcn-floor`, a step of `make test`) runs the deck with the kit's models at every corner and fails when the target's vcn_min is under the highest floor. On this machine it printed:

| corner | DN current at half the supply (uA) | floor (V) |
|---|---|---|
| tt | 40.02 | 0.123 |
| ss_cold | 39.99 | 0.106 |
| ss_hot | 40.01 | 0.153 |
| ff_cold | 40.03 | 0.103 |
| ff_hot | 40.03 | 0.148 |

The same deck through `signoff sim` at the five corners (with the switch's gate tied high through a cell, since signoff runs only a deck that places one; that copy is not kept) gave the same floors within 0.01 mV. ss_hot sets the floor, so vcn_min is 0.16 V, and the lowest VCN point of the cell bench follows it. Wider source and cascode devices lower the floor only slowly (0.251, 0.193, 0.153 and 0.127 V at ss_hot for widths of 8, 16, 32 and 64 um, from the same sweep in plain ngspice), and the floor rises with the pump current, which is not sized yet.

The delay cell stops well above this floor. At 0.16 V no chain of the cell bench carries a pulse at any corner: the cells are still in their power-up pulse at the trigger, and the SPG's pulse does not end within the run. The cell bench therefore reports, beside row cell_pulses, the lowest of its VCN points at which a chain carries exactly one pulse, and the own row cell_carry_margin holds it under the lock point at every corner (Delay cell and SPG on SKY130, section Results). The tuning range is set by where the cell still runs, not by the pump. Whose pulse is lost below 0.75 V was read on the design at 0.6 V, in the runs of the longer M4 candidates below (first row of their table): the SPG's pulse does not end within the run at any corner, and at ff_hot the four cells still carry their one pulse, so there the loss is the SPG's alone. At the other corners the cells lose the pulse too (no cell-3 edge by the end of the run), and at ss_cold and ff_cold the chain still holds its power-up pulse at the trigger.

## What the sizer sizes

The sizer sizes three devices of `pwscdc`, each against the budget it sets, on the cells as drawn and extracted. Every other device keeps the kit's start sizes (novtap/kits/sky130_start.toml, shipped with the package). The start sizes are those of the lighter cell, chosen from corner runs, and they are the first candidate. The delay model's first sizes for the three devices are printed beside them (section The delay model's first sizes).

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

The figures come from the cell bench runs of `signoff run signoff/vernier_sky130.toml`, through `novtap.sizer.lock_slope` and `match_pct`. The budget misses at tt, ff_cold and ff_hot, before any layout offset. The sizer holds it at every corner, at most 2.5%, which keeps 0.5% of the 3% for the layout offset that the line bench will measure, with 2% as its room. A candidate that misses it is not chosen. No candidate drawn so far meets it (below), and the sizer sizes no device for it yet, so `make size` and `make size-check` accept the miss by name (`--accept-miss ring-to-replica`). The sizer then writes the design and prints the miss, and an accepted budget that a design meets is an error, so the name is dropped as soon as the budget is held. The miss stands in signoff/pending as novtap:miss:sizer_ring_to_replica.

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

With the floor now at the pump's 0.16 V, M4 was tried longer again, with M8 and M9, the starved pull-downs of INV2 and INV1 on the same VCN, made as long as M4 and widened in proportion so that they keep their current against M4's. Each candidate was a copy of the project with those sizes named, run through `signoff sim signoff/vernier_sky130.toml cell` at the five corners with the cell bench at VCN 0.45, 0.6, 0.75, 0.85, 1.0 and 1.2 V and the supply (the copies are not kept; the first row is the design on the same points). The ring-to-replica figure is the sizer's, from the chord slope at lock:

| M4, M8, M9 (um) | ring-to-replica tt, ss_cold, ss_hot, ff_cold, ff_hot (%) | lock at ff_cold, ff_hot (V) | fast end, ss_hot (ps) | slowest carried, ff_hot (ps) | width at lock, ff_hot (stage delays) | lowest VCN with one pulse |
|---|---|---|---|---|---|---|
| 3.1/0.15, 4.0/0.15, 2.5/0.15 (design) | 4.15, 2.31, 1.15, 3.69, 3.98 | 0.886, 0.800 | 130.0 | 409.3 | 3.58 | 0.75 V (0.85 V at ss_cold) |
| 7.25/0.35, 9.35/0.35, 5.85/0.35 | 2.87, 2.44, 0.98, 3.75, 2.23 | 0.822, 0.701 | 129.4 | 224.8 | 7.01 | 0.75 V (0.85 V at ss_cold and ff_cold) |
| 8.0/0.5, 10.3/0.5, 6.45/0.5 | 1.85, 1.62, 1.36, 2.43, 1.36 | 0.797, 0.628 | 124.6 | 168.3 | 12.88 | 0.75 V (0.85 V at ss_cold and ff_cold) |
| 6.0/0.5, 7.75/0.5, 4.85/0.5 | 1.24, 0.79, 1.02, 4.11, none | 0.837, none | 130.8 | 132.7 | none | 0.75 V (0.85 V at ss_cold) |

None of them holds the budget with the range. The longer device's lower threshold puts the lock point lower, where the stage delay is steeper, so at ff_cold the gain in area is lost to the slope (1,280 and 954 ps/V at 0.35 and 0.5 um against 536 ps/V for the design). Dropping W/L to 12 raises the lock at ff_cold but steepens it further, and at ff_hot no chain is slow enough. The slow end at ff_hot is now set by the cell itself: below 0.75 V every chain of the longer candidates either fires twice, because the pulse then grows to several stage delays and retriggers the next stage, or keeps its SPG pulse past the end of the run, so the slowest carried stage is the one at 0.75 V or a chain that is already bad. Scaling M8 and M9 with M4 did not keep the pulse width: at ff_hot it grew from 3.6 to 7 and 13 stage delays at lock. Holding the budget therefore needs the pulse-width chain and the SPG to keep working down to the lock points of a longer M4, which is the sizing of the rest of the cell, and the budget stays reported and not held.

Each budget keeps room for what the corner runs leave out, such as mismatch and the layout moving with the sizes. The fast end aims at 2% under its limit (130.2 ps), the slow end at 2% over (183.3 ps), and constraint (5) at 22 ps. Widths are on a 0.05 um grid and are rounded the way that keeps the room: M4 down, M3 and INV5's NMOS up.

## VCN lift during a replica burst

While a cell's M3 is off, M4 cuts off as Y rises, and M8 and M9 leave triode as their drains rise, so part of their channel charge moves onto VCN. During a replica burst three to four cells do this at once, VCN lifts, and the ring sees the lift on one pass in two (review finding R26). The budget is 0.5% of a stage. The sizer does not size M7 for it yet. The lift was measured on the design with a deck of the SPG and 12 cells fired in a chain on a VCN that is held at the corner's lock point (the ring bench's lock table) until 9 ns and then floats on 2 pF, standing for the loop capacitor until the pump is sized, and on 52 idle cells, 64 cells in all as in the two lines. Two chains of four cells at the lock point plus and minus 10 mV give the slope, and the lift is taken against their own stage delay, since gm / I sets the relative change whatever the load. The deck ran through `signoff sim` at the five corners in a copy of the project (it is not kept), about 50 CPU-s a corner:

| corner | lift (mV) | slope at lock (ps/V) | stage of the slope chains (ps) | lift in % of a stage |
|---|---|---|---|---|
| tt | 1.48 | 437 | 143.0 | 0.45 |
| ss_cold | 1.88 | 111 | 143.1 | 0.15 |
| ss_hot | 2.04 | 70 | 142.6 | 0.10 |
| ff_cold | 2.09 | 717 | 143.4 | 1.04 |
| ff_hot | 3.25 | 515 | 141.9 | 1.18 |

At tt a run at a 2 ps step and reltol 1e-4 gave 1.473 mV and 0.451%, against 1.477 mV and 0.452% at the deck's 10 ps and default tolerance. With the loop capacitor at 4 pF the lift fell to 0.96 mV at tt and 2.11 mV at ff_hot, so the capacitance on VCN is 3.72 and 3.69 pF with 2 pF of it in the loop capacitor, and the burst puts 5.5 fC (tt) and 12.0 fC (ff_hot) on it. A hand count from the kit's figures (`novtap kit sky130`) comes to 3.46 pF at tt: 2 pF, and per cell 4.70 fF of M4, 8.16 fF of M7, 6.06 fF of M8 and 3.79 fF of M9 (gate area times 7.81 fF/um2, with the overlap of both edges at 0.17 fF/um), and 9.3 fF for the SPG. The charge counted as M4's whole channel and a third of M8's and M9's at the lock overdrive, 1.94 fC a cell at tt, times the 3.45 stage delays of the pulse, is 6.7 fC, 22% over the measured 5.5 fC, but at ff_hot it is 6.1 fC, half the measured 12.0 fC. The count holds the capacitance to 7%, and not yet the charge at every corner, so the lift is a measured figure and not the sizer's estimate.

The lift misses the budget at ff_cold and ff_hot. Holding 0.5% at ff_hot takes 8.7 pF on VCN, 5 pF more than today. As M7, that is about 78 fF more a cell, near 10 um2 of gate each. As loop capacitor it is 7 pF, which the pump's sizing (alpha = K_D I_CP / C_VCN) must take together with the pump current. Both stay open under novtap:tool:sizing, and the line bench will measure the lift in the line itself.

## Supply-current budget

The plan's budget is 1.3 mA at the fast corners at 1.8 V, under the 1.5 mA of row supply_current (review findings R8, R13 and R16). After it has chosen, the sizer runs the cell bench on the chosen sizes at ff_cold and ff_hot with the supply at 1.8 V and reads the charge per stage event at lock. It runs the tap buffer's and the SPG's benches there too (benches/tap_charge.sp and benches/spg_charge.sp, about 7 CPU-s each), and estimates the current of the whole vernier per reference period (novtap/supply.py):

| term | events a period | charge per event | source |
|---|---|---|---|
| ring | 32 | cell's charge at lock | cell bench at 1.8 V; its short-circuit and keeper currents are in it |
| replica | 16 | the same | launched on every second REF edge (Novtap architecture, section Blocks) |
| dummy loads on the 30 inner replica taps | 15 | none of their own | the cell bench loads every output with 2 fF, which stands for a tap buffer's input, so they are inside the cell's charge |
| tap buffers | 33 | the tap_charge bench: one extracted `tapbuf` on its own supply on a stage output, with the 5 fF tap load | 32 ring taps every period, REF_TAP and REP_TAP32 every second |
| SPGs | 1 | the spg_charge bench: one extracted `spg` on its own supply firing into stage 1 | launch and reference SPG each every second period; the ring SPG fires once a ring start |
| launch and reference gates | 1 | a minimum NAND and inverter into the SPG's CLK | each every second period |
| pump | steady 38 uA | | the pump's least steered current (review finding R16), until the pump is sized |

IBIAS and the unity-gain copy of VCN come with the charge pump and are not counted yet. The two benches run with VCN at 0.80 V, the ff_hot lock point, at both corners. The gates, which are not drawn yet, are C times V from the kit's capacitance figures (`novtap kit sky130`), with no short-circuit current. Where a bench has not run, its term falls back to C times V too.

`novtap size targets/vernier.toml --kit sky130` printed this for the design (run report The sizer on SKY130):

| term | ff_cold (uA) | ff_hot (uA) |
|---|---|---|
| ring | 793.8 | 827.5 |
| replica | 396.9 | 413.8 |
| dummy loads | 0.0 | 0.0 |
| tap buffers | 158.9 | 180.8 |
| SPGs | 24.8 | 19.2 |
| gates | 2.6 | 2.6 |
| pump | 38.0 | 38.0 |
| total (mA), at most 1.3 | 1.415 | 1.482 |
| cell charge per stage event that 1.3 mA leaves (fC) | 112.1 | 110.4 |

The estimate misses by 0.18 mA at ff_hot, before IBIAS and the VCN copy. Everything but the cells is 0.24 mA, so the budget leaves the cell 110 fC a stage event, against the 124.0 and 129.3 fC that it draws at ff_cold and ff_hot. Sixteen recorded attempts at the cell's charge, and the analysis of why about 105 fC is out of reach with this placement style, are in the run report Attempts at the charge of the delay cell on SKY130 (row cell_charge). The supply budget is therefore reported and not held: no device is sized for it, and the design is written when it misses.

Each term was set beside a second figure:

| term | estimate | second figure | how |
|---|---|---|---|
| ring, per stage event | 126.4 fC, cell bench at tt, 1.8 V | 128.17 fC | a ring of 32 extracted cells at tt (run report Supply charge per stage event on SKY130) |
| SPG, per fire | 95.9 fC at ff_hot, spg_charge bench | 84.0 fC | C times V of its nets from the kit's capacitance and the extracted wiring; the bench against a 2 ps run of itself in the same run report |
| tap buffer, per event | 27.4 fC at ff_hot, tap_charge bench | 20.6 fC | C times V of its two nets with the 5 fF load and their extracted wiring, from the kit's figures (`novtap.supply.tap_buffer_cv_fc`, checked by hand in tests/test_supply.py) |

C times V is 12% under the SPG's bench and 25% under the tap buffer's. The difference is the current through both devices of a gate while its input ramps, which is largest in the tap buffer, whose input is a stage's OUT rising at INV1's ramp.

## The delay model's first sizes

The model gives a size for each of the three devices from the start sizes as drawn (novtap/seed.py). Its kit figures are measured at the kit's own sizes (`novtap kit`), so a candidate of other sizes is read from them to first order:

| device | budget | how the model moves it |
|---|---|---|
| M4 | slow end at ff_cold and ff_hot, VCN 0.75 V, aim 183.3 ps | at the lowest VCN, M4 is in saturation and sets the stack current, so the current scales with W4; the narrower of the two corners |
| M3 | fast end at ss_cold and ss_hot, VCN at the supply, aim 130.2 ps | MEN, M2, M3 and M4 as four devices of one length in series, the current scaling with 1 / (1/W_EN + 1/W2 + 1/W3 + 1/W4); the wider of the two corners |
| INV5's NMOS | constraint (5) at the thresholds at ff_cold and ff_hot, least over the bench's VCN points, aim 22 ps | the load part of INV5's fall delay and ramp scales with 1 / W; the narrowest width on the grid that meets the aim, or the width of the largest margin where none does |

Constraint (5) at the thresholds is the model's form of row cell_m3_margin: the crossing of SW2 through the NMOS threshold moves later than half the supply by (VDD/2 - VT_N) / VDD of its ramp, and that of SW3 through VDD - abs(VT_P) earlier by (VDD/2 - abs(VT_P)) / VDD of its ramp (novtap.model.margin_5_threshold, with a hand calculation in tests/test_model.py). Beside the cell bench on the design:

| corner | model at half the supply, at lock (ps) | model at the thresholds, at lock (ps) | cell bench, row cell_m3_margin (ps) |
|---|---|---|---|
| tt | 99.1 | 75.3 | 77.2 |
| ss_cold | 176.5 | 179.4 | 179.6 |
| ss_hot | 152.0 | 107.5 | 121.1 |
| ff_cold | 61.8 | 43.4 | 43.1 |
| ff_hot | 69.1 | 22.1 | 23.5 |

The model's figures are from `novtap equations sky130` (Equations (2) to (9) on SKY130), the bench's from `signoff run signoff/vernier_sky130.toml`, which takes the least over its VCN points; the margin is flat from 1.0 V up. The threshold form is within 2 ps of the bench at four corners and 14 ps under it at ss_hot, where the half-supply form is 31 ps over.

With the lowest VCN at 0.75 V, the model gave M4 3.25 um (ff_hot), M3 4.2 um (ss_cold) and INV5's NMOS 2.1 um for the design's start sizes, where its (5) is 15.2 ps at the peak, under the aim. Now that the floor is 0.16 V, under the kit's figures, which start at 0.7 V, the model reads the slow end at 0.7 V and gives M4 4.25 um, and with that M4, M3 3.1 um and INV5's NMOS 1.85 um (18.3 ps), in the CI run of 796f6e7. Three runs of the sizer were made from the model's first sizes at 0.75 V. Each was `novtap size` with the first candidate replaced (a script outside the repository calling `novtap.sizer.size` with its own first sizes), on this machine:

| attempt | first candidate (M4, M3, INV5 NMOS, um) | iterations | last candidate | its figures: fast end, slow end, (5) (ps) | result |
|---|---|---|---|---|---|
| 1 | 3.25, 4.2, 2.1: the model's | 3 | 3.1, 6.3, 9.25 | 127.3, 163.8, -1.8 | diverged: no candidate met the budgets |
| 2 | 3.25, 3.5, 2.1: the model's M4 and INV5, the start M3 | 3 | 3.15, 3.0, 1.6 | 130.9, 184.6, 26.3 | no candidate met the budgets with their room; the last met every limit |
| 3 | as attempt 2 | 4 | 3.15, 3.15, 1.4 | 130.3, 184.0, 24.0 | no candidate met the budgets with their room; the fast end 0.1 ps short of its room |

The first candidate of attempt 1 ran at 132.8 ps at the fast end, 179.9 ps at the slow end and 18.2 ps in (5), and that of attempt 2, with M3 at 3.5 um in place of 4.2, at 126.3, 171.9 and 29.4 ps. A wider M3 made the stage slower at both ends and cut the margin of (5), where the series stack of the model makes it faster. The layout is why. Fingers are at most 2 um, so M3 at 4.2 um takes a third finger, and the tile is placed anew. Both candidates were drawn and extracted (`novtap views sky130` and `signoff extract signoff/vernier_sky130.toml pwscdc` in a copy of the project each): the wiring of the cell grew from 74.8 to 84.7 fF, and 2.6 fF of that is on the nets of the delay path (OUT_ +0.40, X +0.30, N2 +0.41, Y +0.48 and OUT +1.04 fF), with 2.0 fF more on G and 0.9 fF on SW2. The model reads the wiring of the start sizes as drawn, so it does not see a new placement. Its fast end is also 5% off at ss_cold and ss_hot, in opposite senses (run report The sizer on SKY130), more than the 2% room of the fast end. A copy of the design with INV5's PMOS at 0.84 um in place of 0.42 ran at the same fast and slow ends (130.0 and 185.4 ps) with 3 ps less in (5), which ruled out a weak hold on M3's gate before the wiring was read. The start sizes converge in three iterations and the model's sizes do not, so the sizer starts from the start sizes and prints the model's. A first candidate from the model alone, for a kit without start sizes, stays open under novtap:tool:sizing.

## How it runs

1. The target is read and checked field by field, and the kit's figures come from the package (novtap/kits/KIT.json). Before any run, the fast end is compared with INV1's rise at the slow corners, the least that one stage can take. A target below that is out of reach, and the sizer stops there. A stage delay of 20 ps on SKY130 asks for a fast end of 17.0 ps, against 25.7 ps of INV1 alone at ss_cold.
2. Iteration k draws the candidate (`novtap views`), copies the project five times, and runs the cell bench through `signoff sim` at the five corners at once, one ngspice thread each. The range, constraint (5) and constraint (8) are read at ss_cold, ss_hot, ff_cold and ff_hot, and the ring-to-replica budget at every corner. It then reads the worst cases that signoff's post-processing leaves. After the first iteration it prints the delay model's first sizes, from the wiring of that run.
3. The next candidate is stepped from the misses, as in the table. There are three iterations by default (`--iterations`).
4. The result is the measured candidate with the narrowest M3 and INV5 that meets every held budget with its room, but those accepted by name, the widest M4 among equals. The sizer then runs the cell bench on it at ff_cold and ff_hot with the supply at 1.8 V and prints the supply estimate (section Supply-current budget). With `--charge FOLDER` it reads those runs instead from the runs at 1.8 V of the bench cell_charge (the cell bench again, for row cell_charge) that a `signoff run` left in FOLDER, after checking that they simulated the chosen candidate's extracted cells, as `--reuse` checks below. With `--reuse FOLDER`, a candidate whose cells, extracted by `signoff extract`, are the same as those that a run of `signoff run` in FOLDER simulated at all five corners is read from those runs instead of being simulated again. `make size-check` does both. The design file is written only then, in one step, and its first lines name the command and the target. Without such a candidate the sizer names the nearest candidate, its sizes and each budget it missed and by how much, exits with 2, and writes nothing.

## Not done yet

- The first candidate is the kit's start sizes. The delay model's first sizes are printed, and from them the sizer did not converge in three recorded attempts (section The delay model's first sizes). Every candidate is placed anew, so its wiring can move by 10 fF when a device gains a finger. Keeping one placement across the candidates, and drawing the model's candidate before the model reads it, are the next steps for a first candidate from the model alone.
- The pulse-width chain but INV5's NMOS, INV1, M2 and MEN, the keeper and the SPG keep their start sizes. Constraints (6), (7) and (9) are not budgets of the sizer. The delay model gives them at least 104 ps to spare at every corner (Equations (2) to (9) on SKY130). The pulse is 2.97 to 4.58 stage delays wide at lock, above the target of two to three (row cell_width), and no device is sized to make it the smallest that meets its floors.
- The supply budget is estimated and missed, 1.482 mA at ff_hot against 1.3 mA, and it is not held (section Supply-current budget). IBIAS and the VCN copy are not counted, and the launch and reference gates are C times V until they are drawn.
- The ring-to-replica budget is held and missed, and the miss is accepted by name (section Ring-to-replica budget). No device is stepped for it: M4's length is not sized. Its layout offset waits for the line bench.
- The loop part (pump current, loop capacitor, V_START) comes with the charge pump.
- The sizer runs the cell bench through `signoff sim`, so it needs the project's signoff configuration and benches. In a folder without them it stops with a message that names the missing file.

## Cost

A run of three iterations is twelve runs of the cell bench, each at 50 to 60 CPU-s, plus three layouts and their extractions, the two supply runs at 1.8 V and the four runs of the tap buffer's and the SPG's benches. `novtap size targets/vernier.toml --kit sky130` took 862 s of CPU and 6.0 minutes of wall time (run report The sizer on SKY130). The placer of the layout generator now reads each device's shape once instead of at every step of its annealing, which gives the same placements (a test holds the cost against the one read through the devices' own figures) and takes a layout from about 37 to about 19 s.

In CI, `make size-check` runs after `signoff run`. A candidate whose extracted cells are those that `signoff run` simulated (`--reuse`), which is the chosen one when the design file is current, is read from those runs, and the supply estimate reads the runs at 1.8 V of the bench cell_charge that `signoff run` made for row cell_charge (`--charge`). In the CI run of commit 35751e5 on a clean clone (`bash .ci/run`), it simulated iterations 0 and 1, read iteration 2 and the supply runs from `signoff run`, and reported 459 s of CPU for ngspice and extraction, with the same design file as its result.
