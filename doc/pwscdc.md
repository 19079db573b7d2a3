# Delay cell and short-pulse generator on SKY130

`pwscdc` is the pulse-width self-controlled delay cell of the vernier, and `spg` turns a clock edge into one pulse for the first cell. Both are drawn on SKY130 1.8 V devices from the sizes in design/sky130.toml, which `novtap size` writes from the timing target (Sizing the delay cell from a timing target), by Magic Tcl that `novtap views sky130` writes into build/. The ring line places these tiles as a block (The ring line and the arming of its SPG on SKY130), and the replica line and the loop are built from them in later steps.

## pwscdc

A rising edge on IN1 or IN2 pulls OUT_ down through M4, whose gate is VCN, so this edge carries the controlled part of the stage delay. INV1 turns the fall of OUT_ into the rising edge of OUT, and INV2 turns that into the fall of SW1. From SW1 two paths race. The gate that drives M3 (a NAND of SW1 and SW3 followed by INV5) pulls SW2 down and turns M3 off, while INV3 and INV4 pull SW3 down and turn M5 on. Both paths are two gates deep, so they are sized for the gate to win clearly: its NAND has a wide PMOS and INV5 a wide NMOS, while INV3's PMOS and INV4's NMOS are minimum, and M3 has broken the path through M4 well before M5 starts to pull OUT_ back up (constraint (5) of the reference paper, section II-A). OUT falls, and M3 comes back on only after SW3 has risen and M5 is off again. The cell is then ready for the next edge.

Every cell is fed through IN2 in the ring and in the replica, through M2 and the enable device MEN in series, so that stage 1 with its RING_EN is matched by every other stage (review finding R3). IN1 is used only by the SPG at stage 1.

| Port | Direction | Function |
|---|---|---|
| IN1 | in | trigger input, rising edge; driven by the SPG at stage 1, tied low elsewhere |
| IN2 | in | trigger input through the enable device, rising edge; the previous stage's OUT |
| EN | in | high lets IN2 trigger the cell; RING_EN at stage 1, tied high elsewhere |
| VCN | in | delay control voltage from the charge pump |
| OUT | out | output pulse, rising edge delayed by one stage |
| VDD, VSS | supply | 1.8 V |

