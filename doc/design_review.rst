Design review findings
======================

The plan of the vernier was reviewed before design work started (findings R1 to R9), and a second reading of the plan and the specification added five cases (C1 to C5). This table keeps each finding with the test or run that covers it. "Not built yet" marks a part that a later step brings, and the row is filled in when that part lands.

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
     - The cell bench records its cost in the cell report (runs/cell_sky130.md): 21 to 24 ms per transistor per simulated ns in wall time, set-up and extraction included, with five corners at once. That is four to nine times the rate the budget assumes, because the extracted cells carry their parasitic capacitors and the step is 2 ps. The long benches are not built yet, and their budget must be checked against this rate.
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
     - The series device MEN is in pwscdc (doc/pwscdc.md) and is passed by LVS. Every cell of the cell bench is fed through IN2 and MEN, as a ring stage is. The dnl rows are not built yet.
   * - R4
     - Low loop gain and a start from VDD made lock slow.
     - K_D near zero at VDD and alpha 0.03 left settling inside the phase error.
     - blocks lock_time and phase_error
     - Alpha between 0.1 and 0.5 with all of C_VCN, start at V_START just above the highest lock voltage.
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
     - Not built yet (ring bench).
   * - R7
     - A second TRIG edge injected a second pulse into a running ring.
     - With a 10 ns test cycle and a ring 1% fast, stage 1 fired twice by the third TRIG edge.
     - degrades the product
     - The ring SPG is armed once per RING_EN rise.
     - Not built yet (ring_line arming and ring bench).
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
   * - C1
     - Nothing held OUT_ high in an idle delay cell.
     - Leakage or a stop mid-edge leaves OUT_ part way down, and the next TRIG starts early or the cell fires by itself.
     - degrades ring_survival and ring_idle
     - A weak keeper M6 on OUT_ in every cell, gated by node A so that it does not load OUT.
     - Rows keeper_idle and keeper_recovery of the project's configuration (hold bench), and the planted fault no_keeper, which removes M6 and must fail keeper_idle. The ring-level stop is not built yet.
   * - C2
     - The second TRIG edge of the ring bench lands on the returning pulse.
     - A faulty arming that fires on every TRIG edge still gives one pulse per cycle.
     - hides a fault
     - Second TRIG edge half a ring period from the returning pulse, and a planted fault that re-arms the SPG on every edge.
     - Not built yet (ring bench). The rule stands in the ring_survival row of signoff/pending.
   * - C3
     - RING_EN low does not disarm the SPG.
     - An edge that arrives while the ring is stopped fires the armed SPG and a restart leaves two pulses.
     - degrades the product
     - RING_EN low clears the arming asynchronously, also at power-up.
     - Not built yet (ring_line). The rule stands in the ring_line row of signoff/pending.
   * - C4
     - The ring may need more than one cycle to empty.
     - A pulse still high at IN2 of stage 1 when RING_EN rises again re-enters the ring.
     - degrades the product
     - A minimum RING_EN low time of two reference periods in the port table, and a stop and restart in the ring bench.
     - Not built yet (ring_line and ring bench). The rule stands in the ring_line and ring_survival rows of signoff/pending.
   * - C5
     - The 3% stage-delay limit is spent by one error while two others are left out.
     - A 2.8% layout offset and a 25 ps phase error give 161.4 ps at lock, above the limit.
     - degrades stage_delay
     - At every corner the line offset, the loop phase error and the 3-sigma mismatch must add up to under 3%.
     - Not built yet (line and dll benches). The rule stands in the stage_delay row of signoff/pending.
