* Capravo bench dutyends: the ring at a set VCT, VDT at 0 from EN, then at VDD; OUT against the ring's PCK
.include surround.inc
.param tstop=60n tstep=5p
.save v(out) v(xdut.pck)
.options method=trap reltol=3e-4
.tran {tstep} {tstop}
.include record.inc
