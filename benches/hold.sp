* hold bench: delay cells stopped by EN part way into a discharge

* twelve cases, VCN 0.8, 1.0 and 1.2 V across the lock range of every corner, each
* with EN falling 20, 40, 60 and 80 ps after IN2 rises; the early stops leave the
* cell unfired at every corner, so only the keeper (M6 over M6B) restores OUT_

* the operating point holds every idle cell with EN high at full supply for ever; the
* transient ramps the supply so that each cell starts from its own reset state
VDD VDD 0 DC {vdd} PWL(0 0 0.5n {vdd})

* IN2 crosses half the supply at 10.015 ns; EN of case k crosses it STOP ps later
VIN2 IN2 0 DC 0 PWL(0 0 10n 0 10.03n {vdd} 12n {vdd} 12.03n 0)

* VCN 0.8 V
VCN1 VCN1 0 0.8
VEN1 EN1 0 DC {vdd} PWL(0 0 0.5n {vdd} 10.020n {vdd} 10.050n 0)
X1 0 IN2 EN1 VCN1 OUT1 VDD 0 pwscdc
C1 OUT1 0 4f
VEN2 EN2 0 DC {vdd} PWL(0 0 0.5n {vdd} 10.040n {vdd} 10.070n 0)
X2 0 IN2 EN2 VCN1 OUT2 VDD 0 pwscdc
C2 OUT2 0 4f
VEN3 EN3 0 DC {vdd} PWL(0 0 0.5n {vdd} 10.060n {vdd} 10.090n 0)
X3 0 IN2 EN3 VCN1 OUT3 VDD 0 pwscdc
C3 OUT3 0 4f
VEN4 EN4 0 DC {vdd} PWL(0 0 0.5n {vdd} 10.080n {vdd} 10.110n 0)
X4 0 IN2 EN4 VCN1 OUT4 VDD 0 pwscdc
C4 OUT4 0 4f

* VCN 1.0 V
VCN2 VCN2 0 1.0
VEN5 EN5 0 DC {vdd} PWL(0 0 0.5n {vdd} 10.020n {vdd} 10.050n 0)
X5 0 IN2 EN5 VCN2 OUT5 VDD 0 pwscdc
C5 OUT5 0 4f
VEN6 EN6 0 DC {vdd} PWL(0 0 0.5n {vdd} 10.040n {vdd} 10.070n 0)
X6 0 IN2 EN6 VCN2 OUT6 VDD 0 pwscdc
C6 OUT6 0 4f
VEN7 EN7 0 DC {vdd} PWL(0 0 0.5n {vdd} 10.060n {vdd} 10.090n 0)
X7 0 IN2 EN7 VCN2 OUT7 VDD 0 pwscdc
C7 OUT7 0 4f
VEN8 EN8 0 DC {vdd} PWL(0 0 0.5n {vdd} 10.080n {vdd} 10.110n 0)
X8 0 IN2 EN8 VCN2 OUT8 VDD 0 pwscdc
C8 OUT8 0 4f

* VCN 1.2 V
VCN3 VCN3 0 1.2
VEN9 EN9 0 DC {vdd} PWL(0 0 0.5n {vdd} 10.020n {vdd} 10.050n 0)
X9 0 IN2 EN9 VCN3 OUT9 VDD 0 pwscdc
C9 OUT9 0 4f
VEN10 EN10 0 DC {vdd} PWL(0 0 0.5n {vdd} 10.040n {vdd} 10.070n 0)
X10 0 IN2 EN10 VCN3 OUT10 VDD 0 pwscdc
C10 OUT10 0 4f
VEN11 EN11 0 DC {vdd} PWL(0 0 0.5n {vdd} 10.060n {vdd} 10.090n 0)
X11 0 IN2 EN11 VCN3 OUT11 VDD 0 pwscdc
C11 OUT11 0 4f
VEN12 EN12 0 DC {vdd} PWL(0 0 0.5n {vdd} 10.080n {vdd} 10.110n 0)
X12 0 IN2 EN12 VCN3 OUT12 VDD 0 pwscdc
C12 OUT12 0 4f

