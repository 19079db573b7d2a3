# The ring line and the arming of its SPG on SKY130

The ring is the vernier's endless delay line: one short pulse, injected at stage 1, circulates through 32 delay cells until RING_EN falls, and every stage drives a tap. The block `ring_line` is not drawn yet. Of its parts, the arming of the ring SPG, cell `ringarm`, is drawn, clean in DRC and LVS, and held by its own bench at every corner on the extracted cell, and the tap buffer, cell `tapbuf`, is drawn and clean. The 32 tiles placed as a line, with a tap buffer on every stage, and the ring bench stand in signoff/pending under novtap:cell:ring_line and the rows ring_survival and ring_idle.

## The block

| Port | Direction | Function |
|---|---|---|
| TRIG | in | test-cycle clock; its first rising edge after arming fires the ring SPG |
| RING_EN | in | a rising edge arms the SPG; high lets the pulse circulate; low stops the ring and clears the arming; low for at least two reference periods between runs |
| VCN | in | delay control voltage, shared with the replica line |
| TAP[1:32] | out | buffered stage outputs, each loaded with 5 fF in every bench |
| VDD, VSS | supply | |

RING_EN drives EN, the series device MEN, of stage 1, and EN of every other stage is tied high, so every stage is fed the same way (review finding R3). The ring SPG, driven by `ringarm`, fires IN1 of stage 1, and stage 32 returns to IN2 of stage 1.

RING_EN must stay low for two reference periods between runs (second-review case C4). When it falls, MEN of stage 1 stops IN2, so the pulse in flight dies when it next reaches stage 1, but until then it runs on through the other stages, for up to one ring period. With VCN at lock that is one reference period within 3% (row stage_delay). Were RING_EN to rise again before the pulse has reached stage 1, the old pulse would enter the ring again, and the next TRIG edge would add a second one. The second period covers the pulse's own width at stage 1 (at most 4.6 stage delays at lock, row cell_width) and the 3% of the lock with room to spare. The arming itself clears at once (below), so it adds nothing to this time.

## A ring of the extracted cells

Before the block is drawn, benches/ring_cells.sp builds the ring in the deck from the extracted cells, joined by ideal wires, with the arming, the ring SPG and a tap buffer on every stage (run report A ring of extracted cells on SKY130). At each corner's lock point of the cell bench, one pulse circulated from one TRIG edge, the second TRIG edge 12.5 ns later injected nothing, and over 24 periods the width at tap 1 stayed within 2% of the first pass. At ss_cold, ff_cold and ff_hot a pulse made at power-up runs once through the ring while RING_EN is low; with RING_EN rising 1.5 ns after the supply it was caught and circulated at ff_cold, so the minimum low time holds from power-up too. The ring ran 6% fast at tt, ss_cold and ff_cold at those lock points, and 142 ns of it took about 8 CPU-minutes a corner. The study has no rows: the rows ring_survival and ring_idle wait for the drawn block.

## Arming: `ringarm`

| Port | Direction | Function |
|---|---|---|
| TRIG | in | as the block's |
| RING_EN | in | as the block's |
| FIRE | out | to CLK of the ring SPG: high for the TRIG pulse that fires the ring, low otherwise |
| VDD, VSS | supply | |

Three set-reset latches of two NOR gates each, all reset while RING_EN is low, so also at power-up while the supply ramps with RING_EN low (second-review case C3):

| latch | sets when | means |
|---|---|---|
| L1, ready | RING_EN high and TRIG low | a TRIG edge may now fire |
| L2, firing | TRIG high and L1 set | this TRIG pulse fires |
| L3, fired | TRIG low and L2 set | the firing pulse is over |

FIRE is TRIG and L1 and not L3, from a NOR3 and two inverters for a sharp edge into the SPG. So the first rising TRIG edge after RING_EN has risen fires, and no later TRIG edge can inject a second pulse into a running ring (review finding R7, case C2). If RING_EN rises while TRIG is high, that pulse fires nothing, because L1 waits for TRIG to fall, and the next edge fires. Every latch input changes only while TRIG is low, or as RING_EN falls, which ends FIRE at once. The SPG fires one pulse on each rising edge of its CLK whatever the duty cycle (Delay cell and short-pulse generator on SKY130), so FIRE's length, one TRIG high time, does not set the ring's pulse.

