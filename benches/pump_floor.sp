* pump floor: the charge pump's DN output branch swept over VCN

.param iref=40u
VDD VDD 0 {vdd}

* wide-swing cascode bias
* The cascode gate diode is 1/16 of the cascode rather than the textbook 1/4: the higher VCB
* keeps the cascode conducting once it leaves saturation, which lowers the floor.
IBC VDD VCB {iref}
XMBC VCB VCB 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5
IBN VDD VBN {iref}
XMBK VBN VCB NB 0 sky130_fd_pr__nfet_01v8 W=32 L=0.5
XMBS NB VBN 0 0 sky130_fd_pr__nfet_01v8 W=32 L=1

* DN output branch, switch on
VVCN VCN 0 0
XMSW VCN VDD NS 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XMC NS VCB NC 0 sky130_fd_pr__nfet_01v8 W=32 L=0.5
XMS NC VBN 0 0 sky130_fd_pr__nfet_01v8 W=32 L=1

.control
set num_threads=1
op
let top = v(vdd)
dc vvcn 0 $&top 1m

* current at half the supply
let isink = -i(vvcn)
let half = v(vdd)[0] / 2
meas dc i_mid find isink at=$&half
let i_mid_ua = i_mid * 1e6

* floor: the last crossing of 90% of that current, so the current stays above the line from the
* floor up to the supply; a sweep that never reaches the line leaves the measure empty
let line = 0.9 * i_mid
meas dc vcn_floor when isink=$&line cross=last
print i_mid_ua vcn_floor
.endc
.end
