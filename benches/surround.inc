* Capravo bench surroundings: the macro between real sources and its real loads (bench part).
* Every input comes through 1 kOhm; EN has 100 ps edges; IBIAS comes from a PMOS mirror on the bench's
* own supply (ibias_src.inc); OUT carries 50 fF; DIV8 drives one kit gate input, as the self-test
* logic's input cell will. A bench sets these parameters after including this file (the last .param
* wins): vctv, vdtv (volts), b3..b0 (0 or 1), en_on and en_off (times of EN's rise and fall).
.include ../spice/capravo.sp
.include ibias_src.inc
.param vctv={vdd} vdtv={vdd/2} b3=1 b2=1 b1=1 b0=1 en_on=0.2n en_off=1
VDD vdd 0 {vdd}
VBS vbs 0 {vdd}
Xref vbs ibsrc bench_ibias
* Ammeter in the IBIAS pin, so that a bench can count the pin's current with the VDD current.
Vibm ibsrc ibias 0
Ven ens 0 PWL(0 0 {en_on} 0 {en_on+100p} {vdd} {en_off} {vdd} {en_off+100p} 0)
Ren ens en 1k
Vvct vcts 0 {vctv}
Rvct vcts vct 1k
Vvdt vdts 0 {vdtv}
Rvdt vdts vdt 1k
Vb3 b3s 0 {b3*vdd}
Rb3 b3s b3 1k
Vb2 b2s 0 {b2*vdd}
Rb2 b2s b2 1k
Vb1 b1s 0 {b1*vdd}
Rb1 b1s b1 1k
Vb0 b0s 0 {b0*vdd}
Rb0 b0s b0 1k
Xdut vdd 0 en ibias vct vdt b3 b2 b1 b0 out div8 capravo
Cout out 0 50f
Xlogic ndiv div8 vdd 0 sg13g2_inv_1
