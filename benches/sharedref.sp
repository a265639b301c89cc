* Capravo bench sharedref: two macros on one mirror bank (R15); A sleeps and wakes, B runs
* A and B each take one output of the bank; both at the top band, VCT = vctv, VDT = VDD/2, 50 fF on OUT,
* DIV8 into the logic's input gate. EN of A: on at 0.2 ns, off at en_off, on again at en_on2.
.include ../spice/capravo.sp
.include ibias_src.inc
.param vctv={vdd} en_off=150n en_on2=350n tstop=550n tstep=5p
VDD vdd 0 {vdd}
VBS vbs 0 {vdd}
Xbank vbs ibsa ibsb bench_ibias_bank
Vibma ibsa ibiasa 0
Vibmb ibsb ibiasb 0
Vena ensa 0 PWL(0 0 0.2n 0 0.3n {vdd} {en_off} {vdd} {en_off+100p} 0 {en_on2} 0 {en_on2+100p} {vdd})
Rena ensa ena 1k
Venb ensb 0 PWL(0 0 0.2n 0 0.3n {vdd})
Renb ensb enb 1k
Vvct vcts 0 {vctv}
Rvcta vcts vcta 1k
Rvctb vcts vctb 1k
Vvdt vdts 0 {vdd/2}
Rvdta vdts vdta 1k
Rvdtb vdts vdtb 1k
Vband bands 0 {vdd}
Rba3 bands ba3 1k
Rba2 bands ba2 1k
Rba1 bands ba1 1k
Rba0 bands ba0 1k
Rbb3 bands bb3 1k
Rbb2 bands bb2 1k
Rbb1 bands bb1 1k
Rbb0 bands bb0 1k
Xa vdd 0 ena ibiasa vcta vdta ba3 ba2 ba1 ba0 outa div8a capravo_analog
Xb vdd 0 enb ibiasb vctb vdtb bb3 bb2 bb1 bb0 outb div8b capravo_analog
.include wires.inc
Xwa xa.vbn xa.vctb xa.dck xa.pck ibiasa 0 capravo_wires
Xwb xb.vbn xb.vctb xb.dck xb.pck ibiasb 0 capravo_wires
Couta outa 0 50f
Coutb outb 0 50f
Xla nda div8a vdd 0 sg13g2_inv_1
Xlb ndb div8b vdd 0 sg13g2_inv_1
.save v(outa) v(outb) i(vibma) i(vibmb)
.options method=trap reltol=3e-4
.tran {tstep} {tstop}
.include record.inc
