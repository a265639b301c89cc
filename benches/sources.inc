* sources of the analog pins: inputs through 1 kOhm, 100 ps edges, IBIAS from a mirror on its own supply.
* Bench parameters (set after this include; the last .param wins): vctv; vdt0..vdt4, VDT's levels
* from 0, tv1, tv2, tv3, tv4 on; b3..b0, the band, and b3n..b0n from tb on; en_on, en_off, en_on2.
.include ibias_src.inc
.param vctv={vdd} b3=1 b2=1 b1=1 b0=1 b3n=1 b2n=1 b1n=1 b0n=1 tb=1 en_on=0.2n en_off=1 en_on2=2
.param vdt0={vdd/2} vdt1={vdd/2} vdt2={vdd/2} vdt3={vdd/2} vdt4={vdd/2} tv1=1 tv2=2 tv3=3 tv4=4
VDD vdd 0 {vdd}
VBS vbs 0 {vdd}
Xref vbs ibsrc bench_ibias
* Ammeter in the IBIAS pin, so that a bench can count the pin's current with the VDD current.
Vibm ibsrc ibias 0
Ven ens 0 PWL(0 0 {en_on} 0 {en_on+100p} {vdd} {en_off} {vdd} {en_off+100p} 0 {en_on2} 0 {en_on2+100p} {vdd})
Ren ens en 1k
Vvct vcts 0 {vctv}
Rvct vcts vct 1k
Vvdt vdts 0 PWL(0 {vdt0} {tv1} {vdt0} {tv1+100p} {vdt1} {tv2} {vdt1} {tv2+100p} {vdt2}
+ {tv3} {vdt2} {tv3+100p} {vdt3} {tv4} {vdt3} {tv4+100p} {vdt4})
Rvdt vdts vdt 1k
Vb3 b3s 0 PWL(0 {b3*vdd} {tb} {b3*vdd} {tb+100p} {b3n*vdd})
Rb3 b3s b3 1k
Vb2 b2s 0 PWL(0 {b2*vdd} {tb} {b2*vdd} {tb+100p} {b2n*vdd})
Rb2 b2s b2 1k
Vb1 b1s 0 PWL(0 {b1*vdd} {tb} {b1*vdd} {tb+100p} {b1n*vdd})
Rb1 b1s b1 1k
Vb0 b0s 0 PWL(0 {b0*vdd} {tb} {b0*vdd} {tb+100p} {b0n*vdd})
Rb0 b0s b0 1k
