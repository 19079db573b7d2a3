* hand netlist for the wiring reader
.subckt pwscdc IN1 IN2 EN VCN OUT VDD VSS
X0 OUT outb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
Cw0 outb VSS 2e-15
Cw1 outb OUT 1e-15
Cw2 OUT VDD 5e-16
Cw3 sw1 outb 2.5e-16
.ends pwscdc

.subckt spg CLK VCN OUT VDD VSS
Cw0 OUT VSS 3e-15
.ends spg
