* tap buffer bench: one extracted tap buffer on its own supply, on the output of stage 1 of a chain

* supplies, the tap buffer on its own VDDT
VDDT VDDT 0 PWL(0 0 0.5n {vdd})
VDD VDD 0 PWL(0 0 0.5n {vdd})
VHALF HALF 0 {vdd/2}
* VCN at the lock point of the cell bench at ff_hot
VCN VCN 0 0.80

* one rising edge, after which the clock stays high so that the SPG fires once
VCLK CLK 0 PWL(0 0 10n 0 10.03n {vdd})
XS CLK VCN P0 VDD 0 spg

* stage 1 drives stage 2 and the tap buffer, which drives the 5 fF of the tap
X1 P0 0 VDD VCN O1 VDD 0 pwscdc
X2 0 O1 VDD VCN O2 VDD 0 pwscdc
CT2 O2 0 2f
XT O1 TAP VDDT 0 tapbuf
CTAP TAP 0 5f

.control
set num_threads=1
tran 10p 16n 0 10p
let half = v(half)[0]

* the tap's pulse against stage 1's, and the tap buffer's charge over it less its idle current
meas tran out_rise when v(o1)=$&half rise=1 td=9.9n
meas tran tap_rise when v(tap)=$&half rise=1 td=9.9n
meas tran tap_fall when v(tap)=$&half fall=1 td=9.9n
meas tran idle find i(vddt) at=9.8n
meas tran drawn integ i(vddt) from=9.9n to=15.9n
let tap_delay_ps = (tap_rise - out_rise) * 1e12
let tap_width_ps = (tap_fall - tap_rise) * 1e12
let charge_fc = -(drawn - idle * 6n) * 1e15
print tap_delay_ps tap_width_ps charge_fc
.endc
.end
