* ring of extracted cells: 32 delay cells with the ring SPG, its arming and a tap buffer on every
* stage, joined by ideal wires in this deck, a study of the ring line before it is drawn as a block

* supply ramps with RING_EN low, which rises at 12 ns, after the minimum low time of two reference
* periods; two periods with no TRIG edge; TRIG rises at 22 ns and again 12.5 ns later, half a ring
* period from the returning pulse; then the ring runs for 24 periods
VDD VDD 0 PWL(0 0 0.5n {vdd})
VHALF HALF 0 {vdd/2}
VCN VCN 0 {vcn}
VEN RING_EN 0 PWL(0 0 12n 0 12.03n {vdd})
VTRIG TRIG 0 PWL(0 0 22n 0 22.03n {vdd} 24.5n {vdd} 24.53n 0 34.5n 0 34.53n {vdd} 37n {vdd} 37.03n 0)

* arming and ring SPG into IN1 of stage 1
XA TRIG RING_EN FIRE VDD 0 ringarm
XS FIRE VCN P0 VDD 0 spg

* stage 1 takes RING_EN on EN and stage 32 on IN2; every other stage has EN high and IN1 low
X1 P0 O32 RING_EN VCN O1 VDD 0 pwscdc
X2 0 O1 VDD VCN O2 VDD 0 pwscdc
X3 0 O2 VDD VCN O3 VDD 0 pwscdc
X4 0 O3 VDD VCN O4 VDD 0 pwscdc
X5 0 O4 VDD VCN O5 VDD 0 pwscdc
X6 0 O5 VDD VCN O6 VDD 0 pwscdc
X7 0 O6 VDD VCN O7 VDD 0 pwscdc
X8 0 O7 VDD VCN O8 VDD 0 pwscdc
X9 0 O8 VDD VCN O9 VDD 0 pwscdc
X10 0 O9 VDD VCN O10 VDD 0 pwscdc
X11 0 O10 VDD VCN O11 VDD 0 pwscdc
X12 0 O11 VDD VCN O12 VDD 0 pwscdc
X13 0 O12 VDD VCN O13 VDD 0 pwscdc
X14 0 O13 VDD VCN O14 VDD 0 pwscdc
X15 0 O14 VDD VCN O15 VDD 0 pwscdc
X16 0 O15 VDD VCN O16 VDD 0 pwscdc
X17 0 O16 VDD VCN O17 VDD 0 pwscdc
X18 0 O17 VDD VCN O18 VDD 0 pwscdc
X19 0 O18 VDD VCN O19 VDD 0 pwscdc
X20 0 O19 VDD VCN O20 VDD 0 pwscdc
X21 0 O20 VDD VCN O21 VDD 0 pwscdc
X22 0 O21 VDD VCN O22 VDD 0 pwscdc
X23 0 O22 VDD VCN O23 VDD 0 pwscdc
X24 0 O23 VDD VCN O24 VDD 0 pwscdc
X25 0 O24 VDD VCN O25 VDD 0 pwscdc
X26 0 O25 VDD VCN O26 VDD 0 pwscdc
X27 0 O26 VDD VCN O27 VDD 0 pwscdc
X28 0 O27 VDD VCN O28 VDD 0 pwscdc
X29 0 O28 VDD VCN O29 VDD 0 pwscdc
X30 0 O29 VDD VCN O30 VDD 0 pwscdc
X31 0 O30 VDD VCN O31 VDD 0 pwscdc
X32 0 O31 VDD VCN O32 VDD 0 pwscdc

