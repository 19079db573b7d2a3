* cell bench: four delay cells in a chain fed by the SPG, at six VCN points

* VCN points span the range the loop can use: from the charge pump's floor, which is the
* target's vcn_min, up to the supply, where the start switch can hold it

* supply ramps up so that every cell starts from its own reset state;
* the trigger waits 10 ns, by which time the power-up pulses have left every chain
* that still runs at its VCN
VDD VDD 0 PWL(0 0 0.5n {vdd})
VHALF HALF 0 {vdd/2}
VCLK CLK 0 PULSE(0 {vdd} 10n 30p 30p 2.5n 20n)

* threshold references for the M3 margin: 1 um devices at 0.1 uA per square,
* so M3 counts as off below VT_N and M5 as on below VDD - |VT_P| at this corner
XVTN VTN VTN 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
IVTN VDD VTN 0.667u
XVTP VTP VTP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
IVTP VTP 0 0.667u

* each chain's four cells draw from their own supply VDDCn, for the charge per stage event

* chain 1
VDDC1 VDDC1 0 PWL(0 0 0.5n {vdd})
VCN1 VCN1 0 0.16
XS_1 CLK VCN1 P0_1 VDD 0 spg
X1_1 P0_1 0 VDD VCN1 O1_1 VDDC1 0 pwscdc
X2_1 0 O1_1 VDD VCN1 O2_1 VDDC1 0 pwscdc
X3_1 0 O2_1 VDD VCN1 O3_1 VDDC1 0 pwscdc
X4_1 0 O3_1 VDD VCN1 O4_1 VDDC1 0 pwscdc
CT1_1 O1_1 0 2f
CT2_1 O2_1 0 2f
CT3_1 O3_1 0 2f
CT4_1 O4_1 0 2f
CN_1 O4_1 0 2f

* chain 2
VDDC2 VDDC2 0 PWL(0 0 0.5n {vdd})
VCN2 VCN2 0 0.75
XS_2 CLK VCN2 P0_2 VDD 0 spg
X1_2 P0_2 0 VDD VCN2 O1_2 VDDC2 0 pwscdc
X2_2 0 O1_2 VDD VCN2 O2_2 VDDC2 0 pwscdc
X3_2 0 O2_2 VDD VCN2 O3_2 VDDC2 0 pwscdc
X4_2 0 O3_2 VDD VCN2 O4_2 VDDC2 0 pwscdc
CT1_2 O1_2 0 2f
CT2_2 O2_2 0 2f
CT3_2 O3_2 0 2f
CT4_2 O4_2 0 2f
CN_2 O4_2 0 2f

* chain 3
VDDC3 VDDC3 0 PWL(0 0 0.5n {vdd})
VCN3 VCN3 0 0.85
XS_3 CLK VCN3 P0_3 VDD 0 spg
X1_3 P0_3 0 VDD VCN3 O1_3 VDDC3 0 pwscdc
X2_3 0 O1_3 VDD VCN3 O2_3 VDDC3 0 pwscdc
X3_3 0 O2_3 VDD VCN3 O3_3 VDDC3 0 pwscdc
X4_3 0 O3_3 VDD VCN3 O4_3 VDDC3 0 pwscdc
CT1_3 O1_3 0 2f
CT2_3 O2_3 0 2f
CT3_3 O3_3 0 2f
CT4_3 O4_3 0 2f
CN_3 O4_3 0 2f

* chain 4
VDDC4 VDDC4 0 PWL(0 0 0.5n {vdd})
VCN4 VCN4 0 1.0
XS_4 CLK VCN4 P0_4 VDD 0 spg
X1_4 P0_4 0 VDD VCN4 O1_4 VDDC4 0 pwscdc
X2_4 0 O1_4 VDD VCN4 O2_4 VDDC4 0 pwscdc
X3_4 0 O2_4 VDD VCN4 O3_4 VDDC4 0 pwscdc
X4_4 0 O3_4 VDD VCN4 O4_4 VDDC4 0 pwscdc
CT1_4 O1_4 0 2f
CT2_4 O2_4 0 2f
CT3_4 O3_4 0 2f
CT4_4 O4_4 0 2f
CN_4 O4_4 0 2f

* chain 5
VDDC5 VDDC5 0 PWL(0 0 0.5n {vdd})
VCN5 VCN5 0 1.2
XS_5 CLK VCN5 P0_5 VDD 0 spg
X1_5 P0_5 0 VDD VCN5 O1_5 VDDC5 0 pwscdc
X2_5 0 O1_5 VDD VCN5 O2_5 VDDC5 0 pwscdc
X3_5 0 O2_5 VDD VCN5 O3_5 VDDC5 0 pwscdc
X4_5 0 O3_5 VDD VCN5 O4_5 VDDC5 0 pwscdc
CT1_5 O1_5 0 2f
CT2_5 O2_5 0 2f
CT3_5 O3_5 0 2f
CT4_5 O4_5 0 2f
CN_5 O4_5 0 2f

