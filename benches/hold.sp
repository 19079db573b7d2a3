* hold bench: stage 1 stopped by EN while its OUT_ is half discharged

* the operating point holds the idle cell at full supply for ever, the transient
* ramps the supply so that the cell starts from its own reset state
VDD VDD 0 DC {vdd} PWL(0 0 0.5n {vdd})
VHALF HALF 0 {vdd/2}
VCN VCN 0 0.95

* IN2 rises at 10 ns and EN falls 80 ps later, before OUT rises
VIN2 IN2 0 PWL(0 0 10n 0 10.03n {vdd} 12n {vdd} 12.03n 0)
VEN EN 0 PWL(0 0 0.5n {vdd} 10.08n {vdd} 10.11n 0)
X1 0 IN2 EN VCN OUT VDD 0 pwscdc
CT OUT 0 4f

.options reltol=1e-4
.control
set num_threads=1
op
let outb_idle_pct = v(x1.outb) / v(vdd) * 100
print outb_idle_pct
tran 2p 20.11n
let last = length(time) - 1
meas tran outb_dip min v(x1.outb) from=10n to=11n
let outb_dip_pct = outb_dip / v(vdd)[last] * 100
let outb_final_pct = v(x1.outb)[last] / v(vdd)[last] * 100
meas tran out_peak max v(out) from=10n to=20.11n
let out_peak_pct = out_peak / v(vdd)[last] * 100
print outb_dip_pct outb_final_pct out_peak_pct
.endc
.end
