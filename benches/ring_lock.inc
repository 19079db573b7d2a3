* VCN of the ring bench at each corner, keyed on the supply and the temperature
* written by novtap ring-lock: the ring period searched to 5000 ps within 0.2% on the drawn ring (deck benches/ring_period.sp); do not edit
* tt: 3 runs, 4998.2 ps at 0.9516 V
* ss_cold: 2 runs, 5002.0 ps at 1.1670 V
* ss_hot: 5 runs, 5001.4 ps at 1.1363 V
* ff_cold: 3 runs, 4997.7 ps at 0.8865 V
* ff_hot: 3 runs, 4997.3 ps at 0.8177 V
.param vcn_tt = 0.9516
.param vcn_ss_cold = 1.1670
.param vcn_ss_hot = 1.1363
.param vcn_ff_cold = 0.8865
.param vcn_ff_hot = 0.8177

* .param cannot read the temperature, a B source can; no corner of the table gives 0 V
BVCN VCN 0 V = (abs(vdd - 1.8) < 1m && abs(temper - (27)) < 0.5) ? vcn_tt : (abs(vdd - 1.62) < 1m && abs(temper - (-40)) < 0.5) ? vcn_ss_cold : (abs(vdd - 1.62) < 1m && abs(temper - (125)) < 0.5) ? vcn_ss_hot : (abs(vdd - 1.98) < 1m && abs(temper - (-40)) < 0.5) ? vcn_ff_cold : (abs(vdd - 1.98) < 1m && abs(temper - (125)) < 0.5) ? vcn_ff_hot : 0
