Design review findings
======================

The plan of the vernier was reviewed before design work started (findings R1 to R9), again after the first cells landed (R10 to R14), when the replica became half-rate (R15 to R19), for the enable folded into the M3 gate (R20 to R22), and once more after the sizer and the ring study (R23 to R28). A mismatch run of the drawn ring added R29. A second reading of the plan and the specification added five cases (C1 to C5). A second simulation of the landed cells then found three faults in the cells and their benches, entered as S1 to S3. The lighter cell and the sizer added L1 to L8. This table keeps each finding with the test or run that covers it. "Not built yet" marks a part that a later step brings, together with the row of signoff/pending that keeps it open, and the row is filled in when that part lands.

.. list-table::
   :header-rows: 1
   :widths: 5 25 30 10 30 30

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The CI budget was four to six times too small.
     - 2.5 to 6 ms per transistor per simulated ns plus a minute of set-up made the long benches run for hours.
     - blocks CI
     - Budget rebuilt from the measured rate, half-line extractions, seeded searches, 20 ps steps where a 2 ps run agrees, early exit of the ring deck.
     - Each bench records its cost in runs/, and the step of the cell bench was chosen against a 2 ps run of itself (run report Cell bench on SKY130). The long benches are not built yet, and their budget must be checked against the measured rates.
   * - R2
     - The start-up gate hid the edge that opened it, so the loop never locked.
     - The first edge seen was REF k+1 paired with REP k+1, so UP stayed on and VCN went to VDD.
     - blocks lock_time and phase_error
     - REP_TAP32 reaches the detector from RST release and only REF_TAP is held off.
     - Not built yet (dll bench).
   * - R3
     - A ring-enable gate in the return path put its whole delay into the DNL of tap 32.
     - A 38 ps gate at tt gave 0.23 LSB on the 32 to 1 interval.
     - blocks dnl and dnl_corners
     - The return path is a plain wire and RING_EN drives an NMOS in series with M2 in every cell.
     - The series device MEN is in pwscdc (cell description) and is passed by LVS. Every cell of the cell bench is fed through IN2 and MEN, as a ring stage is. In the drawn ring_line the return from stage 32 to IN2 of stage 1 is a plain wire of 19.3 um of metal3 and metal4, against 19.0 um between two stages of a row. The dnl rows are not built yet.
   * - R4
     - Low loop gain and a start from VDD made lock slow.
     - K_D near zero at VDD and alpha 0.03 left settling inside the phase error.
     - blocks lock_time and phase_error
     - Alpha between 0.1 and 0.5 with all of C_VCN, start at V_START just above the highest lock voltage. R11 and R14 later replaced the start voltage and the gain window.
     - Not built yet (sizer and dll bench). The cell report gives the lock voltage of the cell at each corner, which sets V_START.
   * - R5
     - A replica-biased charge pump would cancel the cp_up_half fault.
     - Halving a shared size entry restored the UP current through the servo.
     - blocks CI and release
     - The UP output source is its own sized device.
     - Not built yet (charge pump and cp_up_half).
   * - R6
     - The ring bench could never count 64 good cycles.
     - Counting from the second pass of 64 gave at most 63, and fixed windows lost a ring 3% off period.
     - blocks ring_survival
     - 66 periods, passes 2 to 65 counted, windows of one measured ring period.
     - The ring bench (benches/ring.sp) counts passes 2 to 65 at tap 1 in windows of the period measured from the first two passes, and stops at the first bad cycle. tests/test_ringbench.py runs its counting in ngspice on made-up taps: a steady ring, rings 3% fast and slow (64 each), a missing pass, a second pulse, widths 14 and 16% off in both directions, and the largest change picked in both orders. Row ring_survival holds 64 at every corner in `signoff run` (The ring line and the arming of its SPG on SKY130, section Ring bench).
   * - R7
     - A second TRIG edge injected a second pulse into a running ring.
     - With a 10 ns test cycle and a ring 1% fast, stage 1 fired twice by the third TRIG edge.
     - degrades the product
     - The ring SPG is armed once per RING_EN rise.
     - The arming, cell ringarm, fires on the first TRIG edge after arming and on no later one: rows arm_once and arm_ring_spg of the arming bench at every corner, tests/test_ringarm.py at switch level, and the fault spg_rearm_arm against arm_once. The ring bench sends a second TRIG edge 12.5 ns after the first, and the fault spg_rearm, the same patch, fails its row ring_survival with two good cycles at tt and ss_cold.
   * - R8
     - The 1.5 mA supply budget was spent before the charge pump.
     - 64 cells, 66 tap buffers and the wider pulse gave 1.48 to 1.63 mA at tt.
     - blocks supply_current
     - Current limit of 1.3 mA in the sizer, dummy loads on inner replica taps, the smallest pulse the floors allow.
     - The cell report checks the pulse width at lock at two to three stage delays at every corner. The power bench is not built yet.
   * - R9
     - The 3% locked-delay budget had no term for ring-to-replica mismatch.
     - M4 alone gives 6.0 ps sigma a stage, and about 13% of parts miss 3%.
     - degrades stage_delay
     - 3 x sigma_stage x sqrt(2/32) + 0.5% under 3% in the sizer.
     - Not built yet (sizer and Monte Carlo study).
   * - R10
     - The revised CI budget still ran past the hour.
     - The ring bench alone took 31 minutes a corner at the measured rate, the loose solver setting missed the ring's own accuracy gate, and the dll stop rule made runs of 300 to 350 ns. CI came to about 635 CPU minutes.
     - blocks CI
     - Fewer fingers in the cell and a 20 ps step at default reltol qualified on the ring. The ring's accuracy gate matches its rows, and a dll run stops 10 settled comparisons after it first comes within 50 ps.
     - In part. The cell is drawn with 2 um fingers in an 8 um tile, which takes the extracted cell from 41 to 29 devices. Every bench records its cost in runs/, and the run report Cell bench on SKY130 gives the costs of the cell and hold benches and the step comparison. The long benches are not built yet.
   * - R11
     - A replica that starts long locks at twice the period.
     - With V_START just above the highest lock voltage, the replica at ss is only 2% short, about 3 sigma of the 32-stage sum. A replica at 5.03 ns is paired with the reference edge two periods on and settles at 10 ns (312.5 ps a stage).
     - blocks lock_time and stage_delay on a share of parts
     - V_START leaves the replica at least 5% short with 3-sigma mismatch counted. A REF_TAP edge while the gate is closed, or a DN pulse longer than three quarters of a period, repeats the reset with VCN at VDD.
     - Not built yet (sizer and dll bench). It is pending under the rows vernier_sky130:spec:lock_time and novtap:tool:sizing of signoff/pending.
   * - R12
     - The locked stage delay was never measured together with the loop's phase error.
     - A ring 2.6% off the replica passes line at 160.3 ps and a 25 ps phase error passes dll, yet the ring then runs at 161.1 ps, 3.1% off target.
     - hides a fault
     - The line bench searches the replica to 4.975 and 5.025 ns, the two ends that the phase-error row allows, and keeps the worse ring figure. The sizer's 3% sum takes the measured offset.
     - Not built yet (line bench and sizer). The rule stands in the vernier_sky130:spec:stage_delay row of signoff/pending.
   * - R13
     - The supply-current budget did not close.
     - A ring of 32 extracted cells with 5 fF on each output drew 0.92 mA at tt (149 fC a stage event), so the two lines alone would draw about 1.8 mA against the 1.5 mA row.
     - blocks supply_current
     - The sizer counts every buffer, dummy load and the pump's steered current from the charge per stage event of extracted cells, and the switched charge is cut while M4 stays large. The half-rate replica was the fallback and got its own review (R15 to R19).
     - In part. The cell bench measures the charge per stage event of the extracted cell, and the project's row cell_charge holds it at 105 fC with the supply at 1.8 V at every corner in signoff run. It misses today at 124.0 to 129.6 fC and stands as vernier_sky130:spec:cell_charge in signoff/pending. A ring of 32 cells at tt agreed with the chain within 0.3% (run report Supply charge per stage event on SKY130). The sizer and the power bench are not built yet and are pending under vernier_sky130:spec:supply_current and novtap:tool:sizing.
   * - R14
     - No fixed window of loop gain suits the measured delay slope.
     - K_D at lock runs from about 4 ns/V at ss_hot to 20 ns/V at ff_cold, a spread of five to nine times against the five times the window allows, so alpha cannot stay within 0.1 to 0.5 at every corner.
     - degrades the plan
     - The sizer steps the fitted delay curve at every corner and holds alpha below 1, lock within 60 periods and a settled error within 2 ps. A pump current that tracks K_D narrows the spread.
     - Not built yet (sizer and dll bench). It is pending under the rows novtap:tool:sizing and vernier_sky130:spec:lock_time of signoff/pending.
   * - R15
     - Healthy starts tripped the long-start guard.
     - With REF_TAP firing every period, a release at 6 ns at ss_hot brings REF_TAP at 10.3 ns while the gate still waits for REP_TAP32 at 14.95 ns. The reset repeats with VCN at VDD and never ends.
     - blocks lock_time
     - Complementary gates, so the reference SPG fires only while LAUNCH_EN is low and REF_TAP has an edge only after a launch. RST shuts both gates, and the launch gate opens on a falling REF edge.
     - Not built yet (loop schematic and dll bench). It is pending under the rows vernier_sky130:spec:lock_time, vernier_sky130:spec:phase_error and novtap:schematic:dll of signoff/pending.
   * - R16
     - The supply budget still did not close with a half-rate replica.
     - 48 stage events at 115 fC, the tap buffers and the pump's least steered current make 1.30 mA before the SPGs, gates, IBIAS, the VCN copy and short-circuit current. At the 125 fC that keeps the tuning range it is 1.40 mA.
     - blocks supply_current at the fast corners
     - The sizer counts every term, and the cell must come to about 105 fC at the fast corners with its range kept, mainly through a tighter layout.
     - In part, as R13: the row cell_charge (105 fC at 1.8 V, every corner) stands as vernier_sky130:spec:cell_charge. The sizer and the power bench are not built yet and are pending under vernier_sky130:spec:supply_current and novtap:tool:sizing.
   * - R17
     - The loop rule and the bench lengths still assumed one comparison every period.
     - With alpha below 1 at ff_cold, ss_hot needs 39 comparisons (390 ns) to come within 50 ps and about 62 to settle, so a dll run costs about 26 CPU minutes and CI grows to about 460. The long start from VDD needs over 700 ns.
     - blocks CI
     - A pump current that tracks K_D holds alpha near 0.5 at every corner. The dll runs are budgeted from the sizer's stepped lock, and the long-start case runs outside CI as a study.
     - Not built yet (charge pump, sizer and dll bench). It is pending under the rows novtap:tool:sizing, vernier_sky130:spec:lock_time and vernier_sky130:spec:phase_error of signoff/pending.
   * - R18
     - The line bench timed the ring with no pulse history.
     - In service a ring cell rests about 4.5 ns between pulses and a replica cell about 9.5 ns. The bench timed the ring's first pass, where stages 2 to 32 had not yet fired, so any history effect would read as no offset.
     - hides a fault in stage_delay
     - The replica is timed at the loop's launch rate and the ring on its third pass or later.
     - Not built yet (replica line and line bench). It is pending under the rows vernier_sky130:spec:stage_delay and novtap:cell:replica_line of signoff/pending.
   * - R19
     - The two launch paths were not alike.
     - The replica SPG drove stage 1 while the reference SPG drove one buffer input, and they fired every 10 and every 5 ns. Their random mismatch was in no budget.
     - degrades stage_delay
     - Each SPG carries the other's load and both fire every 10 ns. The gate and SPG pairs are abutted, and their mismatch joins the 3-sigma term.
     - Not built yet (replica line and line bench). It is pending under the rows vernier_sky130:spec:stage_delay and novtap:cell:replica_line of signoff/pending.
   * - R20
     - With EN in the M3 gate, a pulse held off at stage 1 still drags OUT\_ down.
     - With M3 off, a rising IN2 joins OUT\_ (10 to 15 fF) through M2 to the X and Y nodes at 0 V (3 to 4 fF each). At ff_hot with VCN 0.814 V, OUT\_ drops to 1.3 to 1.6 V, where MEN keeps it near 1.85 V. Should stage 1 fire, a stale pulse outlives a minimum stop and the next TRIG adds a second one.
     - blocks the restart case of ring_survival, and ring_idle, at the fast corners
     - Change not taken, and MEN stays in the cell (cell description). A variant would need a PMOS that holds X at VDD while EN is low, and its own review.
     - No test is needed while the change is not taken. Should the variant return, it brings a hold case with EN low and then IN2 rising.
   * - R21
     - The cut would trail RING_EN by the whole gate.
     - EN would act together with SW1, so the cut follows RING_EN by INV3 and INV4 plus 24 ps, about 50 ps at tt and more at ss. Every stop point of the hold bench would then fire the cell at the slow corners, and keeper_recovery would read the restore by M5 again.
     - hides a fault
     - Change not taken, and MEN stays in the cell (cell description).
     - No test is needed while the change is not taken. The hold bench defines its stop points against the fall of EN, which cuts the path directly through MEN.
   * - R22
     - A third input would slow the path that already breaks constraint (5).
     - An extra PMOS drain and the charged stack nodes add 10 to 20% to a gate output of about 3 fF, which moves the (5) margin at tt from -24 ps to about -28 to -32 ps.
     - degrades cell_m3_margin
     - Change not taken, and MEN stays in the cell (cell description). The gate is sized for (5) as it stands (S1).
     - Row cell_m3_margin of the project's configuration (cell bench, every corner).
   * - R23
     - M4 cannot grow for matching without giving up tuning range.
     - With M4 at 3.1/0.15 um, the mismatch term alone (3 sigma of a stage over sqrt(16)) is 3.2 to 3.7% of the stage at tt, ff_cold and ff_hot, before the phase error and the layout offset are added. Seven recorded cells with a longer M4 or with M4 as a stack each lost part of the range. A longer M4 carries more current at the lowest VCN of 0.75 V, most likely through its lower threshold, and so loses the slow end.
     - blocks stage_delay on a share of parts
     - The lowest VCN becomes the charge pump's own figure, held by a row of the pump (its DN source keeps its current down to a few hundred millivolts), and the cell bench's lowest VCN point follows it. The sizer chooses M4's width and length together for the 3% sum.
     - The floor is now the DN branch's figure: `novtap vcn-floor sky130` (a step of `make test`) sweeps the pump's DN output branch at every corner and fails when the target's vcn_min of 0.16 V is under it (0.153 V at ss_hot), and the cell bench's lowest point is that vcn_min, tested in tests/test_cellbench.py. The cell bench reports the lowest VCN at which a chain carries one pulse, held under the lock point by row cell_carry_margin. Not built yet: the pump itself and its row, and M4 sized for matching. Three longer M4 candidates with M8 and M9 scaled alike each lost the slow end at ff_hot, or the budget at ff_cold, because the chains stop carrying below 0.75 V. The sizer holds the budget at every corner and misses it, and `make size` accepts the miss by name (novtap:miss:sizer_ring_to_replica); the seven cells and the three candidates are recorded in Sizing the delay cell from a timing target, sections The VCN floor and Ring-to-replica budget. A Monte Carlo of the extracted chain at ff_cold gave a sigma of one stage of 4.3%, with the estimate 8% above it (run report Stage-delay mismatch of the delay cell on SKY130). The pump's VCN range, the M4 trade and the 30-run Monte Carlo are pending under the rows novtap:cell:charge_pump, novtap:tool:sizing, novtap:study:monte_carlo and vernier_sky130:spec:stage_delay of signoff/pending.
   * - R24
     - The supply budget missed at half rate, and a launch rate chosen from the budget ran away.
     - The sizer's estimate is 1.482 mA at ff_hot at 1.8 V before IBIAS, the VCN copy and a larger M4, whose channel and drain charge adds 43 to 91 uA, so the half-rate vernier passes the 1.5 mA limit. At a quarter rate the estimate is 1.26 mA, but the larger M4 takes it past 1.3 mA. A divider set from the budget then jumps to 8, and a cp_up_half run grows to about 750 ns.
     - blocks supply_current
     - The replica stays at half rate. The current is won in the blocks: a tap buffer sized for its 5 fF load, less charge in the cell, and M4's charge counted as M4 grows for matching. The sizer holds 1.3 mA with every term.
     - In part. The estimate counts the half-rate replica and every term but IBIAS and the VCN copy, and gives 1.482 mA at ff_hot against the 1.3 mA budget, reported and not held (Sizing the delay cell from a timing target, section Supply-current budget; tests/test_supply.py). The tap buffer still has its start sizes (The ring line and the arming of its SPG on SKY130, section Tap buffer). Holding 1.3 mA with every term is pending under novtap:tool:sizing, the cell's charge under vernier_sky130:spec:cell_charge, and the power bench under vernier_sky130:spec:supply_current of signoff/pending.
   * - R25
     - At a quarter rate the loop benches did not fit CI.
     - At alpha 0.5 from a 250 ps start, the stop rule (2 ps over the last 20 periods) ends at comparison 12, which is 240 ns at a quarter rate, and cp_up_half takes 19 comparisons, 365 ns. The dll and fault rows alone came to 463 CPU minutes, 58 minutes on eight cores, before any other bench.
     - blocks CI
     - Half rate, with the dll runs budgeted from the stop rule (12 comparisons, about 130 ns, and about 190 ns for cp_up_half), the KLU solver, and the serial steps of make test run beside signoff's simulations.
     - In part. make test runs the unit tests, the kit figures and the equations study beside each other and signoff run after them, one job a core, and each closing note gives the CI wall time and CPU time. The dll bench and cp_up_half are not built yet, and no bench uses the KLU solver yet. It is pending under the rows vernier_sky130:spec:lock_time, vernier_sky130:spec:phase_error and novtap:fault:cp_up_half of signoff/pending.
   * - R26
     - Every replica burst lifts VCN, and the line bench could not see it.
     - While M3 is off, part of M4's channel charge moves onto VCN, so VCN rises by 1.9 to 3.6 mV during a burst, 0.6 to 1.4% of a stage, and more with a larger M4. The replica locks with the lift in it, the ring sees it on one pass in two, and the controller of line held VCN stiff.
     - hides a fault in stage_delay
     - The controller of the line and power benches acts as a pump into a bench capacitor of the loop capacitor's value and leaves VCN floating between launches. The ring is timed on a pass during a burst and on one outside it, the worse is kept, and the lift is a figure of line. M7 is sized to keep the lift within its share.
     - Not built yet (line and power benches, M7 in the sizer). A deck of 64 cells on a floating VCN with 2 pF of loop capacitor, 12 of them fired as a burst, measured a lift of 1.5 to 3.2 mV, 0.10 to 1.18% of a stage, over the 0.5% share at ff_cold and ff_hot, and 3.7 pF on VCN (Sizing the delay cell from a timing target, section VCN lift during a replica burst). It is pending under the rows vernier_sky130:spec:stage_delay, vernier_sky130:spec:supply_current and novtap:tool:sizing of signoff/pending.
   * - R27
     - The dll bench carried only the replica's half of C_VCN.
     - The gates of the ring's M4 and M7, about 0.45 pF today and 0.88 pF with a larger M4, were left out. A pump sized for alpha 0.5 then ran at 0.71 to 0.80 in the bench and locked in 9 comparisons, where the part needs 12.
     - hides a fault in lock_time and phase_error
     - The dll deck carries the ring's capacitance on VCN at the lock voltage as a bench capacitor, taken from an AC run of the extracted ring_line at each corner.
     - Not built yet (dll bench and the sizer's stepped lock). ring_line is drawn, but its AC run is not made. It is pending under the rows vernier_sky130:spec:lock_time, vernier_sky130:spec:phase_error and novtap:tool:sizing of signoff/pending.
   * - R28
     - The port table still had REF_TAP firing every period.
     - Built that way, the REF_TAP edge of launch edge 0 comes 2 to 4.75 ns ahead of REP_TAP32 while the start-up gate is closed, so every start trips the long-start guard, as in R15.
     - blocks lock_time
     - REF_TAP fires one period after each launch, so once every second period.
     - Not built yet (loop schematic and dll bench). The supply estimate already counts REF_TAP every second period (Sizing the delay cell from a timing target, section Supply-current budget). It is pending under the rows vernier_sky130:spec:lock_time, novtap:schematic:dll and novtap:cell:charge_pump of signoff/pending.
   * - R29
     - The drawn ring fails tap DNL at ss_cold.
     - With the kit's mismatch on, some samples of the extracted ring_line pass 0.3 LSB.
     - blocks dnl
     - Not yet made.
     - Not built yet (taps bench), under vernier_sky130:spec:dnl of signoff/pending.
   * - C1
     - Nothing held OUT\_ high in an idle delay cell.
     - Leakage or a stop mid-edge leaves OUT\_ part way down, and the next TRIG starts early or the cell fires by itself.
     - degrades ring_survival and ring_idle
     - A weak keeper M6 on OUT\_ in every cell, gated by node A so that it does not load OUT.
     - Rows keeper_idle and keeper_recovery of the project's configuration (hold bench), and the fault entries no_keeper_idle and no_keeper_recovery. Both plant the patch that removes M6, and each must fail its own row. At ring level the restart bench lets RING_EN fall while stage 1's OUT\_ is on its way down on the returning pulse (47 to 80% of the supply at the five corners), and row ring_restart holds that exactly one pulse circulates after the restart, at every corner.
   * - C2
     - The second TRIG edge of the ring bench lands on the returning pulse.
     - A faulty arming that fires on every TRIG edge still gives one pulse per cycle.
     - hides a fault
     - Second TRIG edge half a ring period from the returning pulse, and a planted fault that re-arms the SPG on every edge.
     - The ring bench's second TRIG edge comes 12.5 ns after the first, half a ring period from the returning pulse at lock. The fault spg_rearm, planted in the arming, then leaves two good cycles and fails ring_survival, and spg_rearm_arm fails arm_once of the arming bench.
   * - C3
     - RING_EN low does not disarm the SPG.
     - An edge that arrives while the ring is stopped fires the armed SPG and a restart leaves two pulses.
     - degrades the product
     - RING_EN low clears the arming asynchronously, also at power-up.
     - ringarm resets its three latches while RING_EN is low: rows arm_disabled, arm_restart, arm_powerup and arm_powerup_edge of the arming bench at every corner, and tests/test_ringarm.py. In the drawn ring, the restart bench sends one TRIG edge after each of four restarts, and row ring_restart holds one pulse after each, at every corner.
   * - C4
     - The ring may need more than one cycle to empty.
     - A pulse still high at IN2 of stage 1 when RING_EN rises again re-enters the ring.
     - degrades the product
     - A minimum RING_EN low time of two reference periods in the port table, and a stop and restart in the ring bench.
     - The port table and the reason are in The ring line and the arming of its SPG on SKY130, section The block. The restart bench holds RING_EN low for exactly two reference periods at four pulse positions, and row ring_restart finds no tap pulse in the last 2.5 ns of the low time and one pulse after each restart, at every corner. The ring bench raises RING_EN two periods after the supply, since a pulse made at power-up runs once through the ring at three corners.
   * - C5
     - The 3% stage-delay limit is spent by one error while two others are left out.
     - A 2.8% layout offset and a 25 ps phase error give 161.4 ps at lock, above the limit.
     - degrades stage_delay
     - At every corner the line offset, the loop phase error and the 3-sigma mismatch must add up to under 3%.
     - Not built yet (line and dll benches). The rule stands in the stage_delay row of signoff/pending.
   * - S1
     - M5 turned on while M3 was still on, so constraint (5) of the reference paper (section II-A) was broken.
     - At tt, in chains 1, 3 and 5 of the cell bench, SW3 fell through half the supply about 24 ps before SW2. In chain 3 (VCN 1.0 V), cell 3, SW3 was at 0.42 V while SW2 was still at 1.01 V and IN2 at 1.42 V, so M5 pulled OUT\_ up against the path through M2, M4 and M3 for 30 to 40 ps. The gate that drives M3 (a minimum-size NAND and INV5 on a 3 um M3) was as slow as INV3 and INV4 together.
     - degrades the cell (DC current and an ill-defined end of the pulse)
     - The PMOS of the NAND was widened from 0.42 to 1.2 um and the NMOS of INV5 from 0.42 to 2.0 um, so SW2 falls well ahead of SW3.
     - Row cell_m3_margin of the project's configuration, at least 20 ps at every corner on the extracted cell. It is measured from SW2 falling through the NMOS threshold to SW3 falling through the supply less the PMOS threshold (the cell description, section M3 off before M5 on, gives the thresholds and the reason for 20 ps).
   * - S2
     - keeper_recovery did not test the keeper.
     - With M6 deleted from the extracted netlist the row still read 98.5 to 99.8% at all five corners, because with EN falling 80 ps into the discharge the cell fired and M5 restored OUT\_. The idle operating point was taken with EN at 0 V, and only VCN 0.95 V was tried.
     - hides a fault
     - The hold bench runs twelve cases (VCN 0.8, 1.0 and 1.2 V, each with EN falling 20, 40, 60 and 80 ps after IN2), with EN high at the operating point. keeper_recovery is the worst case, and the bench fails when no case leaves the cell unfired.
     - Rows keeper_idle and keeper_recovery of the project's configuration, and the fault entries no_keeper_idle and no_keeper_recovery, each of which must fail its own row.
   * - S3
     - No row gated the cell bench.
     - Signoff listed the cell bench as not run because no row used it. The tuning range, the widths and the SPG figures were read only by make cell-runs, and the novtap:miss rows stood for figures that no check read.
     - hides a fault
     - Rows of the project's own on the cell bench at every corner (cell_range_fast, cell_range_slow, cell_m3_margin, cell_spg_margin and cell_pulses), and at first an own check for the rows that missed, because signoff's lock then admitted no pending row for a row that the project adds. The lock now admits such rows, so every own row is judged by signoff run and the own check is gone.
     - Rows cell_range_fast, cell_range_slow, cell_m3_margin and cell_spg_margin of the project's configuration, measured by signoff run at every corner. So are cell_pulses, cell_charge and the width rows (cell_width, cell_width_floor, cell_flop_width); cell_pulses, cell_charge and cell_width miss today and stand in signoff/pending with their figures. Figures in the run report Cell bench on SKY130.
   * - L1
     - The keeper's long gate on A held the margin of constraint (5) and a large share of the charge.
     - With the 0.42/3 um keeper split into a minimum switch on A over a long device that is always on, A drew about 10 fC less a stage event, and the M3 margin fell to -17.9 to -2.6 ps at the five corners (attempt 3 of the run report Attempts at the charge of the delay cell on SKY130).
     - degrades the cell
     - The split keeper is kept, and INV3's PMOS and INV4's NMOS at the minimum width slow the path to M5 instead.
     - Row cell_m3_margin of the project's configuration at every corner (23.5 ps at worst). The split of the charge by node is in the run report Supply charge of the delay cell by node on SKY130.
   * - L2
     - A rail net wired to a gate across the rows was left open.
     - The gate of M6B is at VSS. The router gave VSS a track from a contact on its rail to that PMOS gate, but the drawing put no via on the rail contact, and netgen found the gate on a net of its own.
     - blocks LVS
     - A rail contact that anchors a track now draws its via.
     - test_rail_net_on_a_far_gate_reaches_its_track, which fails on the drawing before the fix, and the LVS of pwscdc in signoff run.
   * - L3
     - The operating point of the hold bench did not converge at ff_cold once the keeper had an inner node.
     - Gmin and source stepping failed, and every figure read "argument out of range for divide".
     - blocks keeper_idle and keeper_recovery
     - The node-set of every case holds the keeper's inner node K at the supply.
     - Rows keeper_idle, keeper_recovery and keeper_cases, measured at every corner by signoff run.
   * - L4
     - The supply budget does not hold the lines at the charge the cell reaches.
     - 48 stage events a period at 129.6 fC (ss_hot, at 1.8 V) draw 1.24 mA in the two lines alone, against the plan's 1.3 mA for lines, tap buffers, SPGs and pump together (R16).
     - blocks supply_current
     - None in this step. Sixteen attempts and the sizer brought the cell from 159.4 to 129.6 fC at worst. The run report Attempts at the charge of the delay cell on SKY130 gives why 105 fC is out of reach with the generator's placement style.
     - cell_charge stands in signoff/pending with its best figure. The supply_current row is not built yet.
   * - L5
     - The delay model lost the keeper's channel from the fall of OUT\_ when the keeper was split.
     - Only devices with a drain on OUT\_ counted, so the 3 um channel of M6B, now behind the switch M6, dropped out. The model then read 21 to 34% fast at ss_hot and ff_hot, where it had been within 20%.
     - degrades the model
     - The fall counts the keeper's inner node K and half of M6B's channel, as it counted half of the single keeper's channel before.
     - test_fall_of_outb, a hand calculation of the fall with both terms, and make compare against the cell bench at every corner. The model still reads 23 to 67% slow at the lowest VCN points of tt, ss_cold, ss_hot and ff_cold, and those points stand as novtap:model_miss rows.
   * - L6
     - M4 is too small for the ring-to-replica budget.
     - With M4 at 3.1/0.15 um, its threshold mismatch alone gives 3 sigma of the stage delay over sqrt(16), plus the loop's 0.5%, of 4.2% at tt, 3.7% at ff_cold and 4.0% at ff_hot, against 3% before any layout offset. A Monte Carlo of the extracted chain at ff_cold gave a sigma of one stage of 4.3%, 8% under the estimate.
     - blocks stage_delay
     - Not yet made. M4 needs about 4.5 times its area. Four cells with a longer M4 and three with M4 as a stack of short devices each lost part of the tuning range or of the margin of (5), so the fix is a trade of range against matching.
     - The sizer holds the budget at every corner and misses it, accepted by name in `make size` and `make size-check` (Sizing the delay cell from a timing target, section Ring-to-replica budget). The Monte Carlo is in the run report Stage-delay mismatch of the delay cell on SKY130. The stage_delay row and novtap:tool:sizing stay in signoff/pending.
   * - L7
     - The delay model moves M3 the wrong way for the fast end.
     - From the start sizes as drawn, the model's series stack asked M3 at 4.2 um for the fast end at ss_cold. The cell bench ran that candidate at 132.8 ps at ss_hot, against 126.3 ps with M3 at 3.5 um and everything else the same: a wider M3 made the stage slower at both ends and cut the margin of (5). Run from the model's sizes, the sizer diverged in three iterations.
     - degrades the sizer
     - The sizer starts from the kit's start sizes and prints the model's first sizes beside them. Two more runs from the model's M4 and INV5 with the start M3 came within 0.7 and 0.1 ps of the fast end's room without meeting it. A wider M3 slows the stage through the layout: at 4.2 um it takes a third 2 um finger, the tile is placed anew, and the extracted wiring of the delay path grew by 2.6 fF (74.8 to 84.7 fF for the whole cell). The model reads the wiring of the start sizes, so it cannot see that.
     - Sizing the delay cell from a timing target, section The delay model's first sizes. novtap:tool:sizing stays in signoff/pending.
   * - L8
     - The supply budget does not close with the cell as sized.
     - The sizer's estimate of the whole vernier at 1.8 V is 1.415 mA at ff_cold and 1.482 mA at ff_hot against 1.3 mA, before IBIAS and the VCN copy. The other terms leave the cell 110 fC a stage event, and it draws 124.0 and 129.3 fC there.
     - blocks supply_current
     - Not yet made. The estimate is reported and not held. The ring term stands beside a 32-stage ring run, and the tap buffer and SPG terms come from their own benches on the extracted cells, 25% and 12% above C times V.
     - Sizing the delay cell from a timing target, section Supply-current budget; tests/test_supply.py. supply_current and cell_charge stay in signoff/pending.
