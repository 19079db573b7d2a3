* capacitor line with a value that is not a number
.subckt pwscdc IN1 IN2 EN VCN OUT VDD VSS
Cw0 outb VSS 2e-15
Cw1 outb OUT 1e-15x
.ends pwscdc
