* arming bench: the ring SPG's arming logic, each case driving a ring SPG loaded as stage 1's IN1

* the supply ramps with RING_EN low in every case; TRIG has 2.5 ns high in a 5 ns period
VDD VDD 0 PWL(0 0 0.5n {vdd})
VHALF HALF 0 {vdd/2}
VCN VCN 0 1.2

* a: RING_EN rises with TRIG low; TRIG rises at 10, 15, 20 and 25 ns: one fire, at 10 ns
VEA EA 0 PWL(0 0 5n 0 5.03n {vdd})
VTA TA 0 PULSE(0 {vdd} 10n 30p 30p 2.47n 5n)
XA TA EA FA VDD 0 ringarm
XSA FA VCN PA VDD 0 spg
CPA PA 0 2f

* b: RING_EN rises while TRIG is high (TRIG rises at 4, 9, 14 ... ns): one fire, at 9 ns
VEB EB 0 PWL(0 0 5n 0 5.03n {vdd})
VTB TB 0 PULSE(0 {vdd} 4n 30p 30p 2.47n 5n)
XB TB EB FB VDD 0 ringarm
XSB FB VCN PB VDD 0 spg
CPB PB 0 2f

* c: RING_EN stays low: no fire
VEC EC 0 0
VTC TC 0 PULSE(0 {vdd} 4n 30p 30p 2.47n 5n)
XC TC EC FC VDD 0 ringarm
XSC FC VCN PC VDD 0 spg
CPC PC 0 2f

* d: fire at 5 ns, RING_EN low from 8 to 18 ns (two periods), TRIG edges at 10 and 15 ns while
* it is low, fire again at 20 ns: two fires
VED ED 0 PWL(0 0 2n 0 2.03n {vdd} 8n {vdd} 8.03n 0 18n 0 18.03n {vdd})
VTD TD 0 PULSE(0 {vdd} 5n 30p 30p 2.47n 5n)
XD TD ED FD VDD 0 ringarm
XSD FD VCN PD VDD 0 spg
CPD PD 0 2f

* e: TRIG high through the power-up, RING_EN rises at 5 ns with TRIG still high, TRIG falls at
* 12.5 ns and rises at 15 ns: one fire, at 15 ns
VEE EE 0 PWL(0 0 5n 0 5.03n {vdd})
VTE TE 0 PWL(0 0 0.5n {vdd} 12.5n {vdd} 12.53n 0 15n 0 15.03n {vdd} 17.5n {vdd} 17.53n 0 20n 0 20.03n {vdd})
XE TE EE FE VDD 0 ringarm
XSE FE VCN PE VDD 0 spg
CPE PE 0 2f

.control
set num_threads=1
tran 10p 28n 0 10p
let half = v(half)[0]
let npts = length(time)

* rising edges of FIRE from the start of the supply ramp, and of the SPG's output after 3 ns, so
* that a pulse the SPG makes as the supply comes up is not counted
let late = time gt 3e-9
foreach c a b c d e
  let high = v(f{$c}) gt half
  let fires_$c = mean(pos(high[1,npts-1] - high[0,npts-2])) * (npts - 1)
  let spg_high = v(p{$c}) gt half
  let spg_pulses_$c = mean(pos(spg_high[1,npts-1] - spg_high[0,npts-2]) * late[1,npts-1]) * (npts - 1)
  print fires_$c spg_pulses_$c
end

* pulses of the SPG from the start of the supply ramp with RING_EN low throughout (case c), and
* the last time its output is high (0 when it never is)
let spg_high = v(pc) gt half
let spg_powerup_c = mean(pos(spg_high[1,npts-1] - spg_high[0,npts-2])) * (npts - 1)
let spg_powerup_end_ns = vecmax(time * spg_high) * 1e9
print spg_powerup_c spg_powerup_end_ns

* when the fires come, and the delay from TRIG to the SPG's pulse in case a
meas tran trig_a when v(ta)=$&half rise=1
meas tran spg_a when v(pa)=$&half rise=1 td=3n
meas tran fire_b when v(fb)=$&half rise=1
meas tran fire_e when v(fe)=$&half rise=1
let trig_to_spg_ps = (spg_a - trig_a) * 1e12
let fire_b_ns = fire_b * 1e9
let fire_e_ns = fire_e * 1e9
print trig_to_spg_ps fire_b_ns fire_e_ns
.endc
.end