* the idle state as a guess for the operating point, which does not converge at ff_cold without it
.nodeset v(x1.outb)={vdd} v(out1)=0 v(x1.sw1)={vdd} v(x1.a)=0 v(x1.sw3)={vdd} v(x1.sw2)={vdd} v(x1.k)={vdd}
.nodeset v(x2.outb)={vdd} v(out2)=0 v(x2.sw1)={vdd} v(x2.a)=0 v(x2.sw3)={vdd} v(x2.sw2)={vdd} v(x2.k)={vdd}
.nodeset v(x3.outb)={vdd} v(out3)=0 v(x3.sw1)={vdd} v(x3.a)=0 v(x3.sw3)={vdd} v(x3.sw2)={vdd} v(x3.k)={vdd}
.nodeset v(x4.outb)={vdd} v(out4)=0 v(x4.sw1)={vdd} v(x4.a)=0 v(x4.sw3)={vdd} v(x4.sw2)={vdd} v(x4.k)={vdd}
.nodeset v(x5.outb)={vdd} v(out5)=0 v(x5.sw1)={vdd} v(x5.a)=0 v(x5.sw3)={vdd} v(x5.sw2)={vdd} v(x5.k)={vdd}
.nodeset v(x6.outb)={vdd} v(out6)=0 v(x6.sw1)={vdd} v(x6.a)=0 v(x6.sw3)={vdd} v(x6.sw2)={vdd} v(x6.k)={vdd}
.nodeset v(x7.outb)={vdd} v(out7)=0 v(x7.sw1)={vdd} v(x7.a)=0 v(x7.sw3)={vdd} v(x7.sw2)={vdd} v(x7.k)={vdd}
.nodeset v(x8.outb)={vdd} v(out8)=0 v(x8.sw1)={vdd} v(x8.a)=0 v(x8.sw3)={vdd} v(x8.sw2)={vdd} v(x8.k)={vdd}
.nodeset v(x9.outb)={vdd} v(out9)=0 v(x9.sw1)={vdd} v(x9.a)=0 v(x9.sw3)={vdd} v(x9.sw2)={vdd} v(x9.k)={vdd}
.nodeset v(x10.outb)={vdd} v(out10)=0 v(x10.sw1)={vdd} v(x10.a)=0 v(x10.sw3)={vdd} v(x10.sw2)={vdd} v(x10.k)={vdd}
.nodeset v(x11.outb)={vdd} v(out11)=0 v(x11.sw1)={vdd} v(x11.a)=0 v(x11.sw3)={vdd} v(x11.sw2)={vdd} v(x11.k)={vdd}
.nodeset v(x12.outb)={vdd} v(out12)=0 v(x12.sw1)={vdd} v(x12.a)=0 v(x12.sw3)={vdd} v(x12.sw2)={vdd} v(x12.k)={vdd}

* 1 Tohm from every node to ground, so that the operating point also converges in a cell
* without its keeper, where OUT_ has no stable state; it adds 2 pA of leakage, the harder
* direction for keeper_idle
.options rshunt=1e12

.control
set num_threads=1
op
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  let outb_idle_pct_$k = v(x{$k}.outb) / v(vdd) * 100
  print outb_idle_pct_$k
end

* 20 ps maximum step, default reltol: OUT_ within 0.01 and OUT peaks within 1.5 points of a 2 ps run (run report Cell bench on SKY130)
tran 10p 20.2n 0 20p
let supply = v(vdd)[length(time) - 1]

* OUT_ of each case ten nanoseconds after its stop, the minimum RING_EN low time
compose vcns values 0.8 0.8 0.8 0.8 1.0 1.0 1.0 1.0 1.2 1.2 1.2 1.2
compose stops values 20 40 60 80 20 40 60 80 20 40 60 80
let index = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  let vcn_$k = vcns[index]
  let stop_ps_$k = stops[index]
  let end = 10.015e-9 + stop_ps_$k * 1e-12 + 10e-9
  meas tran outb_end_$k find v(x{$k}.outb) at=$&end
  meas tran out_peak_$k max v(out{$k}) from=10n to=$&end
  let outb_final_pct_$k = outb_end_$k / supply * 100
  let out_peak_pct_$k = out_peak_$k / supply * 100
  print vcn_$k stop_ps_$k outb_final_pct_$k out_peak_pct_$k
  let index = index + 1
end
.endc
.end
