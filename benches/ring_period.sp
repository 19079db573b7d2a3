* ring period at one VCN: the search for the lock table of the ring bench (novtap ring-lock)

* RING_EN rises after the minimum low time from the supply ramp, one TRIG edge at 14 ns; the
* period is read from the second to the fourth pass at tap 1, where it no longer depends on the SPG
VDD VDD 0 PWL(0 0 0.5n {vdd})
VHALF HALF 0 {vdd/2}
VCN VCN 0 {vcn}
VEN RING_EN 0 PWL(0 0 12n 0 12.03n {vdd})
VTRIG TRIG 0 PWL(0 0 14n 0 14.03n {vdd} 16.5n {vdd} 16.53n 0)

XR TRIG RING_EN VCN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 TAP32 VDD 0 ring_line

* tap loads
CT1 TAP1 0 5f
CT2 TAP2 0 5f
CT3 TAP3 0 5f
CT4 TAP4 0 5f
CT5 TAP5 0 5f
CT6 TAP6 0 5f
CT7 TAP7 0 5f
CT8 TAP8 0 5f
CT9 TAP9 0 5f
CT10 TAP10 0 5f
CT11 TAP11 0 5f
CT12 TAP12 0 5f
CT13 TAP13 0 5f
CT14 TAP14 0 5f
CT15 TAP15 0 5f
CT16 TAP16 0 5f
CT17 TAP17 0 5f
CT18 TAP18 0 5f
CT19 TAP19 0 5f
CT20 TAP20 0 5f
CT21 TAP21 0 5f
CT22 TAP22 0 5f
CT23 TAP23 0 5f
CT24 TAP24 0 5f
CT25 TAP25 0 5f
CT26 TAP26 0 5f
CT27 TAP27 0 5f
CT28 TAP28 0 5f
CT29 TAP29 0 5f
CT30 TAP30 0 5f
CT31 TAP31 0 5f
CT32 TAP32 0 5f

.control
set num_threads=1
option klu
tran 10p 38n 0 20p
let level = v(half)[0]
meas tran r2 when v(tap1)=$&level rise=2 td=14n
meas tran r4 when v(tap1)=$&level rise=4 td=14n
let period_ps = (r4 - r2) / 2 * 1e12
let vcn = v(vcn)[0]
print vcn period_ps
.endc
.end