* chain 6
VDDC6 VDDC6 0 PWL(0 0 0.5n {vdd})
VCN6 VCN6 0 {vdd}
XS_6 CLK VCN6 P0_6 VDD 0 spg
X1_6 P0_6 0 VDD VCN6 O1_6 VDDC6 0 pwscdc
X2_6 0 O1_6 VDD VCN6 O2_6 VDDC6 0 pwscdc
X3_6 0 O2_6 VDD VCN6 O3_6 VDDC6 0 pwscdc
X4_6 0 O3_6 VDD VCN6 O4_6 VDDC6 0 pwscdc
CT1_6 O1_6 0 2f
CT2_6 O2_6 0 2f
CT3_6 O3_6 0 2f
CT4_6 O4_6 0 2f
CN_6 O4_6 0 2f

.control
set num_threads=1
* 10 ps maximum step, default reltol: within 0.3% and 0.4 ps of a 2 ps run (run report Cell bench on SKY130)
tran 10p 16n 0 10p
let half = v(half)[0]
let after = time gt 9.9e-9
let npts = length(time)
let m3_off = v(vtn)[npts-1]
let m5_on = v(vtp)[npts-1]
let m3_off_v = m3_off
let m5_on_v = m5_on
print m3_off_v m5_on_v

* edges after the trigger at 10 ns; a chain that drops the pulse leaves its edge measures empty
foreach n 1 2 3 4 5 6
  let high = (v(o4_{$n}) gt half) * after
  let pulses_$n = mean(pos(high[1,npts-1] - high[0,npts-2])) * (npts - 1)
  let spg_stuck_$n = v(p0_{$n})[npts-1] gt half
  let out_stuck_$n = v(o3_{$n})[npts-1] gt half
  meas tran spg_area_$n integ v(p0_$n) from=9.9n to=16n
  meas tran out3_area_$n integ v(o3_$n) from=9.9n to=16n
  meas tran supply_$n integ i(vddc{$n}) from=9.9n to=16n
  meas tran idle_$n find i(vddc{$n}) at=9.8n

  * edge times stay negative where a measure finds no edge
  let out1_rise_$n = -1
  let out3_rise_$n = -1
  let m5_on_$n = -1
  let m3_off_t_$n = -1
  let m5_on_t_$n = -1
  meas tran out1_rise_$n when v(o1_$n)=$&half rise=1 td=9.9n
  meas tran out3_rise_$n when v(o3_$n)=$&half rise=1 td=9.9n
  meas tran m5_on_$n when v(x3_{$n}.sw3)=$&half fall=1 td=9.9n
  meas tran m3_off_t_$n when v(x3_{$n}.sw2)=$&m3_off fall=1 td=9.9n
  meas tran m5_on_t_$n when v(x3_{$n}.sw3)=$&m5_on fall=1 td=9.9n

  * At a low VCN a chain can still carry its power-up pulse at the trigger (busy), or the
  * trigger's pulse may not reach stage 3 by the end of the run (lost); neither carries the pulse.
  meas tran p0_at_$n find v(p0_$n) at=9.9n
  meas tran o1_at_$n find v(o1_$n) at=9.9n
  meas tran o2_at_$n find v(o2_$n) at=9.9n
  meas tran o3_at_$n find v(o3_$n) at=9.9n
  meas tran o4_at_$n find v(o4_$n) at=9.9n
  let busy_$n = (p0_at_$n gt half) | (o1_at_$n gt half) | (o2_at_$n gt half) | (o3_at_$n gt half) | (o4_at_$n gt half)
  let lost_$n = (out1_rise_$n lt 0) | (out3_rise_$n lt 0) | (m5_on_$n lt 0) | (m3_off_t_$n lt 0) | (m5_on_t_$n lt 0)

  * widths from the area under each pulse, so that a pulse still high at the end reads short, not void
  let spg_width_ps_$n = spg_area_$n / v(vdd)[npts-1] * 1e12
  print spg_width_ps_$n pulses_$n spg_stuck_$n out_stuck_$n busy_$n lost_$n
  if pulses_$n gt 0 and not busy_$n and not lost_$n
    let td_ps_$n = (out3_rise_$n - out1_rise_$n) / 2 * 1e12
    let width_ps_$n = out3_area_$n / v(vdd)[npts-1] * 1e12
    let m5_on_ps_$n = (m5_on_$n - out3_rise_$n) * 1e12
    let m3_margin_ps_$n = (m5_on_t_$n - m3_off_t_$n) * 1e12
    * charge of the four cells over the pulse, less their idle current, per stage event
    let charge_fc_$n = (idle_$n * 6.1e-9 - supply_$n) / 4 * 1e15
    print td_ps_$n width_ps_$n m5_on_ps_$n m3_margin_ps_$n charge_fc_$n
  end
end
.endc
.end
