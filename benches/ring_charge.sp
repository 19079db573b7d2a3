* ring charge bench: 32 delay cells in a ring, started once by the SPG

* supplies, the ring on its own VDDR
VDDR VDDR 0 PWL(0 0 0.5n {vdd})
VDD VDD 0 PWL(0 0 0.5n {vdd})
VHALF HALF 0 {vdd/2}
VCN VCN 0 0.953

* one rising edge, after which the clock stays high so that the SPG fires once
VCLK CLK 0 PWL(0 0 10n 0 10.03n {vdd})
XS CLK VCN P0 VDD 0 spg

* ring
X1 P0 O32 VDDR VCN O1 VDDR 0 pwscdc
X2 0 O1 VDDR VCN O2 VDDR 0 pwscdc
X3 0 O2 VDDR VCN O3 VDDR 0 pwscdc
X4 0 O3 VDDR VCN O4 VDDR 0 pwscdc
X5 0 O4 VDDR VCN O5 VDDR 0 pwscdc
X6 0 O5 VDDR VCN O6 VDDR 0 pwscdc
X7 0 O6 VDDR VCN O7 VDDR 0 pwscdc
X8 0 O7 VDDR VCN O8 VDDR 0 pwscdc
X9 0 O8 VDDR VCN O9 VDDR 0 pwscdc
X10 0 O9 VDDR VCN O10 VDDR 0 pwscdc
X11 0 O10 VDDR VCN O11 VDDR 0 pwscdc
X12 0 O11 VDDR VCN O12 VDDR 0 pwscdc
X13 0 O12 VDDR VCN O13 VDDR 0 pwscdc
X14 0 O13 VDDR VCN O14 VDDR 0 pwscdc
X15 0 O14 VDDR VCN O15 VDDR 0 pwscdc
X16 0 O15 VDDR VCN O16 VDDR 0 pwscdc
X17 0 O16 VDDR VCN O17 VDDR 0 pwscdc
X18 0 O17 VDDR VCN O18 VDDR 0 pwscdc
X19 0 O18 VDDR VCN O19 VDDR 0 pwscdc
X20 0 O19 VDDR VCN O20 VDDR 0 pwscdc
X21 0 O20 VDDR VCN O21 VDDR 0 pwscdc
X22 0 O21 VDDR VCN O22 VDDR 0 pwscdc
X23 0 O22 VDDR VCN O23 VDDR 0 pwscdc
X24 0 O23 VDDR VCN O24 VDDR 0 pwscdc
X25 0 O24 VDDR VCN O25 VDDR 0 pwscdc
X26 0 O25 VDDR VCN O26 VDDR 0 pwscdc
X27 0 O26 VDDR VCN O27 VDDR 0 pwscdc
X28 0 O27 VDDR VCN O28 VDDR 0 pwscdc
X29 0 O28 VDDR VCN O29 VDDR 0 pwscdc
X30 0 O29 VDDR VCN O30 VDDR 0 pwscdc
X31 0 O30 VDDR VCN O31 VDDR 0 pwscdc
X32 0 O31 VDDR VCN O32 VDDR 0 pwscdc

* tap loads
CT1 O1 0 2f
CT2 O2 0 2f
CT3 O3 0 2f
CT4 O4 0 2f
CT5 O5 0 2f
CT6 O6 0 2f
CT7 O7 0 2f
CT8 O8 0 2f
CT9 O9 0 2f
CT10 O10 0 2f
CT11 O11 0 2f
CT12 O12 0 2f
CT13 O13 0 2f
CT14 O14 0 2f
CT15 O15 0 2f
CT16 O16 0 2f
CT17 O17 0 2f
CT18 O18 0 2f
CT19 O19 0 2f
CT20 O20 0 2f
CT21 O21 0 2f
CT22 O22 0 2f
CT23 O23 0 2f
CT24 O24 0 2f
CT25 O25 0 2f
CT26 O26 0 2f
CT27 O27 0 2f
CT28 O28 0 2f
CT29 O29 0 2f
CT30 O30 0 2f
CT31 O31 0 2f
CT32 O32 0 2f

.control
set num_threads=1
tran 10p 26n 0 10p
let half = v(half)[0]

* passes of the pulse through stage 1, counted from the trigger
meas tran pass2 when v(o1)=$&half rise=2 td=9.9n
meas tran pass3 when v(o1)=$&half rise=3 td=9.9n
meas tran pass4 when v(o1)=$&half rise=4 td=9.9n
meas tran idle find i(vddr) at=9.8n
meas tran drawn integ i(vddr) from=$&pass2 to=$&pass4

* charge per stage event over two periods, less the idle current
let period_ps = (pass4 - pass3) * 1e12
let charge_fc = -(drawn - idle * (pass4 - pass2)) / 64 * 1e15
print period_ps charge_fc
.endc
.end
