# Delay cell and short-pulse generator on SKY130

`pwscdc` is the pulse-width self-controlled delay cell of the vernier, and `spg` turns a clock edge into one pulse for the first cell. Both are drawn on SKY130 1.8 V devices from the sizes in design/sky130.toml, by Magic Tcl that `novtap views sky130` writes into build/. The ring, the replica line and the loop are built from these two cells in later steps.

## pwscdc

A rising edge on IN1 or IN2 pulls OUT_ down through M4, whose gate is VCN, so this edge carries the controlled part of the stage delay. INV1 turns the fall of OUT_ into the rising edge of OUT. The pulse then runs through INV2, INV3 and INV4. The gate (a NAND of SW1 and SW3 and an inverter) turns M3 off one gate after SW1 falls, and INV4 turns M5 on two inverters after that, so M3 has broken the path through M4 before M5 starts to pull OUT_ back up. OUT falls, and M3 comes back on only after SW3 has risen and M5 is off again. The cell is then ready for the next edge.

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
| M1, M2 | input pull-downs on OUT_ from IN1 and IN2 |
| MEN | enable device in series with M2, gate EN |
| M4 | starving device, gate VCN, right under the inputs |
| M3 | leakage break under M4, gate SW2 |
| M5 | reset pull-up of OUT_, gate SW3 |
| M6 | weak keeper of OUT_, gate A |
| M7 | MOS capacitor on VCN |
| M8 | starving device of the INV2 pull-down, gate VCN |
| M9 | starving device of the INV1 pull-down, gate VCN |
| INV1 | output inverter, skewed for a fast rise of OUT |
| INV2 to INV4 | pulse-width chain, nodes SW1, A and SW3 |
| NAND and INV5 | the gate that drives M3 (SW2 = SW1 and SW3) |

Four choices differ from the cell of the reference paper (section II-A).

- M4 sits directly under M1 and M2 and M3 under M4. With M4 at the bottom, OUT_ shared its charge with both inner nodes as soon as an input rose, and at the fast corners that alone dropped OUT_ through INV1's threshold, so the delay stopped following VCN below about 0.8 V.
- M2 sits above MEN, so that the node between them is held at the inner node X by MEN and not left to creep up through it between pulses.
- The keeper M6 holds OUT_ high in an idle cell against leakage (second review, case C1). Its gate is A, not OUT, so that it adds no load to OUT. It is 3 um long, so that it costs little of the M4 current and still restores OUT_ within the 10 ns of the hold bench.
- M8 and M9 starve the pull-downs of INV2 and INV1 from VCN, so the pulse width follows the stage delay across corners instead of the inverter speed alone.

The pulse width has two floors. It must exceed one stage delay plus the time from the rise of OUT to M5 turning on, so that the input is still high when M5 turns on and M3 is what keeps M5 from fighting M1. At the slow corners it must also reach the 415 ps minimum clock pulse of the kit's D flip-flop (sky130_fd_sc_hd__dfxtp_1, ss_n40C_1v60), which stands for the counter and index flip-flops downstream. The target is two to three stage delays, the smallest pulse above both floors, because the supply budget leaves no room for a wider one (review finding R8).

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

Both cells are painted transistor by transistor, with NMOS on a row above the VSS rail and PMOS on a row under the VDD rail, metal1 rails of 0.48 um over tap strips, and the n-well across the full width. `pwscdc` is a tile of fixed height 6.0 um that abuts in a row. VCN and EN run on full-width metal2 tracks, IN1, IN2 and OUT are metal2 pins, and every shape other than the rails, the well and the full-width tracks stays half a spacing inside the left and right edges. Placement is searched with a fixed seed to keep the wiring on OUT_ and the other timing nets short.

## Benches

| Bench | Cells | What it runs | Figures |
|---|---|---|---|
| `cell` | pwscdc, spg | five chains of the SPG and four cells, one per VCN point, supply ramped and triggered at 10 ns | `td_ps_N`, `width_ps_N`, `m5_on_ps_N`, `spg_width_ps_N`, `pulses_N` |
| `hold` | pwscdc | an idle cell at its operating point, then IN2 rising and EN falling 80 ps later | `outb_idle_pct`, `outb_dip_pct`, `outb_final_pct`, `out_peak_pct` |

The VCN points of `cell` are 0.75, 0.85, 1.0 and 1.2 V and the supply itself. The range they span is what the loop is assumed to use: the charge pump pulls VCN down to 0.75 V, and the start switch holds it at V_START, which may be as high as the supply, during reset.

The hold bench backs two rows of the project's own configuration, at every corner on the extracted cell.

| Row | Figure | Limit |
|---|---|---|
| keeper_idle | `hold.outb_idle_pct`, OUT_ of an idle cell at its operating point | at least 95% of the supply |
| keeper_recovery | `hold.outb_final_pct`, OUT_ 10 ns after EN falls 80 ps into a discharge | at least 95% of the supply |

The 10 ns is the minimum RING_EN low time of two reference periods that the ring will state. The planted fault `no_keeper` (tests/faults/no_keeper.patch) removes M6 from the cell, and `signoff run` must see keeper_idle fail with it.

## Results

The corner table of the cell bench is in runs/cell_sky130.md, made by `make cell-runs` on the extracted cells. In short:

| Corner | VCN at 156.25 ps (V) | Fastest stage (ps) | Slowest carried stage (ps) | Width at lock (stage delays) |
|---|---|---|---|---|
| tt | 0.975 | 92.7 | 500.1 | 3.16 |
| ss_cold | 1.192 | 137.4 | 732.4 | 4.17 |
| ss_hot | 1.180 | 141.7 | 461.0 | 3.92 |
| ff_cold | 0.904 | 65.3 | 438.4 | 2.97 |
| ff_hot | 0.814 | 71.7 | 192.7 | 3.60 |

The stage delay reaches 156.25 ps inside the VCN range at every corner, and the width floor and constraint (8) hold at lock at every corner. Two corners miss the 15% margin at the fast end of the tuning range (ss_cold and ss_hot, with VCN at the supply). The pulse is wider than three stage delays at four corners, and at ss_cold and 0.75 V the SPG pulse does not end and the chain carries nothing. Each of these stands as a `novtap:miss:` row in signoff/pending. At the cold corners the chain stops carrying the pulse just below 0.8 V, because M4 no longer outweighs the keeper.

The extracted cell is about 50% slower than the schematic. Most of the difference comes from drain junctions and from wiring on OUT_, OUT and the pulse-width chain, so the sizes are chosen on extracted cells. The layout generator searches the placement, and a change of sizes can move the stage delay at the supply by up to 10% through placement alone.

The keeper rows hold at every corner in `signoff run signoff/vernier_sky130.toml`. keeper_idle is 99.999% at worst (ff_hot), and keeper_recovery is 98.97% at worst (ss_hot).
