# The ring line and the arming of its SPG on SKY130

The ring is the vernier's endless delay line: one short pulse, injected at stage 1, circulates through 32 delay cells until RING_EN falls, and every stage drives a tap. The block `ring_line` holds the 32 `pwscdc` tiles, the ring SPG with its arming `ringarm`, and a `tapbuf` on every stage. The tool draws it from design/sky130.toml with the cells (`novtap views sky130`), so a change of the cell's sizes redraws the ring from the same source.

## The block

| Port | Direction | Function |
|---|---|---|
| TRIG | in | test-cycle clock; its first rising edge after arming, at least 1 ns after RING_EN rises, fires the ring SPG |
| RING_EN | in | a rising edge arms the SPG; high lets the pulse circulate; low stops the ring and clears the arming; low for at least two reference periods between runs |
| VCN | in | delay control voltage, shared with the replica line |
| TAP[1:32] | out | buffered stage outputs, each loaded with 5 fF in every bench |
| VDD, VSS | supply | |

RING_EN drives EN, the series device MEN, of stage 1, and EN of every other stage is tied high, so every stage is fed the same way (review finding R3). The ring SPG, driven by `ringarm`, fires IN1 of stage 1, and stage 32 returns to IN2 of stage 1. IN1 of stages 2 to 32 is tied to VSS.

RING_EN must stay low for two reference periods between runs (second-review case C4). When it falls, MEN of stage 1 stops IN2, so the pulse in flight dies when it next reaches stage 1, but until then it runs on through the other stages, for up to one ring period. With VCN at lock that is one reference period within 3% (row stage_delay). Were RING_EN to rise again before the pulse has reached stage 1, the old pulse would enter the ring again, and the next TRIG edge would add a second one. The second period covers the pulse's own width at stage 1 (at most 4.6 stage delays at lock, row cell_width) and the 3% of the lock with room to spare. The arming itself clears at once (below), so it adds nothing to this time. The same holds from power-up, because at three corners the cells make a pulse of their own as the supply comes up (section Ring bench).

## Layout

The block is 364.56 by 23.03 um (8,396 um2). Stages 1 to 16 form the lower row from left to right and stages 17 to 32 the upper row from right to left, so stage 32 sits above stage 1 and stage 17 above stage 16. The lower row's tiles are mirrored left to right, so that each OUT faces IN2 of the next stage, and the upper row is the lower one turned half a circle, sharing the VDD rail and the nwell with it. In its own frame every stage is then wired alike. A row of tap buffers hangs under the lower row and over the upper one, each buffer under its stage's OUT, sharing the row's VSS rail. The arming sits in the tap-buffer row at the left end, with the SPG above it, beside stage 1.

Every two tiles are 1 um apart. The gap lets EN of stage 1 stop at its own tile while every stage keeps the same neighbours, and it carries VCN across in metal2, EN too except after stage 1, the rails in metal1 and the nwell.

| Net | Wiring |
|---|---|
| OUT of stage k to IN2 of stage k+1 and its tap buffer | metal3 down to the tap buffer's input and up to the chain level, metal4 to the next stage, metal3 down to IN2: 4.8, 13.6 and 0.5 um for every stage in a row |
| OUT of stages 16 and 32 (the turns) | metal3 into the other row, 13.8 um, metal4 5.0 um and metal3 0.5 um |
| TAP[k] | metal3 from the tap buffer's output to the bottom edge (taps 1 to 16) or the top edge (17 to 32) |
| IN1 of stages 2 to 32 | metal3 down to the VSS rail of the tile |
| FIRE | metal3 straight up from the arming into CLK of the SPG |
| SPG output | metal4 into IN1 of stage 1 |
| RING_EN | metal4 from the left edge to the arming and to EN of stage 1 |
| VCN | metal4 from the left edge to the SPG and, in the gap after stage 1, metal3 to both rows' VCN |
| EN of stages 2 to 32 | metal2 along each row to the VDD strap at the right end |
| VDD, VSS | metal2 straps at the right end with a via on every rail of their net |

Every chain jog runs on the one metal4 level, which serves while the jog from OUT to the next stage's IN2 is shorter than the pitch, as it is for the cell of design/sky130.toml (13.6 um at a pitch of 20.6 um). A cell with M4, M8 and M9 at 6.2/0.3, 8.0/0.3 and 5.0/0.3 um makes that jog 27.1 um at a pitch of 25.2 um, so the jogs of a row would join. The block builder refuses such a cell rather than draw the short, and a second jog level with the stages still wired alike is not drawn yet.

