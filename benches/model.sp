* Capravo bench model: one run with VCT stepped through its grid, the band and VDT stepped and one
* sleep and wake within it; the model's parameters are fitted from it (capravo/bench.py bench_model).
* Surroundings as surround.inc (inputs through 1 kOhm with 100 ps edges, IBIAS from the bench mirror,
* 50 fF on OUT, DIV8 into a kit gate), with VCT a stepped source too.
* Parameters: vct0..vct7, VCT's levels from 0, tc1..tc7 on; b3..b0 the band, b3n..b0n from tb on,
* b3m..b0m from tb2 on; vdt0..vdt4, VDT's levels from 0, tv1..tv4 on; en_on, en_off, en_on2.
.include ../spice/capravo.sp
.include ibias_src.inc
.param vct0={vdd} vct1={vdd} vct2={vdd} vct3={vdd} vct4={vdd} vct5={vdd} vct6={vdd} vct7={vdd}
.param tc1=1 tc2=2 tc3=3 tc4=4 tc5=5 tc6=6 tc7=7
.param b3=1 b2=1 b1=1 b0=1 b3n=1 b2n=1 b1n=1 b0n=1 b3m=1 b2m=1 b1m=1 b0m=1 tb=1 tb2=2
.param en_on=0.2n en_off=1 en_on2=2
.param vdt0={vdd/2} vdt1={vdd/2} vdt2={vdd/2} vdt3={vdd/2} vdt4={vdd/2} tv1=1 tv2=2 tv3=3 tv4=4
.param tstop=60n tstep=5p
VDD vdd 0 {vdd}
VBS vbs 0 {vdd}
Xref vbs ibsrc bench_ibias
Vibm ibsrc ibias 0
Ven ens 0 PWL(0 0 {en_on} 0 {en_on+100p} {vdd} {en_off} {vdd} {en_off+100p} 0 {en_on2} 0 {en_on2+100p} {vdd})
Ren ens en 1k
Vvct vcts 0 PWL(0 {vct0} {tc1} {vct0} {tc1+100p} {vct1} {tc2} {vct1} {tc2+100p} {vct2}
+ {tc3} {vct2} {tc3+100p} {vct3} {tc4} {vct3} {tc4+100p} {vct4} {tc5} {vct4} {tc5+100p} {vct5}
+ {tc6} {vct5} {tc6+100p} {vct6} {tc7} {vct6} {tc7+100p} {vct7})
Rvct vcts vct 1k
Vvdt vdts 0 PWL(0 {vdt0} {tv1} {vdt0} {tv1+100p} {vdt1} {tv2} {vdt1} {tv2+100p} {vdt2}
+ {tv3} {vdt2} {tv3+100p} {vdt3} {tv4} {vdt3} {tv4+100p} {vdt4})
Rvdt vdts vdt 1k
Vb3 b3s 0 PWL(0 {b3*vdd} {tb} {b3*vdd} {tb+100p} {b3n*vdd} {tb2} {b3n*vdd} {tb2+100p} {b3m*vdd})
Rb3 b3s b3 1k
Vb2 b2s 0 PWL(0 {b2*vdd} {tb} {b2*vdd} {tb+100p} {b2n*vdd} {tb2} {b2n*vdd} {tb2+100p} {b2m*vdd})
Rb2 b2s b2 1k
Vb1 b1s 0 PWL(0 {b1*vdd} {tb} {b1*vdd} {tb+100p} {b1n*vdd} {tb2} {b1n*vdd} {tb2+100p} {b1m*vdd})
Rb1 b1s b1 1k
Vb0 b0s 0 PWL(0 {b0*vdd} {tb} {b0*vdd} {tb+100p} {b0n*vdd} {tb2} {b0n*vdd} {tb2+100p} {b0m*vdd})
Rb0 b0s b0 1k
Xdut vdd 0 en ibias vct vdt b3 b2 b1 b0 out div8 capravo_analog
.include wires.inc
Xwires xdut.vbn xdut.vctb xdut.dck xdut.pck ibias 0 capravo_wires
Cout out 0 50f
Xlogic ndiv div8 vdd 0 sg13g2_inv_1
.save v(out) v(xdut.vctb)
* Gear's second order at 1e-4: a long stepped run, whose trapezoidal form stopped on "timestep too small"
* at ss_cold (doc/design-notes.md, "CI's cost")
.options method=gear reltol=1e-4
.tran {tstep} {tstop}
.include record.inc