All 50 devices are at minimum length: NMOS 0.42 um, inverter and NOR2 PMOS 0.84 um, NOR3 PMOS 1.26 um (design/sky130.toml, from the kit's start sizes; the sizer does not size them). The tool's layout generator draws it as one tile of 28.88 by 4.78 um, 137.9 um2, clean in DRC and LVS in `signoff run signoff/vernier_sky130.toml`. Its slots are in signal order, each NMOS beside the PMOS of its own input, and each latch beside its set term (novtap/layout, ORDER): with its 50 devices annealed, `novtap views sky130` took 82 s for the three cells, and 25 s in this order.

## Arming bench

benches/arm.sp runs five extracted `ringarm` cells, each with its own TRIG and RING_EN and each driving an extracted ring SPG at VCN 1.2 V, whose output carries 2 fF for stage 1's IN1. The supply ramps over 0.5 ns with RING_EN low in every case, and TRIG is high 2.5 ns in each 5 ns period. FIRE's rising edges are counted from the start of the ramp, the SPG's after 3 ns.

| case | stimulus | rows |
|---|---|---|
| a | RING_EN rises at 5 ns with TRIG low; TRIG rises at 10, 15, 20 and 25 ns | arm_once: one fire; arm_ring_spg: one SPG pulse |
| b | TRIG rises at 4, 9, 14 ... ns; RING_EN rises at 5 ns, while TRIG is high | arm_enable_in_trig: one fire; arm_enable_in_trig_edge: at 9.0 to 10.0 ns |
| c | RING_EN low throughout, TRIG running | arm_disabled: no fire |
| d | RING_EN high at 2 ns, fire at 5 ns, RING_EN low from 8 to 18 ns with TRIG edges at 10 and 15 ns, high again | arm_restart: two fires |
| e | TRIG high through the power-up, RING_EN rises at 5 ns with TRIG high, TRIG falls at 12.5 ns and rises at 15 ns | arm_powerup: one fire; arm_powerup_edge: at 15.0 to 16.0 ns |

Each case was run through `signoff sim signoff/vernier_sky130.toml arm --corner C` on the extracted cells (run report Arming bench on SKY130):

| corner | fires a, b, c, d, e | SPG pulses a, b, c, d, e | fire in b (ns) | fire in e (ns) | TRIG to SPG pulse in a (ps) |
|---|---|---|---|---|---|
| tt | 1, 1, 0, 2, 1 | 1, 1, 0, 2, 1 | 9.34 | 15.35 | 496 |
| ss_cold | 1, 1, 0, 2, 1 | 1, 1, 0, 2, 1 | 9.56 | 15.56 | 791 |
| ss_hot | 1, 1, 0, 2, 1 | 1, 1, 0, 2, 1 | 9.51 | 15.51 | 726 |
| ff_cold | 1, 1, 0, 2, 1 | 1, 1, 0, 2, 1 | 9.25 | 15.25 | 363 |
| ff_hot | 1, 1, 0, 2, 1 | 1, 1, 0, 2, 1 | 9.25 | 15.25 | 368 |

Every row holds at every corner. At ss_cold the SPG makes one pulse of its own as the supply comes up, with CLK low, which ends at 3.3 ns (`spg_powerup_c` and `spg_powerup_end_ns`, case c); at the other corners it makes none. It reaches stage 1 through IN1, which EN does not gate, so at ss_cold a pulse runs once through the ring at power-up and dies at stage 1, where RING_EN is low. The ring bench's idle window, after the supply ramp with RING_EN low, must leave it time to do so.

tests/test_ringarm.py reads the same netlist a second way, at switch level, with every device a switch and every net held where nothing drives it: the five cases, a stop during a fire, and the fired latch left out each give the count that they must.

The fault `spg_rearm` (tests/faults/spg_rearm.patch) reads VSS in place of the fired latch in the NOR3 that makes FIRE, so every TRIG edge after arming fires again. At tt the bench then counts four fires in case a, and `signoff run` holds it to failing arm_once.

## Tap buffer: `tapbuf`

| Port | Direction | Function |
|---|---|---|
| IN | in | a stage's OUT |
| OUT | out | TAP[k], into the selector input that 5 fF stands for |
| VDD, VSS | supply | |

Two inverters: 0.42/0.84 um, whose input is about the 2 fF with which the cell bench loads every stage output, into 0.84/1.68 um (design/sky130.toml, from the kit's start sizes). The layout generator draws it as a tile of 10.4 um2, clean in DRC and LVS in `signoff run`; extracted, its inner node carries 1.21 fF of wiring and its output 0.64 fF.

benches/tap_charge.sp puts one extracted tap buffer on its own supply on the output of stage 1 of a chain fed by the SPG, with 5 fF on the tap and VCN at 0.80 V, the ff_hot lock point of the cell bench. With the supply at 1.8 V (`signoff sim signoff/vernier_sky130.toml tap_charge --corner C --at vdd=1.8`, about 7 CPU-s a run):

| corner | tap delay after OUT (ps) | tap pulse (ps) | charge per event (fC) |
|---|---|---|---|
| ff_hot | 92.4 | 588.8 | 27.40 |
| ff_cold | 100.3 | 843.5 | 24.08 |

The supply estimate counts the tap buffer from this bench (Sizing the delay cell from a timing target, section Supply-current budget). C times V from the kit's capacitance figures and the extracted wiring gives 20.6 fC at ff_hot; the rest, 25% of the charge, is the current that flows through both devices of the first inverter while its input, a stage's OUT, rises at INV1's ramp.