The block holds only the cells' transistors and their wiring. It is clean in DRC and in netgen LVS in `signoff run signoff/vernier_sky130.toml` (999 devices after parallel fingers are merged, 37 ports), and its extraction gives 1,160 devices and 4,961 capacitors.

## Lock table

The ring bench runs each corner at the VCN where the drawn ring runs at the reference period. `novtap ring-lock sky130` (make ring-lock) searches it on the extracted block with benches/ring_period.sp, which injects one pulse and reads the period from the second to the fourth pass at tap 1: a first run at the table's value, a step of 20 mV, then the secant, until the period is within 0.2% of 5.0 ns or six runs have been made. It writes benches/ring_lock.inc, in which a B source picks the corner's value by supply and temperature, since a .param cannot read the temperature. A corner missing from the table gives 0 V, and the ring then carries nothing.

| corner | VCN (V) | period (ps) | runs |
|---|---|---|---|
| tt | 0.9516 | 4998.2 | 3 |
| ss_cold | 1.1670 | 5002.0 | 2 |
| ss_hot | 1.1363 | 5001.4 | 5 |
| ff_cold | 0.8865 | 4997.7 | 3 |
| ff_hot | 0.8177 | 4997.3 | 3 |

The search started from the linear lock points of the cell bench, at which the drawn ring ran 0.2% (ff_cold) to 7.5% (ss_hot) slow, where the ring of extracted cells with ideal wires had run up to 6.6% fast. Its 16 runs took 1,469 CPU-s in all, about 92 s a run, five corners side by side in 441 s. The ring bench prints the period it measures, and row ring_period holds it within 3% of 5.0 ns, so a table left stale by a change of the cells fails there.

## Ring bench

benches/ring.sp runs the extracted `ring_line` at every corner, with 5 fF on every tap and VCN from the lock table.

| time | stimulus | figure |
|---|---|---|
| 0 to 0.5 ns | the supply ramps with RING_EN low | |
| to 12 ns | RING_EN low for the minimum low time from power-up | `powerup_pulses`: tap pulses while RING_EN is low, printed only |
| 12 to 32 ns | RING_EN high, no TRIG edge for four periods | `idle_pulses`: every pulse at any tap (row ring_idle, none) |
| 32 ns | TRIG rises and injects the pulse | `first_width_ps`: width of the first pass at tap 1 |
| 44.5 ns | TRIG rises again, half a ring period from the returning pulse, and must inject nothing (C2) | |
| on | one window a cycle | `good_cycles` (row ring_survival, at least 64), `width_change_pct`, `period_ps` (row ring_period, 4850 to 5150 ps) |

The period P is read from the first two passes at tap 1, and the window of cycle c is one period long, centred on r1 + (c - 1) P, so a ring 3% off period keeps its passes inside the windows for 64 cycles (R6). A cycle is good when exactly one pulse rises and falls at tap 1 in its window and its width at half the supply is within 15% of the first pass's. The count starts at the second pass and ends at the first bad cycle, and the deck stops simulating there too: it runs the transient three periods at a time (`stop when` and `resume`) and judges each window as its data comes in, so a broken ring costs little. `width_change_pct` is the largest change of a counted width against the first pass, and `period_ps` the mean over the counted cycles. A transient that gives up short of its stop leaves `good_cycles` unprinted, so the row is not measured rather than short.

The first cycle is the first pass of the pulse at tap 1, which stage 1 made from the SPG's pulse on IN1. Where the SPG's pulse is still high when stage 1 ends its own, the first width is set in part by the SPG, and the later ones by the ring alone, so the width change includes that step. The row's definition, against the first cycle, is kept.

`signoff run signoff/vernier_sky130.toml` in the CI run of 7c883bb, on the drawn block (the CPU cost of each deck is in the run report Ring and restart benches on SKY130):

| corner | VCN (V) | pulses while RING_EN low | idle pulses | first width (ps) | good cycles | width change (%) | period (ps) |
|---|---|---|---|---|---|---|---|
| tt | 0.9516 | 31 | 0 | 581.7 | 64 | 0.58 | 4995.7 |
| ss_cold | 1.1670 | 0 | 0 | 778.2 | 64 | 1.86 | 5024.2 |
| ss_hot | 1.1363 | 0 | 0 | 713.7 | 64 | 2.68 | 5017.6 |
| ff_cold | 0.8865 | 32 | 0 | 528.5 | 64 | 2.25 | 4996.4 |
| ff_hot | 0.8177 | 32 | 0 | 573.6 | 64 | 1.30 | 4994.9 |

