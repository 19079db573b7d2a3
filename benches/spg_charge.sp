* SPG charge bench: one extracted SPG on its own supply fires once into stage 1 of a chain

* supplies, the SPG on its own VDDS
VDDS VDDS 0 PWL(0 0 0.5n {vdd})
VDD VDD 0 PWL(0 0 0.5n {vdd})
VHALF HALF 0 {vdd/2}
* VCN at the lock point of the cell bench at ff_hot
VCN VCN 0 0.80

* one rising edge, after which the clock stays high so that the SPG fires once
VCLK CLK 0 PWL(0 0 10n 0 10.03n {vdd})
XS CLK VCN P0 VDDS 0 spg

* stage 1 and 2 with the tap loads of the cell bench
X1 P0 0 VDD VCN O1 VDD 0 pwscdc
X2 0 O1 VDD VCN O2 VDD 0 pwscdc
CT1 O1 0 2f
CT2 O2 0 2f

.control
set num_threads=1
tran 10p 16n 0 10p
let half = v(half)[0]

* SPG pulse at its output, and the charge of the fire less the idle current
meas tran rise when v(p0)=$&half rise=1 td=9.9n
meas tran fall when v(p0)=$&half fall=1 td=9.9n
meas tran idle find i(vdds) at=9.8n
meas tran drawn integ i(vdds) from=9.9n to=15.9n
let width_ps = (fall - rise) * 1e12
let charge_fc = -(drawn - idle * 6n) * 1e15
print width_ps charge_fc
.endc
.end
