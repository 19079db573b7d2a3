* capacitor line without its value
.subckt pwscdc IN1 IN2 EN VCN OUT VDD VSS
Cw0 outb VSS 2e-15
Cw1 outb OUT
.ends pwscdc