At tt, ff_cold and ff_hot a pulse made as the supply comes up runs once through the ring while RING_EN is low and dies at stage 1, which is why RING_EN waits the minimum low time from power-up.

The tap DNL of the drawn ring fails row dnl at ss_cold in some mismatch samples, and it stands open under vernier_sky130:spec:dnl of signoff/pending until the taps bench is built.

## Restart bench

benches/restart.sp starts the ring with one TRIG edge at 13 ns and reads the first two passes at tap 1 and the fall of stage 1's OUT\_ through half the supply while its IN2 is high. It then rewrites the RING_EN and TRIG sources (`alter` of their PWL) for four restarts in the same transient. RING_EN falls first in the middle of stage 1's discharge on the next return of the pulse (C1), and then a quarter, a half and three quarters of a period after the discharge that follows each restart. Each time it stays low for 10 ns, two reference periods between the midpoints of its edges, and one TRIG edge follows 1 ns after it rises. A restart is good when no tap pulses in the last 2.5 ns of the low time, every tap rises exactly once in the period after the injection, 32 rises in all, and tap 1 passes once in the period after that. Row ring_restart holds all four at every corner.

| corner | OUT\_ at the first stop (% of supply) | IN2 of stage 1 at the first stop (%) | tap pulses after each fall | good restarts |
|---|---|---|---|---|
| tt | 53.8 | 90.0 | 33, 25, 17, 9 | 4 |
| ss_cold | 79.8 | 78.2 | 1, 26, 17, 10 | 4 |
| ss_hot | 68.2 | 89.4 | 1, 25, 17, 9 | 4 |
| ff_cold | 46.9 | 94.9 | 33, 25, 17, 9 | 4 |
| ff_hot | 48.5 | 95.3 | 33, 24, 17, 8 | 4 |

The figures are from the same CI run. The first stop comes while stage 1's OUT\_ is on its way down, at 47 to 80% of the supply, which is on the boundary between stage 1 firing and not. At tt, ff_cold and ff_hot stage 1 still fires and the pulse runs once more round the ring (33 tap pulses in the 7.5 ns after the fall) before it dies at stage 1; at ss_cold and ss_hot OUT\_ is left part way down and the keeper brings it back. Either way the restart is clean. Which way it goes turns on a few millivolts and changes with the step (run report Ring and restart benches on SKY130), so it is printed and not judged.

The arming needs time after RING_EN rises. A TRIG edge within about 0.6 ns of RING_EN's rise gave a runt FIRE of 0.79 V at ss_cold (0.69 V at tt within 0.3 ns), in a sweep of eight `ringarm` cells outside the benches, so the restart bench waits 1 ns, and TRIG must not rise within 1 ns after RING_EN.

## Faults

| fault | patch | caught by |
|---|---|---|
| `spg_rearm` | the NOR3 that makes FIRE reads VSS in place of the fired latch | ring_survival: the second TRIG edge injects a second pulse, two good cycles at tt and ss_cold |
| `spg_rearm_arm` | the same patch | arm_once of the arming bench: four fires |
| `no_leakage_switch` | M3's gate fingers are not drawn, so diffusion runs through its channel and Y is tied to VSS | not a [[fault]] entry yet (signoff/pending) |

Without M3 the ring breaks at ss_cold only. There the pulse at tap 1 widens from lap to lap (839, 1389 and 1913 ps in the first three passes), so no cycle is good. At tt, ss_hot, ff_cold and ff_hot the ring still carries 64 good cycles, 8.6 to 10.8% fast and with a width change of up to 14.2% (ss_hot). At ff_cold the faulted ring also simulates a little over three times slower than the clean one, because every stage event holds M5 in a fight with the discharge path, which costs about four times the Newton iterations (run report Ring and restart benches on SKY130, section The fault without M3). `signoff run` runs a fault's corners one after another, so with the patch as a [[fault]] entry the ff_cold run timed out after the bench's 30 minutes, the fault counted as not caught, and the faults took 52 minutes of the CI run. The patch stays in tests/faults/ and the fault stands in signoff/pending under novtap:fault:no_leakage_switch.

## A ring of the extracted cells

Before the block was drawn, benches/ring_cells.sp built the ring in the deck from the extracted cells, joined by ideal wires (run report A ring of extracted cells on SKY130). It found the power-up pulse and the need for a VCN search, and it ran 6% fast at the cell bench's linear lock points. At the same VCN the drawn ring ran 7.3 to 8.4% slower than that ring of ideal wires, which is what its wiring adds to the period.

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