* a tap buffer on every stage, 5 fF on every tap
XT1 O1 TAP1 VDD 0 tapbuf
CT1 TAP1 0 5f
XT2 O2 TAP2 VDD 0 tapbuf
CT2 TAP2 0 5f
XT3 O3 TAP3 VDD 0 tapbuf
CT3 TAP3 0 5f
XT4 O4 TAP4 VDD 0 tapbuf
CT4 TAP4 0 5f
XT5 O5 TAP5 VDD 0 tapbuf
CT5 TAP5 0 5f
XT6 O6 TAP6 VDD 0 tapbuf
CT6 TAP6 0 5f
XT7 O7 TAP7 VDD 0 tapbuf
CT7 TAP7 0 5f
XT8 O8 TAP8 VDD 0 tapbuf
CT8 TAP8 0 5f
XT9 O9 TAP9 VDD 0 tapbuf
CT9 TAP9 0 5f
XT10 O10 TAP10 VDD 0 tapbuf
CT10 TAP10 0 5f
XT11 O11 TAP11 VDD 0 tapbuf
CT11 TAP11 0 5f
XT12 O12 TAP12 VDD 0 tapbuf
CT12 TAP12 0 5f
XT13 O13 TAP13 VDD 0 tapbuf
CT13 TAP13 0 5f
XT14 O14 TAP14 VDD 0 tapbuf
CT14 TAP14 0 5f
XT15 O15 TAP15 VDD 0 tapbuf
CT15 TAP15 0 5f
XT16 O16 TAP16 VDD 0 tapbuf
CT16 TAP16 0 5f
XT17 O17 TAP17 VDD 0 tapbuf
CT17 TAP17 0 5f
XT18 O18 TAP18 VDD 0 tapbuf
CT18 TAP18 0 5f
XT19 O19 TAP19 VDD 0 tapbuf
CT19 TAP19 0 5f
XT20 O20 TAP20 VDD 0 tapbuf
CT20 TAP20 0 5f
XT21 O21 TAP21 VDD 0 tapbuf
CT21 TAP21 0 5f
XT22 O22 TAP22 VDD 0 tapbuf
CT22 TAP22 0 5f
XT23 O23 TAP23 VDD 0 tapbuf
CT23 TAP23 0 5f
XT24 O24 TAP24 VDD 0 tapbuf
CT24 TAP24 0 5f
XT25 O25 TAP25 VDD 0 tapbuf
CT25 TAP25 0 5f
XT26 O26 TAP26 VDD 0 tapbuf
CT26 TAP26 0 5f
XT27 O27 TAP27 VDD 0 tapbuf
CT27 TAP27 0 5f
XT28 O28 TAP28 VDD 0 tapbuf
CT28 TAP28 0 5f
XT29 O29 TAP29 VDD 0 tapbuf
CT29 TAP29 0 5f
XT30 O30 TAP30 VDD 0 tapbuf
CT30 TAP30 0 5f
XT31 O31 TAP31 VDD 0 tapbuf
CT31 TAP31 0 5f
XT32 O32 TAP32 VDD 0 tapbuf
CT32 TAP32 0 5f

.control
set num_threads=1
tran 20p 142n 0 20p
let half = v(half)[0]
let npts = length(time)

* pulses at any tap while RING_EN is still low after the power-up, and after it has risen but
* before the first TRIG edge
let early = (time gt 0.5e-9) * (time lt 12e-9)
let idle = (time gt 12.5e-9) * (time lt 22e-9)
let early_pulses = 0
let idle_pulses = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  let high = v(tap$k) gt half
  let rises = pos(high[1,npts-1] - high[0,npts-2])
  let early_pulses = early_pulses + mean(rises * early[1,npts-1]) * (npts - 1)
  let idle_pulses = idle_pulses + mean(rises * idle[1,npts-1]) * (npts - 1)
end

* passes through tap 1 after the TRIG edge, and the widths there of the first, the second and the
* last whole pass, which is the one before the last rise, since the run may end inside that pulse
let after = time gt 22e-9
let high = v(tap1) gt half
let passes = mean(pos(high[1,npts-1] - high[0,npts-2]) * after[1,npts-1]) * (npts - 1)
meas tran r1 when v(tap1)=$&half rise=1 td=22n
meas tran f1 when v(tap1)=$&half fall=1 td=22n
meas tran r2 when v(tap1)=$&half rise=2 td=22n
meas tran f2 when v(tap1)=$&half fall=2 td=22n
meas tran r3 when v(tap1)=$&half rise=3 td=22n
let whole = passes - 1
meas tran rl when v(tap1)=$&half rise=$&whole td=22n
meas tran fl when v(tap1)=$&half fall=$&whole td=22n
let first_ps = (f1 - r1) * 1e12
let second_ps = (f2 - r2) * 1e12
let last_ps = (fl - rl) * 1e12
let period_ps = (rl - r2) / (whole - 2) * 1e12
let first_period_ps = (r3 - r2) * 1e12
print early_pulses idle_pulses passes first_ps second_ps last_ps period_ps first_period_ps
.endc
.end