| Device | Function |
|---|---|
| M1, M2 | input pull-downs on OUT_ from IN1 and IN2; M1 is of minimum width, since only stage 1 uses IN1 and its drain loads OUT_ in every stage |
| MEN | enable device in series with M2, gate EN |
| M4 | starving device, gate VCN, right under the inputs, 3.1 um wide for the slow end of the range (sized by `novtap size`) |
| M3 | leakage break under M4, gate SW2, 3.3 um wide for the fast end of the range (sized by `novtap size`) |
| M5 | reset pull-up of OUT_, gate SW3 |
| M6, M6B | keeper of OUT_: a minimum switch M6 with its gate on A, over M6B (0.42/3 um) with its gate at VSS, which is always on and sets the keeper current |
| M7 | MOS capacitor on VCN |
| M8 | starving device of the INV2 pull-down, gate VCN |
| M9 | starving device of the INV1 pull-down, gate VCN |
| INV1 | output inverter, skewed for a fast rise of OUT |
| INV2 to INV4 | pulse-width chain, nodes SW1, A and SW3; every device at the minimum of 0.42 um but INV2's starved NMOS, so the path from SW1 to M5 is slow and light |
| NAND and INV5 | the gate that drives M3 (SW2 = SW1 and SW3), with a 1.2 um NAND PMOS and a 1.4 um INV5 NMOS for constraint (5) (INV5's NMOS sized by `novtap size`) |

Four choices differ from the cell of the reference paper (section II-A).

- M4 sits directly under M1 and M2 and M3 under M4. With M4 at the bottom, OUT_ shared its charge with both inner nodes as soon as an input rose, and at the fast corners that alone dropped OUT_ through INV1's threshold, so the delay stopped following VCN below about 0.8 V.
- M2 sits above MEN, so that the node between them is held at the inner node X by MEN and not left to creep up through it between pulses.
- The keeper holds OUT_ high in an idle cell against leakage (second review, case C1). It is a minimum switch M6 with its gate on A, not OUT, so that it adds no load to OUT, over a 3 um long M6B whose gate is at VSS. M6B sets the keeper current (2.8 uA at tt, kit figures of `novtap kit sky130`), so that the keeper costs little of the M4 current and still restores OUT_ within the 10 ns of the hold bench. A then switches only the minimum gate of M6. As a single 0.42/3 um device on A, the keeper's gate made A the node that drew the most charge after OUT_ (run report Attempts at the charge of the delay cell on SKY130).
- M8 and M9 starve the pull-downs of INV2 and INV1 from VCN, so the pulse width follows the stage delay across corners instead of the inverter speed alone.

The pulse width has two floors. It must exceed one stage delay plus the time from the rise of OUT to M5 turning on, so that the input is still high when M5 turns on and M3 is what keeps M5 from fighting M1. At the slow corners it must also reach the 415 ps minimum clock pulse of the kit's D flip-flop (sky130_fd_sc_hd__dfxtp_1, ss_n40C_1v60), which stands for the counter and index flip-flops downstream. The target is two to three stage delays, the smallest pulse above both floors, because the supply budget leaves no room for a wider one (review finding R8).

### M3 off before M5 on

Constraint (5) asks for M3 to be fully off before M5 starts to conduct, so that M5 never pulls OUT_ up against a path to ground. The cell bench measures it in cell 3 of every chain that carries the pulse, as the time from SW2 falling through VT_N to SW3 falling through VDD - |VT_P|. Both thresholds are constant-current thresholds (0.1 uA per square) of 1 um kit devices, found at each corner by two diode-connected references in the deck itself, so M3 counts as off once it carries less than threshold current and M5 as on once it carries more. These are the strict readings of "off" and "on": at ff_hot |VT_P| is only 0.36 V, so M5 counts as on once SW3 has fallen from 1.98 to 1.62 V.

The row cell_m3_margin holds the margin at 20 ps or more at every corner. That is about one FO4 inverter delay at tt, and it is meant to cover what the corner runs leave out, such as the local mismatch of the two two-gate paths and corner crossings (a fast process at low supply). Neither of those was simulated. Note that the margin is smallest at the fast corners and at high VCN, where the whole cell is fast.

As first drawn, with a minimum NAND and INV5 driving a 3 um M3, the margin was negative at every corner, from -49 ps (ff_cold) to -111 ps (ss_hot), and SW3 crossed half the supply about 24 ps before SW2 at tt. Widening the NAND's PMOS to 1.2 um (the edge that raises G when SW1 falls) and INV5's NMOS to 2.0 um (the edge that pulls SW2 down) gave 29 ps at ff_hot and 41 to 112 ps elsewhere in the 6 um tile. Smaller steps were tried on the extracted cell: a 1.0 um PMOS with INV5 at 1.5 to 2.5 um left 15 to 22 ps at ff_hot, partly because the placement moved with the sizes. The cost was about 10 ps of pulse width, because the wider NAND loads SW1 and SW3. In the 8 um tile with M3 at 4 um the margin was 26 ps at ff_hot and 39 to 93 ps elsewhere. The lighter cell changed the race again. The single keeper's 3 um gate on A had been slow enough to hold M5 back. With the split keeper alone, the margin fell to -17.9 to -2.6 ps at the five corners (attempt 3 of the run report Attempts at the charge of the delay cell on SKY130). INV3's PMOS and INV4's NMOS at the minimum width now slow the path to M5, at less charge than the keeper's gate. With M3 at 3.5 um and INV5's NMOS at 1.75 um it was 25.4 ps at ff_hot. The sizer then took M3 to 3.3 um and INV5's NMOS to 1.4 um, and the margin is 23.5 ps at ff_hot and 43 to 180 ps elsewhere (`signoff run signoff/vernier_sky130.toml`).

## spg

The SPG fires one pulse on each rising edge of CLK, whatever the clock's duty cycle. M1 (gate CLK) and M4 (gate CLKD, CLK inverted through three inverters) pull OUT_ down for the three inverter delays after the edge, and a latch of INV1 and a weak inverter holds OUT_ low after that window. The feedback chain F1 to F3 then turns on M2, which pulls OUT_ back up and ends the pulse. F1's pull-down and INV1's pull-down are starved from VCN like the cell's, so that the SPG pulse follows the cell's pulse across corners and stays wider than it (constraint (8) of the reference paper, section II-B). It must stay narrower than the time after which stage 1 would fire a second time on the same input.

| Port | Direction | Function |
|---|---|---|
| CLK | in | trigger clock, rising edge |
| VCN | in | delay control voltage, shared with the line |
| OUT | out | one pulse per rising CLK edge, to IN1 of stage 1 |
| VDD, VSS | supply | 1.8 V |

The arming logic that lets only the first TRIG edge after a RING_EN rise through belongs to `ring_line` and is not in this cell.

## Layout

Both cells are painted transistor by transistor, with NMOS on a row above the VSS rail and PMOS on a row under the VDD rail, metal1 rails of 0.48 um over tap strips, and the n-well across the full width. `pwscdc` is a tile of fixed height 6.5 um that abuts in a row. VCN and EN run on full-width metal2 tracks, IN1, IN2 and OUT are metal2 pins, and every shape other than the rails, the well and the full-width tracks stays half a spacing inside the left and right edges. Every other net has one metal2 track, with metal1 stubs to its contacts. Placement is annealed with a fixed seed to keep the wiring on OUT_ and the other timing nets short, so the same sizes always give the same layout. The gate of M6B is at VSS, so VSS runs on a track of its own from a contact on its rail up to that gate.

Fingers are up to 2 um wide. 6.5 um is the lowest tile that takes 2 um fingers in both rows, the most that these sizes need. The cell at the start of this step had 1 um fingers in a 6 um tile, and its 24 transistors extracted as 43 devices. The cell now has 25 transistors and extracts as 30 devices, so every long bench pays about 30% less for each cell. The table Before and after in the run report Cell bench on SKY130 gives wiring, devices, area, fastest stage, charge and bench cost of both cells. An 8 um tile came in between. Its stubs across the gap between the rows were longer, and going down from 8 to 6.5 um took 7.5 fC a stage event off the charge at tt and 3.8 ps off the fast end at ss_cold (attempts 5 and 6 of the run report Attempts at the charge of the delay cell on SKY130).

The generator also takes a fixed order of slots in place of the annealing (`ORDER` in novtap/layout/__init__.py), and keeps only the choice of flips for itself. A signal-flow order was tried, from INV2 and INV1 through the discharge stack to INV5, the NAND, INV3 and INV4. It shortened OUT_ and OUT, but it stretched SW1 and SW3 and drew about 8 fC more a stage event than the annealed placement (attempts 14 to 16 of the same report). The annealed placement is kept. It still follows the sizes smoothly: on the cell before the sizer, a 5% step of M4 either way moved the stage delay the expected way, by 2.4 to 2.8% near the lock point at tt (run report A 5% step of M4 on SKY130). Only that one step was run.

The SPG is drawn the same way with the same 2 um fingers and has no fixed height. Its keeper is the feedback inverter of its latch, which must drive OUT_ both ways, so the split of the cell's keeper does not apply to it. The SPG fires once per start of the ring, so its charge is not in the per-stage budget.

## Benches

| Bench | Cells | What it runs | Figures |
|---|---|---|---|
| `cell` | pwscdc, spg | six chains of the SPG and four cells, one per VCN point, supply ramped and triggered at 10 ns | per chain `td_ps_N`, `width_ps_N`, `m5_on_ps_N`, `m3_margin_ps_N`, `charge_fc_N`, `spg_width_ps_N`, `pulses_N`, `busy_N`, `lost_N`; worst cases `td_fast_ps`, `td_slow_ps`, `m3_margin_ps`, `spg_margin_ps`, `bad_chains`, `lowest_carried_v`, and `charge_fc` and `carry_margin_v` at lock |
| `hold` | pwscdc | twelve idle cells with EN high at the operating point, then IN2 rising and EN falling 20, 40, 60 or 80 ps later, at VCN 0.8, 1.0 and 1.2 V | per case `outb_idle_pct_K`, `outb_final_pct_K`, `out_peak_pct_K`; worst cases `outb_idle_pct`, `outb_final_pct`, `unfired_cases` |

The VCN points of `cell` are 0.16, 0.75, 0.85, 1.0 and 1.2 V and the supply itself. The range they span is what the loop can use: the charge pump pulls VCN down to its floor of 0.16 V, the target's vcn_min (Sizing the delay cell from a timing target, section The VCN floor), and the start switch holds it at V_START, which may be as high as the supply, during reset. A chain counts as busy when the SPG's output or a cell's output is still high at the trigger, and as lost when cell 1 or cell 3 shows no rising edge, or cell 3 no M3 or M5 edge, by the end of the run. A busy or lost chain carries nothing and is a bad chain. Its edge measures are left negative instead of empty, so that no figure of the run rests on a failed measure. The worst cases are taken by `novtap post`, which signoff runs after each deck.

In `hold`, the stop time is from IN2 to EN, both at half the supply, so it is measured against the moment MEN cuts the path. The early stops leave the cell unfired at every corner, so only the keeper can restore OUT_ there, and the later ones fire it. OUT_ is read 10 ns after each stop, which is the minimum RING_EN low time of two reference periods that the ring will state. A case counts as fired when OUT rises above half the supply. The operating point needs the idle state as a node-set guess, because at ff_cold it does not converge without one.

The project's own rows on these benches, at every corner on the extracted cells:

| Row | Figure | Limit |
|---|---|---|
| cell_range_fast | `cell.td_fast_ps`, stage delay with VCN at the supply | at most 132.8 ps (156.25 ps less 15%) |
| cell_range_slow | `cell.td_slow_ps`, slowest stage delay of a chain that still carries the pulse | at least 179.7 ps (156.25 ps and 15%) |
| cell_m3_margin | `cell.m3_margin_ps`, constraint (5) as above, least over the chains that carry the pulse | at least 20 ps |
| cell_spg_margin | `cell.spg_margin_ps`, SPG width less the cell's width, least over the chains that carry the pulse (constraint (8)) | at least 0 ps |
| keeper_idle | `hold.outb_idle_pct`, OUT_ of an idle cell at its operating point, least over the cases | at least 95% of the supply |
| keeper_recovery | `hold.outb_final_pct`, OUT_ 10 ns after the stop, least over the cases | at least 95% of the supply |
| keeper_cases | `hold.unfired_cases`, cases in which the stop leaves the cell unfired | at least 1 |
| cell_pulses | `cell.bad_chains`, chains that give other than one pulse for one trigger, are busy or lost, or whose SPG or cell pulse has not ended | 0 |
| cell_carry_margin | `cell.carry_margin_v`, the lock VCN less the lowest VCN point at which a chain carries exactly one pulse | at least 0 V |
| cell_charge | `cell_charge.charge_fc` at lock, charge per stage event, with the supply at 1.8 V at every corner | at most 105 fC |
| cell_width | `cell.lock_width_stages`, pulse width at lock in stage delays of 156.25 ps | 2 to 3 |
| cell_width_floor | `cell.width_floor_ps`, pulse width at lock less a stage delay and the time from OUT rising to M5 turning on | at least 0 ps |
| cell_flop_width | `cell.lock_width_ps`, pulse width at lock, at ss_cold and ss_hot only | at least 414.8 ps |

Figures at lock are interpolated linearly in VCN between the two chains whose stage delays bracket 156.25 ps. cell_charge is held with the supply at 1.8 V, as the supply-current row is, so `signoff run` runs the cell bench once more at every corner for it, as a bench of its own (`cell_charge`, the same deck). A `signoff sim` of the bench `cell` at a corner therefore runs that corner alone. The floor of cell_flop_width is the minimum clock pulse of the counter and index flip-flops downstream (sky130_fd_sc_hd__dfxtp_1 at ss_n40C_1v60), so the row is held at the slow corners. cell_carry_margin holds the plan's condition that a line still runs below its lock point: under the lowest VCN at which the replica carries its pulse it goes quiet, the detector sees only REF_TAP, and the loop restarts from V_START (Novtap architecture, section Ring and replica). It is read on the bench's VCN points, so it is the least the margin can be. A row that misses stands in signoff/pending as `vernier_sky130:spec:ROW` with its best figure.

The planted fault `no_keeper` (tests/faults/no_keeper.patch) removes the keeper's switch M6 from the cell, which leaves nothing to hold OUT_ up. It is entered twice, as no_keeper_idle and no_keeper_recovery, and `signoff run` must see each row fail with it. In the fault runs of `signoff run signoff/vernier_sky130.toml`, OUT_ of an idle cell without M6 sat at 48% of the supply at ss_cold, 51% at ff_cold and 75% at tt. At the hot corners it stayed at 99.6% (ss_hot) and 99.8% (ff_hot), because there the off M5 leaks more than the discharge path does. OUT_ 10 ns after a stop was 50.5% at ss_cold and 94.5% at ff_cold, under 95%. At the other three corners every stopped cell drifted down far enough to fire, so M5 restored OUT_ and no case was left unfired there. Without the keeper OUT_ has no stable idle state, so the hold deck puts 1 Tohm from every node to ground to let the operating point converge. That adds 2 pA of leakage, the harder direction for keeper_idle.

## Results

The corner table of the cell bench is in the run report Cell bench on SKY130, made by `make cell-runs` on the extracted cells, and the rows below come from `signoff run signoff/vernier_sky130.toml`.

| Corner | VCN at 156.25 ps (V) | At the supply (ps) | Slowest carried (ps) | Width at lock (stage delays) | M3 margin (ps) | SPG margin (ps) | keeper_recovery (%) | Lowest VCN with one pulse (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.950 | 88.5 | 464.9 | 3.45 | 77.2 | 156 | 99.71 | 0.75 |
| ss_cold | 1.147 | 128.1 | 554.9 | 4.58 | 179.6 | 300 | 97.60 | 0.85 |
| ss_hot | 1.043 | 130.0 | 395.7 | 4.43 | 121.1 | 219 | 97.47 | 0.75 |
| ff_cold | 0.886 | 62.9 | 424.2 | 2.97 | 43.1 | 122 | 99.99 | 0.75 |
| ff_hot | 0.800 | 70.0 | 185.6 | 3.58 | 23.5 | 112 | 99.86 | 0.75 |

The last column is from the CI run of 796f6e7, the first to run the chain at the pump's floor; the other figures were the same there.

The stage delay reaches 156.25 ps inside the VCN range at every corner, and cell_range_fast, cell_range_slow, cell_m3_margin, cell_spg_margin, cell_carry_margin and the three keeper rows hold at every corner. The fast end has the least room at ss_hot (130.0 against 132.8 ps), the slow end at ff_hot (185.6 against 179.7 ps) and constraint (5) at ff_hot (23.5 against 20 ps), each about as much as the sizer keeps. keeper_idle is 99.997% at worst (ff_hot). cell_width_floor holds with 88.3 ps at the least (ff_cold), and cell_flop_width with 691.8 ps at the least (ss_hot). Three rows miss and stand in signoff/pending with their figures:

- cell_charge: the charge per stage event at lock, with the supply at 1.8 V, is 124.0 (ff_cold) to 129.6 fC (ss_hot), against 105 fC. It was 150.7 to 159.4 fC for the cell at the start of the lighter cell (table Before and after of the run report Cell bench on SKY130). A ring of 32 of these cells at tt drew 128.2 fC a stage event against the chain's 126.4 fC (run report Supply charge per stage event on SKY130), so the chain's figure stands for the ring. The run report Supply charge of the delay cell by node on SKY130 splits the charge by node. OUT_ with X, N2 and Y takes 29.5 fC, OUT 24.2 fC, and the five nodes of the pulse-width logic 72.3 fC. Sixteen recorded attempts and the reasons why 105 fC is out of reach with this placement style are in the run report Attempts at the charge of the delay cell on SKY130.
- cell_pulses: the chain at the pump's floor of 0.16 V carries nothing at any corner. Its cells still hold their power-up pulse at the trigger (busy), no cell-1 or cell-3 edge follows (lost), and its SPG pulse does not end within the run. At ss_cold the 0.75 V chain carries nothing either, because at the cold corners the cell stops firing just below 0.8 V, where M4 no longer outweighs the keeper. That makes one bad chain at tt, ss_hot, ff_cold and ff_hot and two at ss_cold. The lowest point with one pulse lies under the lock point at every corner, by 0.05 V at the least (ff_hot, row cell_carry_margin).
- cell_width: the pulse is 2.97 to 4.58 stage delays wide at lock, above the target of two to three at every corner but ff_cold. It was 3.02 to 3.97 before the lighter cell. The slower path from SW1 to M5, which now holds constraint (5) in place of the keeper's gate, made it wider.

We split the charge by node with `make charge-split`, on the tt run of the cell bench. Every PMOS of the cell that draws from VDD gets a 0 V source of its own, so each branch carries what the supply gives the node that the device pulls up, with its short-circuit share. The chain is the cell bench's (the SPG and four cells at the lock VCN, 2 fF on every output), and the branches of cell 3 are read over the window in which the bench reads its charge. They must add up to the cell's supply charge within 2%, or the command fails.

The VCN at lock is interpolated linearly between chains 0.15 to 0.2 V apart, and the delay curve bends between them, so it reads high: at tt the ring at 0.953 V ran at 143.6 ps a stage, not 156 ps. Figures at lock (width, charge) carry that approximation.

The extracted cell is about 50% slower than the schematic. Most of the difference comes from drain junctions and from wiring on OUT_, OUT and the pulse-width chain, so the sizes are chosen on extracted cells. The layout generator anneals the placement anew for every set of sizes. In the first 6 um tile a change of sizes could move the stage delay at the supply by up to 10% through placement alone. In the 6.5 um tile a 5% step of M4 either way moved the stage delay smoothly and the expected way, on the cell before the sizer (Layout, above).
